prim_res: ratio of the two resistors of the typical rppd array, by DC

* both resistors see the same bias: first ends at vdd, second ends and substrate at ground
Vdd vdd 0 {vdd}
Va vdd a1 0
Vb vdd b1 0
Xdut a1 0 b1 0 0 tc_resistor_array_typ

.control
op
let r_a_kohm = v(vdd) / i(Va) / 1000
let r_b_kohm = v(vdd) / i(Vb) / 1000
let ratio_error_pct = abs(r_a_kohm / r_b_kohm - 1) * 100
print r_a_kohm r_b_kohm ratio_error_pct
.endc
.end
