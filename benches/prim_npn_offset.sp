npn pair primitive: input-referred offset of the 8 x 8 and 8 x 12 arrays, one mismatch sample per run
* tc_npn_pair_8x8 holds 32 separate units per side, run at 2.2 uA each
* tc_npn_pair_max, the 8 x 12 checkerboard, and tc_npn_pair_rows, the OTA's input pair in rows of one
* device, hold 48 per side, run at 1.46 uA each

.param iunit_8x8 = 2.2u
.param units_8x8 = 32
.param iunit_8x12 = 1.46u
.param units_8x12 = 48
.param vbase = 1.0

X8x8 ca_8x8 ba_8x8 ea_8x8 cb_8x8 bb_8x8 eb_8x8 0 tc_npn_pair_8x8
X8x12 ca_8x12 ba_8x12 ea_8x12 cb_8x12 bb_8x12 eb_8x12 0 tc_npn_pair_max
Xrows ca_rows ba_rows ea_rows cb_rows bb_rows eb_rows 0 tc_npn_pair_rows

Vbias bias 0 {vbase}
Vba_8x8 bias ba_8x8 0
Vbb_8x8 bias bb_8x8 0
Vba_8x12 bias ba_8x12 0
Vbb_8x12 bias bb_8x12 0
Vba_rows bias ba_rows 0
Vbb_rows bias bb_rows 0
Vca_8x8 ca_8x8 0 {vdd - 0.25}
Vcb_8x8 cb_8x8 0 {vdd - 0.25}
Vca_8x12 ca_8x12 0 {vdd - 0.25}
Vcb_8x12 cb_8x12 0 {vdd - 0.25}
Vca_rows ca_rows 0 {vdd - 0.25}
Vcb_rows cb_rows 0 {vdd - 0.25}

* each emitter sinks the wanted collector current plus its own base current
Iea_8x8 ea_8x8 0 {iunit_8x8 * units_8x8}
Ieb_8x8 eb_8x8 0 {iunit_8x8 * units_8x8}
Fea_8x8 ea_8x8 0 Vba_8x8 1
Feb_8x8 eb_8x8 0 Vbb_8x8 1
Iea_8x12 ea_8x12 0 {iunit_8x12 * units_8x12}
Ieb_8x12 eb_8x12 0 {iunit_8x12 * units_8x12}
Fea_8x12 ea_8x12 0 Vba_8x12 1
Feb_8x12 eb_8x12 0 Vbb_8x12 1
Iea_rows ea_rows 0 {iunit_8x12 * units_8x12}
Ieb_rows eb_rows 0 {iunit_8x12 * units_8x12}
Fea_rows ea_rows 0 Vba_rows 1
Feb_rows eb_rows 0 Vbb_rows 1

.nodeset v(ea_8x8)=0.3 v(eb_8x8)=0.3 v(ea_8x12)=0.3 v(eb_8x12)=0.3 v(ea_rows)=0.3 v(eb_rows)=0.3

.control
op
let offset_8x8 = ((v(ba_8x8) - v(ea_8x8)) - (v(bb_8x8) - v(eb_8x8))) * 1e3
let offset_8x12 = ((v(ba_8x12) - v(ea_8x12)) - (v(bb_8x12) - v(eb_8x12))) * 1e3
echo "offset_8x8_mv = $&offset_8x8"
let offset_rows = ((v(ba_rows) - v(ea_rows)) - (v(bb_rows) - v(eb_rows))) * 1e3
echo "offset_8x12_mv = $&offset_8x12"
echo "offset_rows_mv = $&offset_rows"
.endc

.end
