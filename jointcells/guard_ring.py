"""Substrate and well guard rings."""

import klayout.db as db

from jointcells.pdk import load_kit
from jointcells.route import Block, RouteError, box, cut_array, pin, shape_layer

KINDS = ("ptap", "ntap")

# clearance from the enclosed box to the ring's Activ: the pSD grown round the ring plus pSD.e to n+ Activ
DEFAULT_SPACE_UM = 0.6
DEFAULT_WIDTH_UM = 0.42


def _ring(outer, inner):
    return db.Region(outer) - db.Region(inner)


def _contacts(cell, outer, inner):
    """One row of contacts along each side; the vertical sides stop short of the horizontal ones."""
    kit = load_kit()
    size = kit.rule_nm("Cnt.a")
    space = kit.rule_nm("Cnt.b")
    enclosure = max(kit.rule_nm("Cnt.c"), kit.rule_nm("M1.c1"))
    strips = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom + space, inner.left, inner.top - space),
        db.Box(inner.right, inner.bottom + space, outer.right, inner.top - space),
    ]
    count = 0
    for strip in strips:
        xs = cut_array(strip.width(), size, space, enclosure)
        ys = cut_array(strip.height(), size, space, enclosure)
        if not xs or not ys:
            raise RouteError(f"guard ring side {strip} has no room for a contact")
        for x in xs:
            for y in ys:
                box(cell, "Cont", db.Box(strip.left + x, strip.bottom + y,
                                         strip.left + x + size, strip.bottom + y + size))
                count += 1
    return count


def guard_ring(layout, enclosed, kind="ptap", width_um=None, space_um=None, name=None, parent=None,
               label=True, net="TIE"):
    """A closed, contacted ring round a box (nm): Activ, implant or well, a contact row and Metal1.

    With parent the ring is drawn into that cell, otherwise into a new cell. The pin is labelled
    only when label is true, so that a primitive can give the ring's net its own name.
    """
    kit = load_kit()
    if kind not in KINDS:
        raise RouteError(f"guard ring kind {kind!r} is not one of {', '.join(KINDS)}")
    width = kit.snap(width_um if width_um is not None else DEFAULT_WIDTH_UM)
    space = kit.snap(space_um if space_um is not None else DEFAULT_SPACE_UM)
    least = kit.rule_nm("Cnt.a") + 2 * max(kit.rule_nm("Cnt.c"), kit.rule_nm("M1.c1"))
    if width < least:
        raise RouteError(f"guard ring {width} nm wide is narrower than one contact with its enclosure ({least} nm)")
    if space < 0:
        raise RouteError("guard ring space must not be negative")
    if enclosed.empty() or enclosed.width() <= 0 or enclosed.height() <= 0:
        raise RouteError(f"guard ring round an empty box {enclosed}")
    grid = kit.grid_nm
    enclosed = db.Box(enclosed.left - enclosed.left % grid, enclosed.bottom - enclosed.bottom % grid,
                      enclosed.right + (-enclosed.right) % grid, enclosed.top + (-enclosed.top) % grid)
    inner = enclosed.enlarged(space, space)
    outer = inner.enlarged(width, width)

    if parent is None:
        cell = layout.create_cell(name or f"guard_ring_{kind}_{outer.width()}x{outer.height()}_w{width}")
    else:
        cell = parent

    ring = _ring(outer, inner)
    cell.shapes(shape_layer(cell, "Activ")).insert(ring)
    cell.shapes(shape_layer(cell, "Metal1")).insert(ring)
    if kind == "ptap":
        grow = kit.rule_nm("pSD.c")
        cell.shapes(shape_layer(cell, "pSD")).insert(_ring(outer.enlarged(grow, grow), inner.enlarged(-grow, -grow)))
    else:
        grow = kit.rule_nm("NW.e")
        cell.shapes(shape_layer(cell, "NWell")).insert(outer.enlarged(grow, grow))
    _contacts(cell, outer, inner)

    block = Block(cell)
    if label:
        length = min(outer.width() // 2, 4 * width)
        length -= length % grid
        start = outer.left + (outer.width() - length) // 2
        start -= start % grid
        pin(cell, net, "Metal1", db.Box(start, outer.bottom, start + length, inner.bottom), block)
    block.outer = outer
    block.inner = inner
    return block
