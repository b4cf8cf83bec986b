"""Routing helpers: wires, via stacks and labelled pins."""

from dataclasses import dataclass, field

import klayout.db as db

from jointcells.pdk import load_kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
BOTTOMS = ["Activ", "GatPoly"]

# cut layer above each level: (cut, size, array space, lower enclosure, upper enclosure) as rule names
CUTS = {
    "Activ": ("Cont", "Cnt.a", "Cnt.b1", "Cnt.c", "M1.c1"),
    "GatPoly": ("Cont", "Cnt.a", "Cnt.b1", "Cnt.d", "M1.c1"),
    "Metal1": ("Via1", "V1.a", "V1.b1", "V1.c1", "Mn.c1"),
    "Metal2": ("Via2", "Vn.a", "Vn.b1", "Vn.c1", "Mn.c1"),
    "Metal3": ("Via3", "Vn.a", "Vn.b1", "Vn.c1", "Mn.c1"),
    "Metal4": ("Via4", "Vn.a", "Vn.b1", "Vn.c1", "Mn.c1"),
    "Metal5": ("TopVia1", "TV1.a", "TV1.b", "TV1.c", "TV1.d"),
}

MIN_WIDTH_RULES = {"Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a", "Metal4": "Mn.a",
                   "Metal5": "Mn.a", "TopMetal1": "TM1.a"}


class RouteError(ValueError):
    """A wire, via or pin that cannot be drawn legally as asked."""


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    box: db.Box


@dataclass
class Block:
    """A primitive's cell and its labelled pins, by net name."""
    cell: db.Cell
    pins: dict = field(default_factory=dict)

    @property
    def nets(self):
        return tuple(self.pins)

    def pin(self, name):
        if name not in self.pins:
            raise KeyError(f"{self.cell.name} has no pin {name}; its pins are {', '.join(self.pins)}")
        return self.pins[name][0]

    def add(self, pin):
        self.pins.setdefault(pin.name, []).append(pin)


def shape_layer(cell, name):
    number, datatype = load_kit().layer(name)
    return cell.layout().layer(number, datatype)


def grid_box(rectangle):
    """A rectangle grown outward to the grid."""
    grid = load_kit().grid_nm
    return db.Box(rectangle.left - rectangle.left % grid, rectangle.bottom - rectangle.bottom % grid,
                  rectangle.right + (-rectangle.right) % grid, rectangle.top + (-rectangle.top) % grid)


def box(cell, layer, rectangle):
    """One rectangle on a layer given by name, with its corners on the grid."""
    kit = load_kit()
    grid = kit.grid_nm
    for value in (rectangle.left, rectangle.bottom, rectangle.right, rectangle.top):
        if value % grid:
            raise RouteError(f"{layer} box {rectangle} is off the {grid} nm grid")
    if rectangle.empty() or rectangle.width() <= 0 or rectangle.height() <= 0:
        raise RouteError(f"{layer} box {rectangle} is empty")
    cell.shapes(shape_layer(cell, layer)).insert(rectangle)
    return rectangle


def wire(cell, layer, start, end, width):
    """A straight Manhattan wire between two points (nm), extended by half its width at both ends."""
    rule = MIN_WIDTH_RULES.get(layer)
    if rule and width < load_kit().rule_nm(rule):
        raise RouteError(f"{layer} wire {width} nm wide is under {rule}")
    if start[0] != end[0] and start[1] != end[1]:
        raise RouteError(f"wire from {start} to {end} is not Manhattan")
    half = width // 2
    if width % (2 * load_kit().grid_nm):
        raise RouteError(f"wire width {width} nm must be an even number of grid steps")
    left, right = sorted((start[0], end[0]))
    bottom, top = sorted((start[1], end[1]))
    return box(cell, layer, db.Box(left - half, bottom - half, right + half, top + half))


def path(cell, layer, points, width):
    """Wires through a list of points, one straight segment each."""
    for start, end in zip(points, points[1:]):
        wire(cell, layer, start, end, width)


def cut_array(span, size, space, enclosure):
    """Offsets of cuts across a span: as many as fit, centred."""
    room = span - 2 * enclosure
    if room < size:
        return []
    count = (room + space) // (size + space)
    used = count * size + (count - 1) * space
    first = enclosure + (room - used) // 2
    grid = load_kit().grid_nm
    first -= first % grid
    return [first + index * (size + space) for index in range(count)]


def cuts(cell, lower, rectangle):
    """Cuts from a level to the one above, filling a rectangle; returns the box the cuts cover."""
    kit = load_kit()
    cut, size_rule, space_rule, lower_rule, upper_rule = CUTS[lower]
    size = kit.rule_nm(size_rule)
    space = kit.rule_nm(space_rule)
    enclosure = max(kit.rule_nm(lower_rule), kit.rule_nm(upper_rule))
    xs = cut_array(rectangle.width(), size, space, enclosure)
    ys = cut_array(rectangle.height(), size, space, enclosure)
    if not xs or not ys:
        raise RouteError(f"{rectangle} is too small for one {cut} with {enclosure} nm of enclosure")
    for x in xs:
        for y in ys:
            box(cell, cut, db.Box(rectangle.left + x, rectangle.bottom + y,
                                  rectangle.left + x + size, rectangle.bottom + y + size))
    return db.Box(rectangle.left + xs[0], rectangle.bottom + ys[0],
                  rectangle.left + xs[-1] + size, rectangle.bottom + ys[-1] + size)


def levels_between(bottom, top):
    order = BOTTOMS[:1] + METALS if bottom != "GatPoly" else ["GatPoly"] + METALS
    if bottom not in order or top not in order:
        raise RouteError(f"no via stack from {bottom} to {top}")
    low, high = order.index(bottom), order.index(top)
    if low >= high:
        raise RouteError(f"via stack from {bottom} to {top} goes nowhere")
    return order[low:high + 1]


def least_length(width, step):
    """Shortest metal of a given width (nm) that meets the least area Mn.d, rounded up to step nm."""
    area_nm2 = load_kit().rule_um("Mn.d") * 1e6
    length = int(-(-area_nm2 // width))
    return length + (-length) % step


def via_stack(cell, bottom, top, rectangle):
    """Cuts and metal from one level up to another over a rectangle (nm).

    Activ at the bottom is not drawn, because its implant and well belong to the caller.
    """
    kit = load_kit()
    levels = levels_between(bottom, top)
    for level in levels:
        if level in METALS:
            rule = MIN_WIDTH_RULES[level]
            if min(rectangle.width(), rectangle.height()) < kit.rule_nm(rule):
                raise RouteError(f"{level} of a via stack at {rectangle} is under {rule}")
            box(cell, level, rectangle)
        elif level == "GatPoly":
            box(cell, level, rectangle)
    for lower in levels[:-1]:
        cuts(cell, lower, rectangle)
    return rectangle


def pin(cell, name, layer, rectangle, block=None):
    """A labelled pin: the metal, its pin shape and a text on the layer the kit's LVS reads."""
    if layer not in METALS:
        raise RouteError(f"pin {name} must be on metal, not {layer}")
    box(cell, layer, rectangle)
    box(cell, layer + ".pin", rectangle)
    grid = load_kit().grid_nm
    x = (rectangle.left + rectangle.right) // 2
    y = (rectangle.bottom + rectangle.top) // 2
    text = db.Text(name, db.Trans(x - x % grid, y - y % grid))
    cell.shapes(shape_layer(cell, layer + ".text")).insert(text)
    made = Pin(name, layer, rectangle)
    if block is not None:
        block.add(made)
    return made
