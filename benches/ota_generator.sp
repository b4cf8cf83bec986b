OTA tail generator at -40 C, 27 C and 125 C: the inputs of the hand calculation in doc/ota.rst
* study-only bench: it names the schematic's devices, which extraction renames, so sign-off does not run it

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
foreach t -40 27 125
  option temp=$t
  op
  let i1_ua = abs(@n.xdut.xmgi.nsg13_lv_pmos[ids]) * 1e6
  let i2_ua = abs(@n.xdut.xmg2.nsg13_lv_nmos[ids]) * 1e6
  let n1 = abs(@n.xdut.xmg1.nsg13_lv_nmos[ids]) / @n.xdut.xmg1.nsg13_lv_nmos[gm] / (8.617333e-5 * ($t + 273.15))
  let n2 = abs(@n.xdut.xmg2.nsg13_lv_nmos[ids]) / @n.xdut.xmg2.nsg13_lv_nmos[gm] / (8.617333e-5 * ($t + 273.15))
  let vr_mv = v(xdut.sg) * 1e3
  let share_ua = abs(@n.xdut.xmtreft.nsg13_lv_pmos[ids]) * 1e6
  let tail_ua = abs(@n.xdut.xmtail.nsg13_lv_nmos[ids]) * 1e6
  echo "generator at $t C: i1_ua = $&i1_ua i2_ua = $&i2_ua n1 = $&n1 n2 = $&n2 vr_mv = $&vr_mv share_ua = $&share_ua tail_ua = $&tail_ua"
end
.endc

.end
