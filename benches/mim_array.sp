MIM capacitor array, bit capacitances from the current into the common top plate at 1 MHz

* TOP PLATE AND VSS HELD AT 0 V
Vtop top 0 0
Vss vss 0 0

* BOTTOM PLATES
* The plates sit at the supply, as the SAR drives them. The kit's MIM model has no voltage term, so
* the level sets only the operating point.
Vb0 b0 0 dc {vdd} ac 0
Vb1 b1 0 dc {vdd} ac 0
Vb2 b2 0 dc {vdd} ac 0
Vb3 b3 0 dc {vdd} ac 0
Vb4 b4 0 dc {vdd} ac 0
Vb5 b5 0 dc {vdd} ac 0
Vb6 b6 0 dc {vdd} ac 0

Xdut top b0 b1 b2 b3 b4 b5 b6 vss mim_array6

.control
* Fill caps before any analysis, so that it lives in the constants plot and outlasts every run's plot.
* Destroy each run's plot once its bit is read, so that a failed run leaves no i(vtop) behind and
* cannot hand on the previous bit's current.
let caps = vector(7) * 0

* one AC run a bit
* With 1 V on a bit, Vtop takes in +j 2 pi f C at its top node, so the imaginary part gives a positive C.
alter @vb0[acmag] = 1
ac lin 1 1meg 1meg
let caps[0] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb0[acmag] = 0

alter @vb1[acmag] = 1
ac lin 1 1meg 1meg
let caps[1] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb1[acmag] = 0

alter @vb2[acmag] = 1
ac lin 1 1meg 1meg
let caps[2] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb2[acmag] = 0

alter @vb3[acmag] = 1
ac lin 1 1meg 1meg
let caps[3] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb3[acmag] = 0

alter @vb4[acmag] = 1
ac lin 1 1meg 1meg
let caps[4] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb4[acmag] = 0

alter @vb5[acmag] = 1
ac lin 1 1meg 1meg
let caps[5] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb5[acmag] = 0

alter @vb6[acmag] = 1
ac lin 1 1meg 1meg
let caps[6] = imag(i(vtop)) / (2 * pi * real(frequency))
destroy all
alter @vb6[acmag] = 0

* bit capacitances
let c_b0_ff = caps[0] * 1e15
let c_b1_ff = caps[1] * 1e15
let c_b2_ff = caps[2] * 1e15
let c_b3_ff = caps[3] * 1e15
let c_b4_ff = caps[4] * 1e15
let c_b5_ff = caps[5] * 1e15
let c_b6_ff = caps[6] * 1e15
print c_b0_ff
print c_b1_ff
print c_b2_ff
print c_b3_ff
print c_b4_ff
print c_b5_ff
print c_b6_ff

* unit and weight error
compose weights values 1 1 2 4 8 16 32
let total = mean(caps) * length(caps)
let unit_ff = total / 64 * 1e15
let weight_err_lsb = vecmax(abs(caps / total * 64 - weights))
print unit_ff
print weight_err_lsb
.endc

.end
