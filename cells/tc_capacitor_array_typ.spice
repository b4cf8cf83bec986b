* cmim array test cell, typical: two capacitors of two 5 um units, AB/BA in a ring of dummies
.subckt tc_capacitor_array_typ TA BA TB BB DUM
XC1 TA BA cap_cmim w=5u l=5u
XC2 TA BA cap_cmim w=5u l=5u
XC3 TB BB cap_cmim w=5u l=5u
XC4 TB BB cap_cmim w=5u l=5u
XC5 DUM DUM cap_cmim w=5u l=5u
XC6 DUM DUM cap_cmim w=5u l=5u
XC7 DUM DUM cap_cmim w=5u l=5u
XC8 DUM DUM cap_cmim w=5u l=5u
XC9 DUM DUM cap_cmim w=5u l=5u
XC10 DUM DUM cap_cmim w=5u l=5u
XC11 DUM DUM cap_cmim w=5u l=5u
XC12 DUM DUM cap_cmim w=5u l=5u
XC13 DUM DUM cap_cmim w=5u l=5u
XC14 DUM DUM cap_cmim w=5u l=5u
XC15 DUM DUM cap_cmim w=5u l=5u
XC16 DUM DUM cap_cmim w=5u l=5u
.ends
