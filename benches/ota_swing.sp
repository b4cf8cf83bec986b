OTA output swing: differential output swept by the DC servo, incremental gain from a second OTA driven 5 uV further

.param vcm = 1.0
.param delta = 5u

Xdut vdd 0 inp inn outp outn vcm vdd 0 ibias ota
Xcopy vdd 0 inp2 inn2 outp2 outn2 vcm vdd 0 ibias2 ota
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Ibias2 vdd ibias2 10u
Cload outp outn 1p
Cload2 outp2 outn2 1p

* the servo holds the first OTA's differential output at the target, which one sweep of Vsweep
* from 0 to 2 takes from 0 up to +1 V and then down to -1 V, so that no second operating point
* has to be found from a clipped state
Vsweep s 0 dc 0
Btarget target outn V = v(s) <= 1 ? v(s) : 3 - 2 * v(s)
Esense sense 0 outp target -1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
* past the swing the servo would drive the inputs to hundreds of volts and stop the sweep, so its
* drive is held within 1 V, which still steers the whole tail
Bdrive drive 0 V = max(-1, min(1, v(servo)))
Einp inp vcm drive 0 0.5
Einn inn vcm drive 0 -0.5

* the copy sees the same inputs plus delta, so its extra output over delta is the incremental gain
Edelta inp2 inp vdelta 0 0.5
Edeltan inn2 inn vdelta 0 -0.5
Vdelta vdelta 0 {delta}

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(outp2)=1 v(outn2)=1 v(xdut.e)=0.45 v(xcopy.e)=0.45 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xcopy.fp)=1.15 v(xcopy.fn)=1.15 v(xdut.vr)=1.1 v(xcopy.vr)=1.05 v(xdut.ld)={vdd-0.5} v(xcopy.ld)={vdd-0.5} v(xdut.sfs)=0.5 v(xdut.sfr)=0.6 v(xcopy.sfs)=0.5 v(xcopy.sfr)=0.6 v(xdut.os)=0.23 v(xdut.gd)={vdd-0.55} v(xdut.g1)=0.2 v(xdut.np)=0.33 v(xdut.sg)=0.11 v(xdut.vcn)=0.52 v(xdut.sp)=0.22 v(xdut.sn)=0.22

* 100 GOhm from every node to ground: with two extracted OTAs the sweep at tt stopped in transient
* stepping for minutes with 1 TOhm, and 1 GOhm did the same at ss -40 C
.options rshunt=1e11

.control
* the sweep starts at 0, the operating point the nodeset aims at
dc Vsweep 0 2 0.01
let vod = v(outp) - v(outn)
let gain = ((v(outp2) - v(outn2)) - vod) / v(vdelta)
let g0 = gain[0]
set g0 = "$&g0"
* the gain first halves at the upper clip on the way up and last at the lower clip on the way down
meas dc swing_high_v find vod when gain=$g0/2 cross=1
meas dc swing_low_v find vod when gain=$g0/2 cross=last
let output_swing_vpp = swing_high_v - swing_low_v
let gain_at_zero_db = db($g0)
echo "output_swing_vpp = $&output_swing_vpp"
echo "gain_at_zero_db = $&gain_at_zero_db"
.endc

.end
