Review table of the channel plan
================================

This table tracks each case raised against the channel plan to the test, bench row, fault or run that covers it. F and M rows are the serious and minor findings of the design review of the channel plan, S rows its second review, T and TM rows the later rounds under the review's numbers, and R rows faults found in our own runs. Failing cases come from the reviewers' reading and schematic ngspice checks without parasitics, except in R rows, which name their runs.

"Run at 43ad4a1" and "run at 5c1cf62" are ``signoff run signoff/stim_channel.toml`` at those commits, and .ci/run runs ``make test``, sign-off included. Channel rows stay open until the channel is laid out and extracted.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - At the plan's 0.70 V unit drain, full scale fell to 234.1 uA at ff_hot against 235.6 uA.
     - serious
     - VCN keeps the units 0.35 V above Vdsat, and the reference has a replica cascode.
     - code_sweep read 247.61 to 247.88 uA and INL at most 0.057 LSB (run at 43ad4a1).
   * - F2
     - Sinking into 0 Ohm, the sink cascode's bulk current moved load_sink to 2.69% at ff_hot.
     - serious
     - An upper NMOS cascode at VCN2 takes the excess voltage.
     - load_sink read at most 0.070% (run at 43ad4a1), and bulk current 0.17 uA at ff_hot (local run recorded at ab06f65).
   * - F3
     - With the sink cascode shorted the load change stayed at 0.4% to 1.2%.
     - serious
     - The fault shorts the PMOS output stage (T9).
     - The cascode_short fault. Open, no layout yet.
   * - F4
     - With the PMOS mirror size left open, a 50/0.5 pair gave a sigma of 1.98%.
     - serious
     - At least 200 um2 a side at L of 2 um or more, chosen by the sizing study.
     - Mirror pair sigma 0.332% against 0.449% (``make check-sizing`` at 6e9d44f). The mirror_p rows met after extraction (.ci/run at d643cb9).
   * - F5
     - Faults planted on the whole channel would bring CI to 65 to 67 minutes against 60.
     - serious
     - ring_metal_cut goes on the primitives' ring cell, and placement faults skip sign-off.
     - The CI log of the first channel sign-off. Open, no layout yet.
   * - F6
     - Without VDDL the cross-coupled shifters resolved by mismatch, and up to 248 uA reached ELEC.
     - serious
     - Ratioed shifters (R6), and a loaded powerup bench with VDDL loss.
     - powerup read at most 0.0069 uA (run at 43ad4a1).
   * - F7
     - The dlxtp_1 latch has no reset, so one channel in four would stimulate at power-up.
     - serious
     - dlrtp_1 latches cleared by RESET_B.
     - The powerup row, as F6.
   * - F8
     - The locked pending list had no primitives row.
     - serious
     - primitives:* is on the list.
     - The lock check passed in .ci/run at d00f718.
   * - M1
     - An m=N instance takes one mismatch draw for all copies.
     - minor
     - Every unit and mirror device is its own instance.
     - tests/test_mirror_geometry.py passed in .ci/run at d00f718. sigma_u read 2.66% for m=2 and 1.94% for two instances (``make check-sizing`` at 6e9d44f).
   * - M2
     - A survey of unit pairs showed outliers that a rerun did not repeat.
     - minor
     - The sizing study fails on a run that errs or prints no value.
     - tests/test_sizing.py passed in .ci/run at 6e9d44f.
   * - M3
     - The standby estimate was about 40 times low.
     - minor
     - The standby bench measures at the channel's pins.
     - The standby row, as T14.
   * - M4
     - A strap shared by the NMOS return and the array moves the source current by 0.5%.
     - minor
     - The NMOS return has its own strap.
     - charge_balance after extraction. Open, no layout yet.
   * - M5
     - A short-channel bench mirror added up to 8% to IBIAS.
     - minor
     - A cascoded bench mirror, and every bench prints IBIAS.
     - IBIAS read 8.00 to 8.03 uA (run at 43ad4a1).
   * - M6
     - The headroom table left out 0.26 V on the 100 nF.
     - minor
     - The table includes it.
     - charge_balance read -0.096% at ss_cold (run at 43ad4a1).
   * - M7
     - A one-step centroid tolerance would pass bit 4 in two edge rows.
     - minor
     - Odd core, tolerance one database unit.
     - tests/test_placement.py passed in .ci/run at 6e9d44f, and bit4_linear was caught at d643cb9.
   * - M8
     - Removing one via of an array leaves LVS clean.
     - minor
     - sink_via_open removes the whole array.
     - The sink_via_open fault. Open, no layout yet.
   * - M9
     - A CH_PUSH change could overlap the REF returns and draw 5.9 mA.
     - minor
     - Break-before-make returns.
     - return_overlap, as S3.
   * - M10
     - A settling figure of 0 us would pass when the step never latches.
     - minor
     - The bench voids a run short of the full-scale window.
     - test_sink_that_never_moves_voids_the_run in tests/test_transient_benches.py.
   * - M11
     - The hd latch's pins are on li1 only.
     - minor
     - The router lands through mcon on the hd grid.
     - LVS of the channel. Open, no layout yet.
   * - M12
     - A reference unit in the dummy ring sits at the worst edge.
     - minor
     - The reference takes a core slot.
     - The --core rule and its tests passed in .ci/run at 6e9d44f.
   * - S1
     - The powerup bench loads only ELEC to REF, so a return left closed reads about 0 uA.
     - not graded
     - Each pin is also loaded alone, with the VDDH current checked.
     - powerup_supply read 0.33 to 0.49 uA (run at 43ad4a1). powerup_pins waits for a shorter bench.
   * - S2
     - No bench sets BALEN or bounds the balance switch.
     - not graded
     - At most 1 kOhm, and a balance bench.
     - The balance rows, as T15.
   * - S3
     - The settling bench reversed one way only.
     - not graded
     - It reverses both ways, and return_overlap bounds the current through both returns.
     - return_overlap read at most 0.096 uA at the VDDHR and VSSR pins (run at 43ad4a1). The reversal stretch row reads 3,382 to 5,791 uA, as that review expected.
   * - S4
     - An electrode device with only its inner ring passed.
     - not graded
     - A second closed ring of the other type.
     - ring_removed_outer was caught in .ci/run at d643cb9.
   * - T9
     - With the planned cascode_short, load_source read 0.047% to 0.061%.
     - serious
     - The fault shorts the whole output stage.
     - ``make cascode-shorts`` at 189a33e, with the shorts inside stim_source_stage, read load_source 0.052%, 0.061% and 0.047% with the mirror's output cascode shorted, 1.92%, 1.53% and 2.63% with the upper PMOS cascode shorted, and 10.2%, 8.8% and 12.3% with both (tt, ss_cold, ff_hot). The cascode_short fault comes with the channel's layout.
   * - T10
     - A code_sweep with extracted primitives took 12 min 40 s against 30 s.
     - serious
     - code_sweep allows the 101 Newton iterations of the channel's operating point, and the array's taps meet their rails once each.
     - ``make bench-cost`` at d262ab4, and at 43ad4a1 with the six blocks extracted (683 s for code_sweep and 220 s for biphasic against 45 s and 20 s on the schematic), in doc/stim_channel.rst (Simulation cost). .ci/run at 744d231 took 32.8 minutes on 2 cores. Not met are the target of 30 iterations a code point (signoff/pending) and a VSS of hundreds of resistors (doc/primitives.rst).
   * - T11
     - Benches reading device currents void once extraction renames devices.
     - serious
     - Benches read only pins and nets. The return switches' sources are the pins VDDHR and VSSR.
     - ``make renamed`` at 189a33e gave the same 19 figures on the schematic and on its copy with all 331 devices renamed. tests/test_renamed.py runs every bench on the renamed copy.
   * - T12
     - A P+ second ring may not sit in an N-well.
     - serious
     - Each electrode PMOS gets its own well.
     - ``signoff run signoff/primitives.toml`` at 189a33e passed drc, lvs and pex of stim_source_stage, whose upper PMOS cascode sits in an N-well island 2.9 um from the mirror's well inside its P+ second ring. ``make check-placement`` at that commit passed the second-ring rule on all six blocks, with ELEC, REF, VSSR and VDDHR as electrode nets.
   * - T13
     - Channels side by side put ELEC and REF against control pins.
     - serious
     - Channels abut on their rails, every other one mirrored.
     - DRC of two abutted channels. Open, no tile yet.
   * - T14
     - With BALEN high the ratioed shifter drew 4.22 to 4.53 uA (``signoff sim`` at 2078645 with both cases).
     - serious
     - A cross-coupled BALEN shifter.
     - standby read at most 0.025 uA (run at 43ad4a1).
   * - T15
     - signoff/pending called the built balance switch unbuilt.
     - serious
     - benches/balance.sp gives the balance rows.
     - At most 0.357 kOhm, 0.048 mV and 0.0024 uA (run at 43ad4a1).
   * - T16
     - Three subcircuits were defined twice.
     - serious
     - One definition each.
     - tests/test_channel_benches.py passed locally at 5c1cf62. LVS open, no layout yet.
   * - T17
     - ngspice drops a .ic on a missing node, so a powerup case could start safe.
     - serious
     - A case voids unless each .ic node starts within 50 mV.
     - As T16.
   * - T18
     - In 3 of 40 samples the STIM_EN latch lost its bit when LE fell.
     - serious
     - The hd netlist lacks parasitic capacitance, and none is added.
     - Samples 9, 12 and 17 of the run at 5c1cf62, rerun with 1 fF and 0.3 fF on latch nodes, read -0.141% to 0.371%. Hold bench open, no layout yet.
   * - T19
     - benches/standby.sp summed signed pin currents, so 2 uA in at VDDH and out at VDDL read 0 uA.
     - serious
     - standby_ua sums each pin's magnitude, so it is never below any one pin's current.
     - Stand-in cases in tests/test_balance_benches.py read 4.0 uA (2 uA in at VDDH, out at VDDL) and 1.5 uA (0.5 uA out of each pin) at 98fe961. standby is unchanged (``signoff sim`` at each corner).
   * - T20
     - A random fault removed the left dummy gate of prim_pfet's unit device, and every check passed, yet the edge finger lost its neighbour.
     - serious
     - The placement check requires, in the GDS, a dummy gate at each end of every device whose record has dummies.
     - dummy_gate_removed was caught, and drc and lvs passed with it applied (``signoff run signoff/primitives.toml`` at 7b7baf1). tests/test_placement.py has cases with both dummies and with either one missing.
   * - TM1
     - The second-ring rule accepted the device's own type.
     - minor
     - The other type is required.
     - tests/test_placement.py passed locally at cdba284.
   * - TM2
     - ``signoff sim`` refused 2.1e-05 uA as lacking a prefix.
     - minor
     - as_printed for the small figures.
     - ``signoff sim signoff/stim_channel.toml settling --corner`` at each corner, at 5c1cf62, accepted them.
   * - TM3
     - One via1 is rated about 0.29 mA, against 248 uA on CS and DUMP.
     - minor
     - CS and DUMP are drawn by the cell code, not the router, with two vias or more at each landing.
     - tests/test_dac.py traces CS and DUMP through the built stim_dac and requires two vias or more at each of their 10 and 12 landings, and finds a landing left with one via. It passed in the local pytest run at 189a33e.
   * - TM4
     - signoff/pending lacked the supply regulator and the 4x4 tile.
     - minor
     - A row each, later:supply_regulator and later:tile_4x4.
     - The list that ``make pending`` prints.
   * - R1
     - Wide pfet fingers near L = 2 um drew 0.27 uA of bulk current on 5.3 uA (one-device ngspice check, not kept).
     - serious
     - No pfet L within 1.5 to 2.5 um.
     - The sizing study's band rule, and the mirror rows as F4.
   * - R2
     - A ring round the whole array failed LU.2 at 45 places (scratch drc run, not kept).
     - serious
     - A P+ tap strip under the source rails.
     - DRC of prim_cc_array passed in .ci/run at d643cb9.
   * - R3
     - At L = 6 um the mirror's Vdsat reached 1.013 V at ff_hot, against 0.60 V.
     - serious
     - The study limits Vdsat to 0.50 V, and its choice reads 0.366 to 0.478 V.
     - ``make check-sizing`` at 6e9d44f, and the mirror rows as F4.
   * - R4
     - A random layout fault on the cells at 85f87f5 cut prim_mirror_edge's ring, and every check passed.
     - serious
     - The placement check requires closed tap and met1 rings.
     - ring_gap was caught in .ci/run at d643cb9.
   * - R5
     - Bulk current moved load_source by up to 6.57% (scratch ``signoff sim``, not kept).
     - serious
     - An upper PMOS cascode at VCN.
     - load_source read 0.0092% to 0.032% (run at 5c1cf62).
   * - R6
     - A weak 100 nA device at VDDH needs an L of millimetres (square-law estimate).
     - serious
     - Ratioed shifters open their switch without VDDL.
     - The powerup and standby rows, as F6 and T14.
   * - R7
     - Inverter sensing let the returns overlap, 509 to 1,793 uA (scratch ``signoff sim``, not kept).
     - serious
     - Each sense replicates its switch.
     - return_overlap, as S3.
   * - R8
     - In 3 of 40 biphasic samples the channel gave no pulse.
     - serious
     - The latch's missing capacitance (T18).
     - charge_balance_mc missed at -52.4% (run at 43ad4a1).
