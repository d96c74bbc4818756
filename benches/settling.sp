Code steps from 0 to 31 and CH_PUSH reversals at code 31, into 10 kOhm with 10 pF from ELEC to ground

* SUPPLIES
* The channel's VDDH pin has its own sense source, so that the bench mirror is not counted. The return
* switches' source pins, VDDHR and VSSR, are joined to VDDH and ground through ammeters of their own,
* as the tile joins them at the pads.
Vdd vddh 0 {vdd}
Vdl vddl 0 {vddl}
Vchannel vddh vddh_pin 0
Vreturn_high vddh vddhr 0
Vreturn_low vssr 0 0

* IBIAS BENCH MIRROR
* A cascoded pfet_g5v0d10v5 mirror on VDDH copies the ideal 8 uA into the IBIAS pin, so that the
* pin sees the compliance of a real bias line.
Iref mirror_in 0 8u
XBI1 mirror_x1 mirror_in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XBI2 mirror_in mirror_casc mirror_x1 vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XBO1 mirror_x2 mirror_in vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XBO2 mirror_out mirror_casc mirror_x2 vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
Icasc mirror_casc 0 8u
XBC mirror_casc mirror_casc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8
Vibias mirror_out ibias 0

* TIMING
* Every state is written by an LE pulse, with the data changed 0.5 us before it. Each event has a
* window of 10 us, and a step's final value is its mean current from 8 us to 9 us after the edge.
.param t_window = 10u
.param t_final = 8u
.param t_final_end = 9u
.param t_sink_step = 5u
.param t_source_zero = {t_sink_step + t_window}
.param t_source_step = {t_source_zero + t_window}
.param t_reverse_sink = {t_source_step + t_window}
.param t_reverse_source = {t_reverse_sink + t_window}
.param t_stop = {t_reverse_source + t_window}
.param t_setup = 0.5u
.param t_pulse = 100n
.param t_edge = 1n
.param t_average = 10n

* A step settles within 1 LSB of its final value. The lower limit of the full-scale rows bounds the
* window, so that a step whose current never gets there voids the run instead of timing a wrong value.
.param lsb = 8u
.param full_scale_min = 235.6u

.csparam t_window = {t_window}
.csparam t_final = {t_final}
.csparam t_final_end = {t_final_end}
.csparam t_sink_step = {t_sink_step}
.csparam t_source_step = {t_source_step}
.csparam t_reverse_sink = {t_reverse_sink}
.csparam t_reverse_source = {t_reverse_source}
.csparam t_stop = {t_stop}
.csparam lsb = {lsb}
.csparam full_scale_min = {full_scale_min}
.csparam t_average = {t_average}

* CONTROLS
* LE is high from the start, so the operating point holds code 0 with STIM_EN high in the sink
* direction, and falls before the first step.
Ven stim_en 0 {vddl}
Vreset reset_b 0 {vddl}
Vbalance balen 0 0
Vle le 0 pwl(0 {vddl} 2u {vddl} {2u + t_edge} 0
+ {t_sink_step} 0 {t_sink_step + t_edge} {vddl} {t_sink_step + t_pulse} {vddl} {t_sink_step + t_pulse + t_edge} 0
+ {t_source_zero} 0 {t_source_zero + t_edge} {vddl} {t_source_zero + t_pulse} {vddl}
+ {t_source_zero + t_pulse + t_edge} 0
+ {t_source_step} 0 {t_source_step + t_edge} {vddl} {t_source_step + t_pulse} {vddl}
+ {t_source_step + t_pulse + t_edge} 0
+ {t_reverse_sink} 0 {t_reverse_sink + t_edge} {vddl} {t_reverse_sink + t_pulse} {vddl}
+ {t_reverse_sink + t_pulse + t_edge} 0
+ {t_reverse_source} 0 {t_reverse_source + t_edge} {vddl} {t_reverse_source + t_pulse} {vddl}
+ {t_reverse_source + t_pulse + t_edge} 0)
Vampl ampl 0 pwl(0 0 {t_sink_step - t_setup} 0 {t_sink_step - t_setup + t_edge} {vddl}
+ {t_source_zero - t_setup} {vddl} {t_source_zero - t_setup + t_edge} 0
+ {t_source_step - t_setup} 0 {t_source_step - t_setup + t_edge} {vddl})
Vpush ch_push 0 pwl(0 0 {t_source_zero - t_setup} 0 {t_source_zero - t_setup + t_edge} {vddl}
+ {t_reverse_sink - t_setup} {vddl} {t_reverse_sink - t_setup + t_edge} 0
+ {t_reverse_source - t_setup} 0 {t_reverse_source - t_setup + t_edge} {vddl})

Xdut vddh_pin vddhr vddl 0 vssr ibias ampl ampl ampl ampl ampl stim_en ch_push balen le reset_b elec ref stim_channel

* LOAD
* The 10 kOhm runs from ELEC to REF, as in every other bench, and the 10 pF from the electrode to
* ground. With the resistor to ground as well, the sink would have nothing to pull against. The
* ammeter sits at the ELEC pin, so it reads the channel's current and not the resistor's.
Vload elec load 0
Rload load ref 10k
Cload load 0 10p

* SIMULATOR
* Integrate with Gear, because the trapezoidal rule rings on the return-switch gates after a reversal
* and moved the overlap from one reversal to the other.
.option method=gear

.control
tran 1n $&t_stop 0 10n

* load current, positive out of ELEC into the load
let i_load = i(vload)
set wr_singlescale
set wr_vecnames
wrdata settling.txt i_load

* SINK STEP
let sink_current = -i_load
let sink_end = t_sink_step + t_window
let sink_from = t_sink_step + t_final
let sink_to = t_sink_step + t_final_end
meas tran sink_final avg sink_current from=$&sink_from to=$&sink_to
let sink_error = abs(sink_current - sink_final)
meas tran sink_reach when sink_current=$&full_scale_min rise=1 from=$&t_sink_step to=$&sink_end
meas tran sink_settled when sink_error=$&lsb cross=last from=$&t_sink_step to=$&sink_end
let final_sink_ua = sink_final * 1e6
let reach_sink_us = (sink_reach - t_sink_step) * 1e6
let settle_sink_us = (sink_settled - t_sink_step) * 1e6
print final_sink_ua
print reach_sink_us
print settle_sink_us

* SOURCE STEP
let source_current = i_load
let source_end = t_source_step + t_window
let source_from = t_source_step + t_final
let source_to = t_source_step + t_final_end
meas tran source_final avg source_current from=$&source_from to=$&source_to
let source_error = abs(source_current - source_final)
meas tran source_reach when source_current=$&full_scale_min rise=1 from=$&t_source_step to=$&source_end
meas tran source_settled when source_error=$&lsb cross=last from=$&t_source_step to=$&source_end
let final_source_ua = source_final * 1e6
let reach_source_us = (source_reach - t_source_step) * 1e6
let settle_source_us = (source_settled - t_source_step) * 1e6
print final_source_ua
print reach_source_us
print settle_source_us

* REVERSALS
* The channel draws from VDDH through both of its pins.
let i_vddh = abs(i(vchannel) + i(vreturn_high))
let to_sink_end = t_reverse_sink + t_window
let to_source_end = t_reverse_source + t_window
meas tran vddh_to_sink max i_vddh from=$&t_reverse_sink to=$&to_sink_end
meas tran vddh_to_source max i_vddh from=$&t_reverse_source to=$&to_source_end
let reversal_to_sink_ua = vddh_to_sink * 1e6
let reversal_to_source_ua = vddh_to_source * 1e6
let reversal_peak_ua = max(vddh_to_sink, vddh_to_source) * 1e6
print reversal_to_sink_ua
print reversal_to_source_ua
print reversal_peak_ua

* IBIAS at the end of the sink step's window
meas tran ibias find i(vibias) at=$&sink_to
let ibias_ua = ibias * 1e6
print ibias_ua

* RETURN OVERLAP
* The series path through both return switches carries the smaller of their two source currents,
* counted only in its own direction, into VDDHR and out of VSSR. Each pin also carries spikes of a
* few microamps, under 1 ns long, from its gate's edges and from REF's swing through the switch's own
* capacitance. Averaging each pin's current over t_average counts such a spike by its charge, and
* stays well inside the break-before-make gap of about 25 ns.
let q_return_high = integ((i(vreturn_high) + abs(i(vreturn_high))) / 2)
let q_return_low = integ((i(vreturn_low) + abs(i(vreturn_low))) / 2)
linearize q_return_high q_return_low
let average_points = floor(t_average / (time[1] - time[0]) + 0.5)
let last = length(time) - 1
let high_average = (q_return_high[average_points, last] - q_return_high[0, last - average_points]) / t_average
let low_average = (q_return_low[average_points, last] - q_return_low[0, last - average_points]) / t_average
let average_end = time[average_points, last]
let i_overlap = (high_average + low_average - abs(high_average - low_average)) / 2
let in_to_sink = (average_end ge t_reverse_sink) * (average_end le t_reverse_sink + t_window)
let in_to_source = (average_end ge t_reverse_source) * (average_end le t_reverse_source + t_window)
let overlap_to_sink = vecmax(i_overlap * in_to_sink)
let overlap_to_source = vecmax(i_overlap * in_to_source)
let return_overlap_ua = max(overlap_to_sink, overlap_to_source) * 1e6
print overlap_to_sink
print overlap_to_source
print return_overlap_ua
.endc

.end
