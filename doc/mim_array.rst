MIM unit-capacitor array
========================

The SAR of the next release (architecture, Next release and later work) needs a binary capacitor DAC whose bit weights hold after extraction. dogstim/mim_array.py draws it from units of sky130_fd_pr__cap_mim_m3_1 of one size, in common centroid, inside a ring of dummy units. The test cell mim_array6 in signoff/mim_array.toml is the 6-bit array of the specification's weight row, with weights 1, 1, 2, 4, 8, 16 and 32 on 64 units.

Unit
----

The unit is a capm square of 4 by 4 um. signoff simulates the kit's combined library, whose cap_mim_m3_1 has an area term alone. Its nominal parameter file grows each side by sw_cap_mim_dw = 0.15 um and gives

.. code-block:: text

   C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw)
     = 2.0 fF/um2 * 4.15 um * 4.15 um = 34.445 fF

tests/test_mim_bench.py reads both values from that file, repeats this product, and runs the bench on the schematic against it.

The kit's two libraries disagree on matching. The combined library's mismatch term is 0.47% over the square root of the grown area in um2, 0.11% for this unit. The older library under libs.tech/ngspice gives 2.8% over the square root of the area, 0.70%. We size for the older figure. A binary 8-bit array then has a sigma of about 16 units' sigma at the mid-code step, 0.11 LSB, so three sigma stays under half an LSB. A 3 by 3 um unit would give 0.45 LSB at three sigma by the same figure.

The generator takes the unit's width and length on the 5 nm grid and no smaller than the 1 um of capm.1. A width or length off the grid or under capm.1, a bit map whose weights do not add up to the slots it fills, a bit of more than one unit without a point-symmetric twin, a bit of one unit away from the centre, an odd number of core rows, and the kit name nokit each raise an error that names the parameter and the rule.

Bit map
-------

The core is 8 by 8 slots. The largest bit takes every other slot. The two bits of one unit sit in two of the four slots next to the centre, and every other bit is point-symmetric about the centre, so every bit's centroid falls on it.

.. code-block:: text

   6 4 6 5 6 4 6 5
   5 6 5 6 5 6 3 6
   6 4 6 2 6 4 6 5
   5 6 5 6 0 6 3 6
   6 3 6 1 6 5 6 5
   5 6 4 6 2 6 4 6
   6 3 6 5 6 5 6 5
   5 6 4 6 5 6 4 6

One ring of dummy units surrounds the core. Each dummy's top plate reaches the VSS ring on met4 through its own via3 cuts, and its bottom plate reaches the same ring through one via3 on a met3 tab outside the capm. LVS drops the dummies as shorted devices.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Path
   * - TOP
     - met4
     - one 0.6 um strap over each core row, with via3 cuts under the strap only, and a spine in the centre column gap that leaves through the top dummy row to the TOP pin
   * - B0 to B6
     - met3, met2
     - from each plate through via2 on a tab into a met2 jumper, up or down to the bit's met3 track in the channel of its row pair, and on met2 buses right of the ring to met3 pins
   * - VSS
     - met4
     - the dummy ring, open only where the spine leaves

Core rows 2j and 2j + 1 share one routing channel, which holds a track for each bit that the two rows use. A channel is as high as the fullest one, so the slot positions stay point-symmetric. The jumpers of the lower row stand 1 um left of the unit's centre line and those of the upper row 1 um right.

The spacings come from the kit's rules.

- Neighbouring capm squares stand 1.48 um apart, the 1.2 um of capm.2b between bottom plates plus both plates' 0.14 um enclosure (capm.3).
- Tracks keep 1.34 um from every capm, the distance of capm.11 in the kit's Magic rules. The KLayout deck asks 0.5 um.
- A via2 cut keeps 0.14 um from the capm. Magic grows the cut by 0.04 um into a contact and measures the 0.1 um of capm.8 from that contact. A first trial at 0.1 um failed Magic's capm.8 check.

The strap width sets how much of TOP lies over the bottom plates' rims. In Magic's extraction a strap as wide as the capm added 1.8 fF to each unit, 5% of the unit. The 0.6 um strap adds about 0.8 fF. That share is nearly equal for all units, so it scales every bit alike and leaves the weights. The units of B0, B1 and B2 take 0.2 to 0.3 fF more than the rest in the extraction, which is most of the weight error below. All of them sit in the two columns beside the spine, which we take to be the cause. No layout without the spine was extracted to confirm it.

Bench
-----

benches/mim_array.sp holds TOP at 0 V and drives each bit's bottom plates in turn with 1 V AC at 1 MHz, with every other bottom plate at AC ground. A bit's capacitance is the imaginary part of the current into TOP over 2 pi f. The deck prints each bit's capacitance, unit_ff (the summed capacitance over 64) and weight_err_lsb, the largest difference between a bit's share of the sum times 64 and its drawn weight. The specification's weight row holds weight_err_lsb. Our own row unit_cap holds unit_ff at tt within 3% of the model's 34.445 fF, so that a wiring change that adds to every unit is seen even though it leaves the weights. The row is judged at tt only, because the kit's cap corners move the unit itself, by 16% up at ss_cold and 15% down at ff_hot in this run.

Placement check
---------------

The placement check of the unit-source array also reads mim_array6. It takes each capm as a unit, the net of the met3 under it as its bit, and the middle of all capm squares, dummies included, as the array centre. A via3 inside a capm joins the top plate to met4, and one outside joins met3 to met4. A bit of two or more units must have its centroid within 1 dbu of the centre. A bit of one unit must sit within 1 dbu of a slot next to the centre.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted by
     - Caught by
   * - mim_centre_gap
     - a column gap widened by 1 um one column right of the spine, which moves every unit right of it
     - the placement check
   * - mim_short_unit
     - bit B0's unit drawn 0.4 um shorter in the layout and the netlist alike, so that LVS matches
     - the weight row

Results
-------

These figures come from ``signoff run signoff/mim_array.toml`` inside .ci/run at 90c5f34, on a clean clone with 2 cores, on the extracted netlist with RC parasitics. The run ended SIGNOFF PASS with both faults caught. Under the mim_short_unit fault the weight row read 0.087 to 0.090 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - weight (LSB)
     - at most 0.05
     - 0.0138
     - 0.0119
     - 0.0162
   * - unit_cap (fF)
     - 33.42 to 35.47 at tt
     - 35.28
     - 41.02
     - 30.11

The bench at tt reads these bit capacitances and weight errors.

.. list-table::
   :header-rows: 1

   * - Bit
     - Weight
     - C (fF)
     - Error (LSB)
   * - B0
     - 1
     - 35.45
     - +0.0048
   * - B1
     - 1
     - 35.56
     - +0.0078
   * - B2
     - 2
     - 71.00
     - +0.0122
   * - B3
     - 4
     - 141.07
     - -0.0019
   * - B4
     - 8
     - 282.00
     - -0.0075
   * - B5
     - 16
     - 564.48
     - -0.0016
   * - B6
     - 32
     - 1128.58
     - -0.0138

The extracted unit at tt is 35.28 fF, 2.4% above the model's 34.445 fF. The schematic gives the model's value exactly. The cell is 4465.6 um2 by signoff's area figure.

The rows are systematic figures. Mismatch is not simulated on the array, and the corners move every unit alike, so the weight error hardly changes between them.
