* mirror-array test cell, typical: lv pmos bias mirror 1:2, 1.0/1.0, DABBBBAD, two fingers a letter
.subckt tc_mirror_array_typ DA DB G S B
XMA DA G S B sg13_lv_pmos w=4u l=1u ng=4
XMB DB G S B sg13_lv_pmos w=8u l=1u ng=8
XMD1 S S S B sg13_lv_pmos w=1u l=1u ng=1
XMD2 S S S B sg13_lv_pmos w=1u l=1u ng=1
.ends
