* rppd array test cell, smallest: two resistors of two 0.5 x 0.5 um units, DABBAD
.subckt tc_resistor_array_min A1 A2 B1 B2 SUB
XR1 A1 na1 SUB rppd w=0.5u l=0.5u
XR2 na1 A2 SUB rppd w=0.5u l=0.5u
XR3 B1 nb1 SUB rppd w=0.5u l=0.5u
XR4 nb1 B2 SUB rppd w=0.5u l=0.5u
XR5 SUB SUB SUB rppd w=0.5u l=0.5u
XR6 SUB SUB SUB rppd w=0.5u l=0.5u
.ends
