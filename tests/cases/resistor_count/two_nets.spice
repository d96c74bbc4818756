* The second resistor joins VSS to OUT
.subckt two_nets VSS OUT
Rw0 VSS VSS__label0xn0 1
Rw1 VSS__label0xn0 OUT__label1xt0 1
.ends two_nets
