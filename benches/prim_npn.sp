npn pair primitive: systematic VBE difference at equal collector currents
* tc_npn_pair_typ holds 4 units per side, run at 2.2 uA each as in the OTA input pair

.param iunit = 2.2u
.param units = 4
.param vbase = 1.0

Xdut ca ba ea cb bb eb 0 tc_npn_pair_typ

Vbias bias 0 {vbase}
Vba bias ba 0
Vbb bias bb 0
Vca ca 0 {vdd - 0.25}
Vcb cb 0 {vdd - 0.25}

* each emitter sinks the wanted collector current plus its own base current
Iea ea 0 {iunit * units}
Ieb eb 0 {iunit * units}
Fea ea 0 Vba 1
Feb eb 0 Vbb 1

.nodeset v(ea)=0.3 v(eb)=0.3

.control
op
* rounded to 0.1 uV, because ngspice solves node voltages only to vntol (1 uV)
let delta = floor(abs((v(ba) - v(ea)) - (v(bb) - v(eb))) * 1e7 + 0.5) / 10
echo "vbe_delta_uv = $&delta"
.endc

.end
