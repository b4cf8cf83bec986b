* cmim array test cell, smallest: two capacitors of two 1.145 um units, AB/BA in a ring of dummies
.subckt tc_capacitor_array_min TA BA TB BB DUM
XC1 TA BA cap_cmim w=1.145u l=1.145u
XC2 TA BA cap_cmim w=1.145u l=1.145u
XC3 TB BB cap_cmim w=1.145u l=1.145u
XC4 TB BB cap_cmim w=1.145u l=1.145u
XC5 DUM DUM cap_cmim w=1.145u l=1.145u
XC6 DUM DUM cap_cmim w=1.145u l=1.145u
XC7 DUM DUM cap_cmim w=1.145u l=1.145u
XC8 DUM DUM cap_cmim w=1.145u l=1.145u
XC9 DUM DUM cap_cmim w=1.145u l=1.145u
XC10 DUM DUM cap_cmim w=1.145u l=1.145u
XC11 DUM DUM cap_cmim w=1.145u l=1.145u
XC12 DUM DUM cap_cmim w=1.145u l=1.145u
XC13 DUM DUM cap_cmim w=1.145u l=1.145u
XC14 DUM DUM cap_cmim w=1.145u l=1.145u
XC15 DUM DUM cap_cmim w=1.145u l=1.145u
XC16 DUM DUM cap_cmim w=1.145u l=1.145u
.ends
