Unit-source array, bit currents with every drain at the units' 0.90 V

* SUPPLY
Vdd vddh 0 {vdd}

* REFERENCE SERVO
* Drive VBN from an ideal high-gain source so that the reference unit carries 8 uA with its drain at
* 0.90 V, as the replica cascode will hold it in the channel.
Iref vddh dref 8u
Vtarget target 0 0.9
Eservo vbn 0 dref target 1000

* BIT DRAINS
V0 d0 0 0.9
V1 d1 0 0.9
V2 d2 0 0.9
V3 d3 0 0.9
V4 d4 0 0.9

Xdut vbn d0 d1 d2 d3 d4 dref 0 prim_cc_array

.control
op
let i_ref_ua = 8
let v_bn_v = v(vbn)
let v_ref_v = v(dref)
let bit0_err_pct = (-i(v0) * 1e6 / (1 * i_ref_ua) - 1) * 100
let bit1_err_pct = (-i(v1) * 1e6 / (2 * i_ref_ua) - 1) * 100
let bit2_err_pct = (-i(v2) * 1e6 / (4 * i_ref_ua) - 1) * 100
let bit3_err_pct = (-i(v3) * 1e6 / (8 * i_ref_ua) - 1) * 100
let bit4_err_pct = (-i(v4) * 1e6 / (16 * i_ref_ua) - 1) * 100
compose errors values bit0_err_pct bit1_err_pct bit2_err_pct bit3_err_pct bit4_err_pct
let bit_err_pct = vecmax(abs(errors))
let full_scale_ua = -(i(v0) + i(v1) + i(v2) + i(v3) + i(v4)) * 1e6
print v_bn_v
print v_ref_v
print bit0_err_pct
print bit1_err_pct
print bit2_err_pct
print bit3_err_pct
print bit4_err_pct
print bit_err_pct
print full_scale_ua
.endc

.end
