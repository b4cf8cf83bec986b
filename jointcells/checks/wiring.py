"""Wiring capacitance by net, rail-shorted dummies and device count of an extracted netlist.

Reads the flat subcircuit that `signoff extract` writes (build/extracted/CELL.spice) and holds it to the
layout's targets. A target that is missed is printed and counted; a netlist that cannot be read fails.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

RAILS = ("VDD", "VSS")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MODELS = MOS_MODELS + ("npn13g2", "rppd", "rhigh", "rsil", "cap_cmim")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# the OTA's second layout (fF, and a count for the dummies)
OTA_TARGETS = {"FP": 60, "FN": 60, "E": 110, "OUTP": 60, "OUTN": 60, "INP": 50, "INN": 50}
OTA_DUMMIES = 40


class WiringError(ValueError):
    """A netlist that cannot be read, or a net that is not in it."""


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    wiring: dict = field(default_factory=dict)
    coupling: dict = field(default_factory=dict)

    def net_ff(self, net):
        name = net.upper()
        if name not in self.wiring:
            raise WiringError(f"{self.cell}: no wiring capacitor touches net {net}")
        # rounded to 1 aF, below the extraction's own resolution, so that a sum in farads meets its target exactly
        return round(self.wiring[name] * 1e15, 3)

    def shares(self, net):
        """The net's wiring to each other net in fF, largest first."""
        name = net.upper()
        found = {other: value * 1e15 for (one, other), value in self.coupling.items() if one == name}
        return sorted(found.items(), key=lambda item: (-item[1], item[0]))

    def dummies(self):
        """MOS whose drain, gate and source all sit on one net."""
        return [device for device in self.devices if device[1] in MOS_MODELS and len(set(device[2][:3])) == 1]

    def rail_dummies(self):
        return [device for device in self.dummies() if device[2][0] in RAILS]

    def signal_dummies(self):
        return [device for device in self.dummies() if device[2][0] not in RAILS]


def value(text):
    """A SPICE number with an optional scale letter, in SI units."""
    lowered = text.lower()
    try:
        if lowered and lowered[-1] in UNITS:
            return float(lowered[:-1]) * UNITS[lowered[-1]]
        return float(lowered)
    except ValueError:
        raise WiringError(f"{text!r} is not a number") from None


def parse(text, origin="netlist"):
    """One flat subcircuit: devices as (name, model, nets) and capacitance by net."""
    extraction = None
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        where = f"{origin}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if extraction is not None or len(words) < 2:
                raise WiringError(f"{where}: a second or empty .subckt")
            extraction = Extraction(words[1], [port.upper() for port in words[2:]])
            continue
        if extraction is None:
            raise WiringError(f"{where}: {line!r} before .subckt")
        if head == ".ends":
            ended = True
            break
        if head.startswith("c"):
            if len(words) != 4:
                raise WiringError(f"{where}: capacitor {line!r} is not 'C a b value'")
            one, other = words[1].upper(), words[2].upper()
            farads = value(words[3])
            if farads < 0:
                raise WiringError(f"{where}: negative capacitance {words[3]}")
            for net in {one, other}:
                extraction.wiring[net] = extraction.wiring.get(net, 0.0) + farads
            if one != other:
                extraction.coupling[(one, other)] = extraction.coupling.get((one, other), 0.0) + farads
                extraction.coupling[(other, one)] = extraction.coupling.get((other, one), 0.0) + farads
        elif head.startswith("x"):
            models = [index for index, word in enumerate(words) if word.lower() in MODELS]
            if len(models) != 1 or models[0] < 2:
                raise WiringError(f"{where}: device {line!r} names no model that the layout draws")
            index = models[0]
            extraction.devices.append((words[0], words[index].lower(), [net.upper() for net in words[1:index]]))
        elif head.startswith("r"):
            if len(words) < 4:
                raise WiringError(f"{where}: resistor {line!r} is not 'R a b value'")
            value(words[3])
        else:
            raise WiringError(f"{where}: {line!r} is not a line of an extracted netlist")
    if extraction is None or not ended:
        raise WiringError(f"{origin}: no complete .subckt")
    if not extraction.devices:
        raise WiringError(f"{origin}: {extraction.cell} holds no device")
    return extraction


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    return parse(path.read_text(), str(path))


def judge(extraction, targets, dummies=None):
    """Rows of (quantity, figure, target, met), in the order of the targets."""
    rows = []
    for net, most in targets.items():
        figure = extraction.net_ff(net)
        rows.append((f"wiring {net} (fF)", figure, most, figure <= most))
    if dummies is not None:
        count = len(extraction.rail_dummies())
        rows.append(("dummies shorted to a rail", count, dummies, count <= dummies))
        count = len(extraction.signal_dummies())
        rows.append(("dummies on a signal net", count, 0, count == 0))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jointcells.checks.wiring",
                                     description="Wiring by net and rail dummies of an extracted OTA.")
    parser.add_argument("netlist", help="extracted netlist, as signoff extract writes it")
    parser.add_argument("--shares", type=int, default=5, help="largest couplings printed for each net")
    arguments = parser.parse_args(argv)
    try:
        extraction = read(arguments.netlist)
        rows = judge(extraction, OTA_TARGETS, OTA_DUMMIES)
    except WiringError as error:
        print(error)
        print("wiring: cannot judge")
        return 2
    print(f"{extraction.cell}: {len(extraction.devices)} devices, "
          f"{sum(extraction.wiring.values()) * 1e15 / 2:.1f} fF of wiring in all")
    for (quantity, figure, most, met), net in zip(rows, list(OTA_TARGETS) + [None, None]):
        shown = f"{figure:.1f}" if isinstance(figure, float) else str(figure)
        line = f"{quantity:28s} {shown:>8s}  target at most {most}  {'met' if met else 'MISSED'}"
        if net is not None and arguments.shares:
            line += "  (" + ", ".join(f"{other} {share:.1f}"
                                      for other, share in extraction.shares(net)[:arguments.shares]) + ")"
        print(line)
    missed = sum(1 for row in rows if not row[3])
    print(f"wiring: {len(rows) - missed} of {len(rows)} targets met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
