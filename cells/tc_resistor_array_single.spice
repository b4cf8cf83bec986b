* rppd array test cell, one resistor alone: four 1 x 10 um units in series, DAAAAD
.subckt tc_resistor_array_single A1 A2 SUB
XR1 A1 na1 SUB rppd w=1u l=10u
XR2 na1 na2 SUB rppd w=1u l=10u
XR3 na2 na3 SUB rppd w=1u l=10u
XR4 na3 A2 SUB rppd w=1u l=10u
XR5 SUB SUB SUB rppd w=1u l=10u
XR6 SUB SUB SUB rppd w=1u l=10u
.ends
