* Resistors with no subcircuit around them
Rw0 VSS VSS__label0xn0 1
Rw1 VSS__label0xn0 VSS__label0xt0 1
