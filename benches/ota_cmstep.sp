OTA common-mode step: VCM steps 50 mV up and back, unity-gain differential feedback

.param vcm = 1.0
.param step = 50m

Xdut vdd 0 outn outp outp outn vcm vdd 0 ibias ota
Vdd vdd 0 {vdd}
Vcm vcm 0 pwl(0 {vcm} 2u {vcm} 2.001u {vcm + step} 5u {vcm + step} 5.001u {vcm})
Ibias vdd ibias 10u
Cload outp outn 1p
Cgndp outp 0 0.5p
Cgndn outn 0 0.5p

.nodeset v(outp)=1 v(outn)=1 v(xdut.e)=0.45 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.pf)={vdd-0.55} v(xdut.vcp)=0.7 v(xdut.cms)=1 v(xdut.vr)=1.1 v(xdut.sfs)=0.5 v(xdut.sfr)=0.6 v(xdut.ld)={vdd-0.5} v(xdut.os)=0.23 v(xdut.gd)={vdd-0.55} v(xdut.g1)=0.2 v(xdut.np)=0.33 v(xdut.sg)=0.11 v(xdut.vcn)=0.52 v(xdut.sp)=0.22 v(xdut.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
tran 1n 8u 0 2n
let vcm_in = v(vcm)
let vcm_out = (v(outp) + v(outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata ota_cmstep.dat vcm_in vcm_out
.endc

.end
