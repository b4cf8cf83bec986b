OTA offset: unity-gain differential feedback, outputs tied to the opposite inputs, one mismatch sample a run

.param vcm = 1.0

Xdut vdd 0 outn outp outp outn vcm vdd 0 ibias ota
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Cload outp outn 1p

* every inner net at the extracted operating point at tt, from which the operating point converges
* without gmin stepping. At 125 C it still steps, even from that corner's own operating point.
.nodeset v(outp)=0.999 v(outn)=0.999 v(xdut.cms)=0.999 v(xdut.e)=0.324 v(xdut.dt)=0.314
+ v(xdut.fp)=1.182 v(xdut.fn)=1.182 v(xdut.o1p)=0.694 v(xdut.o1n)=0.694 v(xdut.zp)=0.694 v(xdut.zn)=0.694
+ v(xdut.sp)=0.262 v(xdut.sn)=0.262 v(xdut.os)=0.300 v(xdut.g1)=0.228 v(xdut.gt)=0.239 v(xdut.nl)=0.227
+ v(xdut.ns)=0.227 v(xdut.np)=0.337 v(xdut.sg)=0.133 v(xdut.vcn)=0.590 v(xdut.vcp)=0.709 v(xdut.sfs)=0.525
+ v(xdut.sfr)=0.576 v(xdut.vr)=1.046 v(xdut.vbt)=0.633 v(xdut.vhc)=0.898 v(xdut.xt)=0.757 v(xdut.c)=0.922
+ v(xdut.b)=0.997 v(xdut.d3)=1.063 v(xdut.pw)=1.045 v(xdut.pb)=0.673 v(xdut.s3)=0.653 v(xdut.sl1)=0.602
+ v(xdut.pf)={vdd-0.548} v(xdut.gd)={vdd-0.559} v(xdut.ld)={vdd-0.506} v(xdut.a3)={vdd-0.371}
+ v(xdut.t)={vdd-0.342} v(xdut.u)={vdd-0.251} v(xdut.vlc)={vdd-0.276}

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
op
* with the loop closed the differential output equals the input-referred offset
let offset_mv = (v(outp) - v(outn)) * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
