NMOS cascoded mirror, ratio and output resistance at VDDH / 2

* SUPPLY AND INPUT
Vdd vddh 0 {vdd}
Iin vddh in_feed 248u
Vin_sense in_feed in 0

* CASCODE BIAS
* Run the diode at about 2.0 V of gate-source voltage, so that M1 and M2 sit about 0.3 V above Vdsat.
Ibias vddh casc 50u
XMB casc casc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.25

* OUTPUT HELD AT MID-SUPPLY
Vout out 0 {vdd/2} ac 1

Xdut in out casc 0 prim_mirror_n

.control
* operating point and ratio
op
let v_in_v = v(in)
let v_casc_v = v(casc)
let i_in_ua = i(vin_sense) * 1e6
let i_out_ua = -i(vout) * 1e6
let ratio_err_pct = (i_out_ua / i_in_ua - 1) * 100
print v_in_v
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
