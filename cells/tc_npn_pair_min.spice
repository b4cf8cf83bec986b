* npn pair test cell, smallest pair, AB/BA, no dummies
.subckt tc_npn_pair_min CA BA EA CB BB EB SUB
XQA1 CA BA EA SUB npn13G2 Nx=1
XQB1 CB BB EB SUB npn13G2 Nx=1
XQB2 CB BB EB SUB npn13G2 Nx=1
XQA2 CA BA EA SUB npn13G2 Nx=1
.ends
