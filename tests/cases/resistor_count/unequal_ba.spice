* Net A has three resistors and net B one, B written first
.subckt unequal A B
Rw0 B B__label1xt0 1
Rw1 A A__label0xn0 1
Rw2 A__label0xn0 A__label0xn1 1
Rw3 A__label0xn1 A__label0xt0 1
.ends unequal
