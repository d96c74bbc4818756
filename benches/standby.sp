Channel standby current at its own pins, code 31 held with STIM_EN low, with balance open and held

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
* Clear the latches, write code 31 with STIM_EN high, then write STIM_EN low at the same code. The
* balance case writes BALEN high with the same LE pulse.
.csparam balance_pwl_high = {vddl}
Vampl ampl 0 {vddl}
Vstim stim_en 0 pwl(0 {vddl} 30u {vddl} 30.1u 0)
Vpush ch_push 0 0
Vbal balen 0 pwl(0 0 30u 0 30.1u 0)
Vle le 0 pwl(0 0 2u 0 2.1u {vddl} 4u {vddl} 4.1u 0 32u 0 32.1u {vddl} 34u {vddl} 34.1u 0)
Vreset reset_b 0 pwl(0 0 1u 0 1.1u {vddl})

* LOAD
* A floating 1 uA across the load shows whether the balance switch is closed, 10 mV across the
* 10 kOhm alone against well under 1 mV with the switch. It draws nothing from the channel's pins.
Rload elec ref 10k
Iprobe ref elec 1u

Xdut vddh_pin vddh_pin vddl_pin 0 0 ibias_pin ampl ampl ampl ampl ampl stim_en ch_push balen le reset_b elec ref
+ stim_channel

.control
* Gear integration, because the trapezoidal rule rings on the capacitive pin currents.
option method=gear noinit
set wr_singlescale
set wr_vecnames

* Keep each case's figures in the constant plot, because every run starts a plot of its own.
* Entries 0 to 4 hold the case with balance open and 5 to 9 the case with balance held, each as
* VDDH, VDDL, IBIAS, the sum of their magnitudes and that sum's change. Each starts at 1 A, so that
* a case whose measurement fails can never print a passing figure.
setplot const
let results = unitvec(10) * 1e6
let case = 0
while case < 2

  * CASES
  if case = 1
    alter @vbal[pwl] = [ 0 0 30u 0 30.1u $&balance_pwl_high ]
    set appendwrite
    unset wr_vecnames
  end
  tran 0.5u 300u

  * PIN CURRENTS
  * Positive into the channel's pins. The load column is the current in the 10 kOhm, probe included.
  let vddh = i(vvddh_pin)
  let vddl = i(vvddl_pin)
  let ibias = i(vibias_pin)
  let probe = v(elec) - v(ref)
  let load = probe / 10k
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

  * BALANCE STATE
  * Void the run unless the balance switch is open in the first case and closed in the second.
  meas tran probe_late avg probe from=260u to=300u
  let probe_mv = probe_late * 1e3
  print probe_mv
  if case = 0
    if probe_mv < 5
      print balance_not_open
    end
  else
    if probe_mv > 1
      print balance_not_closed
    end
  end

  * STANDBY
  * Average the last 40 us, and keep the change from the 40 us a hundred microseconds earlier to
  * show that the nodes have settled. Add the pins' magnitudes, so that a current returned through
  * one pin cannot cancel a current drawn at another, and the figure never falls below any one pin.
  meas tran vddh_late avg vddh from=260u to=300u
  meas tran vddl_late avg vddl from=260u to=300u
  meas tran ibias_late avg ibias from=260u to=300u
  meas tran vddh_early avg vddh from=160u to=200u
  meas tran vddl_early avg vddl from=160u to=200u
  meas tran ibias_early avg ibias from=160u to=200u
  let late = abs(vddh_late) + abs(vddl_late) + abs(ibias_late)
  let early = abs(vddh_early) + abs(vddl_early) + abs(ibias_early)
  let results[5 * case] = vddh_late * 1e6
  let results[5 * case + 1] = vddl_late * 1e6
  let results[5 * case + 2] = ibias_late * 1e6
  let results[5 * case + 3] = late * 1e6
  let results[5 * case + 4] = (late - early) * 1e6
  let case = case + 1
end

* FIGURES
* The bench lists standby_ua as_printed, because at tt and ss_cold it is under a nanoamp, which
* signoff takes for a figure without its prefix. A sum of magnitudes cannot be negative, so the
* sign guard that as_printed also turns off has nothing left to catch.
setplot new
let open_vddh_ua = results[0]
let open_vddl_ua = results[1]
let open_ibias_ua = results[2]
let open_ua = results[3]
let open_change_ua = results[4]
let balance_vddh_ua = results[5]
let balance_vddl_ua = results[6]
let balance_ibias_ua = results[7]
let balance_ua = results[8]
let balance_change_ua = results[9]
let standby_ua = max(open_ua, balance_ua)
print open_vddh_ua
print open_vddl_ua
print open_ibias_ua
print open_ua
print open_change_ua
print balance_vddh_ua
print balance_vddl_ua
print balance_ibias_ua
print balance_ua
print balance_change_ua
print standby_ua
.endc

.end
