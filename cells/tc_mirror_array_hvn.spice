* mirror-array test cell, hv nmos pair with a gate each, 1.0/0.45, DABBAD, two fingers a letter
.subckt tc_mirror_array_hvn DA DB GA GB S B
XMA DA GA S B sg13_hv_nmos w=4u l=0.45u ng=4
XMB DB GB S B sg13_hv_nmos w=4u l=0.45u ng=4
XMD1 S S S B sg13_hv_nmos w=1u l=0.45u ng=1
XMD2 S S S B sg13_hv_nmos w=1u l=0.45u ng=1
.ends
