"""Guard-ring check: every npn13G2 and MOS device must sit in a closed, contacted ring on a labelled net.

A ring round an npn13G2 must hold no MOS device and nothing of another array, and a ring round a MOS
device no npn13G2, so that a ring drawn round a whole block cannot stand in for an array's own.

Neither the kit's DRC deck nor LVS notices a missing ring. The npn13G2 PCell draws its own Activ and
pSD ring, which meets the latch-up spacing but carries no contacts, and LVS takes taps as wires.
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from jointcells.pdk import KitError, load_kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
LABEL_PURPOSES = ["text", "pin", "label", "drawing"]
EMITTERS = {"EmWind": "npn13G2", "EmWiHV": "npn13G2V"}
NEEDS = {"ptap": "a ptap ring outside NWell", "ntap": "an ntap ring in its own NWell"}


class CheckError(RuntimeError):
    """A layout the check cannot judge: missing, unreadable, without a top cell or without devices."""


def contact_gap_limit_um(kit):
    """Largest space allowed between neighbouring contacts on a ring.

    Two array spaces (Cnt.b1) leave room where contact rows meet at a corner, while one missing
    contact in a row leaves at least Cnt.a + 2 Cnt.b (0.52 um), which always fails.
    """
    return 2 * kit.rule_um("Cnt.b1")


@dataclass
class Device:
    kind: str
    tie: str
    body: db.Region
    well: db.Region = field(default_factory=db.Region)


@dataclass
class Ring:
    tie: str
    region: db.Region
    holes: list
    metal: db.Region
    contacts: db.Region
    labels: list = None


@dataclass
class Report:
    findings: list
    devices: int
    rings: int


def read(gds_path, cell=None):
    path = Path(gds_path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).strip()})") from error
    if cell is not None:
        top = layout.cell(cell)
        if top is None:
            raise CheckError(f"{path} has no cell {cell}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def encircles(region, hole):
    """True when some polygon of region runs all the way round hole (region never overlaps hole)."""
    if region.is_empty():
        return False
    return not hole.inside(region.hulls()).is_empty()


def hole_regions(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


class Drawing:
    """The top cell's shapes, flattened, by kit layer name."""

    def __init__(self, layout, top, kit):
        self.layout = layout
        self.top = top
        self.kit = kit
        self.dbu = layout.dbu
        self._regions = {}

    def _index(self, name):
        try:
            number, datatype = self.kit.layer(name)
        except KitError:
            return None
        return self.layout.find_layer(number, datatype)

    def region(self, name):
        if name not in self._regions:
            index = self._index(name)
            self._regions[name] = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
        return self._regions[name]

    def texts(self, name):
        index = self._index(name)
        return db.Texts() if index is None else db.Texts(self.top.begin_shapes_rec(index))

    def um(self, value):
        text = f"{value * self.dbu:.3f}".rstrip("0").rstrip(".")
        return "0" if text in ("", "-0") else text

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)}) um"

    def name(self, device):
        centre = device.body.bbox().center()
        return f"{device.kind} at {self.point(centre.x, centre.y)}"


class GuardRingCheck:
    def __init__(self, drawing):
        self.drawing = drawing
        kit = drawing.kit
        self.gap_limit_um = contact_gap_limit_um(kit)
        self.gap_limit = int(round(self.gap_limit_um / drawing.dbu))
        self.metals = {name: drawing.region(name).merged() for name in METALS}
        self.vias = {name: drawing.region(name) for name in VIAS}
        self.passives = {"a poly resistor": drawing.region("PolyRes").merged(),
                         "a MIM capacitor": drawing.region("MIM").merged()}
        self.judged = {}

    # devices

    def devices(self):
        """Devices to guard, and findings for gates that are neither NMOS nor PMOS."""
        drawing = self.drawing
        devices, findings = [], []

        trans = drawing.region("TRANS").merged()
        for layer, kind in EMITTERS.items():
            emitters = drawing.region(layer)
            if emitters.is_empty():
                continue
            for polygon in trans.interacting(emitters).each():
                devices.append(Device(kind, "ptap", db.Region(polygon)))
            for polygon in emitters.merged().not_interacting(trans).each():
                devices.append(Device(kind, "ptap", db.Region(polygon)))

        activ = drawing.region("Activ").merged()
        nwell = drawing.region("NWell").merged()
        implant = drawing.region("pSD")
        thick = drawing.region("ThickGateOx")
        gates = (drawing.region("GatPoly") & activ).merged()
        gates = gates.not_interacting(drawing.region("PolyRes")).not_interacting(trans)
        n_gates = gates.not_interacting(nwell).not_interacting(implant)
        p_gates = gates.inside(nwell).inside(implant)
        odd_gates = gates.not_interacting(n_gates + p_gates)

        for polygon in activ.interacting(gates).each():
            body = db.Region(polygon)
            nmos = not n_gates.interacting(body).is_empty()
            pmos = not p_gates.interacting(body).is_empty()
            odd = not odd_gates.interacting(body).is_empty()
            if odd or nmos == pmos:
                centre = polygon.bbox().center()
                findings.append(f"GatPoly over Activ at {drawing.point(centre.x, centre.y)} is neither an NMOS "
                                "(outside NWell, no pSD) nor a PMOS (in NWell with pSD), so its ring cannot be judged")
                continue
            suffix = "" if thick.interacting(body).is_empty() else "HV"
            if nmos:
                devices.append(Device("nmos" + suffix, "ptap", body))
            else:
                devices.append(Device("pmos" + suffix, "ntap", body, nwell.interacting(body)))

        devices.sort(key=lambda device: (device.body.bbox().center().x, device.body.bbox().center().y))
        return devices, findings

    # rings

    def ties(self):
        """Tie Activ by kind: ptap is Activ with pSD outside NWell, ntap is Activ in NWell without pSD."""
        drawing = self.drawing
        activ = drawing.region("Activ")
        implant = drawing.region("pSD")
        nwell = drawing.region("NWell")
        return {"ptap": ((activ & implant) - nwell).merged(), "ntap": ((activ & nwell) - implant).merged()}

    def rings(self, ties):
        metal1 = self.drawing.region("Metal1")
        contacts = self.drawing.region("Cont")
        found = []
        for tie, region in ties.items():
            for polygon in region.each():
                if polygon.holes() == 0:
                    continue
                shape = db.Region(polygon)
                metal = (metal1 & shape).merged()
                found.append(Ring(tie, shape, hole_regions(polygon), metal,
                                  contacts.inside(shape).overlapping(metal)))
        return found

    def labels(self, ring):
        """Texts on the ring's Metal1 or on any metal joined to it through vias."""
        if ring.labels is not None:
            return ring.labels
        reached = {name: db.Region() for name in METALS}
        reached["Metal1"] = self.metals["Metal1"].overlapping(ring.metal)
        grew = True
        while grew:
            grew = False
            for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
                down = self.vias[via].overlapping(reached[lower])
                up = self.vias[via].overlapping(reached[upper])
                for level, cuts in ((upper, down), (lower, up)):
                    if cuts.is_empty():
                        continue
                    joined = (reached[level] + self.metals[level].overlapping(cuts)).merged()
                    if joined.count() > reached[level].count():
                        reached[level] = joined
                        grew = True
        names = set()
        for level, region in reached.items():
            if region.is_empty():
                continue
            for purpose in LABEL_PURPOSES:
                layer = level if purpose == "drawing" else f"{level}.{purpose}"
                names.update(text.string for text in self.drawing.texts(layer).interacting(region).each())
        ring.labels = sorted(names)
        return ring.labels

    def contact_gap(self, ring, hole_index):
        """The largest contact gap round a hole, and where it is, or None within the limit.

        The gap is the least growth of the contacts that closes them into a loop round the hole.
        Coordinates are doubled first, so that growing each contact by d bridges a gap of exactly d.
        """
        double = db.ICplxTrans(2.0)
        contacts = ring.contacts.transformed(double)
        shape = ring.region.transformed(double)
        hole = ring.holes[hole_index].transformed(double)

        def closed(grow):
            return encircles((contacts.sized(grow) & shape).merged(), hole)

        if closed(self.gap_limit):
            return None
        low = self.gap_limit
        high = 2 * max(shape.bbox().width(), shape.bbox().height())
        while high - low > 1:
            middle = (low + high) // 2
            if closed(middle):
                high = middle
            else:
                low = middle

        open_part = shape - contacts.sized(high - 1)
        outside = db.Region(shape.bbox().enlarged(2, 2)) - shape.hulls()
        breaks = open_part.interacting(hole).interacting(outside)
        places = sorted((piece.bbox().center().x, piece.bbox().center().y) for piece in breaks.each())
        place = None if not places else (places[0][0] // 2, places[0][1] // 2)
        return high, place

    def problems(self, ring, hole_index):
        """What is wrong with a ring round one of its holes; None when it has no contacts at all."""
        key = (id(ring), hole_index)
        if key in self.judged:
            return self.judged[key]
        drawing = self.drawing
        if ring.contacts.is_empty():
            self.judged[key] = None
            return None
        found = []
        if not encircles(ring.metal, ring.holes[hole_index]):
            found.append("its Metal1 does not close round the device")
        gap = self.contact_gap(ring, hole_index)
        if gap is not None:
            size, place = gap
            near = "" if place is None else f" near {drawing.point(*place)}"
            found.append(f"its contacts leave a gap of {drawing.um(size)} um{near}, "
                         f"over the {self.gap_limit_um:.2f} um limit")
        if not self.labels(ring):
            found.append("its net carries no label, on Metal1 or through vias")
        self.judged[key] = found
        return found

    # verdict

    def run(self):
        drawing = self.drawing
        devices, findings = self.devices()
        if not devices and not findings:
            raise CheckError(f"cell {drawing.top.name} holds no npn13G2 or MOS device, so there is nothing to judge")
        ties = self.ties()
        rings = self.rings(ties)
        around = [self.enclosing(device, rings) for device in devices]
        held = {}
        for position, places in enumerate(around):
            for ring, index in places:
                held.setdefault((id(ring), index), []).append(position)

        guarding = set()
        faulty = {}
        unguarded = {}
        for position, device in enumerate(devices):
            enclosing = around[position]
            tied = [(ring, index) for ring, index in enclosing if ring.tie == device.tie
                    and (ring.tie == "ptap" or not ring.region.overlapping(device.well).is_empty())]
            mixed = {}
            for ring, index in tied:
                others = self.strangers(position, devices, around, held[(id(ring), index)], ring, index, rings)
                if others:
                    mixed[(id(ring), index)] = others
            fitting = [(ring, index) for ring, index in tied if (id(ring), index) not in mixed]
            verdicts = [(ring, index, self.problems(ring, index)) for ring, index in fitting]

            good = [ring for ring, index, found in verdicts if found == []]
            if good:
                guarding.update(id(ring) for ring in good)
                continue
            contacted = [(ring, index, found) for ring, index, found in verdicts if found]
            if contacted:
                for ring, index, found in contacted:
                    faulty.setdefault((id(ring), index), (ring, [], found))[1].append(device)
                continue
            notes = self.no_ring(device, enclosing, tied, mixed, ties[device.tie])
            unguarded.setdefault((device.kind, notes), []).append(device)

        for (kind, notes), alike in unguarded.items():
            findings.append(f"no guard ring encloses {drawing.name(alike[0])}{self.more(alike)}"
                            + (": " + "; ".join(notes) if notes else ""))
        for ring, guarded, found in faulty.values():
            findings.append(f"{ring.tie} ring at {drawing.box(ring.region.bbox())} round "
                            f"{drawing.name(guarded[0])}{self.more(guarded)}: {'; '.join(found)}")
        return Report(findings, len(devices), len(guarding))

    @staticmethod
    def more(devices):
        others = len(devices) - 1
        return "" if not others else f" and {others} more device{'s' if others > 1 else ''}"

    @staticmethod
    def enclosing(device, rings):
        """Every ring and hole that encloses a device."""
        body = device.body
        box = body.bbox()
        found = []
        for ring in rings:
            if not ring.region.bbox().contains(box.p1) or not ring.region.bbox().contains(box.p2):
                continue
            for index, hole in enumerate(ring.holes):
                if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2) \
                        and not body.inside(hole).is_empty():
                    found.append((ring, index))
        return found

    def strangers(self, position, devices, around, inside, ring, index, rings):
        """What in a ring's hole rules the ring out as the device's own, as (place, rule) pairs.

        A ring round a MOS device may hold no npn13G2. A ring round an npn13G2 may hold no MOS
        device and nothing of another array: no npn13G2 that a contacted ring separates from it,
        no contacted ring that leaves it out, and no poly resistor or MIM capacitor.
        """
        drawing = self.drawing
        device = devices[position]
        if device.kind not in EMITTERS.values():
            return [(drawing.name(devices[other]), "a MOS device needs a ring that holds no npn13G2")
                    for other in inside if devices[other].kind in EMITTERS.values()]

        def arrays(place):
            return {(id(outer), hole) for outer, hole in around[place] if not outer.contacts.is_empty()}

        found = []
        own = arrays(position)
        for other in inside:
            if other == position:
                continue
            if devices[other].kind not in EMITTERS.values():
                found.append((drawing.name(devices[other]), "an npn13G2 needs a ring that holds no MOS device"))
            elif arrays(other) != own:
                found.append((drawing.name(devices[other]), "an npn13G2 needs a ring that holds no other array"))
        hole = ring.holes[index]
        for other in rings:
            if other is ring or other.contacts.is_empty() or other.region.inside(hole).is_empty():
                continue
            if not any(other is outer for outer, _ in around[position]):
                found.append((f"the {other.tie} ring at {drawing.box(other.region.bbox())}",
                              "an npn13G2 needs a ring that holds no other array"))
        for kind, bodies in self.passives.items():
            for polygon in bodies.inside(hole).each():
                centre = polygon.bbox().center()
                found.append((f"{kind} at {drawing.point(centre.x, centre.y)}",
                              "an npn13G2 needs a ring that holds no other array"))
        return found

    def no_ring(self, device, enclosing, tied, mixed, ties):
        drawing = self.drawing
        notes = []
        for ring, index in tied:
            others = mixed.get((id(ring), index))
            where = drawing.box(ring.region.bbox())
            if others:
                notes.append(f"the {ring.tie} ring at {where} also encloses {self.describe(others)}")
            elif ring.contacts.is_empty():
                notes.append(f"the closed {ring.tie} Activ round it at {where} has no contacts under Metal1")
        for ring, index in enclosing:
            if ring.tie != device.tie:
                notes.append(f"a {ring.tie} ring at {drawing.box(ring.region.bbox())} encloses it, "
                             f"but a {device.kind} needs {NEEDS[device.tie]}")
            elif (ring, index) not in tied:
                notes.append(f"the {ring.tie} ring round it at {drawing.box(ring.region.bbox())} "
                             "lies in another NWell")
        box = device.body.bbox()
        closed = [ring.region for ring, index in enclosing]
        for polygon in ties.each():
            outline = polygon.bbox()
            if outline.contains(box.p1) and outline.contains(box.p2) \
                    and not any(region.bbox() == outline for region in closed):
                notes.append(f"the {device.tie} Activ round it at {drawing.box(outline)} is open")
        return tuple(notes)

    def describe(self, others):
        (place, rule), count = others[0], len(others) - 1
        tail = "" if not count else f" and {count} more"
        return f"{place}{tail}, and {rule}"


def judge(gds_path, cell=None):
    """Findings and counts for one layout; raises CheckError when the layout cannot be judged."""
    try:
        kit = load_kit()
    except KitError as error:
        raise CheckError(f"the kit cannot be read: {error}") from error
    layout, top = read(gds_path, cell)
    return GuardRingCheck(Drawing(layout, top, kit)).run()


def check(gds_path, cell=None):
    """Findings for one layout, empty when every device is guarded; raises CheckError when it cannot judge."""
    return judge(gds_path, cell).findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jointcells.checks.guard_rings",
                                     description="Check that every npn13G2 and MOS device has its guard ring.")
    parser.add_argument("gds", help="layout to check (GDS)")
    parser.add_argument("--cell", help="top cell, needed when the file has several")
    arguments = parser.parse_args(argv)
    try:
        report = judge(arguments.gds, arguments.cell)
    except CheckError as error:
        print(error)
        print("guard rings: FAIL (cannot check)")
        return 2
    for finding in report.findings:
        print(finding)
    if report.findings:
        print(f"guard rings: FAIL ({len(report.findings)} findings)")
        return 1
    print(f"guard rings: PASS ({report.devices} devices in {report.rings} rings)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
