* npn pair test cell, OTA input pair, 8 x 12 in rows of one device (A B B A B A A B), Nx = 1 units, no dummies
.subckt tc_npn_pair_rows CA BA EA CB BB EB SUB
XQA1 CA BA EA SUB npn13G2 Nx=1
XQB1 CB BB EB SUB npn13G2 Nx=1
XQA2 CA BA EA SUB npn13G2 Nx=1
XQB2 CB BB EB SUB npn13G2 Nx=1
XQA3 CA BA EA SUB npn13G2 Nx=1
XQB3 CB BB EB SUB npn13G2 Nx=1
XQA4 CA BA EA SUB npn13G2 Nx=1
XQB4 CB BB EB SUB npn13G2 Nx=1
XQA5 CA BA EA SUB npn13G2 Nx=1
XQB5 CB BB EB SUB npn13G2 Nx=1
XQA6 CA BA EA SUB npn13G2 Nx=1
XQB6 CB BB EB SUB npn13G2 Nx=1
XQB7 CB BB EB SUB npn13G2 Nx=1
XQA7 CA BA EA SUB npn13G2 Nx=1
XQB8 CB BB EB SUB npn13G2 Nx=1
XQA8 CA BA EA SUB npn13G2 Nx=1
XQB9 CB BB EB SUB npn13G2 Nx=1
XQA9 CA BA EA SUB npn13G2 Nx=1
XQB10 CB BB EB SUB npn13G2 Nx=1
XQA10 CA BA EA SUB npn13G2 Nx=1
XQB11 CB BB EB SUB npn13G2 Nx=1
XQA11 CA BA EA SUB npn13G2 Nx=1
XQB12 CB BB EB SUB npn13G2 Nx=1
XQA12 CA BA EA SUB npn13G2 Nx=1
XQA13 CA BA EA SUB npn13G2 Nx=1
XQB13 CB BB EB SUB npn13G2 Nx=1
XQA14 CA BA EA SUB npn13G2 Nx=1
XQB14 CB BB EB SUB npn13G2 Nx=1
XQA15 CA BA EA SUB npn13G2 Nx=1
XQB15 CB BB EB SUB npn13G2 Nx=1
XQA16 CA BA EA SUB npn13G2 Nx=1
XQB16 CB BB EB SUB npn13G2 Nx=1
XQA17 CA BA EA SUB npn13G2 Nx=1
XQB17 CB BB EB SUB npn13G2 Nx=1
XQA18 CA BA EA SUB npn13G2 Nx=1
XQB18 CB BB EB SUB npn13G2 Nx=1
XQB19 CB BB EB SUB npn13G2 Nx=1
XQA19 CA BA EA SUB npn13G2 Nx=1
XQB20 CB BB EB SUB npn13G2 Nx=1
XQA20 CA BA EA SUB npn13G2 Nx=1
XQB21 CB BB EB SUB npn13G2 Nx=1
XQA21 CA BA EA SUB npn13G2 Nx=1
XQB22 CB BB EB SUB npn13G2 Nx=1
XQA22 CA BA EA SUB npn13G2 Nx=1
XQB23 CB BB EB SUB npn13G2 Nx=1
XQA23 CA BA EA SUB npn13G2 Nx=1
XQB24 CB BB EB SUB npn13G2 Nx=1
XQA24 CA BA EA SUB npn13G2 Nx=1
XQA25 CA BA EA SUB npn13G2 Nx=1
XQB25 CB BB EB SUB npn13G2 Nx=1
XQA26 CA BA EA SUB npn13G2 Nx=1
XQB26 CB BB EB SUB npn13G2 Nx=1
XQA27 CA BA EA SUB npn13G2 Nx=1
XQB27 CB BB EB SUB npn13G2 Nx=1
XQA28 CA BA EA SUB npn13G2 Nx=1
XQB28 CB BB EB SUB npn13G2 Nx=1
XQA29 CA BA EA SUB npn13G2 Nx=1
XQB29 CB BB EB SUB npn13G2 Nx=1
XQA30 CA BA EA SUB npn13G2 Nx=1
XQB30 CB BB EB SUB npn13G2 Nx=1
XQB31 CB BB EB SUB npn13G2 Nx=1
XQA31 CA BA EA SUB npn13G2 Nx=1
XQB32 CB BB EB SUB npn13G2 Nx=1
XQA32 CA BA EA SUB npn13G2 Nx=1
XQB33 CB BB EB SUB npn13G2 Nx=1
XQA33 CA BA EA SUB npn13G2 Nx=1
XQB34 CB BB EB SUB npn13G2 Nx=1
XQA34 CA BA EA SUB npn13G2 Nx=1
XQB35 CB BB EB SUB npn13G2 Nx=1
XQA35 CA BA EA SUB npn13G2 Nx=1
XQB36 CB BB EB SUB npn13G2 Nx=1
XQA36 CA BA EA SUB npn13G2 Nx=1
XQA37 CA BA EA SUB npn13G2 Nx=1
XQB37 CB BB EB SUB npn13G2 Nx=1
XQA38 CA BA EA SUB npn13G2 Nx=1
XQB38 CB BB EB SUB npn13G2 Nx=1
XQA39 CA BA EA SUB npn13G2 Nx=1
XQB39 CB BB EB SUB npn13G2 Nx=1
XQA40 CA BA EA SUB npn13G2 Nx=1
XQB40 CB BB EB SUB npn13G2 Nx=1
XQA41 CA BA EA SUB npn13G2 Nx=1
XQB41 CB BB EB SUB npn13G2 Nx=1
XQA42 CA BA EA SUB npn13G2 Nx=1
XQB42 CB BB EB SUB npn13G2 Nx=1
XQB43 CB BB EB SUB npn13G2 Nx=1
XQA43 CA BA EA SUB npn13G2 Nx=1
XQB44 CB BB EB SUB npn13G2 Nx=1
XQA44 CA BA EA SUB npn13G2 Nx=1
XQB45 CB BB EB SUB npn13G2 Nx=1
XQA45 CA BA EA SUB npn13G2 Nx=1
XQB46 CB BB EB SUB npn13G2 Nx=1
XQA46 CA BA EA SUB npn13G2 Nx=1
XQB47 CB BB EB SUB npn13G2 Nx=1
XQA47 CA BA EA SUB npn13G2 Nx=1
XQB48 CB BB EB SUB npn13G2 Nx=1
XQA48 CA BA EA SUB npn13G2 Nx=1
.ends
