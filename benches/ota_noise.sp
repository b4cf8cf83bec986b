OTA input-referred noise: differential, open loop with the same DC servo as ota_ac

.param vcm = 1.0
.param cload = 1p

Xdut vdd 0 inp inn outp outn vcm vdd 0 ibias ota
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Cload outp outn {cload}

Esense sense 0 outp outn -1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
Vin stimp vcm dc 0 ac 1
Einp inp stimp servo 0 0.5
Einn inn vcm servo 0 -0.5

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(xdut.e)=0.45 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.pf)={vdd-0.55} v(xdut.vcp)=0.7 v(xdut.cms)=1 v(xdut.vr)=1.1 v(xdut.sfs)=0.5 v(xdut.sfr)=0.6 v(xdut.ld)={vdd-0.5} v(xdut.os)=0.23 v(xdut.gd)={vdd-0.55} v(xdut.g1)=0.2 v(xdut.np)=0.33 v(xdut.sg)=0.11 v(xdut.vcn)=0.52 v(xdut.sp)=0.22 v(xdut.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
noise v(outp, outn) Vin dec 20 1k 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata ota_noise.dat inoise_spectrum
.endc

.end
