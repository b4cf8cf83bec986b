OTA saturation margins of the signal path, for the sizing study: VDS beyond the PSP model's vdss; and the current by branch
* study-only bench: it names the schematic's devices, which extraction renames, so sign-off does not run it

.param vcm = 1.0

Xdut vdd 0 inp inn outp outn vcm vddclamp vssclamp ibias ota
Vdd vdd 0 {vdd}
Vddclamp vddclamp vdd 0
Vssclamp vssclamp 0 0
Vcm vcm 0 {vcm}
Ibias vdd ibias 10u
Cload outp outn 1p

Esense sense 0 outp outn -1000
Rservo sense servo 1G noisy=0
Cservo servo 0 1
Einp inp vcm servo 0 0.5
Einn inn vcm servo 0 -0.5

.nodeset v(servo)=0 v(outp)=1 v(outn)=1 v(xdut.e)=0.45 v(xdut.fp)=1.15 v(xdut.fn)=1.15 v(xdut.o1p)=0.6 v(xdut.o1n)=0.6 v(xdut.pf)={vdd-0.55} v(xdut.vcp)=0.7 v(xdut.cms)=1 v(xdut.vr)=1.1 v(xdut.sfs)=0.5 v(xdut.sfr)=0.6 v(xdut.ld)={vdd-0.5} v(xdut.os)=0.23 v(xdut.gd)={vdd-0.55} v(xdut.g1)=0.2 v(xdut.np)=0.33 v(xdut.sg)=0.11 v(xdut.vcn)=0.52 v(xdut.sp)=0.22 v(xdut.sn)=0.22

* 1 TOhm from every node to ground lets the operating point converge at 1.65 V and the fs corner
.options rshunt=1e12

.control
op
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmtail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmtail.nsg13_lv_nmos[vdss])) * 1e3
let margin = m0
echo "margin_tail_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmfsp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfsp.nsg13_lv_pmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmfsn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfsn.nsg13_lv_pmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_fold_source_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmfcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfcp.nsg13_lv_pmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmfcn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmfcn.nsg13_lv_pmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_fold_cascode_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmsfp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmsfp.nsg13_lv_nmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmsfn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmsfn.nsg13_lv_nmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_sink_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmscp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmscp.nsg13_lv_nmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmscn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmscn.nsg13_lv_nmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_sink_cascode_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmosp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmosp.nsg13_lv_nmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmosn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmosn.nsg13_lv_nmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_second_stage_mv = $&margin"
unlet m0 m1 margin
let m0 = (abs(@n.xdut.xmolp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmolp.nsg13_lv_pmos[vdss])) * 1e3
let m1 = (abs(@n.xdut.xmoln.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmoln.nsg13_lv_pmos[vdss])) * 1e3
let margin = m0
if m1 < m0
  let margin = m1
end
echo "margin_load_mv = $&margin"
let fold_vgs_v = abs(@n.xdut.xmfsp.nsg13_lv_pmos[vgs])
let fold_vds_v = abs(@n.xdut.xmfsp.nsg13_lv_pmos[vds])
let fold_ua = abs(@n.xdut.xmfsp.nsg13_lv_pmos[ids]) * 1e6
let output_cm_mv = (v(outp) + v(outn)) / 2 * 1e3
echo "fold_vgs_v = $&fold_vgs_v"
echo "fold_vds_v = $&fold_vds_v"
echo "fold_ua = $&fold_ua"
echo "output_cm_mv = $&output_cm_mv"
* supply current by branch, for the current budget of doc/ota.rst
* Vdd also feeds VDD_CLAMP and the IBIAS source, so its current is the total
let total_ua = -i(Vdd) * 1e6
let first_stage_ua = (abs(@n.xdut.xmfsp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmfsn.nsg13_lv_pmos[ids])) * 1e6
let second_stage_ua = (abs(@n.xdut.xmolp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmoln.nsg13_lv_pmos[ids])) * 1e6
let cmfb_ua = (abs(@n.xdut.xmfbd.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmcfr.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmcld.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmclo.nsg13_lv_pmos[ids])) * 1e6
let generator_ua = (abs(@n.xdut.xmgi.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmgd.nsg13_lv_pmos[ids])) * 1e6
let bias_ua = total_ua - first_stage_ua - second_stage_ua - cmfb_ua
echo "total_ua = $&total_ua"
echo "first_stage_ua = $&first_stage_ua"
echo "second_stage_ua = $&second_stage_ua"
echo "cmfb_ua = $&cmfb_ua"
echo "bias_ua = $&bias_ua"
echo "generator_ua = $&generator_ua"
* currents of the signal nets, for the current density of doc/ota.rst
let tail_ua = abs(@n.xdut.xmtail.nsg13_lv_nmos[ids]) * 1e6
let sink_ua = abs(@n.xdut.xmsfp.nsg13_lv_nmos[ids]) * 1e6
let load_ua = abs(@n.xdut.xmolp.nsg13_lv_pmos[ids]) * 1e6
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "load_ua = $&load_ua"
.endc

.end
