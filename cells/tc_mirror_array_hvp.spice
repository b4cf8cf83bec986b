* mirror-array test cell, hv pmos three-way mirror 0.3/0.4, DABCDCBAD, dummy in the middle
.subckt tc_mirror_array_hvp DA DB DC G S B
XMA DA G S B sg13_hv_pmos w=1.2u l=0.4u ng=4
XMB DB G S B sg13_hv_pmos w=1.2u l=0.4u ng=4
XMC DC G S B sg13_hv_pmos w=1.2u l=0.4u ng=4
XMD1 S S S B sg13_hv_pmos w=0.3u l=0.4u ng=1
XMD2 S S S B sg13_hv_pmos w=0.3u l=0.4u ng=1
XMD3 S S S B sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends
