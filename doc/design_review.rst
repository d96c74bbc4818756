Review table of the channel plan
================================

We keep this table so that every case raised against the channel plan is tracked to a test or a run that closes it. It has one row for each of the eight serious findings and the twelve minor findings of the design review of the channel plan, one row for each of the four cases of the second review, one row for each of findings 9 to 18 and the three minor findings of the third review, and one row for each fault that our own runs found in the plan or in our checks. Each row names the test, bench row, fault or run that covers it, and says whether that has run yet.

The figures in the failing cases of rows F1 to M12 come from the design review's own ngspice hand checks on the kit's models, at schematic level and without parasitics. The figures of rows S1 to S4 are the second review's hand arithmetic from reading the plan, and nothing behind them was simulated. The failing cases of rows T9 to T18 and TM1 to TM3 are the third review's, from its scratch ``signoff sim`` and ``signoff extract`` runs and small ngspice checks, and where we reran a case the row says so. Rows R1 to R8 rest on runs of ours, which their text names.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - F1
     - At the 0.70 V unit drain of the first plan, a 1/4 unit had a Vdsat of 0.70 V at ff_hot, and full scale fell to 234.1 uA at ff_hot against the 235.6 uA limit. The cascode source moved 0.22 V with code, so the systematic INL took 37% to 55% of its budget.
     - serious
     - VCN holds the units' drain at least 0.35 V above their Vdsat at every corner and code, and the reference unit sits under a replica cascode so that it sees the units' Vds.
     - The full_scale and inl rows of code_sweep in both directions at tt, ss_cold and ff_hot, and the sizing study run at the array's real drain voltage.
     - The sizing study ran at the units' 0.90 V drain in .ci/run of issue 3 (doc/unit_sizing.rst). On the channel's schematic (local signoff run of issue 4, doc/stim_channel.rst) full scale read 247.63 to 247.88 uA in both directions at the three corners, the units' drains sat 0.32 to 0.45 V above Vdsat in a first operating-point check, and INL read at most 0.047 LSB sinking and 0.057 LSB sourcing. No layout yet, so the extracted rows are open.
   * - F2
     - Sinking at 0 Ohm put 4.2 V across a single sink cascode, whose bulk current of 4.2 uA at tt to 6.3 uA at ff_hot reached the ELEC pin. The load change came to 2.69% at ff_hot against the 2% row, and a longer cascode did not help.
     - serious
     - An upper NMOS cascode with its gate at VCN2, near 3 V, takes the excess voltage and sits in triode at 10 kOhm.
     - The load_sink row at ff_hot, with the bench printing the bulk current of the output devices.
     - On the schematic the load_sink row read 0.070% at ff_hot and the bench printed 0.17 uA of bulk current in the sink output devices (local signoff run of issue 4). The source side had the same fault: the PMOS output cascode's bulk current moved the source current by 3.5% to 6.6%, and an upper PMOS cascode mended it (row R5). No layout yet.
   * - F3
     - With the sink cascode shorted, the steering switches took over as cascodes and the load change stayed at 0.4% to 1.2%, so load_sink could never catch the fault.
     - serious
     - The fault shorts the PMOS output cascode instead, where the change was 4.6% to 8.6% across corners, and load_source catches it.
     - The cascode_short fault entry of signoff/stim_channel.toml.
     - not run yet, the output stage is not built
   * - F4
     - The plan left the PMOS mirror size open, and the charge row carries the mirror's error. A 50/0.5 pair gave a sigma of 1.98% (6.4% at mean plus 3 sigma), and 100/1 gave 0.78% (2.84%), which is inside the error of a 40-sample sigma.
     - serious
     - Each side of the PMOS mirror has at least 200 um2 of gate with L of 2 um or more, drawn as separate instances.
     - The prim_mirror_p test cell of signoff/primitives.toml, drawn at that size, with its rows mirror_p_ratio and mirror_p_rout at tt, ss_cold and ff_hot after RC extraction. The pair sigma is part of the sizing study of issue 3, and the charge follows in charge_balance_mc.
     - prim_mirror_p, now 16 fingers of 10 um at L = 3 um a side (480 um2) as the sizing study chose (row R3), met both rows at all three corners after RC extraction in the signoff run of issue 3. The study's mirror-pair Monte Carlo gave a sigma of 0.332% over 200 pairs at 248 uA, against its limit of 0.449%. charge_balance_mc is not run yet, because the channel is not built.
   * - F5
     - Planting every fault on a copy of the whole channel needs 18 to 20 minutes against the 10 allotted, which brings CI to 65 to 67 minutes against its 60.
     - serious
     - ring_metal_cut is planted on the ring test cell of the primitives, the placement faults are command faults without a sign-off pass, and the step times are measured on 2 cores once the channel is signed off, keeping 10 minutes of margin by count.
     - The CI log of the first channel sign-off.
     - not run yet, the channel is not built
   * - F6
     - Without VDDL each cross-coupled level shifter resolved by mismatch, after 40 us at ff_hot and 5.6 ms at ss_cold. With VDDL lost during a pulse the shifters held their switches on and up to 248 uA reached the electrode, while the old power-up row had no load and no mismatch.
     - serious
     - Each shifter gets weak always-on devices of about 100 nA that pull it to the state in which its switch is open. The powerup bench loads 10 kOhm, starts every shifter in the stimulating state and adds the VDDL loss case.
     - The powerup row at tt, ss_cold and ff_hot.
     - The shifters are ratioed stages without a latch instead (row R6), so they have no state without VDDL. The powerup bench, one channel loaded by 10 kOhm from the stimulating state, read 0.0069 uA at ELEC at tt and ss_cold (local signoff run of issue 4) and 0.0067 uA at ff_hot (scratch run). No layout yet.
   * - F7
     - The dlxtp_1 latch has no reset and wakes in a state set by mismatch, so about one channel in four would stimulate once VDDH is up.
     - serious
     - dlrtp_1 latches cleared by the new RESET_B port, and a power-up case with VDDL first, RESET_B low and the latch forced to STIM_EN high at code 31.
     - The powerup row.
     - The power-up case with VDDL first and RESET_B low runs in the powerup bench, inside the figures of row F6. No layout yet.
   * - F8
     - The locked pending list had no row for the primitives, so a primitive row that failed could not be listed and CI would stay red.
     - serious
     - primitives:* is on the locked list, so each open item of the primitives can be named.
     - The lock check (signoff's lock item) of the first CI run of signoff/primitives.toml.
     - ran and passed in .ci/run of issue 2

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - M1
     - The kit's models give an m=N instance a single mismatch draw for all its copies, so the copies of a bit err together and the simulated DNL spread comes out too large.
     - minor
     - The generators draw and netlist every unit and every mirror device as its own instance, one for each finger.
     - tests/test_mirror_geometry.py compares the emitted netlist's device count, W and L with the gates measured in the built GDS of both test mirrors. The sizing study of issue 3 measures m=2 against two instances.
     - tests/test_mirror_geometry.py ran and passed in .ci/run of issue 2. The sizing study of issue 3 measured the m=2 instance at a sigma_u of 2.66% against 1.94% for two instances, 1.37 times, where sqrt(2) is expected (doc/unit_sizing.rst).
   * - M2
     - A first scratch survey of unit pairs showed a few sizes with ten times the spread of their neighbours, and a second run of the same sizes did not repeat it.
     - minor
     - The sizing study counts a run that fails or prints no value as an error of the study, never as a sample.
     - A sizing test fed a garbled run.
     - tests/test_sizing.py feeds the study's parser a truncated output, a NaN, a missing value and an ngspice error line, and each fails the study. It ran and passed in .ci/run of issue 3.
   * - M3
     - The standby estimate was about 40 times low. The kit's Liberty gives about 12 nA for each latch at ff and 100 C, so we expect 0.1 to 0.3 uA.
     - minor
     - The estimate is corrected, and the standby bench measures at the channel's pins and writes the latches through LE in a transient.
     - The standby row.
     - The standby row read 0.00087, 0.00046 and 0.021 uA at tt, ss_cold and ff_hot on the schematic (local signoff run of issue 4). No layout yet.
   * - M4
     - A 9 Ohm strap shared by the NMOS REF return and the unit array moves the source-phase current by 0.5%.
     - minor
     - The NMOS return has its own strap to the VSS pin.
     - The charge_balance row after RC extraction.
     - not run yet, the channel is not built
   * - M5
     - A short-channel bench mirror for IBIAS added up to 8% to the reference and would hide a gain error of the channel.
     - minor
     - The bench mirror is a cascoded pfet_g5v0d10v5 mirror, and every bench prints the IBIAS pin current.
     - The IBIAS current printed by each channel bench.
     - Every channel bench draws IBIAS from a cascoded pfet_g5v0d10v5 mirror and prints the pin current. In the local signoff run at commit 5c1cf62 it read 8.00 to 8.03 uA at the three corners wherever the bias is on (code_sweep, load_sweep, biphasic, settling and the loss case of powerup), and at most 0.0007 uA wherever it is off (standby, balance).
   * - M6
     - The headroom table left out the 0.26 V that the biphasic bench's 100 nF gains by the end of a phase.
     - minor
     - The table includes it, and the sink path keeps 0.42 V at 4.75 V.
     - The charge_balance row of biphasic at ss_cold.
     - not run yet, the channel is not built
   * - M7
     - A centroid tolerance of one grid step would pass bit 4 placed in two edge rows of an even core.
     - minor
     - The core is odd by odd with bit 0 on the centre slot, and the tolerance is one database unit.
     - The bit4_linear fault and a placement test with a bit one step off.
     - Both ran in .ci/run of issue 3. tests/test_placement.py passes a bit one database unit off and fails one just past it, and the bit4_linear fault of signoff/primitives.toml is caught by the placement check.
   * - M8
     - Removing one via of a via array leaves LVS clean, so such a fault tests nothing.
     - minor
     - sink_via_open removes the only via, or the whole via array, at one point of the sink path.
     - The sink_via_open fault.
     - not run yet, the sink path is not laid out
   * - M9
     - A change of CH_PUSH with STIM_EN high could overlap the two REF return switches and draw 5.9 mA.
     - minor
     - The decode is break-before-make, and the settling bench prints the peak VDDH current of a reversal. Row S3 extends this case.
     - The reversal stretch row.
     - The settling bench reverses both ways. The reversal stretch row read 2,273 to 4,504 uA on the schematic, over its 500 uA as expected, and the return switches' series current stayed under 0.0015 uA (row S3).
   * - M10
     - A settling figure of 0 us would pass when the code step never latches.
     - minor
     - The figure is taken against the full-scale window, and the measurement fails when the current never reaches it.
     - A settling test with a step that does not latch.
     - The settling bench voids its run when a step never reaches the full-scale window, and tests/test_transient_benches.py holds a sink that never moves to that, on a stand-in channel.
   * - M11
     - The D, GATE and Q pins of the hd latch are on li1 only, which a router on met1 and met2 cannot reach directly.
     - minor
     - The router reaches them through mcon placed on the hd cells' own grid of 0.46 um by 0.34 um.
     - LVS of the channel.
     - not run yet, the router and the channel are not built
   * - M12
     - A reference unit placed in the dummy ring would sit where edge effects are worst.
     - minor
     - The reference unit takes a slot of the core.
     - The placement check's map of the core.
     - The placement check's --core rule fails if a unit on DREF sits in the outer ring of slots. It passes prim_cc_array, and its tests fail a drawn array with the reference in the ring. Both ran in .ci/run of issue 3.

Second review
-------------

None of the parts behind these cases is built yet, so each row carries the rule that its part must keep once it is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - S1
     - The powerup bench loads only ELEC to REF, so it sees current only through a closed switch at each end. A PMOS return whose shifter defaults to closed ties REF to VDDH after a VDDH ramp without VDDL, and the row reads about 0 uA. With both returns closed VDDH is shorted through 400 Ohm, and the row still reads 0 uA.
     - second review
     - In each of the three power-up cases the bench also loads ELEC and REF separately with 10 kOhm to VSS and then to VDDH, and checks each pin's current and the VDDH current beside the locked powerup row.
     - The rows powerup_pins and powerup_supply of signoff/stim_channel.toml, at tt, ss_cold and ff_hot.
     - not built yet, listed in signoff/pending
   * - S2
     - No bench sets BALEN high and no row bounds the balance switch's resistance, so a switch that never closes, or an interlock that misses one output path, passes every row. A pulse inside the 3% charge row may leave 0.74 nC, which is 7.4 mV on 100 nF and 0.74 V after 100 pulses of one sign.
     - second review
     - The balance switch may have at most 1 kOhm anywhere from VSS to VDDH, a tenth of the 10 kOhm load. A balance bench at all corners, with the 100 nF precharged, BALEN and STIM_EN high and code 31 in both directions, checks the discharge and that every output and return switch is open.
     - The rows balance_resistance, balance_residual and balance_paths_open of signoff/stim_channel.toml.
     - not built yet, listed in signoff/pending
   * - S3
     - The settling bench reverses in one direction only. With 5 ns of dead time, 10 ns for each switch and 20 ns for the NMOS return to open, a reversal from source to sink overlaps the returns and draws about 12 mA, which a reversal from sink to source never shows. Source mode also draws 2 x 248 = 496 uA, about 520 uA with the bias branches, so a correct channel exceeds the 500 uA reversal stretch row.
     - second review
     - The bench reverses both ways at every corner, and an own check fails if the two return switches ever conduct together. We expect the reversal stretch row to stay unmet by this arithmetic, because the mirror input branch carries the full DAC current, and we record it as out of reach unless the mirror input current is reduced.
     - The row return_overlap of signoff/stim_channel.toml, from the settling bench reversing both ways, and the reversal stretch row.
     - On the schematic return_overlap read at most 0.0015 uA at the three corners (local signoff run of issue 4), after the return switches' break-before-make was made to sense the switches themselves (row R7). Before that it read 509 to 1,793 uA. No layout yet.
   * - S4
     - The placement check asks only for one closed ring of the device's own type, so an electrode device with only its inner ring passes. The upper sink cascode without its outer ring keeps DRC and LVS clean, and no simulation models the substrate current that the tissue can inject.
     - second review
     - The devices whose drains reach ELEC or REF get a second closed ring, as the channel plan states in Power and substrate. The plan does not give that ring's type and net, which are fixed when the output stage is drawn. The check requires both closed rings, and ring_removed is planted on an outer ring as well.
     - The placement check and the ring_removed fault on an outer ring.
     - Built in issue 3. The placement check requires a second closed ring round every device whose diffusion reaches ELEC or REF. prim_elec_nfet (second ring N+ in an N-well ring) and prim_elec_pfet (second ring P+) pass it, and the ring_removed_outer fault, which leaves out the second ring of prim_elec_nfet, is caught. The ring types of these cells are our choice until the output stage is drawn. All of it ran in .ci/run of issue 3.

Third review
------------

The third review read the layout plan and the built schematic with its benches. Its findings are numbered 9 to 18, and the rows keep those numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - T9
     - The planned cascode_short fault shorts only the mirror's output cascode, and the upper PMOS cascode takes over. load_source read 0.052%, 0.061% and 0.047% at tt, ss_cold and ff_hot. The upper cascode shorted alone gave 1.92%, 1.53% and 2.63%, and both together, from the mirror device's drain to ELEC, 10.2%, 8.8% and 12.3%.
     - serious
     - The fault shorts the whole output cascode stage in both views. The single-device shorts are recorded, not planted.
     - The cascode_short fault entry, and a schematic run of all three shorts.
     - not run yet
   * - T10
     - The CI table cannot close on an extracted netlist. Magic's RC netlist of prim_cc_array has 16,194 resistors, 16,046 of them on VSS, and one code_sweep with the extracted array and PMOS mirror in place took 12 min 40 s against 30 s, with gmin stepping at 56 of 64 points.
     - serious
     - Converge the benches, draw straps and taps that extract as chains, and measure the benches with extracted primitives before the channel layout.
     - A bench-cost run with the extracted primitives, and CI timed on 2 cores.
     - not run yet
   * - T11
     - load_sweep reads the body currents of XUC and XSC, and settling the drain currents of XRH and XRL. Extraction renumbers the devices, so both benches void and five rows fail.
     - serious
     - The NMOS return's source strap becomes the port VSSR, benches read only ports and labelled nets, and a diagnostic that needs a device name prints no judged figure.
     - Every bench run on a netlist with the devices renamed.
     - not run yet. The balance bench added here reads ELEC and REF only.
   * - T12
     - The second ring of an ELEC or REF device is a VSS P+ ring, which may not sit in an N-well (diff/tap.11), so one continuous N-well cannot hold the electrode PMOS devices.
     - serious
     - Each such PMOS gets a well island in its own ring, at least 2.0 um from other wells (nwell.8).
     - DRC of the source_stage block and the placement check's second-ring rule.
     - The second-ring rule now requires a ring of the other type (row TM1). DRC of source_stage not run yet.
   * - T13
     - Channels side by side would put the control pins of one against the ELEC and REF pins of the next, and the latch row's 1.8 V well against a VDDH well.
     - serious
     - Channels of a column abut on the VDDH and VSS rails, every other one mirrored, columns are separated by a routing channel, and every N-well keeps 1.0 um from the left and right edges.
     - A DRC run of two channels abutted on their rails, when the tile is built.
     - not run yet
   * - T14
     - With STIM_EN low and BALEN high, the ratioed BALEN shifter draws its load current for as long as balance is held. We reran the case with the standby bench's new balance case on the schematic before the fix (scratch ``signoff sim`` runs at commit 2078645 with the new bench) and read 4.22, 4.26 and 4.53 uA at tt, ss_cold and ff_hot against the 1 uA row.
     - serious
     - The BALEN shifter is cross-coupled (latching_shifter in spice/stim_channel.spice) and draws no current in either state. The standby bench has a second case with BALEN high, checks that the balance switch is closed in it and open in the first, and reports the larger case.
     - The standby row with both cases, and the powerup and powerup_supply rows, at tt, ss_cold and ff_hot. tests/test_balance_benches.py holds the larger case in both orders and voids a run whose balance switch never closes, on a stand-in channel.
     - met on the schematic in the local signoff run at commit 5c1cf62. Standby read 0.00088, 0.00046 and 0.021 uA, powerup 0.0069, 0.0065 and 0.0067 uA and powerup_supply 0.39, 0.33 and 0.49 uA at tt, ss_cold and ff_hot. No layout yet.
   * - T15
     - signoff/pending said that the balance switch and the BALEN interlock were not built, but both were in the schematic. A scratch bench of the review measured at most 329 Ohm at ss_cold against the 1 kOhm row.
     - serious
     - benches/balance.sp gives the figures of the rows balance_resistance, balance_residual and balance_paths_open, and the pending rows name the schematic figures.
     - The three balance rows at tt, ss_cold and ff_hot. tests/test_balance_benches.py holds the bench's figures to hand figures on a stand-in channel, picks the worse direction in both orders, and shows that a failed interlock reads past the rows.
     - met on the schematic in the local signoff run at commit 5c1cf62: at most 0.346 kOhm, 0.047 mV and 0.0018 uA. At ss_cold the resistance read 0.329 kOhm, as the review found. No layout yet.
   * - T16
     - hv_driver, pmos_on_sense and nmos_off_sense were defined at the top level and again inside stim_channel. ngspice takes the nested copy, and netgen makes a second cell class of it.
     - serious
     - One definition of each, at the top level. The two copies were the same text, so no device changed.
     - LVS of the channel. tests/test_channel_benches.py fails on any subcircuit of the schematic and its includes that is defined twice.
     - The test ran and passed locally. LVS of the channel not run yet.
   * - T17
     - ngspice drops a .ic on a node that does not exist with a warning. After extraction the power-up bench's start state could be lost, and the cases would start from the safe state and pass.
     - serious
     - Each case of benches/powerup.sp reads every node that a .ic names at its first time point and voids the run unless each sits within 50 mV of its value.
     - tests/test_channel_benches.py runs powerup on the schematic three ways: as it is, with the level shifter's node N renamed, and with the balance shifter started closed. The second and third must void, the first must not.
     - The three tests ran and passed locally. In scratch ``signoff sim`` runs at tt, a copy with N renamed was voided by signoff on ngspice's own warning as well, and a copy with a wrong start value on the bench's check alone.
   * - T18
     - In 3 of 40 samples the dlrtp_1 holding STIM_EN fell to 0 when LE fell. The kit's cell netlist carries no parasitic capacitance, and with 1 fF on two inner nodes and 0.3 fF on a third the samples held.
     - serious
     - A hold bench on the extracted latch row over 40 samples. No capacitor is added to the channel to pass.
     - The hold bench, and charge_balance_mc after extraction.
     - We reran the biphasic deck of samples 9, 12 and 17 from the local signoff run at commit 5c1cf62, as signoff runs them (its start-up file, with num_threads=1 and ngbehavior=hsa, and seed = sample). Without capacitors each gave no pulse (about 0.019 nC a phase, -56.7% for sample 12), and the STIM_EN latch's Q read 1.8 V during the LE pulse and 0 V 0.9 us after it. With 1 fF on a_560_425# and a_711_21# and 0.3 fF on a_654_47# of that latch, Q held and the net charge read -0.141%, -0.028% and 0.371% (samples 12, 17 and 9). Sample 12 of the run at commit 2078645 gave the same picture, no pulse without the capacitors and -0.130% with them. The hold bench is not run yet.

Third review, minor
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - TM1
     - The second-ring rule of the placement check accepted a second ring of the device's own type.
     - minor
     - The rule requires a closed second ring of the other type, and the finding names that type.
     - tests/test_placement.py with two N+ rings round a PMOS and two P+ rings round an NMOS, both of which must fail.
     - ran and passed locally, with PLACEMENT PASS on both configurations
   * - TM2
     - return_overlap read 2.1e-05 uA at tt, which ``signoff sim`` refused as a figure that seemed to lack its unit's prefix.
     - minor
     - as_printed lists return_overlap_ua, and also standby_ua, path_peak_ua and residual_mv, whose right values are as small.
     - The settling bench at each corner alone.
     - ``signoff sim signoff/stim_channel.toml settling --corner X``, one corner at a time in scratch runs with the schematic and the settling bench of commit 5c1cf62, accepted 2.1e-05, 1.4e-08 and 0.0015 uA at tt, ss_cold and ff_hot
   * - TM3
     - CS and DUMP carry up to 248 uA on router wires, and one via1 is rated about 0.29 mA.
     - minor
     - Two vias at each landing.
     - A router test that counts them.
     - not run yet

Found in our own runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Status
   * - R1
     - The kit's pfet_g5v0d10v5 model gives wide fingers with L near 2 um a large bulk current. A single device of W = 10 um at ff and 85 C, with 2 V source to drain and 1.1 V source to gate, drew 0.27 uA of bulk current on 5.3 uA of drain current at L = 2 um, against 2 nA at L = 2.5 um and 2 pA at L = 1 um (a one-device ngspice operating point run in issue 2, not kept in the repository). A PMOS test mirror at L = 2 um reached a ratio error of 1.2% and an output resistance near 0.1 MOhm at ff_hot in the schematic sizing runs of issue 2, which were scratch runs and are not kept either.
     - serious
     - The PMOS test mirror uses L = 3 um for the mirror devices and the cascodes, as the sizing study chose (row R3). The channel plan asks for L of 2 um or more, so the channel's PMOS mirror and the sizing study keep wide pfet fingers away from L of about 1.5 to 2.5 um.
     - The mirror_p_ratio and mirror_p_rout rows of signoff/primitives.toml, and the mirror-pair Monte Carlo of the sizing study.
     - The rows met at all three corners at L = 6 um in .ci/run of issue 2, and at L = 3 um in the signoff run of issue 3. The sizing study keeps every pfet L out of 1.5 to 2.5 um.
   * - R2
     - A closed P+ ring round the whole unit-source array, as the channel plan draws it, leaves the inner units more than 15 um from a tap. A first trial prim_cc_array of 47 um by 59 um, drawn with a scratch unit of two fingers of 2 um by 2 um and no inner taps, failed Magic's rule LU.2 at 45 places in a scratch run of signoff's drc check in issue 3.
     - serious
     - A P+ tap strip runs under the source rail of every row but the bottom one, which the ring reaches.
     - The drc check of prim_cc_array in signoff/primitives.toml.
     - ran and passed in .ci/run of issue 3
   * - R3
     - prim_mirror_p of issue 2 drew the PMOS mirror devices as 8 fingers of 10 um at L = 6 um. At 248 uA their Vdsat is 0.911 V at tt, 0.773 V at ss_cold and 1.013 V at ff_hot (doc/unit_sizing.rst), against the 0.60 V that the headroom table of the channel plan allots to the mirror, Vdsat and margin together.
     - serious
     - The sizing study chooses the mirror under a Vdsat of at most 0.50 V at every corner as well as its sigma limit. It chose 16 fingers of 10 um at L = 3 um, with a Vdsat of 0.430 V, 0.366 V and 0.478 V. The bench's cascode bias diode moved from W = 1 um to 1.5 um, because the old bias left the input cascode of the new mirror in triode and gave a ratio error of 0.35% at ff_hot.
     - doc/unit_sizing.rst, and the mirror_p_ratio and mirror_p_rout rows of signoff/primitives.toml.
     - The study and both rows ran in .ci/run of issue 3. The channel's source path has not been simulated yet.
   * - R4
     - A random draw of six layout faults on the primitive cells of commit 85f87f5 (issue 10) found one that passed every check of signoff/primitives.toml. The guard ring of prim_mirror_edge was cut open on its left side through tap, li1 and met1, 1 um long, with DRC, LVS, extraction and both mirror benches still passing.
     - serious
     - The placement check reads every cell of signoff/primitives.toml and fails on any thick-oxide device without a closed tap ring and a closed met1 ring of its type round it.
     - The ring_gap fault of signoff/primitives.toml, whose patch leaves a 1 um gap in one side of every ring.
     - caught by the placement check in .ci/run of issue 3
   * - R5
     - In the first channel schematic the PMOS mirror's output cascode carried 4.9 V when sourcing into 0 Ohm, and its bulk current moved the source current by 4.93%, 3.50% and 6.57% at tt, ss_cold and ff_hot in load_sweep (scratch signoff sim runs of issue 4). The mirror devices also sat in triode, at 0.33 V against a Vdsat of 0.39 to 0.53 V.
     - serious
     - An upper PMOS cascode with its gate at VCN takes the excess voltage, and the VCP diode is longer (L = 4 um), which gives the mirror devices more voltage.
     - The load_source row on the schematic.
     - 0.017%, 0.032% and 0.0092% at tt, ss_cold and ff_hot (local signoff run of issue 4)
   * - R6
     - A weak always-on device of about 100 nA on a cross-coupled level shifter needs an L of several millimetres at a gate voltage of VDDH (square-law estimate), or a bias that draws current in standby.
     - serious
     - Each shifter is a ratioed stage without a latch. Its input at VDDL pulls against a weak PMOS load, so without VDDL the switch is open. The load draws 4.2 to 4.5 uA while its switch is on, and 0.03 to 1.2 nA off (ngspice check of one shifter).
     - The powerup and standby rows.
     - met on the schematic (row F6 and M3)
   * - R7
     - The first break-before-make of the return switches sensed each gate with an inverter at mid-supply. The NMOS return turned on while the PMOS return still conducted, and return_overlap read 509 to 1,793 uA (scratch signoff sim runs of issue 4).
     - serious
     - Each sense is a replica of its switch at twice the width against a weak load, so it reports the switch on until the switch carries about a microamp, and strong drivers hold each gate against the coupling of REF's swing.
     - The return_overlap row.
     - at most 0.0015 uA on the schematic (row S3)
   * - R8
     - In 3 of 40 mismatch samples of the biphasic bench the channel gave no pulse. In sample 12 the STIM_EN latch, a sky130_fd_sc_hd__dlrtp_1, took its 1 while LE was high and fell back to 0 when LE fell, with D held, also with a time step of 20 ns (local runs of issue 4).
     - serious
     - The cause is the missing parasitic capacitance of the kit's hd cell netlist (row T18). No capacitor is added to the channel.
     - The charge_balance_mc row, and the hold bench on the extracted latch row.
     - missed on the schematic, -52.8% at mean plus 3 sigma in the local signoff run at commit 5c1cf62, listed in signoff/pending

How a row closes
----------------

A row closes when its covering test has run in CI and passed. Its status then names that run. A test that runs and fails leaves the row open, and its part stays on the pending list until it passes.
