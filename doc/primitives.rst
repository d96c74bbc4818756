Primitive cells
===============

The primitive cells carry the first generators through the whole sign-off chain of signoff/primitives.toml: GDS, netlist, DRC in KLayout and Magic, LVS in Magic and Netgen, RC extraction, and the benches on the extracted netlists at tt, ss_cold and ff_hot.

Cells
-----

Every device is drawn as vertical poly fingers on one diffusion, with a dummy finger at each end tied to the source. The gate is strapped in poly above the diffusion and brought out on met1 at one side. Sources leave on a met1 bar below the device and drains on a bar above it. Each group sits inside one closed guard ring, a P+ ring on VSS around NMOS and an N+ ring in N-well on VDDH around PMOS, with one hvi shape over the group and, for NMOS, one hvntm shape over all its diffusion.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Content
   * - prim_nfet
     - D G S B
     - nfet_g5v0d10v5, 4 fingers of 5 um at L = 1 um, in a P+ ring (B)
   * - prim_pfet
     - D G S B
     - pfet_g5v0d10v5, 4 fingers of 5 um at L = 2 um, in an N+ ring (B)
   * - prim_mirror_n
     - IN OUT CASC VSS
     - 1:1 low-voltage cascoded NMOS mirror, mirror devices 8 fingers of 5 um at L = 2 um, cascodes 8 fingers of 10 um at L = 1.5 um
   * - prim_mirror_p
     - IN OUT CASC VDDH
     - 1:1 low-voltage cascoded PMOS mirror, mirror devices 8 fingers of 10 um at L = 6 um (480 um2 a side), cascodes 16 fingers of 10 um at L = 3 um
   * - prim_mirror_edge
     - IN OUT CASC VSS
     - 1:3 NMOS mirror with 2 um fingers and a cascode without dummies, whose source bar does not overlap the mirror device's drain bar, kept for DRC and LVS of the generator's edge cases
   * - prim_ring_p
     - D G S B
     - the smallest nfet_g5v0d10v5 (0.42 um by 0.5 um) in a P+ ring (B), the test cell for ring faults
   * - prim_ring_n
     - D G S B
     - the smallest pfet_g5v0d10v5 in an N+ ring (B)

The mirror's input column holds the input device under its cascode, and the output column the same. A met1 link at the shared height of the two bars joins each mirror device's drain to its cascode's source. The gates of both mirror devices join IN across the gap between the columns, and the input cascode's drain reaches that join through met2.

The PMOS mirror devices use L = 6 um, not the 2 um that the plan allows as a minimum. The kit's pfet_g5v0d10v5 model gives wide fingers near L = 2 um a bulk current of several percent of the drain current, which broke the ratio row at ff_hot in the sizing runs (doc/design_review.rst, row R1).

Benches
-------

benches/mirror_n.sp and benches/mirror_p.sp feed 248 uA into IN from an ideal source and hold OUT at VDDH / 2. CASC comes from an ideal 50 uA into one diode-connected device of the same kind (W = 1 um, L = 1.25 um for NMOS and 1.3 um for PMOS), which puts the mirror devices about 0.3 V above Vdsat at every corner in the schematic runs. The decks print ratio_err_pct from the operating point and rout_mohm from a 1 Hz AC run at the output.

Results
-------

These figures come from signoff run signoff/primitives.toml inside .ci/run of issue 2, on the extracted netlists with RC parasitics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - mirror_n_ratio (%)
     - -1 to 1
     - -0.0066
     - -0.0169
     - 0.0047
   * - mirror_p_ratio (%)
     - -1 to 1
     - -0.0202
     - -0.0267
     - -0.0134
   * - mirror_n_rout (MOhm)
     - at least 5
     - 58.0
     - 62.5
     - 54.1
   * - mirror_p_rout (MOhm)
     - at least 5
     - 42.3
     - 52.2
     - 33.5

The rows are systematic figures only. Mismatch is not simulated here, and the pair sigma of the PMOS mirror belongs to the sizing study.
