* guard-ring test cell, smallest ring: ptap round a minimum rppd
.subckt tc_guard_ring_min A B TIE
XR1 A B TIE rppd w=0.5u l=0.5u
.ends
