* Magic's own piece names, an internal net, a continuation line and the tie of an untied substrate
.subckt magic_names VSS OUT
R0 VSS VSS.n3 1k
R1 VSS.n3 VSS.t0 2.5
R2 a_123_45# a_123_45#.n0 10
R3 OUT__a_356_n2903t0
+ OUT__a_356_n2903n1 3meg
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends magic_names
