Channel output at code 31, load from 0 to 10 kOhm sinking and sourcing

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
Vampl0 ampl0 0 {vddl}
Vampl1 ampl1 0 {vddl}
Vampl2 ampl2 0 {vddl}
Vampl3 ampl3 0 {vddl}
Vampl4 ampl4 0 {vddl}
Vstim stim_en 0 {vddl}
Vpush ch_push 0 0
Vbalance balen 0 0
Vle le 0 {vddl}
Vreset reset_b 0 {vddl}

Xdut vddh vddh vddl 0 0 ibias ampl0 ampl1 ampl2 ampl3 ampl4 stim_en ch_push balen le reset_b elec ref stim_channel

* LOAD
* Draw the load as a transresistance on its own current, so that 0 Ohm is an exact short. A resistor
* of 0 Ohm is replaced by ngspice with 1e-12 Ohm and a warning.
Vload elec load 0
Hload load ref Vload 10k

.csparam logic_high = {vddl}

.control
set wr_singlescale
set wr_vecnames

* SWEEP
* Keep the results in the constant plot, because every op starts a plot of its own. Entries 0 to 10
* hold the sink direction and 11 to 21 the source direction, both as the current out of the ELEC pin.
* IBIAS is printed at 10 kOhm sinking.
setplot const
let resistance = vector(11) * 1000
let elec_current = vector(22)
let ibias_current = vector(22)
let direction = 0
while direction < 2
  alter vpush dc = logic_high * direction
  let step = 0
  while step < 11
    alter hload gain = resistance[step]
    op
    let elec_current[11 * direction + step] = i(vload)
    let ibias_current[11 * direction + step] = i(vibias)
    let step = step + 1
  end
  let direction = direction + 1
end

* RAW CURRENTS
setplot new
let r_ohm = resistance
let i_sink = -elec_current[0,10]
let i_source = elec_current[11,21]
setscale r_ohm
wrdata load_sweep.txt i_sink i_source

* FIGURES
* Each change is taken against the current at 0 Ohm.
let change_sink_pct = vecmax(abs(i_sink - i_sink[0])) / i_sink[0] * 100
let change_source_pct = vecmax(abs(i_source - i_source[0])) / i_source[0] * 100
let ibias_ua = ibias_current[10] * 1e6
print change_sink_pct
print change_source_pct
print ibias_ua
.endc

.end
