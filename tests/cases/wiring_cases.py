"""Small extracted netlists for tests/test_wiring.py, in the form signoff extract writes."""

HEADER = "* cell, extracted by Magic\n.subckt cell VDD VSS INP OUTP\n"

BASE = HEADER + """\
X0 fp INP e VSS npn13g2 nx=1
X1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
X2 VDD VDD VDD VDD sg13_lv_pmos w=1u l=1u
X3 fp fp fp VDD sg13_lv_pmos w=1u l=1u
X4 VSS gt VSS VSS sg13_lv_nmos w=1u l=1u
X5 a b VSS rppd l=10u w=1u b=0
X6 zp OUTP cap_cmim l=10u w=10u
Cw0 fp VSS 20f
Cw1 VDD fp 1.5e-14
Cw2 e VSS 30.5f
Cw3 fp e 0.01p
Rfloat0 a 0 1e15
.ends cell
"""

# FP carries exactly its target
AT_TARGET = HEADER + """\
X0 fp INP e VSS npn13g2 nx=1
Cw0 fp VSS 60f
.ends cell
"""

JUST_PAST = HEADER + """\
X0 fp INP e VSS npn13g2 nx=1
Cw0 fp VSS 60.01f
.ends cell
"""

GARBLED = {
    "no_subckt": "X0 a b c VSS npn13g2 nx=1\n.ends cell\n",
    "no_ends": HEADER + "X0 a b c VSS npn13g2 nx=1\nCw0 a b 1f\n",
    "bad_value": HEADER + "X0 a b c VSS npn13g2 nx=1\nCw0 a b onef\n.ends cell\n",
    "short_capacitor": HEADER + "X0 a b c VSS npn13g2 nx=1\nCw0 a 1f\n.ends cell\n",
    "negative": HEADER + "X0 a b c VSS npn13g2 nx=1\nCw0 a b -1f\n.ends cell\n",
    "no_model": HEADER + "X0 a b c VSS somedevice w=1u\n.ends cell\n",
    "unknown_line": HEADER + "X0 a b c VSS npn13g2 nx=1\nL1 a b 1n\n.ends cell\n",
    "no_device": HEADER + "Cw0 a b 1f\n.ends cell\n",
    "two_subckts": HEADER + HEADER + "X0 a b c VSS npn13g2 nx=1\n.ends cell\n",
}
