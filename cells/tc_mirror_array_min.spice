* mirror-array test cell, smallest legal row: lv nmos 0.3/0.13, DABBAD, two fingers a letter
.subckt tc_mirror_array_min DA DB G S B
XMA DA G S B sg13_lv_nmos w=1.2u l=0.13u ng=4
XMB DB G S B sg13_lv_nmos w=1.2u l=0.13u ng=4
XMD1 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD2 S S S B sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
