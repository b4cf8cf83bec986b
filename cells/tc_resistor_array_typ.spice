* rppd array test cell, typical: two resistors of four 2 x 10 um units, DABBAABBAD
.subckt tc_resistor_array_typ A1 A2 B1 B2 SUB
XR1 A1 na1 SUB rppd w=2u l=10u
XR2 na1 na2 SUB rppd w=2u l=10u
XR3 na2 na3 SUB rppd w=2u l=10u
XR4 na3 A2 SUB rppd w=2u l=10u
XR5 B1 nb1 SUB rppd w=2u l=10u
XR6 nb1 nb2 SUB rppd w=2u l=10u
XR7 nb2 nb3 SUB rppd w=2u l=10u
XR8 nb3 B2 SUB rppd w=2u l=10u
XR9 SUB SUB SUB rppd w=2u l=10u
XR10 SUB SUB SUB rppd w=2u l=10u
.ends
