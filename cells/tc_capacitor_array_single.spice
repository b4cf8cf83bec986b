* cmim array test cell, one capacitor alone: a single 12 um unit without dummies
.subckt tc_capacitor_array_single TA BA
XC1 TA BA cap_cmim w=12u l=12u
.ends
