OTA start-up: VDD, VCM and IBIAS ramp from zero in 1 us, unity-gain differential feedback

.param vcm = 1.0

Xdut vdd 0 outn outp outp outn vcm vdd 0 ibias ota
Vdd vdd 0 pwl(0 0 1u {vdd})
Vcm vcm 0 pwl(0 0 1u {vcm})
Ibias vdd ibias pwl(0 0 1u 10u)
Cload outp outn 1p

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
tran 2n 6u 0 5n uic
let cm = (v(outp) + v(outn)) / 2
let dm = v(outp) - v(outn)
meas tran vcm_out find cm at=6u
meas tran vod find dm at=6u
meas tran vcm_ref find v(vcm) at=6u
let cm_error_mv = abs(vcm_out - vcm_ref) * 1e3
let diff_error_mv = abs(vod) * 1e3
let settle_error_mv = cm_error_mv
if diff_error_mv > cm_error_mv
  let settle_error_mv = diff_error_mv
end
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
