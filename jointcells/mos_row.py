"""Rows of unlike MOS devices that share one guard ring and one dummy at each end."""

import re
from dataclasses import dataclass

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.mirror_array import (MODELS, MirrorError, device_kind, finger_size, gate_pad, place_part,
                                     routing, strap_to_ring, tie_dummy)
from jointcells.pdk import load_kit
from jointcells.route import Block, box, cuts, grid_box, least_length, pin

RAILS = {"n": "VSS", "p": "VDD"}
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class RowError(MirrorError):
    """A row of devices that cannot be drawn legally as asked."""


@dataclass(frozen=True)
class RowDevice:
    """One device of a row: nets of drain, gate and source, finger width and length in um, fingers."""
    drain: str
    gate: str
    source: str
    w: float
    l: float
    fingers: int = 1


@dataclass(frozen=True)
class RowMember:
    """A checked device of a row, sizes snapped to what the PCell draws."""
    drain: str
    gate: str
    source: str
    finger_nm: int
    length_nm: int
    fingers: int

    def rail_nets(self):
        """Net of every source and drain rail, left to right."""
        return [self.source if index % 2 == 0 else self.drain for index in range(self.fingers + 1)]


@dataclass(frozen=True)
class RowSpec:
    flavour: str
    polarity: str
    device: str
    rail: str
    members: tuple
    dummy_fingers: int

    @property
    def model(self):
        return MODELS[self.device]

    def nets(self):
        """Every net of the row once, the rail last."""
        found = []
        for member in self.members:
            for net in (member.drain, member.gate, member.source):
                if net not in found and net != self.rail:
                    found.append(net)
        return found + [self.rail]

    def default_name(self):
        sizes = "_".join(f"{member.finger_nm}x{member.length_nm}f{member.fingers}" for member in self.members)
        name = f"mos_row_{self.flavour}{self.polarity}_{sizes}"
        if self.dummy_fingers != 1:
            name += f"_d{self.dummy_fingers}"
        return name


def _member(index, device, given, rail):
    if isinstance(given, dict):
        try:
            given = RowDevice(**given)
        except TypeError as error:
            raise RowError(f"device {index}: {error}") from error
    if not isinstance(given, RowDevice):
        raise RowError(f"device {index} is {given!r}, not a RowDevice or a dict of its fields")
    for terminal in ("drain", "gate", "source"):
        net = getattr(given, terminal)
        if not isinstance(net, str) or not NET_NAME.fullmatch(net):
            raise RowError(f"device {index}: {terminal} net {net!r} is not a name of letters, digits and _")
        if net != rail and net.upper() == rail.upper():
            raise RowError(f"device {index}: {terminal} net {net!r} differs from the rail {rail} only in case")
    if given.drain == given.source:
        raise RowError(f"device {index}: drain and source are both on {given.drain}")
    fingers = given.fingers
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise RowError(f"device {index}: fingers = {fingers!r} is not a finger count")
    try:
        finger_nm, length_nm = finger_size(device, given.w, given.l)
    except MirrorError as error:
        raise RowError(f"device {index}: {error}") from error
    return RowMember(drain=given.drain, gate=given.gate, source=given.source, finger_nm=finger_nm,
                     length_nm=length_nm, fingers=fingers)


def check_row(flavour, polarity, devices, dummy_fingers=1):
    """Refuse a row that cannot be drawn legally; returns it checked and snapped."""
    try:
        device = device_kind(flavour, polarity)
    except MirrorError as error:
        raise RowError(str(error)) from error
    rail = RAILS[polarity]
    if isinstance(devices, (str, bytes, dict)) or not hasattr(devices, "__iter__"):
        raise RowError(f"devices {devices!r} is not a list of devices")
    devices = list(devices)
    if not devices:
        raise RowError("a row needs at least one device")
    if isinstance(dummy_fingers, bool) or not isinstance(dummy_fingers, int) or dummy_fingers < 1:
        raise RowError(f"dummy_fingers = {dummy_fingers!r} is not a finger count")
    members = tuple(_member(index, device, given, rail) for index, given in enumerate(devices))

    # netlists and LVS fold case, so two names that differ only in case would be one net
    seen = {}
    for member in members:
        for net in (member.drain, member.gate, member.source):
            other = seen.setdefault(net.upper(), net)
            if other != net:
                raise RowError(f"nets {other!r} and {net!r} differ only in case")
    return RowSpec(flavour=flavour, polarity=polarity, device=device, rail=rail, members=members,
                   dummy_fingers=dummy_fingers)


def _pack(spans, space):
    """Row of each net: spans of one row keep at least space between them, first fit from the left."""
    ends, rows = [], {}
    for net, (start, end) in sorted(spans.items(), key=lambda item: (item[1][0], item[1][1], item[0])):
        for row, last in enumerate(ends):
            if last + space <= start:
                ends[row] = end
                rows[net] = row
                break
        else:
            rows[net] = len(ends)
            ends.append(end)
    return rows, len(ends)


def _span(points, least, grid):
    """A track's extent over the x positions it must cover, grown to its least length."""
    start, end = min(points), max(points)
    short = least - (end - start)
    if short > 0:
        grow = (short + 2 * grid - 1) // (2 * grid) * grid
        start, end = start - grow, end + grow
    return start, end


def mos_row(layout, flavour, polarity, devices, name=None, dummy_fingers=1, ring_width_um=None):
    """Unlike MOS devices side by side in one guard ring, each its own PCell, a rail dummy at each end.

    devices lists RowDevice (or dicts of its fields). Each net gets one Metal2 track, pinned by its
    name: sources and drains above the row, gates below, and a net on both sides is joined on Metal3.
    The ring's net is the rail (VSS for n, VDD for p) and also ties every bulk and both dummies.
    """
    spec = check_row(flavour, polarity, devices, dummy_fingers)
    cell_name = name or spec.default_name()
    if layout.has_cell(cell_name):
        raise RowError(f"cell {cell_name} already exists in this layout; place it again instead")
    kit = load_kit()
    sizes = routing()
    half = sizes.extension // 2
    gap = kit.rule_nm("Act.b")
    top = layout.create_cell(cell_name)
    block = Block(top)

    # placement, left to right; each dummy takes the size of the device beside it
    row_order = ([(spec.members[0], spec.dummy_fingers)] + [(member, member.fingers) for member in spec.members]
                      + [(spec.members[-1], spec.dummy_fingers)])
    parts, x = [], 0
    for member, fingers in row_order:
        cell = pcell.place(layout, spec.device, w=member.finger_nm * fingers / 1000, l=member.length_nm / 1000,
                           ng=fingers)
        part = place_part(layout, top, cell, fingers, left=x)
        parts.append(part)
        x = part.activ.right + gap
    ends, placed = (parts[0], parts[-1]), parts[1:-1]
    for part in parts:
        pitches = {second.left - first_rail.left for first_rail, second in zip(part.rails, part.rails[1:])}
        if pitches and min(pitches) - sizes.extension < sizes.track_space:
            raise RowError(f"rail pitch {min(pitches)} nm leaves no room for Metal1 and Metal3 of "
                           f"{sizes.extension} nm to the vias")

    # connections of every net above and below the row
    above, below = {}, {}
    for member, part in zip(spec.members, placed):
        for rail, net in zip(part.rails, member.rail_nets()):
            above.setdefault(net, []).append(rail)
        for poly in part.polys:
            below.setdefault(member.gate, []).append(poly)
    rails_top = max(rail.top for part in parts for rail in part.rails)
    rails_bottom = min(rail.bottom for part in parts for rail in part.rails)
    pad_top = min(rails_bottom - sizes.metal_space, min(poly.bottom for part in parts for poly in part.polys))
    pad_bottom = pad_top - sizes.track
    pads = {poly: gate_pad(top, poly, pad_bottom, pad_top, sizes) for part in placed for poly in part.polys}

    # a net on both sides climbs on Metal3 at its first rail
    risers = {net: rails[0].center().x for net, rails in above.items() if net in below and net != spec.rail}
    least = least_length(sizes.track, kit.grid_nm)
    top_spans = {net: _span([rail.center().x - half for rail in rails] + [rail.center().x + half for rail in rails],
                            least, kit.grid_nm)
                 for net, rails in above.items() if net != spec.rail}
    bottom_spans = {}
    for net, polys in below.items():
        if net == spec.rail:
            continue
        points = [pads[poly].left for poly in polys] + [pads[poly].right for poly in polys]
        if net in risers:
            points += [risers[net] - half, risers[net] + half]
        bottom_spans[net] = _span(points, least, kit.grid_nm)
    top_rows, top_count = _pack(top_spans, sizes.track_space)
    bottom_rows, bottom_count = _pack(bottom_spans, sizes.track_space)
    full = (min(part.activ.left for part in parts), max(part.activ.right for part in parts))
    if spec.rail in above:
        top_rows[spec.rail], top_spans[spec.rail] = top_count, full
    if spec.rail in below:
        bottom_rows[spec.rail], bottom_spans[spec.rail] = bottom_count, full

    def above_row(net):
        bottom = rails_top + top_rows[net] * sizes.pitch
        return bottom, bottom + sizes.track

    def below_row(net):
        top_edge = pad_top - bottom_rows[net] * sizes.pitch
        return top_edge - sizes.track, top_edge

    # gates down to their tracks
    for net, polys in below.items():
        row_bottom, row_top = below_row(net)
        for poly in polys:
            pad = pads[poly]
            if row_bottom < pad_bottom:
                box(top, "Metal1", db.Box(pad.left, row_bottom, pad.right, pad.top))
            cuts(top, "Metal1", db.Box(pad.left, row_bottom, pad.right, row_top))

    # sources and drains up to their tracks
    for net, rails in above.items():
        row_bottom, row_top = above_row(net)
        for rail in rails:
            centre = rail.center().x
            box(top, "Metal1", db.Box(centre - half, rail.top - sizes.overlap, centre + half, row_top))
            cuts(top, "Metal1", db.Box(centre - half, row_bottom, centre + half, row_top))

    # risers
    for net, centre in risers.items():
        low_bottom, low_top = below_row(net)
        high_bottom, high_top = above_row(net)
        box(top, "Metal3", db.Box(centre - half, low_bottom, centre + half, high_top))
        cuts(top, "Metal2", db.Box(centre - half, low_bottom, centre + half, low_top))
        cuts(top, "Metal2", db.Box(centre - half, high_bottom, centre + half, high_top))

    bars = [tie_dummy(top, part, pad_bottom, pad_top, sizes) for part in ends]

    # tracks and pins; the rail's pin is the ring
    for side, spans, row_of in (("above", top_spans, above_row), ("below", bottom_spans, below_row)):
        for net, (start, end) in spans.items():
            row_bottom, row_top = row_of(net)
            track = db.Box(start, row_bottom, end, row_top)
            if net == spec.rail or (side == "below" and net in risers):
                box(top, "Metal2", track)
            else:
                pin(top, net, "Metal2", track, block)

    # well and ring
    if spec.polarity == "p":
        grow = kit.rule_nm("NW.c1" if spec.flavour == "hv" else "NW.c")
        box(top, "NWell", grid_box(top.bbox().enlarged(grow, grow)))
    tie = guard_ring(layout, top.bbox(), kind="ptap" if spec.polarity == "n" else "ntap",
                     width_um=ring_width_um, parent=top, net=spec.rail)
    for pins in tie.pins.values():
        for made in pins:
            block.add(made)
    for bar in bars:
        strap_to_ring(top, bar, tie, sizes)

    # rail tracks run onto both sides of the ring
    for rows, row_of in ((top_rows, above_row), (bottom_rows, below_row)):
        if spec.rail not in rows:
            continue
        row_bottom, row_top = row_of(spec.rail)
        box(top, "Metal2", db.Box(tie.outer.left, row_bottom, tie.outer.right, row_top))
        for left, right in ((tie.outer.left, tie.inner.left), (tie.inner.right, tie.outer.right)):
            cuts(top, "Metal1", db.Box(left, row_bottom, right, row_top))

    block.ring = tie
    block.rail = spec.rail
    block.spec = spec
    block.parts = [part.activ for part in placed]
    block.rail_dummies = [part.activ for part in ends]
    return block

