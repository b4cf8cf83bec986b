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

* the servo holds the first OTA's differential output at Vtarget - Vnegative
Vtarget target mid dc 0
Vnegative outn mid dc 0
Esense sense 0 outp target -1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
Einp inp vcm servo 0 0.5
Einn inn vcm servo 0 -0.5

* the copy sees the same inputs plus delta, so its extra output over delta is the incremental gain
Edelta inp2 inp vdelta 0 0.5
Edeltan inn2 inn vdelta 0 -0.5
Vdelta vdelta 0 {delta}

.nodeset v(outp)=1 v(outn)=1 v(outp2)=1 v(outn2)=1 v(xdut.e)=0.25 v(xcopy.e)=0.25 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xcopy.fp)=1.15 v(xcopy.fn)=1.15

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
* both sweeps start at 0, the operating point the nodeset aims at, and rise so that meas can search them
dc Vtarget 0 1.0 0.01
let vod_up = v(outp) - v(outn)
let gain_up = ((v(outp2) - v(outn2)) - vod_up) / v(vdelta)
let g0 = gain_up[0]
set g0 = "$&g0"
meas dc swing_high_v find vod_up when gain_up=$g0/2 cross=1
set high = "$&swing_high_v"
dc Vnegative 0 1.0 0.01
let vod_down = v(outp) - v(outn)
let gain_down = ((v(outp2) - v(outn2)) - vod_down) / v(vdelta)
meas dc swing_low_v find vod_down when gain_down=$g0/2 cross=1
let output_swing_vpp = $high - swing_low_v
let gain_at_zero_db = db($g0)
echo "output_swing_vpp = $&output_swing_vpp"
echo "gain_at_zero_db = $&gain_at_zero_db"
.endc

.end
