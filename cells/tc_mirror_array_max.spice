* mirror-array test cell, largest: lv pmos second-stage load 5.0/2.0, DABBAABBAD, four fingers a letter
.subckt tc_mirror_array_max DA DB G S B
XMA DA G S B sg13_lv_pmos w=80u l=2u ng=16
XMB DB G S B sg13_lv_pmos w=80u l=2u ng=16
XMD1 S S S B sg13_lv_pmos w=5u l=2u ng=1
XMD2 S S S B sg13_lv_pmos w=5u l=2u ng=1
.ends
