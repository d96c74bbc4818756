* The third resistor has no value
.subckt garbled VSS
Rw0 VSS VSS__label0xn0 1
Rw1 VSS__label0xn0 VSS__label0xn1 1
Rw2 VSS__label0xn1 VSS__label0xt0
.ends garbled
