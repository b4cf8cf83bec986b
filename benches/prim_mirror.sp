mirror ratio of tc_mirror_array_typ with its output drain held at the reference's voltage
.param iref = 20u
.param expected = 2
VDD vdd 0 {vdd}
XDUT da db da vdd vdd tc_mirror_array_typ
IREF da 0 {iref}
EHOLD hold 0 da 0 1
VOUT db hold 0
BERROR error 0 V = 100 * abs(i(VOUT) / {iref} - {expected}) / {expected}
.control
op
let ratio_error_pct = v(error)
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
