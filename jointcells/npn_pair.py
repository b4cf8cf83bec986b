"""Matched npn13G2 pairs in a common-centroid array with their own substrate ring."""

import zlib
from dataclasses import dataclass

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.pattern import DUMMY, PatternError, common_centroid, unit_counts, with_dummies
from jointcells.pdk import load_kit
from jointcells.route import Block, RouteError, box, pin, shape_layer, via_stack

DEVICES = "AB"
PINS = ("CA", "BA", "EA", "CB", "BB", "EB", "SUB")

TRACK_NM = 300
TRACK_PITCH_NM = 600
TRACK_CLEARANCE_NM = 500
EMITTER_TRACK_OFFSET_NM = 400
STUB_NM = 400
BUS_NM = 500
BUS_PITCH_NM = 1000
BUS_CLEARANCE_NM = 600
# buses outward from the ring on each side: collector, base, emitter
BUS_ORDER = ("C", "B", "E")


@dataclass(frozen=True)
class UnitGeometry:
    """Where an npn13G2 variant puts its terminals and its own Activ ring, relative to its origin."""
    collector: db.Box
    base: db.Box
    emitter: db.Box
    emitter_finger: db.Box
    pitch_x: int
    pitch_y: int
    bbox: db.Box

    @property
    def centre_x(self):
        return (self.emitter.left + self.emitter.right) // 2


def _pin_containing(region, point, what):
    for polygon in region.each():
        if polygon.bbox().contains(point):
            return polygon.bbox()
    raise pcell.PCellError(f"npn13G2 has no {what} shape under its label")


def unit_geometry(layout, device):
    """Terminal boxes and the pitch at which neighbouring units share their Activ rings."""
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
    collector = _pin_containing(metal1_pins, labels["C"], "collector")
    base = _pin_containing(metal1_pins, labels["B"], "base")
    emitter = _pin_containing(metal2, labels["E"], "emitter")
    finger = _pin_containing(metal1, db.Point(0, 0), "emitter Metal1")

    # the own ring is the widest Activ polygon; its hole gives the ring width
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
    return UnitGeometry(collector=collector, base=base, emitter=emitter, emitter_finger=finger,
                        pitch_x=outer.width() - width, pitch_y=outer.height() - width,
                        bbox=device.bbox())


def pair_rows(pattern, dummies=False):
    """The pattern as rows, checked before anything is drawn."""
    rows = common_centroid(pattern, DEVICES)
    counts = unit_counts(rows, DEVICES)
    if counts["A"] != counts["B"]:
        raise PatternError(f"pattern {pattern!r} gives A {counts['A']} units and B {counts['B']}; "
                           "a pair needs equal counts")
    if dummies:
        rows = with_dummies(rows)
    return rows


def cell_name(rows, nx, dummies):
    text = "/".join(rows)
    return f"npn_pair_{len(rows)}x{len(rows[0])}_nx{nx}{'_d' if dummies else ''}_{zlib.crc32(text.encode()):08x}"


def _dummy_exits(rows):
    """For each dummy, the side of the array its Metal1 tie leaves by, through dummies only."""
    height, width = len(rows), len(rows[0])
    exits = {}
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            if letter != DUMMY:
                continue
            runs = {
                "left": row[:column],
                "right": row[column + 1:],
                "top": "".join(rows[index][column] for index in range(row_index)),
                "bottom": "".join(rows[index][column] for index in range(row_index + 1, height)),
            }
            clear = [(len(run), side) for side, run in runs.items() if set(run) <= {DUMMY}]
            if not clear:
                raise PatternError(f"dummy at row {row_index + 1}, column {column + 1} of "
                                   f"{'/'.join(rows)} is walled in by active units; "
                                   "dummies must reach the array edge through other dummies")
            exits[(row_index, column)] = min(clear)[1]
    del width
    return exits


def npn_pair(layout, pattern, nx=1, dummies=False, name=None):
    """An npn13G2 pair, one PCell instance per pattern letter, routed to CA BA EA CB BB EB and SUB."""
    kit = load_kit()
    if int(nx) != nx or not 1 <= nx <= 10:
        raise PatternError(f"nx = {nx} emitters per unit is outside the PCell's 1 to 10")
    nx = int(nx)
    rows = pair_rows(pattern, dummies)
    exits = _dummy_exits(rows)
    name = name or cell_name(rows, nx, dummies)

    device = pcell.place(layout, "npn13G2", Nx=nx)
    unit = unit_geometry(layout, device)
    cell = layout.create_cell(name)
    block = Block(cell)
    block.units = {letter: [] for letter in DEVICES + DUMMY}

    height, columns = len(rows), len(rows[0])

    def origin(row_index, column):
        # first pattern row on top
        return db.Point(column * unit.pitch_x, (height - 1 - row_index) * unit.pitch_y)

    # units
    for row_index, row in enumerate(rows):
        for column, letter in enumerate(row):
            place = origin(row_index, column)
            instance = cell.insert(db.CellInstArray(device.cell_index(), db.Trans(place)))
            block.units[letter].append(instance.trans.disp)

    # substrate ring round the whole array
    array_box = db.Box()
    for instance in cell.each_inst():
        array_box += instance.bbox()
    ring = guard_ring(layout, array_box, kind="ptap", parent=cell, label=False)
    block.ring = ring

    # row tracks: collectors and bases on Metal2, emitters on Metal3
    centre = unit.centre_x
    first_x = origin(0, 0).x + centre
    last_x = origin(0, columns - 1).x + centre
    bus_x = {}
    for index, terminal in enumerate(BUS_ORDER):
        offset = BUS_CLEARANCE_NM + BUS_NM // 2 + index * BUS_PITCH_NM
        bus_x[terminal + "A"] = ring.outer.left - offset
        bus_x[terminal + "B"] = ring.outer.right + offset
    reach = {"A": (None, last_x + TRACK_NM), "B": (first_x - TRACK_NM, None)}

    inner_collector = unit.collector.top + TRACK_CLEARANCE_NM
    inner_base = unit.base.bottom - TRACK_CLEARANCE_NM
    emitter_middle = (unit.emitter.top + unit.emitter.bottom) // 2
    emitter_middle -= emitter_middle % kit.grid_nm
    limit = unit.pitch_y // 2
    if inner_collector + TRACK_PITCH_NM + TRACK_NM > limit + unit.collector.top - unit.collector.top + \
            (unit.pitch_y + unit.base.bottom - TRACK_CLEARANCE_NM - TRACK_PITCH_NM - TRACK_NM):
        raise RouteError(f"npn13G2 Nx={nx} leaves no room for two collector and two base tracks per row")

    track_ys = {net: [] for net in ("CA", "CB", "BA", "BB", "EA", "EB")}
    for row_index, row in enumerate(rows):
        if not set(row) & set(DEVICES):
            continue
        base_y = origin(row_index, 0).y
        # swap the inner and outer tracks from row to row so that A and B get the same wiring
        near, far = ("A", "B") if (height - 1 - row_index) % 2 == 0 else ("B", "A")
        levels = {
            "C" + near: inner_collector, "C" + far: inner_collector + TRACK_PITCH_NM,
            "B" + near: inner_base, "B" + far: inner_base - TRACK_PITCH_NM,
            "E" + near: emitter_middle + EMITTER_TRACK_OFFSET_NM,
            "E" + far: emitter_middle - EMITTER_TRACK_OFFSET_NM,
        }
        for net, level in levels.items():
            y = base_y + level
            track_ys[net].append(y)
            side = net[1]
            left, right = reach[side]
            left = bus_x[net] if left is None else left
            right = bus_x[net] if right is None else right
            layer = "Metal3" if net[0] == "E" else "Metal2"
            box(cell, layer, db.Box(left, y - TRACK_NM // 2, right, y + TRACK_NM // 2))
            via_stack(cell, layer, "Metal4",
                      db.Box(bus_x[net] - BUS_NM // 2, y - TRACK_NM // 2, bus_x[net] + BUS_NM // 2, y + TRACK_NM // 2))

        for column, letter in enumerate(row):
            if letter not in DEVICES:
                continue
            place = origin(row_index, column)
            x = place.x + centre
            half = TRACK_NM // 2
            collector_y = place.y + levels["C" + letter]
            box(cell, "Metal1", db.Box(x - half, place.y + unit.collector.bottom, x + half, collector_y + half))
            via_stack(cell, "Metal1", "Metal2", db.Box(x - half, collector_y - half, x + half, collector_y + half))
            base_y_unit = place.y + levels["B" + letter]
            box(cell, "Metal1", db.Box(x - half, base_y_unit - half, x + half, place.y + unit.base.top))
            via_stack(cell, "Metal1", "Metal2", db.Box(x - half, base_y_unit - half, x + half, base_y_unit + half))
            emitter_y = place.y + levels["E" + letter]
            via_stack(cell, "Metal2", "Metal3", db.Box(x - BUS_NM // 2, emitter_y - half,
                                                       x + BUS_NM // 2, emitter_y + half))

    # buses and their pins
    for net, ys in track_ys.items():
        if not ys:
            raise PatternError(f"pattern {'/'.join(rows)} gives net {net} no track")
        x = bus_x[net]
        pin(cell, net, "Metal4", db.Box(x - BUS_NM // 2, min(ys) - TRACK_NM // 2,
                                        x + BUS_NM // 2, max(ys) + TRACK_NM // 2), block)

    # dummies: collector, base and emitter shorted on Metal1 and tied to the ring
    finger = unit.emitter_finger
    for (row_index, column), side in exits.items():
        place = origin(row_index, column)
        box(cell, "Metal1", db.Box(place.x + finger.left, place.y + unit.base.bottom,
                                   place.x + finger.right, place.y + unit.collector.top))
        x, y = place.x, place.y
        half = STUB_NM // 2
        if side == "left":
            stub = db.Box(ring.outer.left, y - half, x, y + half)
        elif side == "right":
            stub = db.Box(x, y - half, ring.outer.right, y + half)
        elif side == "top":
            stub = db.Box(x - half, y, x + half, ring.outer.top)
        else:
            stub = db.Box(x - half, ring.outer.bottom, x + half, y)
        box(cell, "Metal1", stub)

    # substrate pin on the lower side of the ring
    length = min(ring.outer.width() // 2, 4000)
    start = ring.outer.center().x - length // 2
    start -= start % kit.grid_nm
    pin(cell, "SUB", "Metal1", db.Box(start, ring.outer.bottom, start + length, ring.inner.bottom), block)

    block.rows = rows
    block.device = device
    return block
