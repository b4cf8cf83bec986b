prim_cap: ratio of the two capacitors of the typical cmim array, from the AC admittance at 1 MHz

* each top plate is driven in turn while every other pin stays at AC ground; the current
* leaving the capacitor's own bottom plate gives its plate-to-plate capacitance, extracted
* wiring between the two plate nets included
Vdd vdd 0 {vdd}
Vta ta vdd dc 0 ac 1
Vba ba 0 0
Vtb tb vdd dc 0 ac 0
Vbb bb 0 0
Vdum dum 0 0
Xdut ta ba tb bb dum tc_capacitor_array_typ

.control
let freq = 1e6
ac lin 1 1meg 1meg
let c_a_ff = abs(imag(i(Vba))) / (2 * pi * freq) * 1e15
* the next analysis opens a new plot, so the value is carried in a variable
set c_a = $&c_a_ff
alter Vta ac = 0
alter Vtb ac = 1
ac lin 1 1meg 1meg
let c_a_ff = $c_a
let c_b_ff = abs(imag(i(Vbb))) / (2 * pi * freq) * 1e15
let ratio_error_pct = abs(c_a_ff / c_b_ff - 1) * 100
print c_a_ff c_b_ff ratio_error_pct
.endc
.end
