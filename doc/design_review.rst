Review table of the channel plan
================================

This table follows each finding against the channel plan to what covers it. F and M rows are the serious and minor findings of the first review, S rows the second, T and TM rows the later rounds under the review's numbers, and R rows faults of our own runs. Reviewers' cases come from reading and from schematic ngspice checks without parasitics. "Run at 43ad4a1" is ``signoff run signoff/stim_channel.toml`` at that commit. Channel rows stay open until the channel is laid out and extracted.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Units at the triode knee gave 234.1 uA full scale at ff_hot.
     - serious
     - VCN keeps the units 0.35 V above Vdsat, and the reference has a replica cascode.
     - Full scale 247.61 to 247.88 uA, INL at most 0.057 LSB (run at 43ad4a1).
   * - F2
     - Bulk current in the sink cascode moved load_sink to 2.69% at ff_hot.
     - serious
     - An upper NMOS cascode at VCN2.
     - load_sink at most 0.070% (run at 43ad4a1).
   * - F3
     - With the sink cascode shorted the load change stayed at 0.4% to 1.2%.
     - serious
     - The fault shorts the PMOS output stage (T9).
     - cascode_short, open until the layout.
   * - F4
     - A 50/0.5 PMOS mirror pair gave a sigma of 1.98%.
     - serious
     - At least 200 um2 a side at L of 2 um or more.
     - Pair sigma 0.332% (``make check-sizing`` at 6e9d44f). mirror_p rows met after extraction (.ci/run at d643cb9).
   * - F5
     - Faults on the whole channel would bring CI to 65 to 67 minutes.
     - serious
     - ring_metal_cut on the ring test cell, placement faults without sign-off.
     - The CI log of the first channel sign-off, open.
   * - F6
     - Without VDDL the cross-coupled shifters resolved by mismatch and drove up to 248 uA.
     - serious
     - Ratioed shifters (R6), and a loaded powerup bench with VDDL loss.
     - powerup at most 0.0069 uA from the power-up bench's .ic start (run at 43ad4a1).
   * - F7
     - The dlxtp_1 has no reset, so one channel in four would stimulate at power-up.
     - serious
     - dlrtp_1 latches cleared by RESET_B.
     - powerup, as F6.
   * - F8
     - The locked pending list had no primitives row.
     - serious
     - primitives:* is on the list.
     - The lock check in .ci/run at d00f718.
   * - M1
     - An m=N instance takes one mismatch draw for all copies.
     - minor
     - One instance for each unit and mirror device.
     - sigma_u 2.66% for m=2 and 1.94% for two instances (``make check-sizing`` at 6e9d44f).
   * - M2
     - Unit-pair outliers that a rerun did not repeat.
     - minor
     - The study fails on a run without a value.
     - tests/test_sizing.py (.ci/run at 6e9d44f).
   * - M3
     - The standby estimate was about 40 times low.
     - minor
     - Standby is measured at the pins.
     - standby, as T14.
   * - M4
     - A strap shared with the array moves the source current by 0.5%.
     - minor
     - The NMOS return has its own strap.
     - charge_balance after extraction, open.
   * - M5
     - A short-channel bench mirror added up to 8% to IBIAS.
     - minor
     - A cascoded bench mirror, and IBIAS printed.
     - IBIAS 8.00 to 8.03 uA (run at 43ad4a1).
   * - M6
     - The headroom table left out 0.26 V on the 100 nF.
     - minor
     - The table includes it.
     - charge_balance -0.096% at ss_cold (run at 43ad4a1).
   * - M7
     - A one-step centroid tolerance passes bit 4 in two edge rows.
     - minor
     - An odd core and a tolerance of one database unit.
     - tests/test_placement.py (.ci/run at 6e9d44f). bit4_linear caught at d643cb9.
   * - M8
     - Removing one via of an array leaves LVS clean.
     - minor
     - sink_via_open removes the whole array.
     - sink_via_open, open.
   * - M9
     - A CH_PUSH change could overlap the returns and draw 5.9 mA.
     - minor
     - Break-before-make returns.
     - return_overlap, as S3.
   * - M10
     - A settling figure of 0 us passes a step that never latches.
     - minor
     - A run short of the full-scale window is void.
     - test_sink_that_never_moves_voids_the_run.
   * - M11
     - The hd latch's pins are on li1 only.
     - minor
     - mcon landings on the hd grid.
     - LVS of the channel, open.
   * - M12
     - A reference unit in the dummy ring sits at the worst edge.
     - minor
     - The reference takes a core slot.
     - The --core rule's tests (.ci/run at 6e9d44f).
   * - S1
     - Powerup loads ELEC to REF only, so a closed return reads about 0 uA.
     - not graded
     - Each pin loaded alone, and the VDDH current checked.
     - powerup_supply 0.33 to 0.49 uA from the power-up bench's .ic start (run at 43ad4a1), missed from an unset start (R9). powerup_pins open.
   * - S2
     - No bench sets BALEN or bounds the balance switch.
     - not graded
     - A balance bench, at most 1 kOhm.
     - The balance rows, as T15.
   * - S3
     - The settling bench reversed one way only.
     - not graded
     - Both ways, with return_overlap through both returns.
     - return_overlap at most 0.096 uA, reversal stretch row 3,382 to 5,791 uA (run at 43ad4a1).
   * - S4
     - An electrode device with only its inner ring passed.
     - not graded
     - A second ring of the other type.
     - ring_removed_outer caught (.ci/run at d643cb9).
   * - T9
     - The planned cascode_short read load_source 0.047% to 0.061%.
     - serious
     - The fault shorts the whole output stage.
     - ``make cascode-shorts`` at 189a33e: 0.047% to 0.061% with the mirror's cascode shorted, 1.53% to 2.63% with the upper one, 8.8% to 12.3% with both.
   * - T10
     - A code_sweep with extracted primitives took 12 min 40 s against 30 s.
     - serious
     - itl1 = 300, and array taps that meet their rails once.
     - ``make bench-cost`` at 43ad4a1, six blocks extracted: code_sweep 683 s and biphasic 220 s against 45 s and 20 s. Open until the extracted channel fits CI.
   * - T11
     - Device probes void once extraction renames the devices.
     - serious
     - Benches read pins and nets only, the returns' sources are VDDHR and VSSR.
     - ``make renamed`` at 189a33e, 19 figures equal with all 331 devices renamed.
   * - T12
     - A P+ second ring may not sit in an N-well.
     - serious
     - An N-well island for each electrode PMOS.
     - drc, lvs and pex of stim_source_stage (``signoff run signoff/primitives.toml`` at 189a33e), and the second-ring rule on all six blocks (``make check-placement`` at 189a33e).
   * - T13
     - Channels side by side put ELEC and REF against control pins.
     - serious
     - Channels abut on their rails, every other one mirrored.
     - DRC of two abutted channels, open until the tile.
   * - T14
     - With BALEN high the ratioed shifter drew 4.22 to 4.53 uA.
     - serious
     - A cross-coupled BALEN shifter.
     - standby at most 0.025 uA (run at 43ad4a1).
   * - T15
     - signoff/pending called the built balance switch unbuilt.
     - serious
     - benches/balance.sp.
     - At most 0.357 kOhm, 0.048 mV and 0.0024 uA (run at 43ad4a1).
   * - T16
     - Three subcircuits were defined twice.
     - serious
     - One definition each.
     - tests/test_channel_benches.py. LVS open.
   * - T17
     - ngspice drops a .ic on a missing node, so a case could start safe.
     - serious
     - A case voids unless each .ic node starts within 50 mV.
     - As T16.
   * - T18
     - In 3 of 40 samples the STIM_EN latch lost its bit when LE fell.
     - serious
     - A hold bench on the extracted latch row. The schematic's hd netlist lacks parasitic capacitance and keeps the fault.
     - latch_hold and latch_hold_mc in signoff/primitives.toml: no bit lost at the three corners or in 40 samples, margin at least 1.536 V (run at 6b97740). With the extracted row in the channel, charge_balance_mc reads -0.88% to 0.72%.
   * - T19
     - Standby summed signed pin currents, so 2 uA in at VDDH and out at VDDL read 0 uA.
     - serious
     - standby_ua sums each pin's magnitude.
     - Stand-in cases read 4.0 and 1.5 uA (tests/test_balance_benches.py).
   * - T20
     - A random fault removed a dummy gate of prim_pfet and every check passed.
     - serious
     - The placement check requires a dummy gate at each end.
     - dummy_gate_removed caught (``signoff run signoff/primitives.toml`` at 7b7baf1).
   * - TM1
     - The second-ring rule accepted the device's own type.
     - minor
     - The other type is required.
     - tests/test_placement.py.
   * - TM2
     - ``signoff sim`` refused 2.1e-05 uA as lacking a prefix.
     - minor
     - as_printed for small figures.
     - settling at each corner (``signoff sim`` at 5c1cf62).
   * - TM3
     - One via1 is rated about 0.29 mA, against 248 uA on CS and DUMP.
     - minor
     - Cell-code straps with two vias or more a landing.
     - tests/test_dac.py counts every landing.
   * - TM4
     - signoff/pending lacked the supply regulator and the 4x4 tile.
     - minor
     - A row each under later.
     - ``make pending``.
   * - R1
     - Wide pfet fingers near L = 2 um drew 0.27 uA of bulk current on 5.3 uA (scratch run).
     - serious
     - No pfet L from 1.5 to 2.5 um.
     - The sizing study's band rule.
   * - R2
     - A ring round the whole array failed LU.2 at 45 places (scratch run).
     - serious
     - A P+ tap strip under the source rails.
     - DRC of prim_cc_array (.ci/run at d643cb9).
   * - R3
     - At L = 6 um the mirror's Vdsat reached 1.013 V at ff_hot.
     - serious
     - Vdsat at most 0.50 V.
     - 0.366 to 0.478 V (``make check-sizing`` at 6e9d44f).
   * - R4
     - A random fault cut prim_mirror_edge's ring at 85f87f5 and every check passed.
     - serious
     - Closed tap and met1 rings are required.
     - ring_gap caught (.ci/run at d643cb9).
   * - R5
     - Bulk current moved load_source by up to 6.57% (scratch run).
     - serious
     - An upper PMOS cascode at VCN.
     - load_source 0.0092% to 0.032% (run at 5c1cf62).
   * - R6
     - A weak 100 nA device at VDDH needs an L of millimetres (square-law estimate).
     - serious
     - Ratioed shifters.
     - powerup and standby, as F6 and T14.
   * - R7
     - Inverter sensing let the returns overlap, 509 to 1,793 uA (scratch run).
     - serious
     - Each sense replicates its switch.
     - return_overlap, as S3.
   * - R8
     - In 3 of 40 biphasic samples the channel gave no pulse.
     - serious
     - The latch's missing capacitance (T18).
     - charge_balance_mc on the schematic missed at 89,172% (run at 6b97740), met with the extracted latch row.
   * - R9
     - VDDH rising with VDDL at 0 V leaves the BALEN shifter's LSB_N between the rails, and BALH's inverter draws hundreds of microamps from VDDH.
     - minor
     - Documented, no circuit change.
     - powerup_supply, missed from an unset start.
