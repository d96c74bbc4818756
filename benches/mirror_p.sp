PMOS cascoded mirror, ratio and output resistance at VDDH / 2

* SUPPLY AND INPUT
Vdd vddh 0 {vdd}
Vin_sense in in_feed 0
Iin in_feed 0 248u

* CASCODE BIAS
* Run the diode at about 2.6 V of source-gate voltage. The mirror devices then sit about 0.4 V above
* Vdsat at every corner, and the input cascode, whose source-gate voltage grows with body effect,
* keeps at least 0.5 V of source-drain voltage and stays out of triode.
Ibias casc 0 50u
XMB casc casc vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1.3

* OUTPUT HELD AT MID-SUPPLY
Vout out 0 {vdd/2} ac 1

Xdut in out casc casc vddh prim_mirror_p

.control
* operating point and ratio
op
let v_in_v = v(in)
let v_casc_v = v(casc)
let i_in_ua = i(vin_sense) * 1e6
let i_out_ua = i(vout) * 1e6
let ratio_err_pct = (i_out_ua / i_in_ua - 1) * 100
let v_x1_v = v(xdut.x1)
let v_x2_v = v(xdut.x2)
print v_in_v
print v_x1_v
print v_x2_v
print v_casc_v
print i_in_ua
print i_out_ua
print ratio_err_pct

* output resistance
ac lin 1 1 1
let rout_mohm = -1 / real(i(vout)) / 1e6
print rout_mohm
.endc

.end
