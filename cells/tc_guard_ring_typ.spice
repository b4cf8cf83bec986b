* guard-ring test cell, typical ring: ntap round a pmos whose well it ties
.subckt tc_guard_ring_typ S D G TIE
XM1 D G S TIE sg13_lv_pmos w=1u l=0.5u ng=1
.ends
