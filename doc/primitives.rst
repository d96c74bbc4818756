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
     - 1:1 low-voltage cascoded PMOS mirror, mirror devices 16 fingers of 10 um at L = 3 um (480 um2 a side) as the sizing study chose them, cascodes 16 fingers of 10 um at L = 3 um
   * - prim_mirror_edge
     - IN OUT CASC VSS
     - 1:3 NMOS mirror with 2 um fingers and a cascode without dummies, whose source bar does not overlap the mirror device's drain bar, kept for DRC and LVS of the generator's edge cases
   * - prim_ring_p
     - D G S B
     - the smallest nfet_g5v0d10v5 (0.42 um by 0.5 um) in a P+ ring (B), the test cell for ring faults
   * - prim_ring_n
     - D G S B
     - the smallest pfet_g5v0d10v5 in an N+ ring (B)
   * - prim_cc_array
     - VBN D0 D1 D2 D3 D4 DREF VSS
     - the 31 unit sources of the DAC (bits D0 to D4) and the reference unit (DREF) in a common-centroid core of 5 by 7 slots, with a ring of dummy units and one P+ guard ring (VSS)
   * - prim_elec_nfet
     - ELEC G S B VDDH
     - nfet_g5v0d10v5 as in prim_nfet with its drain on ELEC, in a P+ ring (B) and a second N+ ring in an N-well ring (VDDH)
   * - prim_elec_pfet
     - ELEC G S B VSS
     - pfet_g5v0d10v5, 4 fingers of 5 um at L = 3 um, with its drain on ELEC, in an N+ ring (B) and a second P+ ring (VSS)
   * - prim_route
     - INP INN OUT VBN VDDH VSS
     - a five-transistor amplifier (an NMOS pair of 2 fingers of 2 um at L = 1 um under a PMOS mirror load of the same size, with an NMOS tail of 2 fingers of 4 um), each device in its own ring, wired by the router

The mirror's input column holds the input device under its cascode, and the output column the same. A met1 link at the shared height of the two bars joins each mirror device's drain to its cascode's source. The gates of both mirror devices join IN across the gap between the columns, and the input cascode's drain reaches that join through met2.

The PMOS mirror devices are the size that the sizing study chose, 16 fingers of 10 um at L = 3 um. The study keeps wide pfet_g5v0d10v5 fingers out of L of 1.5 to 2.5 um, where the kit's model gives a bulk current of several percent of the drain current (doc/design_review.rst, row R1). At L = 6 um the mirror's Vdsat of 1.01 V at ff_hot would not fit the 0.60 V that the headroom table of the channel plan allots to the mirror (row R3).

The electrode cells carry the second ring that the channel plan (Power and substrate) gives every device whose drain reaches ELEC or REF. The second ring is of the other type. An N+ second ring sits in an N-well ring of its own, so the NMOS inside stays on the substrate.

Unit-source array
-----------------

The array draws the unit that the sizing study chose (doc/unit_sizing.rst), one finger of W = 1 um at L = 2 um, as a separate device in each slot. The core is 5 slots wide and 7 high. Bit 0 takes the centre slot, and bits 1 to 4 sit in point-symmetric pairs, so every bit's centroid falls on the centre. The reference unit sits next to the centre with a dummy opposite, and two more spare slots are dummies.

.. code-block:: text

   4 3 4 3 4
   2 4 3 4 2
   4 3 1 x 4
   4 R 0 x 4
   4 x 1 3 4
   2 4 3 4 2
   4 3 4 3 4

The core is surrounded by one ring of dummy units, whose drains and gates are tied to VSS, and by a closed P+ guard ring. A row of P+ taps runs under the source rail of every row but the bottom one, because the ring alone leaves the inner units more than the 15 um of rule LU.2 from a tap.

Each row's sources share a met1 rail that runs into the ring on both sides. Above each row a channel holds one met1 track for VBN and one for each drain net that the row uses. A unit's drain and gate climb to their tracks on met2, and a dummy's climb to the source rail of the row above. Every channel has the height of the fullest one, so that the units lie on a uniform grid and the centroids hold exactly. A vertical met2 bus for each net joins its tracks right of the array and crosses the ring to the pin.

Taps and straps
~~~~~~~~~~~~~~~

Each row's taps are pieces of one strip, at most 5 um long (TAP_PITCH in dogstim/centroid_array.py) and 0.27 um apart (difftap.3). Every piece has a single contact stack at its centre, a licon, an li1 pad and an mcon up to the source rail. The pieces cover the strip that one contacted tap used to cover, less the gaps, so no diffusion lies farther from a tap than before. The guard ring keeps its contacts at 0.36 um, and each source rail still runs into the ring's met1 on both sides.

We draw the taps this way because of how they extract. Magic's resistance extraction puts nodes on tap, li1 and met1 at every cut, so a strip that meets its rail at every cut forms a loop at each one, and the RC netlist of the primitives run kept a mesh of them. A tap that meets met1 once hangs from its rail as a branch and added few resistors in the same run.

The count that remains sits on the rails, which carry the 132 VSS terminals of the array: the sources of each row and the gate and drain terminals of the dummies below it. In scratch runs of prim_cc_array alone, no row taps at all (which breaks LU.2, so only as a measurement) still left 893 resistors on VSS, and rails tied to the ring on one side only left 1,273 but doubled the worst bit error. We have no drawing yet that keeps these terminals in a chain, so the array's VSS stays in the thousands rather than the hundreds.

We count the resistors of each net with ``python -m dogstim.resistor_count FILE...``, which prints one table for each netlist. It maps a node named NET__piece or NET.nM to NET, and counts the ground node 0 with untied_substrate, the node that signoff ties to ground in a cell without a P+ tap. It fails on a missing file, a resistor line it cannot read, a resistor between two nets and a file with no .subckt.

The table gives the counts of prim_cc_array in the netlists of ``signoff run signoff/primitives.toml``. Before is the last run on main, whose prim_cc_array netlist a scratch run at e07a2c7 reproduced byte for byte. After is the run at 1424d57. The other ten primitives keep the same count on every net.

.. list-table::
   :header-rows: 1

   * - Net
     - Before
     - After
   * - VSS
     - 16,046
     - 1,837
   * - VBN
     - 84
     - 84
   * - D4
     - 37
     - 37
   * - D3
     - 15
     - 15
   * - D2
     - 7
     - 7
   * - D1
     - 3
     - 3
   * - D0
     - 1
     - 1
   * - DREF
     - 1
     - 1
   * - total
     - 16,194
     - 1,985

Placement check
---------------

Neither DRC nor LVS sees a bad pattern or a missing ring, so dogstim/placement.py reads every GDS listed in signoff/primitives.toml and judges both from the layout's own connectivity. It finds the units of each bit net through their diffusion and wiring, and fails unless each bit's centroid lies within one database unit of the centre of all thick-oxide gates. A bit of one unit off the centre slot must instead sit within one database unit of a slot next to the centre. The same check reads the MIM array of signoff/mim_array.toml (doc/mim_array.rst). It fails if the reference unit (DREF) lies in the outermost ring of slots. It also fails on any thick-oxide device that is not inside a closed guard ring of its type, with the tap and the met1 over it both closed. A device whose drain reaches a net labelled ELEC or REF must also have a second closed ring of the other type round the first. prim_elec_nfet and prim_elec_pfet exercise that rule, and so do the layouts that tests/test_placement.py draws.

The check also proves the dummy gates, which LVS cannot see because it drops a shorted dummy. It reads each unit device's record back from the name of its cell (UnitDevice.name, such as pfet_w5_l2_f4_d1_c0_l) before flattening. A dummy is a gate over diffusion whose poly is one net with the diffusion on both its sides. A device whose record has dummies fails unless that many dummies stand at each end of its finger row, in the unit cell's own frame, and its diffusion holds the record's count of gates. A thick-oxide device that lies in no unit device cell fails too, because its record cannot be read.

Seven planted faults in tests/faults/ check the checks. signoff/primitives.toml plants each in a copy of the project and rebuilds.

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted by
     - Caught by
   * - ring_metal_cut
     - a 0.10 um slot across the met1 of the ring of prim_ring_p
     - drc
   * - ring_removed
     - the array's P+ guard ring left out
     - the placement check
   * - bit4_linear
     - bit 4's units moved into the first slots in raster order from the top left
     - the placement check
   * - ring_removed_outer
     - the second ring of the N+ type left out, so prim_elec_nfet keeps one ring
     - the placement check
   * - ring_gap
     - a 1 um gap through tap, li1 and met1 in one side of every ring, with the contacts near it left out
     - the placement check, on prim_mirror_edge among others
   * - route_via_missing
     - the router's via1 left out where a route changes layer, with both landings kept
     - lvs, on prim_route
   * - dummy_gate_removed
     - the left dummy gate of prim_pfet's unit device and its poly contact left out
     - the placement check

With ring_gap applied, a scratch run of signoff's drc and lvs checks on prim_mirror_edge, prim_nfet, prim_pfet and prim_ring_n passed. Only the placement check catches it. With dummy_gate_removed applied to a copy of 7b7baf1, ``signoff run signoff/primitives.toml --only drc,lvs`` passed on all eleven cells, so that fault too is the placement check's alone.

Router
------

dogstim/router.py wires signal and bias nets on two layers, met1 on horizontal tracks and met2 on vertical tracks. Wires that carry the full-scale current stay with the cell code, so the router draws one wire width.

Every wire, via landing and mcon landing on a track is one band 0.32 um wide. That is a via1 of 0.15 um (via.1a) with the 0.085 um enclosure of via.5a and m2.5 on every side, and it also holds an mcon with the m1.4 and m1.5 enclosures. Tracks stand 0.46 um apart, the band plus the 0.14 um of m1.2 and m2.2, so a via on any track clears a wire or a via on the next track.

The router takes the nets in a fixed order and routes each with an A* search on the two-layer grid, at a cost of one per track step and four per via. A net of three or more pins grows from the first pin, and each search runs from the whole tree already routed to the nearest pin still apart. Every met1 and met2 shape of the layout is an obstacle with its spacing, except the polygons that touch a pin of the net being routed. Routed nets become obstacles for the nets after them.

A pin is a box on li1, met1 or met2. A met1 track reaches a pin whose height it runs through, and a met2 track a pin whose width it crosses. The landing may slide along its own track onto the pin, by less than half a pitch, with a via1 down to a met1 pin and an mcon onto an li1 pin. A pin narrower than the pitch in both directions must therefore sit on a track, and the amplifier places each device so that its gate pad's centre lies on a met2 track. The tree keeps its own vias away from the grid points next to such a sliding via, which would otherwise merge with it.

The router raises an error and writes nothing when a pin is reached by no track (naming the pin) or when a net cannot reach one of its pins (naming the net and the pin). The cell's build then stops. GDS is written without time stamps, so the same input gives the same bytes.

For each net, the route report in build/route/ gives the length on each layer, the via1 and mcon counts, and the largest resistance from the net's first pin to another pin along the tree. The resistance uses the sheet resistances of met1 and met2 and the resistance of one via1 and one mcon, read from the typical corner file of the kit's combined library.

``make bench-router`` routes a field of 150 by 130 um with 60 nets of two to six pins (seed 1). Each net's pins lie within a window of 40 tracks, and the field generator draws a comb route on tracks of its own for every net, with a free track around it. The field is therefore routable, but the router never sees the combs. The bench prints the nets routed, the total length, the via count and the time of the routing step alone. CI runs it once and fails only if a net is left unrouted.

The router cannot yet do the following.

- It draws one wire width on two layers, with met1 only horizontal and met2 only vertical, and no wrong-way jog.
- It routes nets in the order given with no rip-up, so an early net can block a later one in a field the combs prove routable.
- It reaches a pin only along a track, so a pin narrower than the pitch in both directions must be placed on a track. The rows keep 0.46 um and do not follow the 0.34 um row grid of the hd cells, and no hd cell's li1 pin has been routed yet.
- It treats met1 and met2 as obstacles, but not the via1 and mcon cuts already drawn in the layout.
- Its cost counts track steps and vias only, not resistance or coupling, and the resistance it reports is the worst path from the first pin, not a tree model for timing.

The figures below come from ``make bench-router`` inside .ci/run at d643cb9, on a clean clone pinned to 2 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - nets routed
     - 60 of 60 (260 pins)
   * - total length
     - 1346.0 um
   * - vias
     - 308
   * - routing time
     - 6.70 s

The route report of prim_route, from the same build, gives these nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Pins
     - met1 (um)
     - met2 (um)
     - Vias
     - Resistance (Ohm)
   * - X
     - 4
     - 12.42
     - 14.95
     - 7
     - 26.67
   * - OUT
     - 2
     - 0.46
     - 9.69
     - 4
     - 21.96
   * - TAIL
     - 3
     - 6.90
     - 10.58
     - 6
     - 24.29
   * - VDDH
     - 4
     - 11.96
     - 4.41
     - 7
     - 24.00
   * - VSS
     - 4
     - 5.06
     - 12.92
     - 6
     - 20.70

Benches
-------

benches/mirror_n.sp and benches/mirror_p.sp feed 248 uA into IN from an ideal source and hold OUT at VDDH / 2. CASC comes from an ideal 50 uA into one diode-connected device of the same kind. The NMOS diode (W = 1 um, L = 1.25 um) puts the mirror devices about 0.3 V above Vdsat at every corner. The PMOS diode (W = 1.5 um, L = 1.3 um) puts them about 0.4 V above Vdsat and leaves the input cascode, whose source-gate voltage grows with body effect, at least 0.5 V of source-drain voltage. A diode of W = 1 um left that cascode in triode with the smaller source-gate voltage of the L = 3 um mirror, which gave a ratio error of 0.35% at ff_hot in a `signoff sim` run. The decks print ratio_err_pct from the operating point and rout_mohm from a 1 Hz AC run at the output.

benches/cc_array.sp holds every drain of prim_cc_array at the units' 0.90 V and drives VBN from an ideal high-gain source so that the reference unit carries 8 uA. It prints each bit's current error against its weight times 8 uA, and bit_err_pct, the largest of their magnitudes. The project's own row cc_array_bits bounds it at 0.1%, so that wiring of the extracted array takes less than 0.02 LSB of the systematic INL budget.

Results
-------

The mirror rows come from ``signoff run signoff/primitives.toml`` inside .ci/run at d643cb9, on a clean clone with 2 cores, on the extracted netlists with RC parasitics. They are the same as in the run at 6e9d44f. The run ended SIGNOFF PASS with the six faults of that commit caught and prim_route through drc, lvs and pex. The cc_array_bits row comes from ``signoff run signoff/primitives.toml`` at 1424d57, which ended SIGNOFF PASS with all seven faults caught. That run, pinned to 4 cores, gave the same mirror figures to six significant digits.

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
     - -0.0042
     - -0.0176
     - 0.0262
   * - mirror_n_rout (MOhm)
     - at least 5
     - 58.0
     - 62.5
     - 54.1
   * - mirror_p_rout (MOhm)
     - at least 5
     - 23.9
     - 24.2
     - 22.5
   * - cc_array_bits (%)
     - at most 0.1
     - 0.0214
     - 0.0279
     - 0.0175

The rows are systematic figures only. Mismatch is not simulated here. The unit and PMOS mirror pair sigmas come from the sizing study (doc/unit_sizing.rst).
