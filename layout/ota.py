#!/usr/bin/env python3
"""Draw the OTA from the library's primitives: build/gds/ota.gds from sizing/ota.json.

    python3 layout/ota.py [--sizes sizing/ota.json] [--out build/gds/ota.gds]

The devices come from cells/netlist.py's build() on the same sizes file, so that layout and schematic are one
list. Every device is drawn by a primitive: the input pair by npn_pair, each MOS row by mirror_array, each
resistor by resistor_array and each capacitor by capacitor_array. The blocks stand in columns above and below
one horizontal channel; each net of the cell is one Metal3 track in the channel, reached from its pins by a
Metal4 stub from above and a Metal4-then-Metal2 stub from below. Every net carries its name as a text on its
track, and each of the ten ports a pin shape as well, so that the extracted netlist keeps the schematic's names.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

from jointcells import gds, pcell  # noqa: E402
from jointcells.capacitor_array import capacitor_array  # noqa: E402
from jointcells.mirror_array import mirror_array  # noqa: E402
from jointcells.npn_pair import npn_pair  # noqa: E402
from jointcells.pdk import load_kit  # noqa: E402
from jointcells.resistor_array import resistor_array  # noqa: E402
from jointcells.route import box, cuts, pin, shape_layer  # noqa: E402
import netlist  # noqa: E402

PORTS = netlist.PINS.split()
SUPPLIES = ("VDD", "VSS")

# drawing pitches, nm
STUB_NM = 400            # Metal4 and Metal2 stubs
SUPPLY_STUB_NM = 1000    # supplies and the nets that carry the second stage's current
TRACK_NM = 400           # Metal3 tracks in the channel
SUPPLY_TRACK_NM = 2000
TRACK_SPACE_NM = 600
PAD_NM = 460             # Metal2 and Metal3 pads of a via stack: 0.4 x 0.46 um holds the minimum area
BLOCK_GAP_NM = 2000      # between blocks of one column and between columns
WELL_GAP_NM = 3000       # between a PMOS block and any other
CHANNEL_MARGIN_NM = 2000  # between the channel's outer tracks and the blocks
RESISTOR_UNIT_UM = 25    # longest rppd unit; longer resistors are drawn as units in series
WIDE_NETS = set(SUPPLIES) | {"OUTP", "OUTN", "OS"}
# nets whose track lies alone just above VSS, three times the usual space from its neighbours
LONE_NETS = ("E",)
# parts whose supply and signal currents are large enough for wide stubs
HIGH_CURRENT = {"pair", "MTAIL_MTREF", "MFSP_MFSN", "MSFP_MSFN", "MOSP_MOSN", "MOLP_MOLN", "ROS"}


class LayoutError(ValueError):
    """A device list or floorplan the generator cannot draw."""


class LaneError(LayoutError):
    """A column too narrow for its stubs; column is its index."""

    def __init__(self, message, column):
        super().__init__(message)
        self.column = column


def devices(sizes):
    """The netlist's devices by name, in the order cells/netlist.py writes them."""
    try:
        return {device.name: device for device in netlist.devices(sizes)}
    except netlist.SizesError as error:
        raise LayoutError(str(error)) from None


# ---------------------------------------------------------------------------------------------------------------
# blocks


@dataclass
class Stub:
    net: str
    layer: str           # layer of the pin shape
    box: db.Box          # where the stub may start, in the block's own coordinates


@dataclass
class Part:
    """One primitive cell in the OTA: its devices, its pins by net and its place."""
    name: str
    cell: db.Cell
    devices: tuple
    stubs: list
    polarity: str = ""   # "p" for blocks in an n-well
    outer_only: bool = False   # uses Metal4: no stub may pass over it
    box: db.Box = None   # bounding box in the block's own coordinates
    origin: tuple = (0, 0)
    side: str = ""


def _strip_labels(layout, cell):
    """Clear pin shapes and texts from a block's own cell: only the OTA's own labels name nets.

    The kit's PCells below it keep theirs, as the test cells of the library do."""
    kit = load_kit()
    for name in kit.layers:
        if not (name.endswith(".pin") or name.endswith(".text")):
            continue
        index = layout.find_layer(*kit.layer(name))
        if index is not None:
            cell.shapes(index).clear()


def _mos_row(layout, name, members, table):
    """mirror_array for one device or a matched row; returns the block and its nets by pin."""
    first = table[members[0]]
    model = first.model
    polarity = "n" if model == "sg13_lv_nmos" else "p"
    lengths = {table[member].l for member in members}
    if len(lengths) != 1:
        raise LayoutError(f"row {name}: devices of unequal length {sorted(lengths)}")
    fingers = {member: table[member].ng for member in members}
    widths = {member: table[member].finger for member in members}
    finger = widths[members[0]]
    if any(abs(width - finger) > 1e-6 for width in widths.values()):
        raise LayoutError(f"row {name}: finger widths differ: {widths}")
    sources = {table[member].nets[2] for member in members}
    if len(sources) != 1:
        raise LayoutError(f"row {name}: devices on different sources {sorted(sources)} cannot share a row")
    gates = {table[member].nets[1] for member in members}
    if len(members) == 1:
        pattern, per_letter = "DAD", fingers[members[0]]
    elif len(members) == 2 and fingers[members[0]] == fingers[members[1]]:
        pattern, per_letter = "DABBAD", fingers[members[0]] // 2
    elif len(members) == 2 and fingers[members[0]] % fingers[members[1]] == 0:
        ratio = fingers[members[0]] // fingers[members[1]]
        if ratio % 2:
            raise LayoutError(f"row {name}: an odd ratio {ratio} has no common centroid in one row")
        half = "A" * (ratio // 2)
        pattern, per_letter = "D" + half + "B" + half + "D", fingers[members[1]]
    else:
        raise LayoutError(f"row {name}: no pattern for fingers {fingers}")
    block = mirror_array(layout, "lv", polarity, w=finger, l=lengths.pop(), fingers=per_letter,
                         pattern=pattern, gates="common" if len(gates) == 1 else "separate", name=f"ota_{name}")
    nets = {"S": sources.pop(), "B": "VSS" if polarity == "n" else "VDD"}
    for letter, member in zip("AB", members):
        device = table[member]
        nets["D" + letter] = device.nets[0]
        nets["G" if len(gates) == 1 else "G" + letter] = device.nets[1]
        if device.nets[3] != nets["B"]:
            raise LayoutError(f"{member}: bulk {device.nets[3]} is not the ring's {nets['B']}")
    return block, nets, polarity


def _resistor(layout, name, members, table):
    widths = {table[member].w for member in members}
    lengths = {table[member].l for member in members}
    if len(widths) != 1 or len(lengths) != 1:
        raise LayoutError(f"resistors {members} are not alike")
    w, total = widths.pop(), lengths.pop()
    units = max(1, math.ceil(total / RESISTOR_UNIT_UM - 1e-9))
    if len(members) == 2:
        units += units % 2
        pattern = "ABBA" * (units // 2)
    else:
        pattern = "A" * units
    unit = round(total / units / 0.005) * 0.005
    block = resistor_array(layout, w, unit, units, pattern, dummies=True, name=f"ota_{name}")
    nets = {"SUB": "VSS"}
    for letter, member in zip("AB", members):
        device = table[member]
        nets[letter + "1"], nets[letter + "2"] = device.nets[0], device.nets[1]
        if device.nets[2] != "VSS":
            raise LayoutError(f"{member}: body {device.nets[2]} is not the ring's VSS")
    return block, nets


def _capacitor(layout, name, member, table):
    """One cmim; each pin's stub starts from the Metal4 that the array already joins to its trunk."""
    device = table[member]
    block = capacitor_array(layout, device.w, device.l, 1, "A",
                            dummies=False, name=f"ota_{name}")
    metal4 = pcell.layer_region(layout, block.cell, "Metal4")
    for pins in block.pins.values():
        for index, made in enumerate(pins):
            under = (metal4 & db.Region(made.box)).merged()
            if under.is_empty():
                raise LayoutError(f"{block.cell.name}: no Metal4 under its {made.name} trunk")
            pins[index] = type(made)(made.name, "Metal4", under.bbox())
    return block, {"TA": device.nets[0], "BA": device.nets[1]}


def _pair(layout, table):
    units = sorted(name for name in table if name.startswith("QP"))
    others = sorted(name for name in table if name.startswith("QN"))
    if len(units) != len(others) or not units:
        raise LayoutError(f"input pair has {len(units)} and {len(others)} units")
    count = len(units)
    # rows of one device each: every row draws only its own tracks, so that the collectors, bases and
    # emitters of the two sides never run side by side (the checkerboard's 49 fF between the collectors);
    # A B B A B A A B is common-centroid to second order in y and gives each side half the edge units
    if count % 4 == 0:
        order = "ABBABAAB"
    elif count % 2 == 0:
        order = "ABBA"
    else:
        raise LayoutError(f"input pair of {count} units a side has no row pattern")
    pattern = "/".join(letter * (count * 2 // len(order)) for letter in order)
    block = npn_pair(layout, pattern, nx=table[units[0]].nx, name="ota_pair")
    p, n = table[units[0]], table[others[0]]
    nets = {"CA": p.nets[0], "BA": p.nets[1], "EA": p.nets[2], "CB": n.nets[0], "BB": n.nets[1],
            "EB": n.nets[2], "SUB": "VSS"}
    return block, nets, tuple(units + others)


def _stubs(block, nets):
    """A stub for every pin; a ring's pin stands for the whole lower side of the ring's Metal1."""
    ring = getattr(block, "ring", None)
    ring_pins = set(ring.pins) if ring is not None else set()
    stubs = []
    for pin_name, pins in block.pins.items():
        if pin_name not in nets:
            raise LayoutError(f"{block.cell.name}: pin {pin_name} has no net")
        for made in pins:
            shape = made.box
            if pin_name in ring_pins:
                margin = ring.inner.left - ring.outer.left
                shape = db.Box(ring.inner.left + margin, ring.outer.bottom, ring.inner.right - margin,
                               ring.inner.bottom)
            stubs.append(Stub(nets[pin_name], made.layer, shape))
    return stubs


def parts(layout, table):
    """Every device of the table in exactly one part."""
    made = {}
    taken = set()

    def add(part):
        for member in part.devices:
            if member in taken:
                raise LayoutError(f"{member} is drawn twice")
            taken.add(member)
        part.box = part.cell.bbox()
        _strip_labels(layout, part.cell)
        made[part.name] = part

    block, nets, members = _pair(layout, table)
    add(Part("pair", block.cell, members, _stubs(block, nets), outer_only=True))

    rows = [tuple("M" + name for name in row) for row in netlist.ROWS_OF_TWO]
    rows.append(("MTAIL", "MTREF"))
    in_rows = {member for row in rows for member in row}
    mos = [name for name, device in table.items() if device.model.startswith("sg13_lv")]
    for name in mos:
        if name in in_rows:
            continue
        rows.append((name,))
    for row in rows:
        row_name = "_".join(row)
        block, nets, polarity = _mos_row(layout, row_name, row, table)
        add(Part(row_name, block.cell, row, _stubs(block, nets), polarity=polarity))

    resistors = [name for name, device in table.items() if device.model == "rppd"]
    groups = [("RSP", "RSN"), ("RZP", "RZN")]
    grouped = {member for group in groups for member in group}
    groups += [(name,) for name in resistors if name not in grouped]
    for group in groups:
        row_name = "_".join(group)
        block, nets = _resistor(layout, row_name, group, table)
        add(Part(row_name, block.cell, group, _stubs(block, nets)))

    for name, device in table.items():
        if device.model != "cap_cmim":
            continue
        block, nets = _capacitor(layout, name, name, table)
        add(Part(name, block.cell, (name,), _stubs(block, nets), outer_only=True))

    missing = sorted(set(table) - taken)
    if missing:
        raise LayoutError(f"devices without a part: {', '.join(missing)}")
    return made


# ---------------------------------------------------------------------------------------------------------------
# floorplan: columns left to right, each a list of parts from the channel outward

# the column holding each of these parts is centred on x = 0, the cell's axis
CENTRES = {"top": "pair", "bottom": "MFSP_MFSN"}

TOP = [
    ["MCLS", "MCLR", "MCLT", "MCLD", "MCLO"],
    ["CCL"],
    ["RCFD", "MCFTS_MCFTR"],
    ["MCFS", "MCFR", "MCFBS", "MCFBR", "MFBD"],
    ["CCP"],
    ["MFCP", "MHCP", "MLCP"],
    ["pair"],
    ["MFCN", "MHCN", "MLCN"],
    ["CCN"],
    ["MHR", "MCR", "MLR", "MLRS", "MSTT"],
    ["RU", "RM", "RL"],
    ["MHRS", "MSTB", "MSVT", "MSVF", "MSVFS"],
    ["MSVB_MSVV", "MSLD_MSLO"],
    ["CSV"],
]
BOTTOM = [
    ["CTS"],
    ["RTS"],
    ["MTREFT", "MTREFS", "MTLEVS", "MTSS"],
    ["MTAIL_MTREF", "MCFPS_MCFPR"],
    ["MSCP", "MTLEV", "MTCAS"],
    ["MFSP_MFSN", "MOSP_MOSN", "RZP_RZN", "MSFP_MSFN", "MOLP_MOLN", "RSP_RSN"],
    ["MSCN", "MNCD", "MNCS"],
    ["ROS", "MNSD", "MNSS"],
    ["MG2", "MG1", "MGND", "MGD", "MGPS", "MGI"],
    ["RG"],
    ["MNB", "MPBS", "MPBD", "MPWS", "MPWD", "MNLS", "MNLD"],
]


def lane_clear(x, width, net, taken):
    """True when a stub centred at x keeps its space from every stub of another net already given a lane."""
    space = load_kit().rule_nm("Mn.b") + 90
    return all(abs(x - other) >= (width + other_width) // 2 + space
               or (other_net == net and other == x and other_width == width)
               for other, other_width, other_net in taken)


def stub_width(net, part=None):
    if part is not None and part.name not in HIGH_CURRENT:
        return STUB_NM
    return SUPPLY_STUB_NM if net in WIDE_NETS else STUB_NM


@dataclass
class Lane:
    part: Part
    stub: Stub
    x: int = 0           # centre, top coordinates
    width: int = 0
    anchor: db.Box = None  # the pin shape, top coordinates


def place(made, top=TOP, bottom=BOTTOM, channel_height=0, extra=None, centres=CENTRES):
    """Origins of every part: columns above the channel (y >= channel top) and below it (y <= 0).

    Each side's columns stand left to right with the one that holds its centre part centred on x = 0; each part
    is centred in its column, and stacked from the channel outward."""
    listed = [name for column in top + bottom for name in column]
    if sorted(listed) != sorted(made):
        missing = sorted(set(made) - set(listed))
        extra_names = sorted(set(listed) - set(made))
        twice = sorted({name for name in listed if listed.count(name) > 1})
        raise LayoutError(f"floorplan: missing {missing}, unknown {extra_names}, twice {twice}")
    columns = []
    for side, rows in (("top", top), ("bottom", bottom)):
        centre = [index for index, column in enumerate(rows) if centres[side] in column]
        if len(centre) != 1:
            raise LayoutError(f"floorplan: no {side} column holds {centres[side]}")
        widths = []
        for column in rows:
            members = [made[name] for name in column]
            for position, part in enumerate(members):
                if part.outer_only and position != len(members) - 1:
                    raise LayoutError(f"floorplan: {part.name} uses Metal4 and must be the outermost of its column")
            lanes = sum(stub_width(stub.net, part) + 400 for part in members for stub in part.stubs)
            width = max(max(part.box.width() for part in members), lanes + 2000)
            width += (extra or {}).get(len(columns) + len(widths), 0)
            widths.append(width + width % 20)
        lefts = [0] * len(rows)
        lefts[centre[0]] = -widths[centre[0]] // 2
        for index in range(centre[0] - 1, -1, -1):
            lefts[index] = lefts[index + 1] - BLOCK_GAP_NM - widths[index]
        for index in range(centre[0] + 1, len(rows)):
            lefts[index] = lefts[index - 1] + widths[index - 1] + BLOCK_GAP_NM
        for column, x, width in zip(rows, lefts, widths):
            members = [made[name] for name in column]
            y = 0
            previous = None
            for part in members:
                gap = 0
                if previous is not None:
                    gap = WELL_GAP_NM if "p" in (previous.polarity, part.polarity) else BLOCK_GAP_NM
                spread = width - part.box.width()
                number = len(columns)
                if number in (extra or {}) and len(members) > 1:
                    # a column too narrow for its stubs with its parts one above the other: stagger them
                    shift = spread * members.index(part) // (len(members) - 1)
                else:
                    shift = spread // 2
                shift -= shift % 10
                left = x + shift - part.box.left
                if side == "top":
                    bottom_edge = channel_height + CHANNEL_MARGIN_NM + y + gap
                    part.origin = (left, bottom_edge - part.box.bottom)
                else:
                    top_edge = -CHANNEL_MARGIN_NM - y - gap
                    part.origin = (left, top_edge - part.box.top)
                y += gap + part.box.height()
                part.side = side
                previous = part
            columns.append((side, x, x + width, members))
    return columns


def moved(rect, origin):
    return rect.moved(origin[0], origin[1])


def _fit(wanted, targets, by_target):
    """Lanes for one column's stubs, or None: nearest their targets, or else earliest right end first."""
    grid = 10
    taken = []
    if by_target:
        # the narrowest pins first, so that pads keep their only places
        order = sorted(wanted, key=lambda lane: (lane.high - lane.low, lane.low))
    else:
        order = sorted(wanted, key=lambda lane: (lane.high, lane.low))
    for lane in order:
        first = lane.low + (-lane.low) % grid
        choices = range(first, lane.high + 1, grid) if lane.low < lane.high else [lane.low]
        if by_target:
            target = min(max(targets.get(lane.stub.net, (lane.low + lane.high) // 2), lane.low), lane.high)
            choices = sorted(choices, key=lambda x: abs(x - target))
            # a stub of the same net and width already in range: share its lane
            shared = [x for x, width, net in taken
                      if net == lane.stub.net and width == lane.width and lane.low <= x <= lane.high]
            choices = shared + list(choices)
        for x in choices:
            if lane_clear(x, lane.width, lane.stub.net, taken):
                lane.x = x
                taken.append((x, lane.width, lane.stub.net))
                break
        else:
            return None
    return wanted


def assign_lanes(columns, targets):
    """Give every stub of a column its own x lane over its pin; stubs near their net's other pins."""
    lanes = []
    for number, (side, left, right, members) in enumerate(columns):
        wanted = []
        for part in members:
            for stub in part.stubs:
                anchor = moved(stub.box, part.origin)
                width = stub_width(stub.net, part)
                if stub.layer == "Metal4":
                    width = anchor.width()
                elif anchor.width() < width:
                    width = anchor.width() - anchor.width() % 20
                lane = Lane(part, stub, width=width, anchor=anchor)
                lane.low = anchor.left + width // 2
                lane.high = anchor.right - width // 2
                if stub.layer == "Metal4":
                    lane.low = lane.high = anchor.center().x
                if lane.high < lane.low:
                    raise LayoutError(f"{part.name}: pin of {stub.net} is narrower than its stub")
                wanted.append(lane)
        fitted = _fit(wanted, targets, True) or _fit(wanted, targets, False)
        if fitted is None:
            raise LaneError(f"column of {', '.join(part.name for part in members)}: no lanes for all "
                            f"{len(wanted)} stubs", number)
        lanes.extend(fitted)
    return lanes


def net_targets(made):
    """Where each net's stubs should gather: the mean centre of the parts it touches."""
    xs = {}
    for part in made.values():
        centre = moved(part.box, part.origin).center().x
        for stub in part.stubs:
            xs.setdefault(stub.net, []).append(centre)
    return {net: sum(values) // len(values) for net, values in xs.items()}


def tracks(lanes):
    """Metal3 tracks: the supplies alone, every other net packed left edge first; returns [(width, [nets])]."""
    spans = {}
    for lane in lanes:
        low, high = spans.get(lane.stub.net, (lane.x, lane.x))
        spans[lane.stub.net] = (min(low, lane.x - lane.width // 2), max(high, lane.x + lane.width // 2))
    # the emitters' node E moves with the input common mode: any coupling from it into the tail's reference
    # (DT, XT, GT) turns the input common mode into tail current, so its track lies alone next to VSS
    alone = [net for net in LONE_NETS if net in spans]
    order = (["VDD"] + sorted((net for net in spans if net not in SUPPLIES and net not in alone),
                              key=lambda net: spans[net]) + alone + ["VSS"])
    rows = []
    for net in order:
        if net not in spans:
            raise LayoutError(f"net {net} has no stub")
        low, high = spans[net]
        width = SUPPLY_TRACK_NM if net in SUPPLIES else (SUPPLY_STUB_NM if net in WIDE_NETS else TRACK_NM)
        for row in rows:
            if net in SUPPLIES or row[0] == SUPPLY_TRACK_NM or net in LONE_NETS or set(row[1]) & set(LONE_NETS):
                continue
            if row[2] + 2000 < low and row[0] == width:
                row[1].append(net)
                row[2] = high
                break
        else:
            rows.append([width, [net], high])
    return [(width, nets) for width, nets, _ in rows], spans


def spaces(rows):
    """Space above each track and below the last: three times the usual next to a lone net's track."""
    flags = [bool(set(nets) & set(LONE_NETS)) for _, nets in rows]
    result = []
    for index in range(len(rows) + 1):
        near = flags[index - 1:index + 1] if index else flags[:1]
        result.append(3 * TRACK_SPACE_NM if any(near) else TRACK_SPACE_NM)
    return result


def _pad(cell, layer, rect):
    """A metal pad over a via rectangle, tall enough for the layer's least area."""
    grow = max(0, (PAD_NM - rect.height()) // 2)
    box(cell, layer, db.Box(rect.left, rect.bottom - grow, rect.right, rect.top + grow))


def draw_stub(cell, lane, track_y, side, transition_y):
    """From the pin up its via stack to Metal4, along Metal4 to the channel, and onto the net's track."""
    anchor, half = lane.anchor, lane.width // 2
    layer = lane.stub.layer
    if layer in ("Metal1", "Metal2"):
        via = db.Box(lane.x - half, anchor.bottom, lane.x + half, anchor.top)
        levels = ["Metal1", "Metal2", "Metal3"]
        for level in levels[levels.index(layer):]:
            if level != layer:
                _pad(cell, level, via)
            cuts(cell, level, via)
        start = via
    elif layer == "Metal4":
        start = anchor
    else:
        raise LayoutError(f"no stub from {layer}")
    track_half = lane.track_width // 2
    if side == "top":
        box(cell, "Metal4", db.Box(lane.x - half, track_y - track_half, lane.x + half, max(start.top, track_y + track_half)))
        cuts(cell, "Metal3", db.Box(lane.x - half, track_y - track_half, lane.x + half, track_y + track_half))
    else:
        box(cell, "Metal4", db.Box(lane.x - half, min(start.bottom, transition_y - PAD_NM // 2), lane.x + half,
                                   transition_y + PAD_NM // 2))
        change = db.Box(lane.x - half, transition_y - PAD_NM // 2, lane.x + half, transition_y + PAD_NM // 2)
        box(cell, "Metal3", change)
        cuts(cell, "Metal3", change)
        cuts(cell, "Metal2", change)
        box(cell, "Metal2", db.Box(lane.x - half, change.bottom, lane.x + half, track_y + track_half))
        cuts(cell, "Metal2", db.Box(lane.x - half, track_y - track_half, lane.x + half, track_y + track_half))


def draw(sizes, top=TOP, bottom=BOTTOM):
    """The OTA's layout and top cell."""
    table = devices(sizes)
    layout = pcell.new_layout()
    made = parts(layout, table)
    # a first placement for the lanes, then the channel's height from its tracks, then the final placement;
    # a column too narrow for its stubs is widened a little at a time, a bounded number of times
    extra = {}
    channel = 0
    for attempt in range(60):
        try:
            columns = place(made, top, bottom, channel_height=channel, extra=extra)
            lanes = assign_lanes(columns, net_targets(made))
        except LaneError as error:
            if attempt == 59:
                raise
            # first stagger the column's parts, then widen it
            extra[error.column] = extra[error.column] + 2000 if error.column in extra else 0
            continue
        rows, spans = tracks(lanes)
        pitch_total = sum(width for width, _ in rows) + sum(spaces(rows))
        needed = pitch_total + 2 * PAD_NM + TRACK_SPACE_NM
        needed += needed % 10
        if needed == channel:
            break
        channel = needed
    else:
        raise LayoutError("the channel's height did not settle")

    cell = layout.create_cell("ota")
    for part in made.values():
        cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(part.origin[0], part.origin[1])))

    # tracks from the top of the channel down; the lowest PAD_NM + space is where stubs from below change layer
    gaps = spaces(rows)
    y = channel - gaps[0]
    track_of = {}
    for (width, nets), gap in zip(rows, gaps[1:]):
        centre = y - width // 2
        centre -= centre % 10
        for net in nets:
            track_of[net] = (centre, width)
        y -= width + gap
    transition = PAD_NM // 2 + 10
    for lane in lanes:
        centre, width = track_of[lane.stub.net]
        lane.track_width = width
        draw_stub(cell, lane, centre, lane.part.side, transition)

    grid = 10
    for net, (centre, width) in track_of.items():
        low, high = spans[net]
        low -= 500
        high += 500
        low -= low % grid
        high += (-high) % grid
        rect = db.Box(low, centre - width // 2, high, centre + width // 2)
        if net in PORTS:
            pin(cell, net, "Metal3", rect)
        else:
            box(cell, "Metal3", rect)
            x = (low + high) // 2
            cell.shapes(shape_layer(cell, "Metal3.text")).insert(db.Text(net, db.Trans(x - x % grid, centre)))
    layout.made = made
    layout.rows = rows
    layout.spans = spans
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(ROOT / "sizing" / "ota.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ota.gds"))
    parser.add_argument("--sizes-only", action="store_true", help="print each part's size and stop")
    args = parser.parse_args(argv)
    table = devices(netlist.load_sizes(args.sizes))
    layout = pcell.new_layout()
    made = parts(layout, table)
    if args.sizes_only:
        for part in made.values():
            print(f"{part.name:24s} {part.box.width() / 1000:8.2f} {part.box.height() / 1000:8.2f} "
                  f"{len(part.stubs):3d} {part.polarity}")
        return 0
    layout, cell = draw(netlist.load_sizes(args.sizes))
    print(gds.write(layout, cell, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
