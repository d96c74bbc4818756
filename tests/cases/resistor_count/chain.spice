* A chain of five resistors on VSS from the port to a device's source, and one resistor on D
.subckt chain D G VSS
X0 D__label0xt0 G VSS__label2xt0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
Rw0 VSS VSS__label2xn0 0.9
Rw1 VSS__label2xn0 VSS__label2xn1 2.25
Rw2 VSS__label2xn1 VSS__label2xn2 15.1939
Rw3 VSS__label2xn2 VSS__label2xn3 111.032
Rw4 VSS__label2xn3 VSS__label2xt0 2e13
Rw5 D D__label0xt0 7.24659
Cw0 D__label0xt0 VSS 1e-15
.ends chain
