* cmim array test cell, largest: the OTA's 1.5 pF Miller capacitors, four 15.76 um units each, ABAB/BABA in a ring of dummies
.subckt tc_capacitor_array_max TA BA TB BB DUM
XC1 TA BA cap_cmim w=15.76u l=15.76u
XC2 TA BA cap_cmim w=15.76u l=15.76u
XC3 TA BA cap_cmim w=15.76u l=15.76u
XC4 TA BA cap_cmim w=15.76u l=15.76u
XC5 TB BB cap_cmim w=15.76u l=15.76u
XC6 TB BB cap_cmim w=15.76u l=15.76u
XC7 TB BB cap_cmim w=15.76u l=15.76u
XC8 TB BB cap_cmim w=15.76u l=15.76u
XC9 DUM DUM cap_cmim w=15.76u l=15.76u
XC10 DUM DUM cap_cmim w=15.76u l=15.76u
XC11 DUM DUM cap_cmim w=15.76u l=15.76u
XC12 DUM DUM cap_cmim w=15.76u l=15.76u
XC13 DUM DUM cap_cmim w=15.76u l=15.76u
XC14 DUM DUM cap_cmim w=15.76u l=15.76u
XC15 DUM DUM cap_cmim w=15.76u l=15.76u
XC16 DUM DUM cap_cmim w=15.76u l=15.76u
XC17 DUM DUM cap_cmim w=15.76u l=15.76u
XC18 DUM DUM cap_cmim w=15.76u l=15.76u
XC19 DUM DUM cap_cmim w=15.76u l=15.76u
XC20 DUM DUM cap_cmim w=15.76u l=15.76u
XC21 DUM DUM cap_cmim w=15.76u l=15.76u
XC22 DUM DUM cap_cmim w=15.76u l=15.76u
XC23 DUM DUM cap_cmim w=15.76u l=15.76u
XC24 DUM DUM cap_cmim w=15.76u l=15.76u
.ends
