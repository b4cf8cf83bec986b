* guard-ring test cell, largest ring: 1 um ptap ring of the size of the npn pair's array
.subckt tc_guard_ring_max A B TIE
XR1 A B TIE rppd w=2u l=10u
.ends
