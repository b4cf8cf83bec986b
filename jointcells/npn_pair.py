"""Matched npn13G2 pairs in a common-centroid array with their own substrate ring."""

import math
import zlib
from dataclasses import dataclass

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.pattern import DUMMY, PatternError, common_centroid, unit_counts, with_dummies
from jointcells.pdk import load_kit
from jointcells.route import METALS, Block, RouteError, box, levels_between, pin, via_stack

DEVICES = "AB"
PINS = ("CA", "BA", "EA", "CB", "BB", "EB", "SUB")
TRACKS_PER_GAP = 4

TRACK_NM = 300
EMITTER_TRACK_OFFSET_NM = 400
EMITTER_PAD_NM = 500
STUB_NM = 400
BUS_NM = 300
BUS_PITCH_NM = 800
BUS_EDGE_NM = 500
# buses from the array's edge inward, A on the left and B on the right
BUS_ORDER = ("C", "B", "E")

# a row of one device: narrow tracks, each terminal on its own metal and the base highest
ROW_TRACK_NM = 200
ROW_LAYERS = {"C": "Metal3", "B": "Metal5", "E": "Metal4"}
# the two base tracks that face each other across the middle couple less on Metal3
MIDDLE_BASE_LAYER = "Metal3"


@dataclass(frozen=True)
class UnitGeometry:
    """Terminals of one npn13G2 variant relative to its origin, and the pitch that merges own rings."""
    collector: db.Box
    base: db.Box
    emitter: db.Box
    emitter_finger: db.Box
    pitch_x: int
    pitch_y: int
    ring_margin: int

    @property
    def centre_x(self):
        return (self.emitter.left + self.emitter.right) // 2


@dataclass(frozen=True)
class TrackLevels:
    """Track centres in a row drawn upright, relative to the unit origin."""
    collector_near: int
    collector_far: int
    base_near: int
    base_far: int
    emitter_collector_side: int
    emitter_base_side: int
    emitter_middle: int


def _shape_under(region, point, what, device):
    for polygon in region.each():
        if polygon.bbox().contains(point):
            return polygon.bbox()
    raise pcell.PCellError(f"npn13G2 {device.name} has no {what} shape under its label")


def unit_geometry(layout, device):
    """Read the terminals and the own Activ ring from a placed npn13G2 variant."""
    labels = {}
    text_layer = layout.find_layer(*load_kit().layer("TEXT"))
    if text_layer is not None:
        for shape in device.shapes(text_layer).each():
            if shape.is_text() and shape.text_string in ("C", "B", "E"):
                labels[shape.text_string] = shape.text_pos
    if set(labels) != {"C", "B", "E"}:
        raise pcell.PCellError(f"npn13G2 {device.name} lacks its C, B and E labels; found {sorted(labels)}")
    metal1 = pcell.layer_region(layout, device, "Metal1").merged()
    metal1_pins = pcell.layer_region(layout, device, "Metal1.pin").merged()
    metal2 = pcell.layer_region(layout, device, "Metal2").merged()
    collector = _shape_under(metal1_pins, labels["C"], "collector", device)
    base = _shape_under(metal1_pins, labels["B"], "base", device)
    emitter = _shape_under(metal2, labels["E"], "emitter", device)
    finger = _shape_under(metal1, db.Point(0, 0), "emitter Metal1", device)

    # the own ring is the largest Activ polygon, and its hole gives the ring width
    activ = pcell.layer_region(layout, device, "Activ").merged()
    ring = max(activ.each(), key=lambda polygon: polygon.bbox().area())
    outer = ring.bbox()
    hole = (db.Region(outer) - db.Region(ring)).merged()
    if hole.is_empty():
        raise pcell.PCellError(f"npn13G2 {device.name} has no closed Activ ring")
    inner = max(hole.each(), key=lambda polygon: polygon.bbox().area()).bbox()
    widths = {inner.left - outer.left, outer.right - inner.right,
              inner.bottom - outer.bottom, outer.top - inner.top}
    if len(widths) != 1:
        raise pcell.PCellError(f"npn13G2 {device.name} has an Activ ring of uneven width {sorted(widths)}")
    width = widths.pop()
    bbox = device.bbox()
    margin = min(outer.left - bbox.left, bbox.right - outer.right,
                 outer.bottom - bbox.bottom, bbox.top - outer.top)
    return UnitGeometry(collector=collector, base=base, emitter=emitter, emitter_finger=finger,
                        pitch_x=outer.width() - width, pitch_y=outer.height() - width, ring_margin=margin)


def track_levels(unit):
    """Spread two collector and two base tracks evenly over each gap between rows of strips.

    A gap lies between a collector strip and the next row's base strip, or, at the array's
    middle where the rows turn over, between two base strips.
    """
    kit = load_kit()
    grid = kit.grid_nm
    gap = min(unit.pitch_y - unit.collector.top + unit.base.bottom, unit.pitch_y + 2 * unit.base.bottom)
    space = (gap - TRACKS_PER_GAP * TRACK_NM) // (TRACKS_PER_GAP + 1)
    space -= space % grid
    if space < kit.rule_nm("Mn.b"):
        raise RouteError(f"npn13G2 rows {unit.pitch_y} nm apart leave {space} nm between Metal2 tracks")
    step = space + TRACK_NM
    middle = (unit.emitter.top + unit.emitter.bottom) // 2
    middle -= middle % grid
    levels = TrackLevels(
        collector_near=unit.collector.top + space + TRACK_NM // 2,
        collector_far=unit.collector.top + space + TRACK_NM // 2 + step,
        base_near=unit.base.bottom - space - TRACK_NM // 2,
        base_far=unit.base.bottom - space - TRACK_NM // 2 - step,
        emitter_collector_side=middle + EMITTER_TRACK_OFFSET_NM,
        emitter_base_side=middle - EMITTER_TRACK_OFFSET_NM,
        emitter_middle=middle,
    )
    for level in (levels.emitter_collector_side, levels.emitter_base_side):
        if level - TRACK_NM // 2 < unit.emitter.bottom or level + TRACK_NM // 2 > unit.emitter.top:
            raise RouteError("npn13G2 emitter Metal2 is too short for two emitter tracks")
    return levels


def pair_rows(pattern, dummies=False):
    """The pattern as rows, top row first, checked before anything is drawn."""
    rows = common_centroid(pattern, DEVICES)
    counts = unit_counts(rows, DEVICES)
    if counts["A"] != counts["B"]:
        raise PatternError(f"pattern {pattern!r} gives A {counts['A']} units and B {counts['B']}; "
                           "a pair needs equal counts")
    if dummies:
        rows = with_dummies(rows)
    return rows


def cell_name(rows, nx, dummies, ring_space_um=None):
    text = "/".join(rows)
    marker = "_d" if dummies else ""
    if ring_space_um is not None:
        marker += f"_s{load_kit().snap(ring_space_um)}"
    return f"npn_pair_{len(rows)}x{len(rows[0])}_nx{nx}{marker}_{zlib.crc32(text.encode()):08x}"


def dummy_exits(rows):
    """The side by which each dummy's Metal1 tie leaves the array, running over dummies only."""
    exits = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter != DUMMY:
                continue
            runs = {
                "left": row[:column],
                "right": row[column + 1:],
                "top": "".join(rows[index][column] for index in range(row_index)),
                "bottom": "".join(rows[index][column] for index in range(row_index + 1, len(rows))),
            }
            clear = [(len(run), side) for side, run in runs.items() if set(run) <= {DUMMY}]
            if not clear:
                raise PatternError(f"dummy in row {row_index + 1}, column {column + 1} of {'/'.join(rows)} "
                                   "is walled in by A and B units; a dummy must reach the array edge "
                                   "through other dummies")
            exits[(row_index, column)] = min(clear)[1]
    return exits


def far_device(level, height):
    """The device whose tracks lie away from the strips in a row, counted from the bottom.

    Rows mirrored about the array's middle get opposite devices, so that both devices
    have as many far tracks and face the same neighbours.
    """
    mirror = height - 1 - level
    if level < mirror:
        return DEVICES[level % 2]
    if level > mirror:
        return DEVICES[1 - mirror % 2]
    return DEVICES[0]


def row_layers(level, height):
    """Metal of each terminal's track in a row of one device, the row counted from the bottom."""
    layers = dict(ROW_LAYERS)
    if level in (height // 2 - 1, height // 2):
        layers["B"] = MIDDLE_BASE_LAYER
    return layers


def island_nm():
    """Side of the smallest square of Metal2 to Metal5 that meets Mn.d, in whole pairs of grid steps."""
    kit = load_kit()
    area = round(kit.rule_um("Mn.d") * 1e6)
    side = math.isqrt(area - 1) + 1
    return side + (-side) % (2 * kit.grid_nm)


def landing_stack(cell, bottom, top, landing):
    """A via stack whose inner levels, which no track or strip joins, are grown to Mn.d squares."""
    via_stack(cell, bottom, top, landing)
    grow = max((island_nm() - min(landing.width(), landing.height())) // 2, 0)
    for level in levels_between(bottom, top)[1:-1]:
        box(cell, level, landing.enlarged(grow, grow))


def single_device_row(cell, rows, row_index, unit, levels, placement, bus_x, track_ys, span):
    """Tracks of a row of one device: collector and base in the gaps next to their strips, emitter over its pads."""
    height = len(rows)
    row = rows[row_index]
    device = (set(row) & set(DEVICES)).pop()
    layers = row_layers(height - 1 - row_index, height)
    x = unit.centre_x
    half = TRACK_NM // 2
    reach = {
        "C": (db.Box(x - half, levels.collector_near - half, x + half, levels.collector_near + half),
              db.Box(x - half, unit.collector.bottom, x + half, levels.collector_near), "Metal1"),
        "B": (db.Box(x - half, levels.base_near - half, x + half, levels.base_near + half),
              db.Box(x - half, levels.base_near, x + half, unit.base.top), "Metal1"),
        "E": (db.Box(x - half, levels.emitter_middle - half, x + half, levels.emitter_middle + half), None, "Metal2"),
    }
    first_x, last_x = span
    for terminal, (landing, riser, bottom) in reach.items():
        net = terminal + device
        layer = layers[terminal]
        y = (placement(row_index, 0) * landing.center()).y
        track_ys[net].append(y)
        if device == DEVICES[0]:
            left, right = bus_x[net] - half, last_x + half
        else:
            left, right = first_x - half, bus_x[net] + half
        box(cell, layer, db.Box(left, y - ROW_TRACK_NM // 2, right, y + ROW_TRACK_NM // 2))
        if layer != "Metal4":
            low, high = sorted((layer, "Metal4"), key=METALS.index)
            landing_stack(cell, low, high, db.Box(bus_x[net] - half, y - half, bus_x[net] + half, y + half))
        for column, letter in enumerate(row):
            if letter != device:
                continue
            turn = placement(row_index, column)
            landing_stack(cell, bottom, layer, landing.transformed(turn))
            if riser is not None:
                box(cell, "Metal1", riser.transformed(turn))


def npn_pair(layout, pattern, nx=1, dummies=False, name=None, ring_space_um=None, ring=True):
    """An npn13G2 pair, one PCell instance per pattern letter, routed to CA BA EA CB BB EB and SUB.

    Rows below the middle are drawn upside down so that collector tracks face the array's
    top and bottom edges and base tracks face each other across the middle. A row of one
    device draws only its own three tracks, narrow and on the metals of row_layers. The substrate
    ring sits as close to the units' own Activ rings as Act.b allows unless ring_space_um
    (from the units' pSD) says otherwise. With ring=False the array has no substrate ring and no
    SUB pin, and dummies, which are tied to the ring, are refused.
    """
    kit = load_kit()
    if isinstance(nx, bool) or int(nx) != nx or not 1 <= nx <= 10:
        raise pcell.PCellError(f"nx = {nx!r} emitters per unit is outside the PCell's 1 to 10")
    nx = int(nx)
    if not ring and dummies:
        raise RouteError("a pair without its substrate ring has nothing to tie its dummies to")
    rows = pair_rows(pattern, dummies)
    exits = dummy_exits(rows)
    name = name or cell_name(rows, nx, dummies, ring_space_um) + ("" if ring else "_noring")

    device = pcell.place(layout, "npn13G2", Nx=nx)
    unit = unit_geometry(layout, device)
    levels = track_levels(unit)
    innermost = unit.pitch_x // 2 - BUS_EDGE_NM - (len(BUS_ORDER) - 1) * BUS_PITCH_NM - BUS_NM // 2
    if innermost - island_nm() // 2 < kit.rule_nm("Mn.b"):
        raise RouteError(f"npn13G2 Nx={nx} units {unit.pitch_x} nm wide leave no room for three buses "
                         "beside the end units' Metal4 landings")
    cell = layout.create_cell(name)
    block = Block(cell)
    block.units = {letter: [] for letter in DEVICES + DUMMY}
    height, columns = len(rows), len(rows[0])

    def placement(row_index, column):
        level = height - 1 - row_index
        upside_down = 2 * level < height - 1
        return db.Trans(0, upside_down, column * unit.pitch_x, level * unit.pitch_y)

    # units
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            instance = cell.insert(db.CellInstArray(device.cell_index(), placement(row_index, column)))
            block.units[letter].append(instance.trans.disp)

    # substrate ring round the whole array
    array_box = db.Box()
    for instance in cell.each_inst():
        array_box += instance.bbox()
    if ring_space_um is None:
        ring_space_um = max(kit.rule_nm("Act.b") - unit.ring_margin, 0) / 1000
    substrate = None
    if ring:
        substrate = guard_ring(layout, array_box, kind="ptap", space_um=ring_space_um, parent=cell, label=False)

    # row tracks of both devices: collectors and bases on Metal2, emitters on Metal3, each reaching its bus
    half = TRACK_NM // 2
    first_x = unit.centre_x
    last_x = (columns - 1) * unit.pitch_x + unit.centre_x
    # buses run on Metal4 over the outer half of the end columns, clear of the end units' Metal4 landings
    bus_x = {}
    for index, terminal in enumerate(BUS_ORDER):
        offset = unit.pitch_x // 2 - BUS_EDGE_NM - index * BUS_PITCH_NM
        bus_x[terminal + "A"] = first_x - offset
        bus_x[terminal + "B"] = last_x + offset
    track_ys = {net: [] for net in PINS if net != "SUB"}

    for row_index, row in enumerate(rows):
        if not set(row) & set(DEVICES):
            continue
        level = height - 1 - row_index
        present = sorted(set(row) & set(DEVICES))
        if len(present) == 1:
            single_device_row(cell, rows, row_index, unit, levels, placement, bus_x, track_ys, (first_x, last_x))
            continue
        far = far_device(level, height)
        near = DEVICES[1 - DEVICES.index(far)]
        relative = {
            "C" + near: levels.collector_near, "C" + far: levels.collector_far,
            "B" + near: levels.base_near, "B" + far: levels.base_far,
            "E" + far: levels.emitter_collector_side, "E" + near: levels.emitter_base_side,
        }
        turn = placement(row_index, 0)
        for net, offset in relative.items():
            y = (turn * db.Point(0, offset)).y
            track_ys[net].append(y)
            if net.endswith("A"):
                left, right = bus_x[net], last_x + TRACK_NM
            else:
                left, right = first_x - TRACK_NM, bus_x[net]
            layer = "Metal3" if net.startswith("E") else "Metal2"
            box(cell, layer, db.Box(left, y - half, right, y + half))
            landing_stack(cell, layer, "Metal4",
                          db.Box(bus_x[net] - BUS_NM // 2, y - half, bus_x[net] + BUS_NM // 2, y + half))

        x = unit.centre_x
        for column, letter in enumerate(row):
            if letter not in DEVICES:
                continue
            turn = placement(row_index, column)
            collector_y = relative["C" + letter]
            base_y = relative["B" + letter]
            emitter_y = relative["E" + letter]
            risers = (db.Box(x - half, unit.collector.bottom, x + half, collector_y + half),
                      db.Box(x - half, base_y - half, x + half, unit.base.top))
            for riser in risers:
                box(cell, "Metal1", riser.transformed(turn))
            for y in (collector_y, base_y):
                landing = db.Box(x - half, y - half, x + half, y + half)
                via_stack(cell, "Metal1", "Metal2", landing.transformed(turn))
            pad = EMITTER_PAD_NM // 2
            via_stack(cell, "Metal2", "Metal3",
                      db.Box(x - pad, emitter_y - half, x + pad, emitter_y + half).transformed(turn))

    # buses, one pin each
    for net, ys in track_ys.items():
        x = bus_x[net]
        pin(cell, net, "Metal4", db.Box(x - BUS_NM // 2, min(ys) - half, x + BUS_NM // 2, max(ys) + half), block)

    # dummies: collector, base and emitter shorted on Metal1 and run to the ring
    finger = unit.emitter_finger
    stub = STUB_NM // 2
    for (row_index, column), side in exits.items():
        turn = placement(row_index, column)
        short = db.Box(finger.left, unit.base.bottom, finger.right, unit.collector.top)
        box(cell, "Metal1", short.transformed(turn))
        x, y = turn.disp.x, turn.disp.y
        reach = {
            "left": db.Box(substrate.outer.left, y - stub, x, y + stub),
            "right": db.Box(x, y - stub, substrate.outer.right, y + stub),
            "top": db.Box(x - stub, y, x + stub, substrate.outer.top),
            "bottom": db.Box(x - stub, substrate.outer.bottom, x + stub, y),
        }
        box(cell, "Metal1", reach[side])

    # substrate pin on the lower side of the ring
    if substrate is not None:
        length = min(substrate.outer.width() // 2, 4000)
        start = substrate.outer.center().x - length // 2
        start -= start % kit.grid_nm
        pin(cell, "SUB", "Metal1", db.Box(start, substrate.outer.bottom, start + length, substrate.inner.bottom),
            block)

    block.rows = rows
    block.ring = substrate
    block.unit = unit
    return block
