#!/usr/bin/env python3
"""Draw the OTA from the library's primitives: build/gds/ota.gds from sizing/ota.json.

    python3 layout/ota.py [--sizes sizing/ota.json] [--out build/gds/ota.gds] [--sizes-only]
"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))

from jointcells import gds, pcell  # noqa: E402
from jointcells.capacitor_array import capacitor_array  # noqa: E402
from jointcells.mirror_array import mirror_array  # noqa: E402
from jointcells.mos_row import RAILS, RowDevice, mos_row  # noqa: E402
from jointcells.npn_pair import npn_pair  # noqa: E402
from jointcells.pdk import load_kit  # noqa: E402
from jointcells.resistor_array import resistor_array  # noqa: E402
from jointcells.route import box, cuts  # noqa: E402
import channels  # noqa: E402
from channels import Part, Router, RouteFailure, Stub  # noqa: E402
import netlist  # noqa: E402

PORTS = netlist.PINS.split()
SUPPLIES = channels.SUPPLIES

BLOCK_GAP_NM = 1500      # between the parts of a band and of a column
RESISTOR_UNIT_UM = 25    # longest rppd unit; longer resistors are drawn as units in series
# nets whose stubs carry hundreds of microamperes, and of those the one whose track does too
WIDE_NETS = set(SUPPLIES) | {"OUTP", "OUTN", "OS"}
WIDE_TRACKS = ("OS",)
# the emitters' node moves with the input common mode, so its track keeps three spaces from its neighbours
LONE_NETS = ("E",)
# nets whose stubs and trunks keep a wider space from other nets' where they run side by side
QUIET_NETS = ("FP", "FN", "E", "INP", "INN", "O1P", "O1N")
# the pair's buses leave the array on the side of the band they serve
PAIR_SIDES = {"FP": "up", "FN": "up", "INP": "up", "INN": "up", "E": "down", "VSS": "down"}


class LayoutError(ValueError):
    """A device list or floorplan the generator cannot draw."""


def devices(sizes):
    """The netlist's devices by name, in the order cells/netlist.py writes them."""
    try:
        return {device.name: device for device in netlist.devices(sizes)}
    except netlist.SizesError as error:
        raise LayoutError(str(error)) from None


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


# parts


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
                         pattern=pattern, gates="common" if len(gates) == 1 else "separate", name=f"ota_{name}",
                         dummies="rail")
    nets = {"S": sources.pop(), "B": RAILS[polarity]}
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


def _stubs(block, nets, sides=None):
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
                shape = _ring_side(ring)
            net = nets[pin_name]
            stubs.append(Stub(net, made.layer, shape, (sides or {}).get(net, "")))
    return stubs


def _ring_side(ring):
    margin = ring.inner.left - ring.outer.left
    return db.Box(ring.inner.left + margin, ring.outer.bottom, ring.inner.right - margin, ring.inner.bottom)


def _row(layout, name, members, table):
    """Unlike devices of one polarity side by side in one ring, a rail dummy at each end; returns the part."""
    models = {table[member].model for member in members}
    if len(models) != 1 or not models <= {"sg13_lv_nmos", "sg13_lv_pmos"}:
        raise LayoutError(f"row {name}: one MOS model is needed, not {sorted(models)}")
    polarity = "n" if models.pop() == "sg13_lv_nmos" else "p"
    rail = RAILS[polarity]
    row = []
    for member in members:
        device = table[member]
        drain, gate, source, bulk = device.nets
        if bulk != rail:
            raise LayoutError(f"{member}: bulk {bulk} is not the ring's {rail}")
        row.append(RowDevice(drain, gate, source, device.finger, device.l, device.ng))
    block = mos_row(layout, "lv", polarity, row, name=f"ota_{name}")
    nets = {pin_name: pin_name for pin_name in block.pins}
    stubs = _stubs(block, nets)
    # a net on both sides of the row climbs on Metal3 across its track, and its stub starts there instead
    risers = [polygon.bbox() for polygon in pcell.layer_region(layout, block.cell, "Metal3").merged().each()]
    for index, stub in enumerate(stubs):
        ends = [riser for riser in risers if stub.layer == "Metal2" and stub.box.bottom <= riser.top <= stub.box.top
                and stub.box.left <= riser.left and riser.right <= stub.box.right]
        if ends:
            riser = ends[0]
            stubs[index] = Stub(stub.net, "Metal3", db.Box(riser.left, stub.box.bottom, riser.right, stub.box.top),
                                stub.direction)
    return Part(name, block.cell, tuple(members), stubs, polarity=polarity)


# matched rows, each a common-centroid mirror_array in its own ring
MATCHED = [("MTAIL", "MTREF")] + [tuple("M" + name for name in row) for row in netlist.ROWS_OF_TWO]
# rows of unlike devices, each device on its own diffusion, left to right
ROWS = {
    "fold_p": ("MHCP", "MFCP"),
    "fold_n": ("MFCN", "MHCN"),
    "clamp_p": ("MLCP",),
    "clamp_n": ("MLCN",),
    "tail": ("MTLEV", "MTCAS", "MTSS"),
    "sink": ("MSCP", "MNSD", "MNCD", "MSCN"),
    "cmfb_n": ("MCFS", "MCFBS", "MCFBR", "MCFR", "MCLS", "MCLT", "MCLR"),
    "cmfb_p": ("MFBD", "MCLD", "MCLO", "MSTT", "MHR", "MCR", "MLRS"),
    "bias_p": ("MGI", "MGD", "MGPS", "MTREFS", "MTREFT", "MTLEVS", "MNLS", "MNSS", "MNCS", "MPWD", "MPBD"),
    "bias_n": ("MNB", "MPBS", "MPWS", "MNLD", "MG1", "MG2", "MGND", "MLR", "MHRS", "MSTB", "MSVT", "MSVF",
               "MSVFS"),
}
RESISTORS = [("RSP", "RSN"), ("RZP", "RZN")]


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
    pair = Part("pair", block.cell, members, _stubs(block, nets, PAIR_SIDES))
    # no other net runs over the array between its buses
    buses = [made_pin.box for pins in block.pins.values() for made_pin in pins if made_pin.layer == "Metal4"]
    middle = block.cell.bbox().center().x
    inner = db.Box(max(bus.right for bus in buses if bus.center().x < middle),
                   min(bus.bottom for bus in buses),
                   min(bus.left for bus in buses if bus.center().x > middle),
                   max(bus.top for bus in buses))
    pair.keepout.append(("Metal4", inner.enlarged(-400, 0)))
    add(pair)

    for row in MATCHED:
        name = "_".join(row)
        block, nets, polarity = _mos_row(layout, name, row, table)
        add(Part(name, block.cell, row, _stubs(block, nets), polarity=polarity))
    for name, members in ROWS.items():
        add(_row(layout, name, members, table))

    resistors = [name for name, device in table.items() if device.model == "rppd"]
    grouped = {member for group in RESISTORS for member in group}
    for group in RESISTORS + [(name,) for name in resistors if name not in grouped]:
        row_name = "_".join(group)
        block, nets = _resistor(layout, row_name, group, table)
        add(Part(row_name, block.cell, group, _stubs(block, nets)))

    for name, device in table.items():
        if device.model != "cap_cmim":
            continue
        block, nets = _capacitor(layout, name, name, table)
        part = Part(name, block.cell, (name,), _stubs(block, nets), mim=True)
        mim = pcell.layer_region(layout, block.cell, "MIM").bbox()
        part.keepout.append(("Metal4", mim))
        add(part)

    missing = sorted(set(table) - taken)
    if missing:
        raise LayoutError(f"devices without a part: {', '.join(missing)}")
    return made


# floorplan: bands from the top down, each a list of columns left to right, each column a list of parts from
# the bottom up; a part named with ":flip" is mirrored about its horizontal axis, ":mirror" about its vertical
# and ":both" about both

BANDS = [
    [["MSVB_MSVV", "MSLD_MSLO"], ["clamp_p:flip"], ["fold_p:flip"], ["MFSP_MFSN:flip"], ["fold_n:flip"],
     ["clamp_n:flip"]],
    [["RM", "RL"], ["RTS", "CTS:mirror"], ["pair"], ["RU", "RG"], ["CSV", "CCL"]],
    [["RZP_RZN"], ["tail"], ["MTAIL_MTREF"], ["sink"]],
    [["CCP:mirror"], ["MOSP_MOSN:flip", "MSFP_MSFN"], ["CCN"]],
    [["RSP_RSN:both"], ["bias_p:flip", "MOLP_MOLN"], ["ROS:flip"], ["RCFD:flip"]],
    [["cmfb_n", "cmfb_p"], ["bias_n"]],
    [["MCFTS_MCFTR"], ["MCFPS_MCFPR"]],
]
# the column holding one of these parts is centred on the axis
AXIS = ("pair", "MFSP_MFSN", "MTAIL_MTREF", "MSFP_MSFN", "MOLP_MOLN")

TRANSFORMS = {"": db.Trans.R0, "flip": db.Trans.M0, "mirror": db.Trans.M90, "both": db.Trans.R180}


def _entry(text):
    name, _, transform = text.partition(":")
    if transform not in TRANSFORMS:
        raise LayoutError(f"floorplan: {text} has no transform {transform!r}")
    return name, transform


def check_floorplan(made, bands):
    listed = [_entry(name)[0] for band in bands for column in band for name in column]
    if sorted(listed) != sorted(made):
        missing = sorted(set(made) - set(listed))
        unknown = sorted(set(listed) - set(made))
        twice = sorted({name for name in listed if listed.count(name) > 1})
        raise LayoutError(f"floorplan: missing {missing}, unknown {unknown}, twice {twice}")


def place(made, bands, heights):
    """Place every part; heights are the channels' from the top (one more than bands).

    Returns the channels as (bottom, top) and the placed width as (left, right)."""
    check_floorplan(made, bands)
    if len(heights) != len(bands) + 1:
        raise LayoutError(f"{len(bands)} bands need {len(bands) + 1} channel heights, not {len(heights)}")
    y = 0
    ranges = []
    span = [0, 0]
    for index, band in enumerate(bands):
        ranges.append((y - heights[index], y))
        y -= heights[index]
        columns = []
        for column in band:
            entries = [_entry(text) for text in column]
            width = max(made[name].box.width() for name, _ in entries)
            height = sum(made[name].box.height() for name, _ in entries)
            height += BLOCK_GAP_NM * (len(entries) - 1)
            columns.append((entries, width + width % 20, height))
        band_height = max(height for _, _, height in columns)
        band_height += band_height % 20
        gaps = [BLOCK_GAP_NM] * (len(columns) - 1)
        total = sum(width for _, width, _ in columns) + sum(gaps)
        x = -total // 2
        lefts = [sum(width for _, width, _ in columns[:number]) + sum(gaps[:number])
                 for number in range(len(columns))]
        for number, (entries, width, _) in enumerate(columns):
            if any(name in AXIS for name, _ in entries):
                x = -lefts[number] - width // 2
                break
        x -= x % 10
        for number, (entries, width, height) in enumerate(columns):
            bottom = y - band_height + (band_height - height) // 2
            bottom -= bottom % 10
            for name, transform in entries:
                part = made[name]
                turned = db.Trans(TRANSFORMS[transform], 0, 0)
                shape = turned * part.box
                left = x + (width - shape.width()) // 2
                left -= left % 10
                part.trans = db.Trans(left - shape.left, bottom - shape.bottom) * turned
                part.band = index
                bottom += shape.height() + BLOCK_GAP_NM
            span = [min(span[0], x), max(span[1], x + width)]
            x += width + (gaps[number] if number < len(gaps) else 0)
        y -= band_height
    ranges.append((y - heights[-1], y))
    return ranges, tuple(span)


def route(layout, made, bands, heights):
    placed = list(made.values())
    ranges, span = place(made, bands, heights)
    router = Router(placed, ranges, span, WIDE_NETS, LONE_NETS, QUIET_NETS, WIDE_TRACKS)
    router.register_parts(layout)
    router.lanes_for()
    router.place_stubs()
    router.place_trunks()
    router.pack()
    return router, ranges, span


# supplies: a Metal5 rail of each supply along every channel that needs it, joined by TopMetal1 straps that
# cross every band where no MIM lies


def strap_places(made, ranges, span):
    """Centre x of the VDD and VSS straps: the nearest pair to the axis whose TopMetal1 clears every MIM."""
    kit = load_kit()
    plates = [part.placed(part.cell.bbox()) for part in made.values() if part.mim]
    half = channels.STRAP_NM // 2
    space = kit.rule_nm("TM1.b")
    pitch = channels.STRAP_NM + channels.STRAP_SPACE_NM
    top, bottom = ranges[0][1], ranges[-1][0]

    def clear(x):
        strap = db.Box(x - half - space, bottom, x + half + space, top)
        inside = span[0] <= x - half and x + half <= span[1]
        return inside and not any(strap.overlaps(plate) for plate in plates)

    for step in range(0, span[1] - span[0], 1000):
        for centre in (step, -step):
            places = {"VDD": centre - pitch // 2, "VSS": centre + pitch // 2}
            if all(clear(x) for x in places.values()):
                return {net: x - x % channels.GRID_NM for net, x in places.items()}
    raise LayoutError("no place for the supply straps clear of every MIM capacitor")


def draw_supplies(cell, router, places, cuts=cuts):
    """Rails, straps and the vias between them; each supply's pin is its topmost rail."""
    rails = router.rail_centres()
    half = channels.RAIL_NM // 2
    strap_half = channels.STRAP_NM // 2
    left, right = router.span
    pinned = set()
    for (channel, net), y in sorted(rails.items()):
        rect = db.Box(left, y - half, right, y + half)
        channels.label(cell, net, "Metal5", rect, port=net not in pinned)
        pinned.add(net)
        x = places[net]
        cuts(cell, "Metal5", db.Box(x - strap_half, y - half, x + strap_half, y + half))
    for net, x in places.items():
        ys = [y for (_, rail_net), y in rails.items() if rail_net == net]
        if ys:
            box(cell, "TopMetal1", db.Box(x - strap_half, min(ys) - half, x + strap_half, max(ys) + half))


def draw(sizes, bands=BANDS):
    """The OTA's layout and top cell."""
    table = devices(sizes)
    layout = pcell.new_layout()
    made = parts(layout, table)
    heights = [2 * channels.CHANNEL_MARGIN_NM] * (len(bands) + 1)
    for _ in range(20):
        router, ranges, span = route(layout, made, bands, heights)
        needed = [max(old, new) for old, new in zip(heights, router.heights(len(heights)))]
        if needed == heights:
            break
        heights = needed
    else:
        raise LayoutError("the channels' heights did not settle")

    cell = layout.create_cell("ota")
    for part in made.values():
        cell.insert(db.CellInstArray(part.cell.cell_index(), part.trans))

    centres = router.track_centres()
    rails = router.rail_centres()
    vias = channels.Cuts()
    for lane in router.lanes:
        if lane.stub.net in SUPPLIES:
            y = rails[(lane.channel, lane.stub.net)]
            channels.draw_stub(cell, lane, y, channels.RAIL_NM, vias, rail=True)
            continue
        y, width, _, _ = centres[(lane.channel, lane.stub.net)]
        channels.draw_stub(cell, lane, y, width, vias)
    for trunk in router.trunks:
        upper = centres[(trunk.upper, trunk.net)]
        lower = centres[(trunk.lower, trunk.net)]
        channels.draw_trunk(cell, trunk, upper[0], lower[0], (upper[1], lower[1]), vias)

    named = set()
    for (channel, net), (y, width, left, right) in sorted(centres.items(), key=lambda item: item[0]):
        rect = db.Box(left, y - width // 2, right, y + width // 2)
        channels.label(cell, net, "Metal3", rect, port=net in PORTS and net not in named)
        named.add(net)

    draw_supplies(cell, router, strap_places(made, ranges, span), vias)
    layout.made = made
    layout.router = router
    layout.channels = ranges
    return layout, cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default=str(ROOT / "sizing" / "ota.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "ota.gds"))
    parser.add_argument("--sizes-only", action="store_true", help="print each part's size and stop")
    args = parser.parse_args(argv)
    sizes = netlist.load_sizes(args.sizes)
    if args.sizes_only:
        layout = pcell.new_layout()
        for part in parts(layout, devices(sizes)).values():
            print(f"{part.name:24s} {part.box.width() / 1000:8.2f} {part.box.height() / 1000:8.2f} "
                  f"{len(part.stubs):3d} {part.polarity}")
        return 0
    try:
        layout, cell = draw(sizes)
    except RouteFailure as error:
        raise SystemExit(f"ota: {error}")
    print(gds.write(layout, cell, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
