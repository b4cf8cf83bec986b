* npn pair test cell, typical pair, 2 x 4 checkerboard in a border of dummies
.subckt tc_npn_pair_typ CA BA EA CB BB EB SUB
XD1 SUB SUB SUB SUB npn13G2 Nx=1
XD2 SUB SUB SUB SUB npn13G2 Nx=1
XD3 SUB SUB SUB SUB npn13G2 Nx=1
XD4 SUB SUB SUB SUB npn13G2 Nx=1
XD5 SUB SUB SUB SUB npn13G2 Nx=1
XD6 SUB SUB SUB SUB npn13G2 Nx=1
XD7 SUB SUB SUB SUB npn13G2 Nx=1
XQA1 CA BA EA SUB npn13G2 Nx=1
XQB1 CB BB EB SUB npn13G2 Nx=1
XQA2 CA BA EA SUB npn13G2 Nx=1
XQB2 CB BB EB SUB npn13G2 Nx=1
XD8 SUB SUB SUB SUB npn13G2 Nx=1
XD9 SUB SUB SUB SUB npn13G2 Nx=1
XQB3 CB BB EB SUB npn13G2 Nx=1
XQA3 CA BA EA SUB npn13G2 Nx=1
XQB4 CB BB EB SUB npn13G2 Nx=1
XQA4 CA BA EA SUB npn13G2 Nx=1
XD10 SUB SUB SUB SUB npn13G2 Nx=1
XD11 SUB SUB SUB SUB npn13G2 Nx=1
XD12 SUB SUB SUB SUB npn13G2 Nx=1
XD13 SUB SUB SUB SUB npn13G2 Nx=1
XD14 SUB SUB SUB SUB npn13G2 Nx=1
XD15 SUB SUB SUB SUB npn13G2 Nx=1
XD16 SUB SUB SUB SUB npn13G2 Nx=1
.ends
