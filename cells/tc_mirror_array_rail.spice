* mirror-array test cell, rail dummies: lv nmos 1.0/0.5, DABBAD, source on a signal net, dummies on the ring
.subckt tc_mirror_array_rail DA DB G S B
XMA DA G S B sg13_lv_nmos w=4u l=0.5u ng=4
XMB DB G S B sg13_lv_nmos w=4u l=0.5u ng=4
XMD1 B B B B sg13_lv_nmos w=1u l=0.5u ng=1
XMD2 B B B B sg13_lv_nmos w=1u l=0.5u ng=1
.ends
