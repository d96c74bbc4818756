Channel standby current at its own pins, code 31 held with STIM_EN low

* SUPPLIES
Vdd vddh 0 {vdd}
Vdl vddl 0 {vddl}

* PIN AMMETERS
* Measure at the channel's pins and not at the bench sources, because the bias mirror below draws
* from the same VDDH.
Vvddh_pin vddh vddh_pin 0
Vvddl_pin vddl vddl_pin 0
Vibias_pin ibias ibias_pin 0

* BIAS MIRROR
Iref mirror_in 0 8u
XMD1 mirror_mid mirror_mid vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMD2 mirror_in mirror_in mirror_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO1 mirror_out mirror_mid vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO2 ibias mirror_in mirror_out vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* CONTROL
* Clear the latches, write code 31 with STIM_EN high, then write STIM_EN low at the same code.
Vampl ampl 0 {vddl}
Vstim stim_en 0 pwl(0 {vddl} 30u {vddl} 30.1u 0)
Vpush ch_push 0 0
Vbal balen 0 0
Vle le 0 pwl(0 0 2u 0 2.1u {vddl} 4u {vddl} 4.1u 0 32u 0 32.1u {vddl} 34u {vddl} 34.1u 0)
Vreset reset_b 0 pwl(0 0 1u 0 1.1u {vddl})

* LOAD
Rload elec ref 10k

Xdut vddh_pin vddl_pin 0 ibias_pin ampl ampl ampl ampl ampl stim_en ch_push balen le reset_b elec ref
+ stim_channel

.control
* Gear integration, because the trapezoidal rule rings on the capacitive pin currents.
option method=gear noinit
tran 0.5u 300u

* PIN CURRENTS
* Positive into the channel's pins.
let vddh = i(vvddh_pin)
let vddl = i(vvddl_pin)
let ibias = i(vibias_pin)
let load = (v(elec) - v(ref)) / 10k
set wr_singlescale
set wr_vecnames
wrdata standby.txt vddh vddl ibias load

* CODE WRITTEN
* Void the run, by printing a vector that does not exist, unless the channel sank the full-scale
* current before STIM_EN fell. Otherwise a latch that never took the code would read as standby.
meas tran active_load find load at=20u
let active_load_ua = active_load * 1e6
print active_load_ua
if active_load_ua > -200
  print code_not_written
end

* STANDBY
* Average the last 40 us, and print the change from the 40 us a hundred microseconds earlier to
* show that the nodes have settled.
meas tran vddh_late avg vddh from=260u to=300u
meas tran vddl_late avg vddl from=260u to=300u
meas tran ibias_late avg ibias from=260u to=300u
meas tran vddh_early avg vddh from=160u to=200u
meas tran vddl_early avg vddl from=160u to=200u
meas tran ibias_early avg ibias from=160u to=200u
let vddh_ua = vddh_late * 1e6
let vddl_ua = vddl_late * 1e6
let ibias_ua = ibias_late * 1e6
let standby_ua = vddh_ua + vddl_ua + ibias_ua
let standby_change_ua = standby_ua - (vddh_early + vddl_early + ibias_early) * 1e6
print vddh_ua
print vddl_ua
print ibias_ua
print standby_ua
print standby_change_ua
.endc

.end
