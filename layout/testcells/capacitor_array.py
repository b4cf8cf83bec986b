"""cmim array test cells: the smallest legal pair, a typical one, the OTA's Miller capacitors, and one capacitor
alone."""

from jointcells.capacitor_array import capacitor_array
from jointcells.pattern import two_device_grid


def array_min(layout, name):
    # 1.145 um because a 1.14 um square is under the 1.3 um2 of MIM.f
    return capacitor_array(layout, 1.145, 1.145, 2, "AB/BA", name=name)


def array_typ(layout, name):
    return capacitor_array(layout, 5.0, 5.0, 2, "AB/BA", name=name)


def array_max(layout, name):
    # four 15.76 um units make 1.5 pF per side at the typical MIM density
    return capacitor_array(layout, 15.76, 15.76, 4, two_device_grid(2, 4), name=name)


def array_single(layout, name):
    return capacitor_array(layout, 12.0, 12.0, 1, "A", dummies=False, name=name)


CELLS = {
    "tc_capacitor_array_min": array_min,
    "tc_capacitor_array_typ": array_typ,
    "tc_capacitor_array_max": array_max,
    "tc_capacitor_array_single": array_single,
}
