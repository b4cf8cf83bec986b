"""rppd array test cells: the smallest matched pair, a typical one, the integrator's input resistors, and one
resistor alone."""

from jointcells.resistor_array import resistor_array


def array_min(layout, name):
    return resistor_array(layout, 0.5, 0.5, 2, "ABBA", name=name)


def array_typ(layout, name):
    return resistor_array(layout, 2.0, 10.0, 4, "ABBAABBA", name=name)


def array_max(layout, name):
    # eight units of 14.845 um give 15.625 kOhm per side in the typical model
    return resistor_array(layout, 2.0, 14.845, 8, "ABBA" * 4, name=name)


def array_single(layout, name):
    return resistor_array(layout, 1.0, 10.0, 4, "AAAA", name=name)


CELLS = {
    "tc_resistor_array_min": array_min,
    "tc_resistor_array_typ": array_typ,
    "tc_resistor_array_max": array_max,
    "tc_resistor_array_single": array_single,
}
