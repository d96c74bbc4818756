* stim_channel, the biphasic current-stimulator channel
.include "build/spice/stim_dac.spice"
.include "build/spice/stim_sink_stage.spice"
.include "build/spice/stim_source_stage.spice"
.include "build/spice/stim_return.spice"
.include "build/spice/stim_balance.spice"
.include "build/spice/stim_bias.spice"

* THICK-OXIDE CELLS
* Logic and switch drivers of the VDDH domain.

.subckt hv_inv A Y VDDH VSS
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends hv_inv

* LEVEL SHIFTER
* A ratioed stage with no latch: IN at VDDL pulls N low against a weak PMOS load, so OUT follows IN.
* With VDDL missing or lost, IN is low and the load holds its switch open. The load draws current
* only while its switch is on.

.subckt level_shifter IN OUT OUTB VDDH VSS
XPULL N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XLOAD N VSS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XOUT N OUT VDDH VSS hv_inv
XOUTB OUT OUTB VDDH VSS hv_inv
.ends level_shifter

* BALANCE SHIFTER
* Cross-coupled, so that it draws no current in either state, because balance is held for most of
* an implant's life. With VDDL missing or lost both pull-downs are off and the pair keeps or takes
* either state. Both are safe, since the output and return switches stay open without VDDL.

.subckt latching_shifter IN INB OUT OUTB VDDH VSS
XPULL N IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XPULLB NB INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XLOAD N NB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XLOADB NB N VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XOUT N OUT VDDH VSS hv_inv
XOUTB OUT OUTB VDDH VSS hv_inv
.ends latching_shifter

* CHANNEL

.subckt stim_channel VDDH VDDHR VDDL VSS VSSR IBIAS AMPL0 AMPL1 AMPL2 AMPL3 AMPL4 STIM_EN CH_PUSH BALEN LE RESET_B
+ ELEC REF

* LATCHES
XLA0 AMPL0 LE RESET_B VSS VSS VDDL VDDL A0 sky130_fd_sc_hd__dlrtp_1
XLA1 AMPL1 LE RESET_B VSS VSS VDDL VDDL A1 sky130_fd_sc_hd__dlrtp_1
XLA2 AMPL2 LE RESET_B VSS VSS VDDL VDDL A2 sky130_fd_sc_hd__dlrtp_1
XLA3 AMPL3 LE RESET_B VSS VSS VDDL VDDL A3 sky130_fd_sc_hd__dlrtp_1
XLA4 AMPL4 LE RESET_B VSS VSS VDDL VDDL A4 sky130_fd_sc_hd__dlrtp_1
XLEN STIM_EN LE RESET_B VSS VSS VDDL VDDL EN sky130_fd_sc_hd__dlrtp_1
XLPU CH_PUSH LE RESET_B VSS VSS VDDL VDDL PUSH sky130_fd_sc_hd__dlrtp_1
XLBA BALEN LE RESET_B VSS VSS VDDL VDDL BAL sky130_fd_sc_hd__dlrtp_1

* DECODE
* BALEN wins over STIM_EN, and the amplitude bits reach their shifters only while the channel is
* active, so that no shifter draws current in standby.
XACT BAL EN VSS VSS VDDL VDDL ACT sky130_fd_sc_hd__and2b_1
XSNK PUSH ACT VSS VSS VDDL VDDL SINK_REQ sky130_fd_sc_hd__and2b_1
XSRC ACT PUSH VSS VSS VDDL VDDL SRC_REQ sky130_fd_sc_hd__and2_1
XGA0 A0 ACT VSS VSS VDDL VDDL A0_REQ sky130_fd_sc_hd__and2_1
XGA1 A1 ACT VSS VSS VDDL VDDL A1_REQ sky130_fd_sc_hd__and2_1
XGA2 A2 ACT VSS VSS VDDL VDDL A2_REQ sky130_fd_sc_hd__and2_1
XGA3 A3 ACT VSS VSS VDDL VDDL A3_REQ sky130_fd_sc_hd__and2_1
XGA4 A4 ACT VSS VSS VDDL VDDL A4_REQ sky130_fd_sc_hd__and2_1
XBALI BAL VSS VSS VDDL VDDL BALB sky130_fd_sc_hd__inv_1

* LEVEL SHIFTERS
XLS0 A0_REQ S0 S0B VDDH VSS level_shifter
XLS1 A1_REQ S1 S1B VDDH VSS level_shifter
XLS2 A2_REQ S2 S2B VDDH VSS level_shifter
XLS3 A3_REQ S3 S3B VDDH VSS level_shifter
XLS4 A4_REQ S4 S4B VDDH VSS level_shifter
XLSK SINK_REQ SINK SINKB VDDH VSS level_shifter
XLSS SRC_REQ SRC SRCB VDDH VSS level_shifter
XLSA ACT BIAS BIASB VDDH VSS level_shifter
XLSB BAL BALB BALH BALHB VDDH VSS latching_shifter

* BIAS
* IBIAS feeds the reference unit under a replica cascode, 1/31 of the output cascode, so that the
* reference sees the units' drain voltage at full scale.
XBIAS IBIAS BIAS BIASB VBN VCN VCN2 VCP DREF VDDH VSS stim_bias

* DAC
* VBN is the top of the reference stack, so the reference unit is diode-connected through its
* replica cascode. A bit that is on goes to the cascode source CS, a bit that is off to DUMP, which
* a dummy cascode at VCN holds near CS.
XDAC VBN DREF VCN S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B CS VDDH VSS stim_dac

* SINK STAGE
* The sink cascode and the mirror-input cascode share CS, and their gates switch between VCN and VSS.
* The upper sink cascode at VCN2 takes the voltage when ELEC is high.
XSINK CS MIN ELEC VCN VCN2 SINK SINKB SRC SRCB VDDH VSS stim_sink_stage

* SOURCE STAGE
* The output cascode's gate is VCP while sourcing and VDDH otherwise. The upper PMOS cascode at VCN
* takes the voltage when ELEC is low, as the upper sink cascode does when ELEC is high.
XSOURCE MIN ELEC VCP VCN SRC SRCB VDDH VSS stim_source_stage

* RETURN SWITCHES
* Break-before-make. Each return's source is its own pin, VDDHR and VSSR, which the tile joins to VDDH
* and VSS at the pad, so that REF's current stays out of the mirror's supply and the units' ground.
XRETURN SRCB SINK REF VDDH VDDHR VSS VSSR stim_return

* BALANCE SWITCH
XBALANCE ELEC REF BALH BALHB VDDH VSS stim_balance

.ends stim_channel
