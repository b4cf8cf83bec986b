"""Matched MOS arrays: current mirrors and pairs in one row of common-centroid fingers."""

from dataclasses import dataclass, replace

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.pattern import DEVICE_LETTERS, DUMMY, PatternError, common_centroid, unit_counts
from jointcells.pdk import load_kit
from jointcells.route import Block, box, cuts, grid_box, pin, via_stack

FLAVOURS = ("lv", "hv")
POLARITIES = ("n", "p")
GATES = ("common", "separate")
DUMMY_TIES = ("source", "rail")

DEVICES = {
    ("lv", "n"): "nmos",
    ("lv", "p"): "pmos",
    ("hv", "n"): "nmosHV",
    ("hv", "p"): "pmosHV",
}
MODELS = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "nmosHV": "sg13_hv_nmos",
    "pmosHV": "sg13_hv_pmos",
}

# device letters in the order they are taken; D is the dummy
LETTERS = DEVICE_LETTERS[:10]

# patterns the library offers and the test cells use
PATTERNS = (
    "DABBAD",
    "DABBBBAD",
    "DABBAABBAD",
    "DABDBAD",
    "DABCCBAD",
    "DABCDCBAD",
)

TRACK_NM = 300


class MirrorError(ValueError):
    """Parameters a mirror array cannot be drawn with."""


@dataclass(frozen=True)
class MirrorSpec:
    """Checked and snapped parameters of one array."""
    flavour: str
    polarity: str
    device: str
    finger_nm: int
    length_nm: int
    fingers: int
    dummy_fingers: int
    pattern: str
    devices: str
    gates: str
    ring: bool
    dummies: str = "source"

    @property
    def model(self):
        return MODELS[self.device]

    def units(self):
        """Fingers of each pattern letter, left to right."""
        return [(letter, self.dummy_fingers if letter == DUMMY else self.fingers) for letter in self.pattern]

    def total_fingers(self):
        return sum(count for _, count in self.units())

    def ends(self):
        """Dummy letters before the first device letter and after the last."""
        return len(self.pattern) - len(self.pattern.lstrip(DUMMY)), len(self.pattern) - len(self.pattern.rstrip(DUMMY))

    def core(self):
        """The same array without its end dummies, which rail dummies draw apart."""
        lead, trail = self.ends()
        return replace(self, pattern=self.pattern[lead:len(self.pattern) - trail])

    def device_fingers(self):
        """Fingers of each device, summed over its units."""
        counts = unit_counts([self.pattern], self.devices)
        return {letter: counts[letter] * self.fingers for letter in self.devices}

    def default_name(self):
        name = (f"mirror_array_{self.flavour}{self.polarity}_w{self.finger_nm}_l{self.length_nm}"
                f"_f{self.fingers}_{self.pattern}_{self.gates}")
        if self.dummy_fingers != 1:
            name += f"_d{self.dummy_fingers}"
        if not self.ring:
            name += "_noring"
        if self.dummies == "rail":
            name += "_rail"
        return name


def kit_minimum_um(device):
    """Least drawn width and length the kit allows for a MOS PCell, in um."""
    limits = load_kit().device_limits(device)
    if "minW" not in limits or "minL" not in limits:
        raise MirrorError(f"the kit gives no minW and minL for {device}")
    return limits["minW"], limits["minL"]


def pattern_devices(pattern):
    """Device letters a pattern row uses, as the first of A, B, C, E ... (D is the dummy)."""
    if not isinstance(pattern, str) or not pattern:
        raise PatternError(f"pattern {pattern!r} is not a row of letters")
    if "/" in pattern:
        raise PatternError(f"pattern {pattern!r} has more than one row; a mirror array is one row")
    count = len(set(pattern) - {DUMMY})
    if count < 1:
        raise PatternError(f"pattern {pattern!r} has no device, only dummies")
    if count > len(LETTERS):
        raise PatternError(f"pattern {pattern!r} has {count} devices; at most {len(LETTERS)} are drawn")
    return LETTERS[:count]


def device_kind(flavour, polarity):
    """The PCell name for a flavour and polarity, refusing any other."""
    if flavour not in FLAVOURS:
        raise MirrorError(f"flavour {flavour!r} is not one of {', '.join(FLAVOURS)}")
    if polarity not in POLARITIES:
        raise MirrorError(f"polarity {polarity!r} is not one of {', '.join(POLARITIES)}")
    return DEVICES[(flavour, polarity)]


def finger_size(device, w, l):
    """Finger width and length in nm as the PCell will draw them, refused below what the kit allows."""
    kit = load_kit()
    for label, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MirrorError(f"{label} = {value!r}: give it in um as a number")
    # snap as the PCell front end will, so that the checks below see the drawn finger
    try:
        _, snapped = pcell.snapped_parameters(device, {"w": float(w), "l": float(l), "ng": 1})
    except pcell.PCellError as error:
        raise MirrorError(str(error)) from error
    finger_nm, length_nm = snapped["w"], snapped["l"]
    min_w, min_l = kit_minimum_um(device)
    if finger_nm < kit.snap(min_w):
        raise MirrorError(f"{device} finger width {w} um is under the kit minimum of {min_w} um")
    if length_nm < kit.snap(min_l):
        raise MirrorError(f"{device} length {l} um is under the kit minimum of {min_l} um")
    contacted = kit.rule_nm("Cnt.a") + 2 * kit.rule_nm("Cnt.c")
    if finger_nm < contacted:
        raise MirrorError(f"{device} finger width {w} um (snapped to {finger_nm} nm) is under {contacted} nm, "
                          f"where the PCell narrows the channel below its contacts; a matched array needs "
                          f"straight fingers")
    return finger_nm, length_nm


def check(flavour="lv", polarity="n", w=1.0, l=0.5, fingers=2, pattern="DABBAD", gates="common",
          dummy_fingers=1, ring=True, dummies="source"):
    """Refuse parameters that cannot give a legal, matched array; returns them snapped."""
    device = device_kind(flavour, polarity)
    if dummies not in DUMMY_TIES:
        raise MirrorError(f"dummies {dummies!r} is not one of {', '.join(DUMMY_TIES)}")
    if dummies == "rail" and not ring:
        raise MirrorError("dummies='rail' ties the dummies to the ring's net, so it needs ring=True")
    if gates not in GATES:
        raise MirrorError(f"gates {gates!r} is not one of {', '.join(GATES)}")

    devices = pattern_devices(pattern)
    common_centroid(pattern, devices)
    if pattern[0] != DUMMY or pattern[-1] != DUMMY:
        raise PatternError(f"pattern {pattern!r} needs a dummy ({DUMMY}) at each end")
    if dummies == "rail" and DUMMY in pattern.strip(DUMMY):
        raise MirrorError(f"pattern {pattern!r} has an inner dummy, which shares diffusion with the devices "
                          f"beside it and cannot be tied to the rail; use dummies='source'")

    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise MirrorError(f"fingers = {fingers!r}: give an even count of at least 2 per pattern letter, "
                          f"so that every unit starts and ends on a source its neighbours share")
    if isinstance(dummy_fingers, bool) or not isinstance(dummy_fingers, int) or dummy_fingers < 1:
        raise MirrorError(f"dummy_fingers = {dummy_fingers!r} is not a finger count")

    finger_nm, length_nm = finger_size(device, w, l)
    return MirrorSpec(flavour=flavour, polarity=polarity, device=device, finger_nm=finger_nm,
                      length_nm=length_nm, fingers=fingers, dummy_fingers=dummy_fingers, pattern=pattern,
                      devices=devices, gates=gates, ring=bool(ring), dummies=dummies)


def _boxes(layout, cell, layer):
    return sorted((polygon.bbox() for polygon in pcell.layer_region(layout, cell, layer).merged().each()),
                  key=lambda shape: (shape.left, shape.bottom))


def _nets(spec):
    """Net of every finger's gate and of every rail, and which fingers are end or inner dummies."""
    gate_nets, rail_nets, kinds = [], [], []
    units = spec.units()
    lead = next(index for index, (letter, _) in enumerate(units) if letter != DUMMY)
    tail = max(index for index, (letter, _) in enumerate(units) if letter != DUMMY)
    for index, (letter, count) in enumerate(units):
        for finger in range(count):
            if letter == DUMMY:
                gate_nets.append("S")
                kinds.append("end" if index < lead or index > tail else "inner")
            else:
                gate_nets.append("G" if spec.gates == "common" else "G" + letter)
                kinds.append("device")
            if not rail_nets:
                rail_nets.append("S")
            if letter == DUMMY:
                rail_nets.append("S")
            else:
                rail_nets.append("D" + letter if finger % 2 == 0 else "S")
    return gate_nets, rail_nets, kinds


@dataclass(frozen=True)
class Routing:
    """Track and pad sizes shared by the MOS rows, in nm."""
    metal_space: int
    track_space: int
    pad_least: int
    track: int
    overlap: int

    @property
    def pitch(self):
        return self.track + self.track_space

    @property
    def extension(self):
        return self.track


def routing():
    kit = load_kit()
    via_least = kit.rule_nm("V1.a") + 2 * max(kit.rule_nm("V1.c1"), kit.rule_nm("Mn.c1"))
    return Routing(metal_space=kit.rule_nm("M1.b"), track_space=kit.rule_nm("Mn.b"),
                   pad_least=kit.rule_nm("Cnt.a") + 2 * max(kit.rule_nm("Cnt.d"), kit.rule_nm("M1.c1")),
                   track=max(TRACK_NM, via_least), overlap=2 * kit.grid_nm)


@dataclass(frozen=True)
class Part:
    """One placed MOS PCell: its Activ, Metal1 rails and gates in the parent's coordinates."""
    activ: db.Box
    rails: tuple
    polys: tuple


def place_part(layout, parent, cell, fingers, left=None, right=None):
    """Place a MOS PCell with its Activ bottom at y = 0 and its Activ's left (or right) edge at x."""
    activ = _boxes(layout, cell, "Activ")
    rails = _boxes(layout, cell, "Metal1")
    polys = _boxes(layout, cell, "GatPoly")
    if len(activ) != 1 or len(rails) != fingers + 1 or len(polys) != fingers:
        raise MirrorError(f"{cell.name} with {fingers} fingers came back with {len(activ)} Activ shapes, "
                          f"{len(rails)} rails and {len(polys)} gates")
    x = left - activ[0].left if left is not None else right - activ[0].right
    shift = db.Vector(x, -activ[0].bottom)
    parent.insert(db.CellInstArray(cell.cell_index(), db.Trans(shift)))
    return Part(activ=activ[0].moved(shift), rails=tuple(rail.moved(shift) for rail in rails),
                polys=tuple(poly.moved(shift) for poly in polys))


def gate_pad(cell, poly, pad_bottom, pad_top, sizes):
    """A contacted poly pad under one gate, joined to it by poly where the gate ends above the pad."""
    grid = load_kit().grid_nm
    width = max(sizes.pad_least, poly.width())
    width += (width - poly.width()) % (2 * grid)
    pad = db.Box(poly.left - (width - poly.width()) // 2, pad_bottom,
                 poly.right + (width - poly.width()) // 2, pad_top)
    via_stack(cell, "GatPoly", "Metal1", pad)
    if poly.bottom > pad_top:
        box(cell, "GatPoly", db.Box(poly.left, pad_top - sizes.overlap, poly.right, poly.bottom + sizes.overlap))
    return pad


def tie_dummy(cell, part, pad_bottom, pad_top, sizes):
    """Gates and rails of a rail dummy joined by one Metal1 bar at the pad level; returns the bar."""
    half = sizes.extension // 2
    bar = db.Box()
    for poly in part.polys:
        bar += gate_pad(cell, poly, pad_bottom, pad_top, sizes)
    for rail in part.rails:
        centre = rail.center().x
        box(cell, "Metal1", db.Box(centre - half, pad_bottom, centre + half, rail.bottom + sizes.overlap))
        bar += db.Box(centre - half, pad_bottom, centre + half, pad_top)
    box(cell, "Metal1", bar)
    return bar


def strap_to_ring(cell, bar, ring, sizes):
    """Metal1 from a dummy's bar sideways onto the nearer side of the ring."""
    if bar.center().x < ring.inner.center().x:
        strap = db.Box(ring.outer.left, bar.bottom, bar.left + sizes.overlap, bar.top)
    else:
        strap = db.Box(bar.right - sizes.overlap, bar.bottom, ring.outer.right, bar.top)
    box(cell, "Metal1", strap)
    return strap


def mirror_array(layout, flavour="lv", polarity="n", w=1.0, l=0.5, fingers=2, pattern="DABBAD",
                 gates="common", name=None, dummy_fingers=1, ring=True, ring_width_um=None, dummies="source"):
    """One row of MOS fingers in a common-centroid pattern, gate contacts drawn, in its own guard ring.

    w and l are per finger in um; fingers counts the fingers of every pattern letter, and each dummy
    letter gets dummy_fingers. Sources, drains and gates end on Metal2 tracks above and below the row.
    With ring false no ring and no B pin are drawn, and the caller's ring must tie the bulk.
    With dummies="source" the end dummies are fingers of the array's own PCell on S. With "rail" the
    dummies at each end are a PCell of their own, Act.b from the devices, every terminal on the ring (B).
    """
    spec = check(flavour, polarity, w, l, fingers, pattern, gates, dummy_fingers, ring, dummies)
    cell_name = name or spec.default_name()
    if layout.has_cell(cell_name):
        raise MirrorError(f"cell {cell_name} already exists in this layout; place it again instead")
    kit = load_kit()
    rail_dummies = spec.dummies == "rail"
    drawn = spec.core() if rail_dummies else spec
    total = drawn.total_fingers()
    gate_nets, rail_nets, kinds = _nets(drawn)

    # the fingers
    device = pcell.place(layout, spec.device, w=spec.finger_nm * total / 1000, l=spec.length_nm / 1000, ng=total)
    rails = _boxes(layout, device, "Metal1")
    polys = _boxes(layout, device, "GatPoly")
    if len(rails) != total + 1 or len(polys) != total:
        raise MirrorError(f"{spec.device} with {total} fingers came back with {len(rails)} rails and "
                          f"{len(polys)} gates")
    sizes = routing()
    metal_space = sizes.metal_space
    track = sizes.track
    pitch = sizes.pitch
    extension = sizes.extension
    overlap = sizes.overlap
    rail_pitch = rails[1].left - rails[0].left
    if rail_pitch - extension < metal_space:
        raise MirrorError(f"rail pitch {rail_pitch} nm leaves no room for Metal1 of {extension} nm to the vias")

    top = layout.create_cell(cell_name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    block = Block(top)

    # rail dummies, Act.b from the fingers
    ends = []
    if rail_dummies:
        gap = kit.rule_nm("Act.b")
        activ = _boxes(layout, device, "Activ")[0]
        for count, side in zip(spec.ends(), ("left", "right")):
            dummy_count = count * spec.dummy_fingers
            dummy = pcell.place(layout, spec.device, w=spec.finger_nm * dummy_count / 1000,
                                l=spec.length_nm / 1000, ng=dummy_count)
            if side == "left":
                ends.append(place_part(layout, top, dummy, dummy_count, right=activ.left - gap))
            else:
                ends.append(place_part(layout, top, dummy, dummy_count, left=activ.right + gap))

    rails_top = max(rail.top for rail in rails)
    rails_bottom = min(rail.bottom for rail in rails)
    left = rails[0].center().x - extension // 2
    right = rails[-1].center().x + extension // 2

    # the source track runs between the first two drains, so that no two drains lie side by side along the row
    drains = ["D" + letter for letter in spec.devices]
    top_nets = drains[:1] + ["S"] + drains[1:] if len(drains) > 1 else ["S"] + drains
    bottom_nets = sorted(set(net for net, kind in zip(gate_nets, kinds) if kind == "device"))
    if "inner" in kinds:
        bottom_nets.append("S")
    top_rows = {net: (rails_top + row * pitch, rails_top + row * pitch + track)
                for row, net in enumerate(top_nets)}
    pad_top = min(rails_bottom - metal_space, min(poly.bottom for poly in polys))
    bottom_rows = {net: (pad_top - row * pitch - track, pad_top - row * pitch)
                   for row, net in enumerate(bottom_nets)}
    pad_bottom = pad_top - track

    # gate contacts
    pads = []
    for poly, net, kind in zip(polys, gate_nets, kinds):
        pad = gate_pad(top, poly, pad_bottom, pad_top, sizes)
        pads.append(pad)
        if kind == "end":
            continue
        row_bottom, row_top = bottom_rows[net]
        if row_bottom < pad_bottom:
            box(top, "Metal1", db.Box(pad.left, row_bottom, pad.right, pad.top))
        cuts(top, "Metal1", db.Box(pad.left, row_bottom, pad.right, row_top))

    # sources and drains up to their tracks
    for rail, net in zip(rails, rail_nets):
        centre = rail.center().x
        row_bottom, row_top = top_rows[net]
        box(top, "Metal1", db.Box(centre - extension // 2, rail.top - overlap, centre + extension // 2, row_top))
        cuts(top, "Metal1", db.Box(centre - extension // 2, row_bottom, centre + extension // 2, row_top))

    # end dummies: gates to the outer rails, which also carry the lower source track
    lowest = min(bottom for bottom, _ in bottom_rows.values()) if "inner" in kinds else pad_bottom
    first = kinds.index("device")
    last = total - 1 - kinds[::-1].index("device")
    outers = () if rail_dummies else ((rails[0], range(first)), (rails[-1], range(last + 1, total)))
    for outer, end_fingers in outers:
        centre = outer.center().x
        box(top, "Metal1", db.Box(centre - extension // 2, lowest, centre + extension // 2, outer.bottom + overlap))
        run = db.Box(centre - extension // 2, pad_bottom, centre + extension // 2, pad_top)
        for index in end_fingers:
            run += pads[index]
        box(top, "Metal1", run)
        if "inner" in kinds:
            row_bottom, row_top = bottom_rows["S"]
            cuts(top, "Metal1", db.Box(centre - extension // 2, row_bottom, centre + extension // 2, row_top))
    bars = [tie_dummy(top, part, pad_bottom, pad_top, sizes) for part in ends]

    # tracks and pins
    for net, (row_bottom, row_top) in top_rows.items():
        pin(top, net, "Metal2", db.Box(left, row_bottom, right, row_top), block)
    for net, (row_bottom, row_top) in bottom_rows.items():
        track_box = db.Box(left, row_bottom, right, row_top)
        if net == "S":
            box(top, "Metal2", track_box)
        else:
            pin(top, net, "Metal2", track_box, block)

    # well and ring
    if spec.polarity == "p":
        grow = kit.rule_nm("NW.c1" if spec.flavour == "hv" else "NW.c")
        well = top.bbox().enlarged(grow, grow)
        box(top, "NWell", grid_box(well))
    block.ring = None
    if spec.ring:
        tie = guard_ring(layout, top.bbox(), kind="ptap" if spec.polarity == "n" else "ntap",
                         width_um=ring_width_um, parent=top, net="B")
        for pins in tie.pins.values():
            for made in pins:
                block.add(made)
        block.ring = tie
        for bar in bars:
            strap_to_ring(top, bar, tie, sizes)
    block.spec = spec
    block.device = device
    block.rail_dummies = [part.activ for part in ends]
    return block
