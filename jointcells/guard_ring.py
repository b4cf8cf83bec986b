"""Substrate and well guard rings."""

import klayout.db as db

from jointcells.pdk import load_kit
from jointcells.route import Block, RouteError, box, cut_array, grid_box, pin, shape_layer

KINDS = ("ptap", "ntap")

# clearance from the enclosed box to the ring's Activ: the pSD grown round the ring plus pSD.e to n+ Activ
DEFAULT_SPACE_UM = 0.6
DEFAULT_WIDTH_UM = 0.42


def _ring(outer, inner):
    return db.Region(outer) - db.Region(inner)


def _spread(start, end, size, space, grid):
    """Cuts between two edges with equal gaps of at least space (plus a grid step for rounding)."""
    count = (end - start - space - grid) // (size + space + grid)
    if count < 1:
        return []
    gap = (end - start - count * size) / (count + 1)
    offsets = [start + int((gap * (index + 1) + size * index) // grid) * grid for index in range(count)]
    return offsets


def _contacts(cell, outer, inner):
    """A contact row along the top and bottom, and columns between them spread to close the gaps."""
    kit = load_kit()
    grid = kit.grid_nm
    size = kit.rule_nm("Cnt.a")
    space = kit.rule_nm("Cnt.b")
    enclosure = max(kit.rule_nm("Cnt.c"), kit.rule_nm("M1.c1"))
    count = 0
    row_offsets = cut_array(inner.bottom - outer.bottom, size, space, enclosure)
    across = cut_array(outer.width(), size, space, enclosure)
    side = cut_array(inner.left - outer.left, size, space, enclosure)
    if not row_offsets or not across or not side:
        raise RouteError(f"guard ring {outer} has no room for a contact row")
    bottom_rows = [outer.bottom + offset for offset in row_offsets]
    top_rows = [outer.top - offset - size for offset in row_offsets]
    for y in bottom_rows + top_rows:
        for x in across:
            box(cell, "Cont", db.Box(outer.left + x, y, outer.left + x + size, y + size))
            count += 1
    ys = _spread(bottom_rows[-1] + size, top_rows[-1], size, space, grid)
    for x in [outer.left + offset for offset in side] + [inner.right + offset for offset in side]:
        for y in ys:
            box(cell, "Cont", db.Box(x, y, x + size, y + size))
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
    enclosed = grid_box(enclosed)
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
