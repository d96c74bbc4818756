Biphasic pulse at code 31, cathodic first, into 10 kOhm in series with 100 nF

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
* Every state is written by an LE pulse, with the data changed 1 us before it. A phase runs from
* one LE rising edge to the next.
.param t_phase = 100u
.param t_gap = 20u
.param t_cathodic = 5u
.param t_interphase = {t_cathodic + t_phase}
.param t_anodic = {t_interphase + t_gap}
.param t_off = {t_anodic + t_phase}
.param t_stop = {t_off + 5u}
.param t_setup = 1u
.param t_pulse = 100n
.param t_edge = 1n

.csparam t_stop = {t_stop}
.csparam t_ibias = {t_cathodic + t_phase / 2}

* CONTROLS
* LE is high from the start, so that the operating point holds code 31 with STIM_EN low in the
* latch. It falls before the first write.
Vampl ampl 0 {vddl}
Vreset reset_b 0 {vddl}
Vbalance balen 0 0
Vle le 0 pwl(0 {vddl} 2u {vddl} {2u + t_edge} 0
+ {t_cathodic} 0 {t_cathodic + t_edge} {vddl} {t_cathodic + t_pulse} {vddl} {t_cathodic + t_pulse + t_edge} 0
+ {t_interphase} 0 {t_interphase + t_edge} {vddl} {t_interphase + t_pulse} {vddl}
+ {t_interphase + t_pulse + t_edge} 0
+ {t_anodic} 0 {t_anodic + t_edge} {vddl} {t_anodic + t_pulse} {vddl} {t_anodic + t_pulse + t_edge} 0
+ {t_off} 0 {t_off + t_edge} {vddl} {t_off + t_pulse} {vddl} {t_off + t_pulse + t_edge} 0)
Ven stim_en 0 pwl(0 0 {t_cathodic - t_setup} 0 {t_cathodic - t_setup + t_edge} {vddl}
+ {t_interphase - t_setup} {vddl} {t_interphase - t_setup + t_edge} 0
+ {t_anodic - t_setup} 0 {t_anodic - t_setup + t_edge} {vddl}
+ {t_off - t_setup} {vddl} {t_off - t_setup + t_edge} 0)
Vpush ch_push 0 pwl(0 0 {t_anodic - t_setup} 0 {t_anodic - t_setup + t_edge} {vddl})

Xdut vddh vddh vddl 0 0 ibias ampl ampl ampl ampl ampl stim_en ch_push balen le reset_b elec ref stim_channel

* LOAD
* ELEC and REF float in standby, so the operating point would leave an arbitrary voltage on the
* 100 nF. An ideal switch holds it at 0 V until 1 us.
Velec elec load_r 0
Rload load_r load_c 10k
Cload load_c ref 100n
Sclear load_c ref clear 0 clear_switch
Vclear clear 0 pwl(0 1 0.9u 1 1u 0)
.model clear_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14

* SIMULATOR
* Integrate with Gear. The trapezoidal rule rang through the whole source phase and moved the net
* charge by 0.5 points at tt.
.option method=gear

.control
* A 200 ns step limit gave the net charge of a 10 ns limit within 0.001% of the phase charge at tt.
tran 10n $&t_stop 0 200n

* The Newton iterations of the run, which no row judges
rusage totiter > biphasic_newton.txt

* electrode current, positive out of ELEC into the load
let i_elec = i(velec)
set wr_singlescale
set wr_vecnames
wrdata biphasic.txt i_elec

* charge of each sign
let i_cathodic = (i_elec - abs(i_elec)) / 2
let i_anodic = (i_elec + abs(i_elec)) / 2
meas tran q_cathodic integ i_cathodic from=0 to=$&t_stop
meas tran q_anodic integ i_anodic from=0 to=$&t_stop
let net_charge_pct = (q_anodic + q_cathodic) / abs(q_cathodic) * 100
let phase_charge_nc = abs(q_cathodic) * 1e9
print net_charge_pct
print phase_charge_nc

* IBIAS in mid cathodic phase
meas tran ibias find i(vibias) at=$&t_ibias
let ibias_ua = ibias * 1e6
print ibias_ua
.endc

.end
