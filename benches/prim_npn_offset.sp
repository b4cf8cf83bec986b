npn pair primitive: input-referred offset of the 8 x 8 input-pair array, one mismatch sample per run
* tc_npn_pair_max holds 32 separate units per side, run at 2.2 uA each as in the OTA input pair

.param iunit = 2.2u
.param units = 32
.param vbase = 1.0

Xdut ca ba ea cb bb eb 0 tc_npn_pair_max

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
let offset = ((v(ba) - v(ea)) - (v(bb) - v(eb))) * 1e3
echo "offset_mv = $&offset"
.endc

.end
