OTA operating point: supply current and idle clamp current, inputs held at VCM by the DC servo

.param vcm = 1.0

Xdut vdd 0 inp inn outp outn vcm vddclamp vssclamp ibias ota
Vdd vdd 0 {vdd}
Vddclamp vddclamp vdd 0
Vssclamp vssclamp 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Cload outp outn 1p

Esense sense 0 outp outn -1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
Einp inp vcm servo 0 0.5
Einn inn vcm servo 0 -0.5

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(xdut.e)=0.45 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.pf)={vdd-0.55} v(xdut.vcp)=0.7 v(xdut.cms)=1 v(xdut.vr)=1.1 v(xdut.sfs)=0.5 v(xdut.sfr)=0.6 v(xdut.ld)={vdd-0.5} v(xdut.os)=0.23 v(xdut.gd)={vdd-0.55} v(xdut.g1)=0.2 v(xdut.np)=0.33 v(xdut.sg)=0.11 v(xdut.vcn)=0.52 v(xdut.sp)=0.22 v(xdut.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
op
* Vdd also feeds VDD_CLAMP and the IBIAS source, so its current is the total
let supply_current_ma = -i(Vdd) * 1e3
let clamp_high_ua = abs(i(Vssclamp)) * 1e6
let clamp_low_ua = abs(i(Vddclamp)) * 1e6
let clamp_current_ua = clamp_high_ua
if clamp_low_ua > clamp_high_ua
  let clamp_current_ua = clamp_low_ua
end
let tail_vds_mv = v(xdut.e) * 1e3
let output_cm_mv = (v(outp) + v(outn)) / 2 * 1e3
echo "supply_current_ma = $&supply_current_ma"
echo "clamp_current_ua = $&clamp_current_ua"
echo "clamp_high_ua = $&clamp_high_ua"
echo "clamp_low_ua = $&clamp_low_ua"
echo "tail_vds_mv = $&tail_vds_mv"
echo "output_cm_mv = $&output_cm_mv"
.endc

.end
