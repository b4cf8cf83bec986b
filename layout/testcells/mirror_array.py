"""Mirror-array and MOS-row test cells, from the smallest legal row to the OTA's largest array."""

from jointcells.mirror_array import mirror_array
from jointcells.mos_row import RowDevice, mos_row

POINTS = {
    # smallest legal row: minimum lv finger, two fingers a letter, one dummy finger at each end
    "tc_mirror_array_min": dict(flavour="lv", polarity="n", w=0.3, l=0.13, fingers=2, pattern="DABBAD"),
    # bias mirror of ratio 1:2, the cell the prim_mirror bench measures
    "tc_mirror_array_typ": dict(flavour="lv", polarity="p", w=1.0, l=1.0, fingers=2, pattern="DABBBBAD"),
    # PMOS second-stage load, 350 uA a side at 2 um length
    "tc_mirror_array_max": dict(flavour="lv", polarity="p", w=5.0, l=2.0, fingers=4, pattern="DABBAABBAD"),
    # thick-oxide pair with a gate each
    "tc_mirror_array_hvn": dict(flavour="hv", polarity="n", w=1.0, l=0.45, fingers=2, pattern="DABBAD",
                                gates="separate"),
    # thick-oxide three-way mirror with a dummy in the middle, minimum hv finger
    "tc_mirror_array_hvp": dict(flavour="hv", polarity="p", w=0.3, l=0.4, fingers=2, pattern="DABCDCBAD"),
    # cascode pair on a signal source, its dummies on the ring
    "tc_mirror_array_rail": dict(flavour="lv", polarity="n", w=1.0, l=0.5, fingers=2, pattern="DABBAD",
                                 dummies="rail"),
}

# a bias family: two sources sharing VB, its diode on SC with a wider finger, a shorter cascode and a clamp
ROWS = {
    "tc_mos_row": dict(flavour="lv", polarity="p", devices=[
        RowDevice(drain="DA", gate="VB", source="VDD", w=1.0, l=1.0, fingers=2),
        RowDevice(drain="DB", gate="VB", source="VDD", w=1.0, l=1.0, fingers=2),
        RowDevice(drain="VB", gate="VB", source="SC", w=2.0, l=1.0, fingers=1),
        RowDevice(drain="DC", gate="VC", source="SC", w=1.0, l=0.5, fingers=2),
        RowDevice(drain="SC", gate="VC", source="VDD", w=0.5, l=0.5, fingers=1),
    ]),
}


def _draw(point):
    def draw(layout, name):
        return mirror_array(layout, name=name, **POINTS[point])
    return draw


def _draw_row(row):
    def draw(layout, name):
        return mos_row(layout, name=name, **ROWS[row])
    return draw


CELLS = {name: _draw(name) for name in POINTS} | {name: _draw_row(name) for name in ROWS}
