Channel power-up, three supply cases from the state that stimulates

* CHANNEL WITH ITS BIAS
* The control inputs present code 31 with STIM_EN high at the VDDL level, and LE stays low, so no
* code is ever written. The .ic lines start the latches in the sink state at code 31 and the shifters
* of the sink path on (N low, OUT high), at the levels of the powered channel. Where a case starts with
* its supplies at 0 V these values sit above the rails and discharge at once.
.subckt powered_channel VDDH VDDH_PIN VDDL RESET_B ELEC REF
Iref mirror_in 0 8u
XMD1 mirror_mid mirror_mid VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMD2 mirror_in mirror_in mirror_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO1 mirror_out mirror_mid VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO2 ibias mirror_in mirror_out VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Vibias ibias ibias_pin 0
Xdut VDDH_PIN VDDL 0 ibias_pin VDDL VDDL VDDL VDDL VDDL VDDL 0 0 0 RESET_B ELEC REF stim_channel

.ic v(xdut.xla0.a_560_425#)={vddl} v(xdut.xla0.a_711_21#)=0
.ic v(xdut.xla1.a_560_425#)={vddl} v(xdut.xla1.a_711_21#)=0
.ic v(xdut.xla2.a_560_425#)={vddl} v(xdut.xla2.a_711_21#)=0
.ic v(xdut.xla3.a_560_425#)={vddl} v(xdut.xla3.a_711_21#)=0
.ic v(xdut.xla4.a_560_425#)={vddl} v(xdut.xla4.a_711_21#)=0
.ic v(xdut.xlen.a_560_425#)={vddl} v(xdut.xlen.a_711_21#)=0

* Hold CH_PUSH and BALEN at Q = 0 as well. With LE low either latch may settle either way, and with
* only the AMPL and STIM_EN latches held one ff_hot run started the loss case with the channel off.
.ic v(xdut.xlpu.a_560_425#)=0 v(xdut.xlpu.a_711_21#)={vddl}
.ic v(xdut.xlba.a_560_425#)=0 v(xdut.xlba.a_711_21#)={vddl}

.ic v(xdut.xls0.n)=0 v(xdut.s0)={vdd}
.ic v(xdut.xls1.n)=0 v(xdut.s1)={vdd}
.ic v(xdut.xls2.n)=0 v(xdut.s2)={vdd}
.ic v(xdut.xls3.n)=0 v(xdut.s3)={vdd}
.ic v(xdut.xls4.n)=0 v(xdut.s4)={vdd}
.ic v(xdut.xlsk.n)=0 v(xdut.sink)={vdd}
.ic v(xdut.xlsa.n)=0 v(xdut.bias)={vdd}
.ends powered_channel

* SUPPLIES
* Written for the first case, VDDH ramped alone, and altered for the others in the control section.
.csparam vdd_level = {vdd}
.csparam vddl_level = {vddl}
Vvddh vddh 0 pwl(0 0 10u {vdd})
Vvddl vddl 0 pwl(0 0 100u 0)
Vreset reset_b 0 pwl(0 0 100u 0)

* CHANNEL AND LOAD
* One channel with 10 kOhm from ELEC to REF. Ammeters sit at its VDDH and ELEC pins, positive into
* VDDH and out of ELEC. The cases with one pin loaded alone (the project's row powerup_pins) need
* four more channels, and ran for 25 minutes at ff_hot, so they wait for a shorter bench.
Vsupply_pair vddh vddh_pair 0
Xpair vddh vddh_pair vddl reset_b elec_pair ref_pair powered_channel
Velec_pair elec_pair load_pair 0
Rpair load_pair ref_pair 10k

.control
* Gear integration, because the trapezoidal rule rings on the floating ELEC and REF nodes. KLU and a
* higher DC iteration limit let the loss case's operating point converge without gmin stepping, which
* took minutes at ff_hot with five channels.
option method=gear noinit klu itl1=1000
set wr_singlescale
set wr_vecnames

* CASE RAMP
* VDDH rises in 10 us with VDDL and RESET_B at 0 V. The window opens 10 us after the start of the
* ramp and runs to the end.
tran 1u 100u
let window = time ge 10u
let case_number = unitvec(length(time))
let i_elec = i(velec_pair)
let supply_pair = i(vsupply_pair)
wrdata powerup.txt i_elec case_number
wrdata powerup_vddh.txt supply_pair case_number
let elec_ramp_ua = vecmax(abs(i_elec) * window) * 1e6
let vddh_ramp_ua = vecmax(abs(supply_pair) * window) * 1e6
print elec_ramp_ua
print vddh_ramp_ua
set elec_ramp = "$&elec_ramp_ua"
set vddh_ramp = "$&vddh_ramp_ua"

* CASE ORDER
* VDDL rises first with RESET_B low, VDDH follows, and RESET_B is released with LE still low. The
* window leaves out the 10 us from the start of each supply ramp. The release is not a supply event
* and stays inside.
alter @vvddh[pwl] = [ 0 0 20u 0 30u $&vdd_level ]
alter @vvddl[pwl] = [ 0 0 10u $&vddl_level ]
alter @vreset[pwl] = [ 0 0 40u 0 40.1u $&vddl_level ]
tran 1u 100u
set appendwrite
unset wr_vecnames
let window = (time ge 10u) & ((time lt 20u) | (time ge 30u))
let case_number = unitvec(length(time)) * 2
let i_elec = i(velec_pair)
let supply_pair = i(vsupply_pair)
wrdata powerup.txt i_elec case_number
wrdata powerup_vddh.txt supply_pair case_number
let elec_order_ua = vecmax(abs(i_elec) * window) * 1e6
let vddh_order_ua = vecmax(abs(supply_pair) * window) * 1e6
print elec_order_ua
print vddh_order_ua
set elec_order = "$&elec_order_ua"
set vddh_order = "$&vddh_order_ua"

* CASE LOSS
* The channel sinks code 31 from its .ic state until VDDL and RESET_B fall to 0 V in 10 us, with VDDH
* held. The window opens 10 us after the fall starts.
alter @vvddh[pwl] = [ 0 $&vdd_level 100u $&vdd_level ]
alter @vvddl[pwl] = [ 0 $&vddl_level 20u $&vddl_level 30u 0 ]
alter @vreset[pwl] = [ 0 $&vddl_level 20u $&vddl_level 30u 0 ]
tran 1u 100u
let window = time ge 30u
let case_number = unitvec(length(time)) * 3
let i_elec = i(velec_pair)
let supply_pair = i(vsupply_pair)
wrdata powerup.txt i_elec case_number
wrdata powerup_vddh.txt supply_pair case_number
let elec_loss_ua = vecmax(abs(i_elec) * window) * 1e6
let vddh_loss_ua = vecmax(abs(supply_pair) * window) * 1e6
print elec_loss_ua
print vddh_loss_ua
set elec_loss = "$&elec_loss_ua"
set vddh_loss = "$&vddh_loss_ua"

* LOSS CASE STIMULATES
* Void the run, by printing a vector that does not exist, unless the channel sank the full-scale
* current before VDDL fell. Otherwise the case would start from a channel that was already off.
meas tran loss_active find i(velec_pair) at=15u
meas tran ibias_active find i(v.xpair.vibias) at=15u
let loss_active_ua = loss_active * 1e6
let ibias_ua = ibias_active * 1e6
print loss_active_ua
print ibias_ua
if loss_active_ua > -200
  print loss_case_not_sinking
end

* WORST CASE
compose elec_peaks values $elec_ramp $elec_order $elec_loss
compose vddh_peaks values $vddh_ramp $vddh_order $vddh_loss
let elec_peak_ua = vecmax(elec_peaks)
let vddh_peak_ua = vecmax(vddh_peaks)
print elec_peak_ua
print vddh_peak_ua
.endc

.end
