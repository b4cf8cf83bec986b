Integrator overload: a 1 V differential input step held until the outputs saturate, then released

.param vcm = 1.0
.param step = 1.0

Xdut vdd 0 inp inn outp outn vgp vgn vcm ibias trimb0 trimb1 trimb2 trimb3 integrator
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u

* mid code 7
Vtrimb0 trimb0 0 dc 0
Vtrimb1 trimb1 0 dc 0
Vtrimb2 trimb2 0 dc 0
Vtrimb3 trimb3 0 dc {vdd}

* second integrator's 15.625 kOhm in parallel with the 7.59 kOhm feedforward resistor
Rloadp outp vcm 5.1k
Rloadn outn vcm 5.1k

* a weak proportional servo with a 1 MHz pole brings the outputs back after the release; the
* step sees at most 1 % of the output added to its input
Esense sense 0 outp outn 0.01
Rservo sense servo 159k noisy=0
Cservo servo 0 1p
Vstep signal 0 pwl(0 0 1u 0 1.001u {step} 2u {step} 2.001u 0)
Edrive drive signal servo 0 1
Einp inp vcm drive 0 0.5
Einn inn vcm drive 0 -0.5

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(vgp)=1 v(vgn)=1 v(xdut.xota.e)=0.45 v(xdut.xota.fp)=1.15 v(xdut.xota.fn)=1.15 v(xdut.xota.o1p)=0.6 v(xdut.xota.o1n)=0.6 v(xdut.xota.pf)={vdd-0.55} v(xdut.xota.vcp)=0.7 v(xdut.xota.cms)=1 v(xdut.xota.vr)=1.1 v(xdut.xota.sfs)=0.5 v(xdut.xota.sfr)=0.6 v(xdut.xota.ld)={vdd-0.5} v(xdut.xota.os)=0.23 v(xdut.xota.gd)={vdd-0.55} v(xdut.xota.g1)=0.2 v(xdut.xota.np)=0.33 v(xdut.xota.sg)=0.11 v(xdut.xota.vcn)=0.52 v(xdut.xota.sp)=0.22 v(xdut.xota.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
tran 1n 20u 0 2n

* every npn13G2 of the pair shares its side's collector and the common emitter
let vce = max(v(xdut.xota.fp), v(xdut.xota.fn)) - v(xdut.xota.e)
let vg_cm = (v(vgp) + v(vgn)) / 2
let vod = v(outp) - v(outn)
let cm_out = (v(outp) + v(outn)) / 2
let vce_max_v = vecmax(vce)
let vg_cm_min_v = vecmin(vg_cm)
let tail_vds_min_v = vecmin(v(xdut.xota.e))
let saturated_v = vecmax(abs(vod))

* the outputs must be back within 10 mV of where they started
let last = length(time) - 1
let return_mv = 1e3 * max(abs(vod[last] - vod[0]), abs(cm_out[last] - cm_out[0]))
echo "return_mv = $&return_mv"
echo "saturated_v = $&saturated_v"
if return_mv <= 10
  echo "vce_max_v = $&vce_max_v"
  echo "vg_cm_min_v = $&vg_cm_min_v"
  echo "tail_vds_min_v = $&tail_vds_min_v"
else
  echo "integ_step: the outputs end $&return_mv mV away from their start, so no figure is printed"
end
.endc

.end
