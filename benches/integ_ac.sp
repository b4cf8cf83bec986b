Integrator response: trim code chosen from replica units at the corner, 100 kHz to 2 MHz with the next stage's load

.param vcm = 1.0
.csparam vdd_v = {vdd}
.csparam r_units = 4
.csparam c_fixed_units = 24.65
.csparam trim_bits = 4

Xdut vdd 0 inp inn outp outn vgp vgn vcm ibias trimb0 trimb1 trimb2 trimb3 integrator
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Vtrimb0 trimb0 0 dc 0
Vtrimb1 trimb1 0 dc 0
Vtrimb2 trimb2 0 dc 0
Vtrimb3 trimb3 0 dc 0

* second integrator's 15.625 kOhm in parallel with the 7.59 kOhm feedforward resistor
Rloadp outp vcm 5.1k
Rloadn outn vcm 5.1k

* the servo sets the input's DC level so that the differential output sits at zero
Esense sense 0 outp outn 1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
Vsignal signal 0 dc 0 ac 1
Edrive drive signal servo 0 1
Einp inp vcm drive 0 0.5
Einn inn vcm drive 0 -0.5

* replica units of the input resistor and the trim capacitor, measured as the calibration would
Vrunit runit 0 dc 0 ac 1
XRunit runit 0 0 rppd w=2u l=29.95u
Vcunit cunit 0 dc 0 ac 1
XCunit cunit 0 cap_cmim w=4.57u l=4.57u

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(vgp)=1 v(vgn)=1 v(xdut.xota.e)=0.45 v(xdut.xota.fp)=1.15 v(xdut.xota.fn)=1.15 v(xdut.xota.o1p)=0.6 v(xdut.xota.o1n)=0.6 v(xdut.xota.pf)={vdd-0.55} v(xdut.xota.vcp)=0.7 v(xdut.xota.cms)=1 v(xdut.xota.vr)=1.1 v(xdut.xota.sfs)=0.5 v(xdut.xota.sfr)=0.6 v(xdut.xota.ld)={vdd-0.5} v(xdut.xota.os)=0.23 v(xdut.xota.gd)={vdd-0.55} v(xdut.xota.g1)=0.2 v(xdut.xota.np)=0.33 v(xdut.xota.sg)=0.11 v(xdut.xota.vcn)=0.52 v(xdut.xota.sp)=0.22 v(xdut.xota.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

ac lin 1 1meg 1meg
let r_unit = -1 / real(i(Vrunit))
let c_unit = -imag(i(Vcunit)) / (2 * pi * real(frequency))

* the code whose R C lies nearest 15.625 ns, the lower one where the target lies half way between two
let last_code = 2 ^ trim_bits - 1
let place = 15.625e-9 / (r_units * r_unit * c_unit) - c_fixed_units
let trim_code = ceil(place - 0.5 - 1e-9)
if trim_code < 0
  let trim_code = 0
end
if trim_code > last_code
  let trim_code = last_code
end
wrdata integ_ac_replica.dat r_unit c_unit r_units c_fixed_units trim_bits trim_code

* TRIMB low for a bit that is on
let bit = 0
let rest = trim_code
while bit < trim_bits
  let on = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  let level = vdd_v * (1 - on)
  alter Vtrimb$&bit dc = $&level
  let bit = bit + 1
end

ac dec 5 100k 2meg
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
let h_re = real(h)
let h_im = imag(h)
wrdata integ_ac.dat h_re h_im
.endc

.end
