Balance switch resistance, discharge of a charged load, and the paths that BALEN must open

* SUPPLIES
Vdd vddh 0 {vdd}
Vdl vddl 0 {vddl}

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
* The sweeps hold LE high, so that the latches follow their inputs, and ramp ELEC and REF together
* from VSS to VDDH. The ramps are transients rather than DC sweeps, because a DC sweep of the channel
* with every switch open fell back to gmin stepping at about half of its points at ss_cold, and at
* some points to a transient operating point with the balance shifter in the wrong state. The ramp
* is slow, so that the pins' capacitance carries a few nanoamps at most.
* The discharge writes code 31 with STIM_EN high while LE is high, lets the precharge go at t_release
* and writes BALEN high with an LE pulse at t_balance, keeping STIM_EN high. The residual is read
* 10 ms later.
.param t_ramp_start = 10u
.param t_ramp = 2m
.param t_release = 5u
.param t_balance = 10u
.param t_hold = 10m
.param t_setup = 0.5u
.param t_pulse = 100n
.param t_edge = 1n
.param precharge = 0.74

.csparam logic_high = {vddl}
.csparam precharge = {precharge}
.csparam t_ramp_start = {t_ramp_start}
.csparam t_ramp_end = {t_ramp_start + t_ramp}
.csparam t_before = {t_balance - t_setup}
.csparam t_residual = {t_balance + t_hold}
.csparam t_le_fall = {2u + t_edge}
.csparam t_balance = {t_balance}
.csparam t_le_rise = {t_balance + t_edge}
.csparam t_le_high = {t_balance + t_pulse}
.csparam t_le_low = {t_balance + t_pulse + t_edge}
.csparam t_data = {t_balance - t_setup + t_edge}

* CONTROLS
* Written for the resistance sweep: code 31, STIM_EN low, BALEN and LE high.
Vampl ampl 0 {vddl}
Vstim stim_en 0 0
Vpush ch_push 0 0
Vbalance balen 0 pwl(0 {vddl} 1 {vddl})
Vle le 0 pwl(0 {vddl} 1 {vddl})
Vreset reset_b 0 {vddl}

Xdut vddh vddh vddl 0 0 ibias ampl ampl ampl ampl ampl stim_en ch_push balen le reset_b elec ref stim_channel

* ELECTRODE DRIVE
* For the sweeps ELEC and REF sit 10 mV apart around VCM. The ammeters read the current into each
* pin, positive into the channel.
Vcm cm 0 pwl(0 0 {t_ramp_start} 0 {t_ramp_start + t_ramp} {vdd})
Vpos elec_drive cm 5m
Vneg cm ref_drive 5m
Velec elec_drive elec_pin 0
Vref ref_drive ref_pin 0

* LOAD
* 10 kOhm in series with 100 nF for the discharge. An ideal switch holds the capacitor at the
* precharge until t_release, and floating sources keep the load apart from VCM.
Rload elec_load load_c 10k
Cload load_c ref_load 100n
Vprecharge precharge_node ref_load 0
Sprecharge load_c precharge_node release 0 ideal_switch
Vrelease release 0 pwl(0 1 {t_release - 0.1u} 1 {t_release} 0)
.model ideal_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

* Each part joins either the drive or the load to the channel's pins. These switches are 1 mOhm, so
* that the drive's pins stay within microvolts of each other and the balance switch carries nothing.
Selec_drive elec elec_pin part 0 pin_switch
Sref_drive ref ref_pin part 0 pin_switch
Selec_load elec elec_load unpart 0 pin_switch
Sref_load ref ref_load unpart 0 pin_switch
.model pin_switch sw vt=0.5 vh=0.1 ron=1m roff=1e14
Vpart part 0 1
Bunpart unpart 0 v = 1 - v(part)

* SIMULATOR
.option method=gear

.control
set wr_singlescale
set wr_vecnames

* Keep the results in the constant plot, because every run starts a plot of its own. Each starts
* far past its row, so that a part whose measurement fails can never print a passing figure.
setplot const
let resistance = unitvec(2) * 1e12
let path_current = unitvec(2)
let residual = unitvec(2)
let ibias_current = vector(2)

* RESISTANCE
* STIM_EN low and BALEN high. Half the difference of the two pin currents is the switch current, so
* that the leakage common to both pins cancels.
tran 1u $&t_ramp_end 0 10u
let window = time ge t_ramp_start
let i_switch = (i(velec) - i(vref)) / 2
let ron = (v(elec) - v(ref)) / i_switch
let ron_window = ron * window
let vcm = v(cm)
wrdata balance_ron.txt vcm ron i_switch
let resistance[0] = vecmax(ron_window)
let resistance[1] = vecmin(ron_window + (1 - window) * 1e12)

* OPEN PATHS
* STIM_EN and BALEN high at code 31 in each direction, ELEC and REF together at VCM, so that the
* balance switch carries nothing and each pin current is that of its output or return switches.
alter vstim dc = logic_high
alter vpos dc = 0
alter vneg dc = 0
setplot const
let direction = 0
while direction < 2
  alter vpush dc = logic_high * direction
  tran 1u $&t_ramp_end 0 10u
  let window = time ge t_ramp_start
  let i_elec = i(velec)
  let i_ref = i(vref)
  let i_path = (abs(i_elec) + abs(i_ref) + abs(abs(i_elec) - abs(i_ref))) / 2
  let path_current[direction] = vecmax(i_path * window)
  let ibias_current[direction] = vecmax(abs(i(vibias)) * window)
  let direction = direction + 1
end

* DISCHARGE
* The channel drives code 31 into the precharged load, sinking with the capacitor charged to REF's
* side and sourcing with it charged to ELEC's side, until BALEN is written high.
alter vpart dc = 0
alter @vbalance[pwl] = [ 0 0 $&t_before 0 $&t_data $&logic_high ]
alter @vle[pwl] = [ 0 $&logic_high 2u $&logic_high $&t_le_fall 0 $&t_balance 0 $&t_le_rise $&logic_high $&t_le_high $&logic_high $&t_le_low 0 ]
setplot const
let direction = 0
while direction < 2
  alter vpush dc = logic_high * direction
  alter vprecharge dc = precharge * (2 * direction - 1)
  tran 100n $&t_residual 0 20u
  let v_load = v(load_c) - v(ref_load)
  if direction = 1
    set appendwrite
    unset wr_vecnames
  end
  wrdata balance_discharge.txt v_load
  meas tran v_before find v_load at=$&t_before
  meas tran v_after find v_load at=$&t_residual
  let residual[direction] = abs(v_after)

  * Void the run, by printing a vector that does not exist, unless the channel drove the capacitor
  * at least 5 mV past its precharge before BALEN rose. Full scale adds 11 mV by then.
  if abs(v_before) < precharge + 5m
    print load_not_driven
  end
  let direction = direction + 1
end

* FIGURES
setplot new
let ron_kohm = resistance[0] / 1k
let ron_least_kohm = resistance[1] / 1k
let path_sink_ua = path_current[0] * 1e6
let path_source_ua = path_current[1] * 1e6
let path_peak_ua = vecmax(path_current) * 1e6
let residual_sink_mv = residual[0] * 1e3
let residual_source_mv = residual[1] * 1e3
let residual_mv = vecmax(residual) * 1e3
let ibias_ua = vecmax(ibias_current) * 1e6
print ron_kohm
print ron_least_kohm
print path_sink_ua
print path_source_ua
print path_peak_ua
print residual_sink_mv
print residual_source_mv
print residual_mv
print ibias_ua
.endc

.end
