* mos-row test cell: lv pmos bias family in one ntap ring, sources on VDD and SC, rail dummies on VDD
.subckt tc_mos_row DA DB DC VB VC SC VDD
XM1 DA VB VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XM2 DB VB VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XM3 VB VB SC VDD sg13_lv_pmos w=2u l=1u ng=1
XM4 DC VC SC VDD sg13_lv_pmos w=2u l=0.5u ng=2
XM5 SC VC VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1 VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMD2 VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
.ends
