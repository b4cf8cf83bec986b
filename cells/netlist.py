#!/usr/bin/env python3
"""Write the schematic netlists of the OTA and the first integrator from their sizes files.

    python3 cells/netlist.py [--sizes sizing/ota.json] [--out cells/ota.spice]
                             [--integrator-sizes sizing/integrator.json] [--integrator-out cells/integrator.spice]
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PINS = "VDD VSS INP INN OUTP OUTN VCM VDD_CLAMP VSS_CLAMP IBIAS"
SIDES = (("P", "INP", "OUTP"), ("N", "INN", "OUTN"))
INTEGRATOR_PINS = "VDD VSS INP INN OUTP OUTN VGP VGN VCM IBIAS TRIMB0 TRIMB1 TRIMB2 TRIMB3"
MAX_FINGER_UM = 10
# the layout draws every MOS as straight fingers on the 10 nm grid: an even count of at least two (one pair of
# fingers shares a source on both sides), each at least 0.3 um wide, where the kit's PCell keeps a full contact
GRID_UM = 0.01
LEAST_FINGER_UM = 0.3
# devices that the OTA layout interleaves two by two (DABBAD), so that each needs a multiple of four fingers
ROWS_OF_TWO = (("FSP", "FSN"), ("SFP", "SFN"), ("OSP", "OSN"), ("OLP", "OLN"), ("CFTS", "CFTR"),
               ("CFPS", "CFPR"), ("SVB", "SVV"), ("SLD", "SLO"))
PAIRED = {name for row in ROWS_OF_TWO for name in row}


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One instance of the subcircuit as both views draw it; sizes in um, nets in the model's pin order."""
    name: str
    model: str
    nets: tuple
    w: float = None
    l: float = None
    ng: int = None
    nx: int = None

    @property
    def finger(self):
        return round(self.w / self.ng, 6)

    def line(self):
        nets = " ".join(self.nets)
        if self.model == "npn13G2":
            return f"X{self.name} {nets} {self.model} Nx={self.nx}"
        if self.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            return f"X{self.name} {nets} {self.model} w={_um(self.w)} l={_um(self.l)} ng={self.ng}"
        return f"X{self.name} {nets} {self.model} w={_um(self.w)} l={_um(self.l)}"


def drawable(w, l, ng, step=2):
    """The size the layout draws for w/l with ng fingers: (w, l, ng) with ng a multiple of step.

    ng goes up to the next multiple of step, and further while a finger would be wider than MAX_FINGER_UM, or down
    while a finger would be narrower than LEAST_FINGER_UM. The finger is snapped to the grid and w becomes ng
    fingers. A device too narrow for step fingers of LEAST_FINGER_UM is drawn that wide, and its length grows in the
    same ratio, so that w/l holds."""
    count = max(step, step * math.ceil(round(ng / step, 9)))
    while w / count > MAX_FINGER_UM:
        count += step
    while count > step and w / count < LEAST_FINGER_UM - 1e-9:
        count -= step
    finger = round(w / count / GRID_UM) * GRID_UM
    if finger < LEAST_FINGER_UM - 1e-9:
        finger = LEAST_FINGER_UM
        l = round(l * finger * count / w / GRID_UM) * GRID_UM
    return round(finger * count, 6), round(l, 6), count


def _um(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Netlist:
    def __init__(self, sizes):
        self.sizes = sizes
        self.lines = []
        self.devices = []

    def add(self, device):
        if any(known.name == device.name for known in self.devices):
            raise SizesError(f"sizes: {device.name} is written twice")
        self.devices.append(device)
        self.lines.append(device.line())

    def size(self, key, *fields):
        try:
            entry = self.sizes[key]
            return [entry[field] for field in fields]
        except (KeyError, TypeError) as error:
            raise SizesError(f"sizes: {key} lacks {error}") from None

    def mos(self, name, kind, drain, gate, source, bulk, key=None, w=None, l=None, ng=None):
        if key is not None:
            w, l, ng = self.size(key, "w", "l", "ng")
        if w <= 0 or l <= 0 or ng < 1 or int(ng) != ng:
            raise SizesError(f"sizes: {name} has w={w} l={l} ng={ng}")
        # the kit's models go wrong on single fingers wider than 10 um
        if w / ng > MAX_FINGER_UM:
            raise SizesError(f"sizes: {name} has {w / ng:g} um fingers, more than {MAX_FINGER_UM}")
        w, l, ng = drawable(w, l, ng, 4 if name in PAIRED else 2)
        model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
        self.add(Device(f"M{name}", model, (drain, gate, source, bulk), w=w, l=l, ng=int(ng)))

    def mirror(self, name, kind, drain, gate, current, unit):
        """A source or sink of the bias families: width scales with its current.

        A unit that names the current of one finger ("ua") builds every device of its family from that same
        finger, so that diode and outputs share one finger width and the ratio holds at every corner."""
        width, length = self.size(unit, "w", "l")
        per_finger = self.sizes[unit].get("ua")
        if per_finger is not None:
            # whole fingers, in the counts the layout draws, so that every finger keeps the unit's width
            step = 4 if name in PAIRED else 2
            ng = max(step, step * round(self.current(current) / per_finger / step))
            rail, bulk = ("VSS", "VSS") if kind == "n" else ("VDD", "VDD")
            self.mos(name, kind, drain, gate, rail, bulk, w=width * ng, l=length, ng=ng)
            return
        w = width * self.current(current)
        ng = max(1, math.ceil(w / MAX_FINGER_UM - 1e-9))
        rail, bulk = ("VSS", "VSS") if kind == "n" else ("VDD", "VDD")
        self.mos(name, kind, drain, gate, rail, bulk, w=w, l=length, ng=ng)

    def current(self, key):
        try:
            value = self.sizes["currents_ua"][key]
        except KeyError:
            raise SizesError(f"sizes: currents_ua lacks {key}") from None
        if value <= 0:
            raise SizesError(f"sizes: current {key} is {value}")
        return value

    def count(self, key, field):
        value = self.size(key, field)[0]
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SizesError(f"sizes: {key}.{field} must be a whole number of at least 1, not {value!r}")
        return value

    def npn(self, name, collector, base, emitter, nx):
        self.add(Device(f"Q{name}", "npn13G2", (collector, base, emitter, "VSS"), nx=nx))

    def res(self, name, a, b, key):
        w, l = self.size(key, "w", "l")
        self.add(Device(f"R{name}", "rppd", (a, b, "VSS"), w=w, l=l))

    def cap(self, name, top, bottom, key):
        w, l = self.size(key, "w", "l")
        self.add(Device(f"C{name}", "cap_cmim", (top, bottom), w=w, l=l))

    def comment(self, text):
        self.lines.append(f"* {text}")


def build(sizes):
    """The OTA's netlist lines, comments included."""
    return ota(sizes).lines


def devices(sizes):
    """The OTA's devices in netlist order, as the layout draws them."""
    return list(ota(sizes).devices)


def ota(sizes):
    net = Netlist(sizes)

    net.comment("input pair, one instance a unit so that each draws its own mismatch")
    units = net.count("pair", "units")
    nx = net.count("pair", "nx")
    for index in range(1, units + 1):
        for side, base, _ in SIDES:
            net.npn(f"{side}{index}", f"F{side}", base, "E", nx)

    net.comment("tail and its reference, drain held at the emitters' level")
    net.mos("TAIL", "n", "E", "GT", "VSS", "VSS", "tail")
    net.mos("TREF", "n", "DT", "GT", "VSS", "VSS", "tail_ref")
    net.mos("TCAS", "n", "XT", "VBT", "DT", "VSS", "tail_ref_cascode")
    net.res("TS", "XT", "GT", "tail_shift")
    # the capacitor across the shift keeps the mirror's gate fast, so that the tail follows its reference
    net.cap("TS", "XT", "GT", "tail_shift_cap")
    net.mirror("TSS", "n", "GT", "NL", "tail_shift", "nmos_weak_unit")
    net.mos("TLEV", "n", "VBT", "VBT", "E", "VSS", "tail_level")
    net.mirror("TREFS", "p", "XT", "PB", "tail_ref", "pmos_unit")
    net.mirror("TREFT", "p", "XT", "GD", "tail_ptat", "pmos_ptat_unit")
    net.mirror("TLEVS", "p", "VBT", "PB", "tail_level", "pmos_unit")

    # I1 from IBIAS into a diode G1 of width w, and a device K times wider over rppd R: in weak inversion
    # I2 R = n VT ln(K I1 / I2), so I2 rises with temperature by an exponent L / (1 + L), L = ln(K I1 / I2)
    net.comment("temperature-shaped share: IBIAS-fed weak-inversion generator, mirrored up from GD")
    ratio = net.count("ptat_ratio", "k")
    w, l, ng = net.size("ptat_unit", "w", "l", "ng")
    net.mirror("GI", "p", "G1", "PB", "ptat_in", "pmos_unit")
    net.mos("G1", "n", "G1", "G1", "VSS", "VSS", w=w, l=l, ng=ng)
    net.mos("G2", "n", "GD", "G1", "SG", "VSS", w=w * ratio, l=l, ng=ng * ratio)
    net.res("G", "SG", "VSS", "ptat_res")
    net.mirror("GD", "p", "GD", "GD", "ptat_branch", "pmos_ptat_unit")
    net.mirror("GPS", "p", "NP", "GD", "ptat_sink", "pmos_ptat_unit")
    net.mirror("GND", "n", "NP", "NP", "ptat_sink", "nmos_ptat_unit")

    net.comment("bias families from IBIAS")
    net.mirror("NB", "n", "IBIAS", "IBIAS", "ibias", "nmos_unit")
    net.mirror("PBS", "n", "PB", "IBIAS", "pbias", "nmos_unit")
    net.mirror("PBD", "p", "PB", "PB", "pbias", "pmos_unit")
    # the wide family's sink sits at a higher VDS than the IBIAS diode and gives more than its ratio, so it is
    # sized for the current that puts pbias_wide into the diode
    net.mirror("PWS", "n", "PW", "IBIAS", "pbias_wide_sink", "nmos_unit")
    net.mirror("PWD", "p", "PW", "PW", "pbias_wide", "pmos_wide_unit")
    net.mirror("NLS", "p", "NL", "PB", "weak_bias", "pmos_unit")
    net.mirror("NLD", "n", "NL", "NL", "weak_bias", "nmos_weak_unit")

    net.comment("folded cascode")
    for side, _, _ in SIDES:
        net.mos(f"FS{side}", "p", f"F{side}", "PF", "VDD", "VDD", "fold_source")
        net.mos(f"FC{side}", "p", f"O1{side}", "VCP", f"F{side}", "VDD", "fold_cascode")
        net.mos(f"SC{side}", "n", f"O1{side}", "VCN", f"S{side}", "VSS", "sink_cascode")
        net.mos(f"SF{side}", "n", f"S{side}", "NS", "VSS", "VSS", "sink_fixed")
    net.mos("NSD", "n", "NS", "NS", "VSS", "VSS", "sink_bias")
    net.mirror("NSS", "p", "NS", "PB", "sink_bias", "pmos_unit")
    net.mos("NCD", "n", "VCN", "VCN", "VSS", "VSS", "sink_cascode_bias")
    net.mirror("NCS", "p", "VCN", "PB", "sink_cascode_bias", "pmos_unit")

    net.comment("second stage and compensation")
    for side, _, out in SIDES:
        net.mos(f"OS{side}", "n", out, f"O1{side}", "OS", "VSS", "second_stage")
        net.mos(f"OL{side}", "p", out, "PW", "VDD", "VDD", "load_fixed")
        net.res(f"Z{side}", f"O1{side}", f"Z{side}", "nulling_res")
        net.cap(f"C{side}", f"Z{side}", out, "compensation_cap")

    # the two sources meet on one node, an AC ground for the differential signal; its resistor lifts the
    # first-stage output by the second stage's current times R, room for the sink and its cascode
    net.res("OS", "OS", "VSS", "second_stage_source")

    net.comment("common-mode loops, both sensing the outputs")
    for side, _, out in SIDES:
        net.res(f"S{side}", out, "CMS", "cmfb2_sense")

    net.comment("first-stage loop: outputs against the output loop's level VR, setting the folding sources")
    net.mos("CFS", "n", "PF", "CMS", "SFS", "VSS", "cmfb_fold_input")
    net.mos("CFR", "n", "VDD", "VR", "SFR", "VSS", "cmfb_fold_reference")
    net.res("CFD", "SFS", "SFR", "cmfb_fold_degeneration")
    # diodes across the degeneration let the pair steer its whole tail on a large error (start-up)
    net.mos("CFBS", "n", "SFR", "SFR", "SFS", "VSS", "cmfb_fold_bypass")
    net.mos("CFBR", "n", "SFS", "SFS", "SFR", "VSS", "cmfb_fold_bypass")
    # each tail has a constant share and a share with the tail's temperature shape, so that the tail times the
    # folding diode's ratio equals the folding current at every temperature and the loop only trims mismatch
    net.mirror("CFTS", "n", "SFS", "IBIAS", "cmfb_fold_tail", "nmos_unit")
    net.mirror("CFTR", "n", "SFR", "IBIAS", "cmfb_fold_tail", "nmos_unit")
    net.mirror("CFPS", "n", "SFS", "NP", "cmfb_fold_tail_ptat", "nmos_ptat_unit")
    net.mirror("CFPR", "n", "SFR", "NP", "cmfb_fold_tail_ptat", "nmos_ptat_unit")
    net.mos("FBD", "p", "PF", "PF", "VDD", "VDD", "fold_bias")

    net.comment("output loop: integrates the outputs against VCM into VR")
    net.mos("CLS", "n", "VR", "CMS", "SL1", "VSS", "cmfb_load_input")
    net.mos("CLR", "n", "LD", "VCM", "SL1", "VSS", "cmfb_load_input")
    net.mirror("CLT", "n", "SL1", "NL", "cmfb_load_tail", "nmos_weak_unit")
    net.mos("CLD", "p", "LD", "LD", "VDD", "VDD", "cmfb_load_diode")
    net.mos("CLO", "p", "VR", "LD", "VDD", "VDD", "cmfb_load_diode")
    net.cap("CL", "VDD", "VR", "cmfb_load_cap")

    net.comment("clamps on the folding nodes")
    for side, _, _ in SIDES:
        net.mos(f"HC{side}", "p", "VSS_CLAMP", "VHC", f"F{side}", "VDD", "high_clamp")
        net.mos(f"LC{side}", "n", "VDD_CLAMP", "VLC", f"F{side}", "VSS", "low_clamp")

    net.comment("references from VCM: cascode gate, clamp trips")
    net.mirror("STT", "p", "U", "PW", "string_top", "pmos_wide_unit")
    net.mos("HR", "p", "VHC", "VHC", "U", "VDD", "high_clamp")
    net.mirror("HRS", "n", "VHC", "IBIAS", "high_replica", "nmos_unit")
    net.res("U", "U", "T", "string_upper")
    net.mos("CR", "p", "VSS", "VCP", "T", "VDD", "cascode_replica")
    net.res("M", "T", "B", "string_middle")
    net.res("L", "B", "C", "string_lower")
    net.mos("LR", "n", "VLC", "VLC", "C", "VSS", "low_clamp")
    net.mirror("LRS", "p", "VLC", "PW", "low_replica", "pmos_wide_unit")
    net.mirror("STB", "n", "C", "IBIAS", "string_bottom", "nmos_unit")

    net.comment("servo of the string onto VCM")
    net.mos("SVB", "n", "A3", "B", "S3", "VSS", "servo_input")
    net.mos("SVV", "n", "D3", "VCM", "S3", "VSS", "servo_input")
    net.mos("SLD", "p", "D3", "D3", "VDD", "VDD", "servo_load")
    net.mos("SLO", "p", "A3", "D3", "VDD", "VDD", "servo_load")
    net.mirror("SVT", "n", "S3", "IBIAS", "servo_tail", "nmos_unit")
    net.cap("SV", "A3", "VSS", "servo_cap")
    net.mos("SVF", "n", "VDD", "A3", "VCP", "VSS", "servo_follower")
    net.mirror("SVFS", "n", "VCP", "IBIAS", "servo_follower", "nmos_unit")

    return net


def build_integrator(sizes):
    net = Netlist(sizes)

    # the OTA's outputs rise with its INP pin, so each virtual ground goes to the opposite input
    net.comment("OTA, clamp drains on the supplies")
    net.lines.append("XOTA VDD VSS VGN VGP OUTP OUTN VCM VDD VSS IBIAS ota")

    net.comment("input resistors")
    units = net.count("input_resistor", "units")
    for side, pin, _ in SIDES:
        nodes = [pin] + [f"R{side}{index}" for index in range(1, units)] + [f"VG{side}"]
        for index in range(units):
            net.res(f"IN{side}{index + 1}", nodes[index], nodes[index + 1], "input_resistor")

    net.comment("feedback capacitors: fixed part and binary trim bank, switched at the virtual ground")
    bits = net.count("trim", "bits")
    switch_w, switch_l = net.size("trim_switch", "w", "l")
    for side, _, out in SIDES:
        net.cap(f"F{side}", f"VG{side}", out, "fixed_cap")
        for bit in range(bits):
            node = f"T{side}{bit}"
            for unit in range(2 ** bit):
                net.cap(f"T{side}{bit}_{unit + 1}", node, out, "trim_unit")
            net.mos(f"SW{side}{bit}", "p", node, f"TRIMB{bit}", f"VG{side}", "VDD",
                    w=switch_w * 2 ** bit, l=switch_l, ng=1)

    return net.lines


def load_sizes(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not JSON ({error})") from None


def write_subckt(out_path, sizes_name, title, name, pins, body):
    command = "python3 cells/netlist.py"
    text = "\n".join(
        [
            f"* generated by {command} from sizing/{sizes_name}; edit the sizes, not this file",
            f"* {title}",
            f".subckt {name} {pins}",
            *body,
            f".ends {name}",
            "",
        ]
    )
    Path(out_path).write_text(text)
    return text


def write(sizes_path, out_path):
    body = build(load_sizes(sizes_path))
    return write_subckt(out_path, "ota.json", "two-stage fully differential OTA with npn13G2 input pair",
                        "ota", PINS, body)


def write_integrator(sizes_path, out_path):
    body = build_integrator(load_sizes(sizes_path))
    return write_subckt(out_path, "integrator.json", "active-RC first integrator with a 4-bit trim of its capacitors",
                        "integrator", INTEGRATOR_PINS, body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write cells/ota.spice and cells/integrator.spice from the sizes files")
    parser.add_argument("--sizes", default=str(ROOT / "sizing" / "ota.json"))
    parser.add_argument("--out", default=str(ROOT / "cells" / "ota.spice"))
    parser.add_argument("--integrator-sizes", default=str(ROOT / "sizing" / "integrator.json"))
    parser.add_argument("--integrator-out", default=str(ROOT / "cells" / "integrator.spice"))
    args = parser.parse_args(argv)
    try:
        write(args.sizes, args.out)
        write_integrator(args.integrator_sizes, args.integrator_out)
    except (OSError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
