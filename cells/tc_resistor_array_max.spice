* rppd array test cell, largest: the integrator's 15.625 kOhm input resistors, eight 2 x 14.845 um units each
.subckt tc_resistor_array_max A1 A2 B1 B2 SUB
XR1 A1 na1 SUB rppd w=2u l=14.845u
XR2 na1 na2 SUB rppd w=2u l=14.845u
XR3 na2 na3 SUB rppd w=2u l=14.845u
XR4 na3 na4 SUB rppd w=2u l=14.845u
XR5 na4 na5 SUB rppd w=2u l=14.845u
XR6 na5 na6 SUB rppd w=2u l=14.845u
XR7 na6 na7 SUB rppd w=2u l=14.845u
XR8 na7 A2 SUB rppd w=2u l=14.845u
XR9 B1 nb1 SUB rppd w=2u l=14.845u
XR10 nb1 nb2 SUB rppd w=2u l=14.845u
XR11 nb2 nb3 SUB rppd w=2u l=14.845u
XR12 nb3 nb4 SUB rppd w=2u l=14.845u
XR13 nb4 nb5 SUB rppd w=2u l=14.845u
XR14 nb5 nb6 SUB rppd w=2u l=14.845u
XR15 nb6 nb7 SUB rppd w=2u l=14.845u
XR16 nb7 B2 SUB rppd w=2u l=14.845u
XR17 SUB SUB SUB rppd w=2u l=14.845u
XR18 SUB SUB SUB rppd w=2u l=14.845u
.ends
