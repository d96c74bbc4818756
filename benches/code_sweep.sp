Channel transfer, codes 0 to 31 sinking and sourcing into 10 kOhm

* SUPPLIES
Vdd vddh 0 {vdd}
Vdl vddl 0 {vddl}

* IBIAS MIRROR
* Keep every L outside 1.5 to 2.5 um, where the kit's model gives wide PMOS devices a bulk current
* that would add to the reference.
Iref bias_cascode 0 8u
XBD bias_gate bias_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8
XBDC bias_cascode bias_cascode bias_gate vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8
XBM bias_mid bias_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8
XBMC bias_out bias_cascode bias_mid vddh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=8
Vibias bias_out ibias 0

* CONTROL INPUTS
* One DC sweep of VCODE steps the code. Each bit source takes its bit of the code, with half a step
* of offset so that rounding of the swept value never flips a bit.
Vcode code 0 0
Bampl0 ampl0 0 V = {vddl} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bampl1 ampl1 0 V = {vddl} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bampl2 ampl2 0 V = {vddl} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bampl3 ampl3 0 V = {vddl} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bampl4 ampl4 0 V = {vddl} * floor((v(code) + 0.5) / 16)
Vstim stim_en 0 {vddl}
Vpush ch_push 0 0
Vbalance balen 0 0
Vle le 0 {vddl}
Vreset reset_b 0 {vddl}

Xdut vddh vddh vddl 0 0 ibias ampl0 ampl1 ampl2 ampl3 ampl4 stim_en ch_push balen le reset_b elec ref stim_channel

* LOAD
Vload elec load 0
Rload load ref 10k

.csparam logic_high = {vddl}

* SIMULATOR
* signoff runs ngspice in HSPICE compatibility, where a .dc solves a whole operating point at every
* point, from the devices' initial junction voltages. A fresh one of the channel takes 101 Newton
* iterations sinking, just over the default limit of 100, so allow 300 before gmin stepping.
.option itl1=300

.control
set wr_singlescale
set wr_vecnames

* SWEEP
* Keep the results in the constant plot, because every sweep starts a plot of its own. Entries 0 to 31
* hold the sink direction and 32 to 63 the source direction, both as the current out of the ELEC pin.
* IBIAS is printed at code 31 sinking.
setplot const
let elec_current = vector(64)
let ibias_current = vector(64)
let direction = 0
while direction < 2
  alter vpush dc = logic_high * direction
  dc vcode 0 31 1
  let step = 0
  while step < 32
    let elec_current[32 * direction + step] = i(vload)[step]
    let ibias_current[32 * direction + step] = i(vibias)[step]
    let step = step + 1
  end
  let direction = direction + 1
end

* COST
* The Newton iterations of the whole run, which no row judges
rusage totiter > code_sweep_newton.txt

* RAW CURRENTS
setplot new
let code = vector(32)
let i_sink = -elec_current[0,31]
let i_source = elec_current[32,63]
setscale code
wrdata code_sweep.txt i_sink i_source

* TRANSFER
* One LSB is (I(31) - I(0)) / 31, and INL is taken against the line through codes 0 and 31.
let lsb_sink = (i_sink[31] - i_sink[0]) / 31
let lsb_source = (i_source[31] - i_source[0]) / 31
let dnl_sink = (i_sink[1,31] - i_sink[0,30]) / lsb_sink - 1
let dnl_source = (i_source[1,31] - i_source[0,30]) / lsb_source - 1
let inl_sink = (i_sink - i_sink[0]) / lsb_sink - code
let inl_source = (i_source - i_source[0]) / lsb_source - code

* FIGURES
let full_scale_sink_ua = i_sink[31] * 1e6
let full_scale_source_ua = i_source[31] * 1e6
let dnl_sink_lsb = vecmax(abs(dnl_sink))
let dnl_source_lsb = vecmax(abs(dnl_source))
let inl_sink_lsb = vecmax(abs(inl_sink))
let inl_source_lsb = vecmax(abs(inl_source))
let ibias_ua = ibias_current[31] * 1e6
print full_scale_sink_ua
print full_scale_source_ua
print dnl_sink_lsb
print dnl_source_lsb
print inl_sink_lsb
print inl_source_lsb
print ibias_ua
.endc

.end
