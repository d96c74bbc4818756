Channel schematic
=================

spice/stim_channel.spice is the channel's schematic, a SPICE netlist kept as source rather than generated, after the plan in the architecture (The channel, Circuit). It instances the eight blocks (stim_latch_row, stim_shifters, stim_bias, stim_dac, stim_sink_stage, stim_source_stage, stim_return and stim_balance) from the generators' netlists in build/spice/, which doc/channel_blocks.rst describes, and holds no device of its own. Every row of the specification is measured on it before the channel is laid out.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - VDDH, VDDL, VSS
     - supply
     - 5 V stimulation supply, 1.8 V logic supply, the one ground
   * - VDDHR, VSSR
     - supply
     - source straps of the PMOS and NMOS REF return switches, which the tile joins to VDDH and VSS at the pads
   * - IBIAS
     - VDDH
     - 8 uA reference current into the channel
   * - AMPL0 to AMPL4, STIM_EN, CH_PUSH, BALEN
     - VDDL
     - latched control bits
   * - LE, RESET_B
     - VDDL
     - latch enable (transparent while high) and latch clear (while low)
   * - ELEC, REF
     - VDDH
     - electrode and reference electrode

Normal operation
----------------

The eight control bits pass the dlrtp_1 latches of stim_latch_row, which LE opens and RESET_B clears. hd gates at VDDL in the same block decode them. ACT is STIM_EN and not BALEN, the sink request is ACT and not CH_PUSH, and the source request is ACT and CH_PUSH. Each amplitude bit reaches its level shifter only while ACT is high, so that no shifter conducts in standby.

stim_shifters holds the nine level shifters. Each but the one for BALEN is a ratioed stage without a latch, an NMOS of 4 um driven at VDDL against a PMOS load of 0.42 um at L = 20 um, followed by two 5 V inverters. With VDDL missing or lost the input is low and the load holds the switch open. This default needs none of the weak always-on devices of the plan, which at about 100 nA with the gate at VDDH would need an L of several millimetres by a square-law estimate with the units' transconductance, or a bias that draws current in standby. The load draws 4.2 to 4.5 uA, and only while its switch is on. Off, the shifter draws 0.03 to 1.2 nA (a plain ngspice check of one shifter at tt, ss_cold and ff_hot).

IBIAS enters through a series switch into the reference unit of prim_cc_array under a replica cascode (4 um at L = 1 um, 1/31 of the output cascode). The top of that stack is VBN, the gate of all 31 units. Unit-size sinks on VBN feed a PMOS diode, whose copies set VCN (a diode of 1 um at L = 8 um) and VCN2 (two stacked diodes of 1 um at L = 3 um). The VCN2 diodes are 3 um long rather than 1 um, so that the upper sink cascode carries less voltage at low codes and with it less bulk current. A second unit-size sink feeds the PMOS diode (1 um at L = 4 um) that sets VCP.

Each bit's drain goes to a steering pair scaled with its weight (1 um at L = 0.5 um a unit). A bit that is on joins the cascode source CS, and a bit that is off joins DUMP, which a dummy cascode at VCN holds near CS. The sink cascode and the mirror-input cascode (124 um at L = 1 um each) share CS, and their gates switch between VCN and VSS. They are this wide so that their Vgs moves little with code, which keeps the systematic INL low. The upper sink cascode (62 um at L = 1 um) at VCN2 sits between the sink cascode and ELEC.

The mirror-input cascode feeds prim_mirror_p, whose output cascode gate switches between VCP and VDDH. The mirror generator has separate ports for the two cascode gates (CASC, CASCOUT) so that the channel can switch the output cascode alone, and the mirror_p bench ties them together. An upper PMOS cascode (100 um at L = 1 um) with its gate at VCN sits between the mirror's output and ELEC, as the upper NMOS cascode does on the sink side, because without it the mirror's output cascode carries almost all of VDDH at 0 Ohm and its bulk current moves the source current past the 2% load row (doc/design_review.rst, row R5). The two output paths are not break-before-make, because an overlap during a reversal can only share the DAC current between them, as the settling bench's reversal figures show.

The REF return switches are a PMOS of 60 um and an NMOS of 20 um, both at L = 0.5 um. They are break-before-make by feedback, so that one opens before the other closes whatever the delays of the shifters. The NMOS return's gate rises only once the PMOS return's gate is high, and the PMOS return's gate falls only once the NMOS return's gate is low. Each return's source is a pin of its own, VDDHR and VSSR, with its body on VDDH or VSS. REF's current then stays out of the PMOS mirror's supply strap and the units' ground strap, and a bench can read each switch's current at its pin.

The balance switch is a transmission gate between ELEC and REF, an NMOS of 10 um and a PMOS of 20 um at L = 0.5 um. Its shifter, LSB, is cross-coupled rather than ratioed, because balance is held between pulses, most of an implant's time, and a ratioed load would draw its current all that while. An hd inverter gives BAL's complement, and two pull-downs of 4 um driven at VDDL by BAL and its complement flip a pair of PMOS loads of 0.42 um at L = 1 um, so the stage draws no current in either state. Without VDDL both pull-downs are off, and the output and return switches stay open. After VDDH rises with VDDL at 0 V, LSB_N can be left between the rails, and BALH's inverter then draws several hundred microamps from VDDH until VDDL returns.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
   * - code_sweep
     - DC, LE high, codes 0 to 31 by one DC sweep in each direction into 10 kOhm between ELEC and REF
   * - load_sweep
     - DC, code 31, 0 to 10 kOhm in 1 kOhm steps in each direction
   * - biphasic
     - transient, code 31, 100 us cathodic, 20 us with STIM_EN low, 100 us anodic, into 10 kOhm and 100 nF
   * - settling
     - transient, code 0 to 31 in each direction, then a CH_PUSH reversal each way at code 31
   * - standby
     - transient, code 31 and STIM_EN written, then STIM_EN low, once with BALEN low and once with BALEN written high, the magnitudes of the currents at the channel's own pins added
   * - powerup
     - transient, VDDH ramped alone, VDDL first with RESET_B low, and VDDL lost during a pulse, from the stimulating state
   * - balance
     - transient, ELEC and REF ramped together from VSS to VDDH in 2 ms with BALEN high, for the switch resistance (STIM_EN low) and the open paths (STIM_EN high at code 31, each direction), then a 10 kOhm and 100 nF load precharged to 0.74 V, driven at code 31 until BALEN is written high and read 10 ms later, in each direction

Every bench draws IBIAS from a cascoded pfet_g5v0d10v5 mirror, prints the IBIAS pin current, and writes its raw currents to its run folder. benches/measure.py, run after code_sweep and biphasic, recomputes full scale, DNL, INL and net charge from those files, and prints the Newton iterations of the run, which no row judges.

Every bench reads only the channel's pins and nets, never a device, because extraction renumbers the devices. ``make renamed`` runs the seven benches at tt on the schematic and on a copy with every device renamed (dogstim/renamed.py), and compares the 19 figures that the rows judge. tests/test_renamed.py runs every bench on the renamed copy in CI.

The settling bench reads each return switch's current at its source pin, VDDHR or VSSR. The series path through both carries the smaller of the two, counted only in the path's direction, into VDDHR and out of VSSR. Each pin also carries spikes of a few microamps, under 1 ns long, from its gate's edges and from REF's swing through the switch's own capacitance, so the bench averages each pin's current over 10 ns before it takes the smaller. A spike then counts by its charge, and the window stays well inside the break-before-make gap of about 25 ns. The plan's first reading, VSSR with the load current at REF, counts the charge of REF's own capacitance as overlap, because the NMOS return carries it when REF falls. In scratch runs of the settling bench, not kept, that reading gave 699 uA at tt, the two pins' forward currents without the average 0.10 uA at tt and 1.65 uA at ff_hot, and the drain currents of the schematic's two switches 0.00002 uA and 0.0015 uA.

A bench voids its run, by printing a vector that does not exist, when it did not reach the state that it meant to measure.

- standby voids unless the channel sank full scale before STIM_EN fell, and unless the balance switch is open in the first case and closed in the second. A floating 1 uA across the load tells the two apart, with 10 mV across the 10 kOhm alone and 0.20 to 0.32 mV with the switch closed.
- powerup voids unless every node that a .ic line names starts at its value, in each of its three cases, and unless the loss case sinks full scale before VDDL falls.
- balance voids unless the channel drove the load at least 5 mV past its precharge before BALEN rose.

The figures of standby, powerup and balance start at a value far past their rows, so a measurement that fails leaves a failing figure and never a zero.

The balance bench sweeps by slow transient ramps, because a DC sweep of the channel with every switch open fell back to gmin stepping at about half of its points at ss_cold, and at some points to a transient operating point with the balance shifter in the wrong state. The ramp moves about 2.5 V a millisecond, so the pins' capacitance adds about a nanoamp to the path figure. A DC sweep of the same parts, in scratch ``signoff sim`` runs of an earlier version of the bench that were not kept, gave a largest resistance 0.16% (tt) and 0.17% (ss_cold) below the ramp's. The switch current is half the difference of the two pin currents, which cancels the leakage that both pins share.

We read the settling load as 10 kOhm from ELEC to REF, as in the other benches, with the 10 pF from the electrode to ground. With the resistor to ground too, the sink has nothing to pull against, and the measurement voids the run, as it must when a step never reaches the full-scale window.

The powerup bench simulates one channel. The cases with one pin loaded alone, which the project's row powerup_pins asks for, took 25 minutes at ff_hot with four more channels, and are left for a shorter bench.

Results on the schematic
------------------------

These figures come from a local ``signoff run signoff/stim_channel.toml`` on the tree of commit 6b97740, on the schematic built on the eight blocks, with 40 mismatch samples at tt. The channel has no layout, so every row is open after extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - full_scale_sink (uA)
     - 235.6 to 260.4
     - 247.77
     - 247.79
     - 247.77
   * - full_scale_source (uA)
     - 235.6 to 260.4
     - 247.76
     - 247.61
     - 247.88
   * - dnl_sink (LSB)
     - at most 0.5
     - 0.0097
     - 0.0098
     - 0.0099
   * - dnl_source (LSB)
     - at most 0.5
     - 0.0137
     - 0.0108
     - 0.0230
   * - inl_sink (LSB)
     - at most 0.5
     - 0.0457
     - 0.0471
     - 0.0447
   * - inl_source (LSB)
     - at most 0.5
     - 0.0507
     - 0.0570
     - 0.0561
   * - load_sink (%)
     - at most 2
     - 0.033
     - 0.017
     - 0.070
   * - load_source (%)
     - at most 2
     - 0.016
     - 0.031
     - 0.0091
   * - charge_balance (%)
     - -3 to 3
     - -0.022
     - -0.098
     - 0.035
   * - settling_sink (us)
     - at most 2
     - 0.052
     - 0.052
     - 0.052
   * - settling_source (us)
     - at most 2
     - 0.022
     - 0.017
     - 0.022
   * - standby (uA)
     - at most 1
     - 0.0017
     - 0.00088
     - 0.036
   * - powerup (uA)
     - at most 1
     - 0.0069
     - 0.0065
     - 0.0065
   * - powerup_supply (uA), from the .ic start
     - at most 10
     - 0.43
     - 0.33
     - 0.61
   * - balance_resistance (kOhm)
     - at most 1
     - 0.357
     - 0.345
     - 0.357
   * - balance_residual (mV)
     - at most 10
     - 0.048
     - 0.045
     - 0.042
   * - balance_paths_open (uA)
     - at most 1
     - 0.0014
     - 0.0013
     - 0.0024
   * - return_overlap (uA)
     - at most 1
     - 0.080
     - 0.031
     - 0.049
   * - reversal, stretch (uA)
     - at most 500
     - 5,616
     - 1,924
     - 4,255

The powerup_supply figures start from the power-up bench's .ic state, which sets the BALEN shifter's LSB_N at VDDH and LSB_NB at 0 V. From an unset start, with VDDH rising while VDDL is at 0 V, the row is missed, as Normal operation describes for the balance switch's shifter.

In the standby row the case with balance held read 0.0016, 0.00088 and 0.036 uA, and the case with balance open 0.0017, 0.00088 and 0.035 uA, at tt, ss_cold and ff_hot.

The mismatch rows over 40 samples at tt read at most 0.231 LSB (dnl_sink), 0.230 LSB (dnl_source), 0.200 LSB (inl_sink at mean plus 3 sigma) and 0.228 LSB (inl_source).

charge_balance_mc is missed on the schematic. 21 of the 40 samples read a net charge outside 3%, and mean plus 3 sigma reads 89,172%. Their phases carry 0.02 to 50 nC against 24.8 nC. We did not trace the latches in these runs. The kit's netlist of the hd cells carries no parasitic capacitance, and the row's hold bench loses written bits on that netlist and holds every bit on the extracted row (doc/channel_blocks.rst, stim_latch_row, Hold). With the extracted latch row in the channel, every sample gave its pulse and charge_balance_mc read -0.88% to 0.72%.

Simulation cost
---------------

signoff will run every bench on Magic's RC netlist of the channel, so the benches' cost decides whether the channel's sign-off fits in CI. We measure it with the extracted blocks of the last primitives run in place of their schematics (``make bench-cost``). Before the blocks existed, the target swapped in the extracted prim_cc_array and prim_mirror_p.

signoff runs ngspice with ngbehavior=hsa, which the kit's models need. In that mode a .dc solves a whole operating point at every point, from the devices' initial junction voltages, where plain ngspice starts from the last point. In scratch decks, not kept, a 10-point sweep of a twelve-stage chain of level-1 inverters at mid-supply took 148 iterations at every point in hsa, 1,480 in all, and 321 in all without it. The channel's operating point takes 101 Newton iterations sinking and 75 sourcing from a fresh start, just over ngspice's limit of 100, so code_sweep allows 300 (itl1). The direct solve still fails at 12 of the 64 points at tt, which then fall back to gmin stepping.

Leaving hsa would not shorten code_sweep. We ran the code_sweep deck of b6d82ef at tt outside signoff, on the schematic and with signoff's start-up file, once as signoff runs it and once with ngbehavior=kicad, one thread each, in scratch folders that were not kept. The second row holds the code at 15 through the same 64 points.

.. list-table::
   :header-rows: 1

   * - Sweep
     - hsa
     - kicad
   * - codes 0 to 31, both directions
     - 13,014 iterations, 12 points in gmin stepping
     - 15,154 iterations, 11 points in gmin stepping
   * - code 15 held
     - 26,243 iterations, 31 points in gmin stepping
     - 1,895 iterations, none in gmin stepping

Outside hsa a point whose code does not change costs about 30 iterations, yet the whole sweep costs more than in hsa, because a code step falls back to gmin stepping in either mode. The channel's response to a bit flip sets the count. We therefore take code_sweep's 64 operating points as given and make each iteration cheaper, since the plan budgets seconds a run on the extracted channel (architecture, Extraction and simulation cost).

The table gives each bench at tt, one ngspice thread a run, with up to seven other simulations on the 8-core machine. "This deck" is code_sweep with itl1 = 300, as at d262ab4 and 43ad4a1, and ``make bench-cost`` made the extracted runs. The first five rows ran at d262ab4, before the blocks. The last two ran at 43ad4a1, on the schematic of the six blocks and with all six blocks extracted by ``signoff run signoff/primitives.toml`` at that commit. The extracted code_sweep shared the machine with a whole channel run, and the schematic's runs had it to themselves. The decks of e07a2c7 ran with one added line that writes the iterations. The array's taps are those of e07a2c7 (16,046 VSS resistors) or of 1424d57 (1,837), doc/primitives.rst.

.. list-table::
   :header-rows: 1

   * - Netlists
     - code_sweep deck
     - code_sweep
     - Newton iterations
     - points in gmin stepping
     - biphasic
     - Newton iterations
   * - schematic
     - e07a2c7
     - 35 s
     - 14,621
     - 35
     - 20 s
     - 5,873
   * - schematic
     - this deck
     - 31 s
     - 13,042
     - 15
     - 21 s
     - 5,873
   * - extracted, taps of e07a2c7
     - e07a2c7
     - 1,128 s
     - 20,321
     - 55
     - 331 s
     - 6,013
   * - extracted, taps of e07a2c7
     - this deck
     - 996 s
     - 18,038
     - 21
     - 325 s
     - 6,013
   * - extracted, taps of 1424d57
     - this deck
     - 178 s
     - 15,965
     - 17
     - 70 s
     - 5,815
   * - blocks, schematic
     - this deck
     - 45 s
     - 13,014
     - 12
     - 20 s
     - 5,706
   * - blocks, all six extracted
     - this deck
     - 683 s
     - 15,999
     - 16
     - 220 s
     - 5,572

With the two extracted blocks the taps bring code_sweep from 996 s to 178 s and biphasic from 325 s to 70 s, and the deck's iteration limit saves another 11% of code_sweep's iterations. The extracted runs differ from the schematic's at tt by at most 0.07 uA in full scale, 0.0004 LSB in DNL, 0.0014 LSB in INL and 0.04 percentage points in net charge.

With the six blocks extracted, code_sweep takes 15 times as long as on the schematic and biphasic 11 times. The extracted blocks differ from the schematic at tt by 0.10 uA in full scale, 0.0004 LSB in DNL, 0.004 LSB in INL and 0.02 percentage points in net charge.

We estimate the channel's spec check from these runs. It runs code_sweep and biphasic 43 times each (three corners and 40 samples) and the other five benches three times each. At the rates of the extracted blocks, code_sweep and biphasic alone need about 650 CPU minutes, against about 47 on the schematic of the blocks. The whole channel brings the parasitics of the shifters, the latch row and the top-level wiring on top, so this is a lower bound. The channel's spec check on its extracted netlist does not fit in CI's 60 minutes with the benches and the blocks as they stand. The blocks' guard rings, contacted every 0.36 um, are where we look first (doc/channel_blocks.rst, Checks).

CI time
-------

CI must end within 60 minutes on 2 cores, and the plan's step targets sum to 50. We time it as ``taskset -c 0,1 bash .ci/run`` on a clean clone with an empty HOME, with nothing else on those two cores. At eac8a5c it ended with exit 0 after 28.1 minutes. The unit tests run on one pytest-xdist worker a core, and the slowest of them are whole bench runs on the schematic or its renamed copy, which no count can shorten without changing a bench.

.. list-table::
   :header-rows: 1

   * - Step
     - Minutes
   * - set-up and GDS build
     - 0.2
   * - unit tests, 761 on two workers
     - 5.6
   * - check-sizing
     - 1.6
   * - check-placement and bench-router
     - under 0.1
   * - signoff primitives, SIGNOFF PASS
     - 4.1
   * - signoff mim_array, SIGNOFF PASS
     - 0.4
   * - signoff stim_channel, SIGNOFF OPEN with every miss on the pending list
     - 16.3
   * - total
     - 28.1

The channel's spec check takes more than half of the run. By the times of its run folders, its 43 code_sweep runs took 10.2 minutes of it and its 43 biphasic runs 4.2. code_sweep took 18,184 Newton iterations at tt, 44,236 at ss_cold and 16,741 at ff_hot, and 11,786 to 37,764 over the 40 samples (median 16,357). In the primitives step the latch row's hold bench, 43 runs on the extracted row, takes most of the 3.0 minutes of spec. This machine is faster than the one on which the same command took 61.6 minutes at 81c9597. The tree of b6d82ef, which equals that of 81c9597, took 20.2 minutes here.
