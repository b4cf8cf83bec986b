"""Guard-ring test cells, each round one device whose bulk is the ring's net."""

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.route import Block, pin, via_stack


def _metal_rails(layout, device):
    """Metal1 rails of a PCell, left to right."""
    rails = pcell.layer_region(layout, device, "Metal1").merged()
    return sorted((polygon.bbox() for polygon in rails.each()), key=lambda rail: rail.left)


def _resistor(layout, top, block, w_um, l_um):
    device = pcell.place(layout, "rppd", w=w_um, l=l_um)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    ends = sorted((polygon.bbox() for polygon in pcell.layer_region(layout, device, "Metal1").merged().each()),
                  key=lambda end: end.bottom)
    for net, end in zip(("A", "B"), ends):
        pin(top, net, "Metal1", end, block)
    return device.bbox()


def _pmos(layout, top, block):
    device = pcell.place(layout, "pmos", w=1.0, l=0.5, ng=1)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    gate = pcell.layer_region(layout, device, "GatPoly").bbox()
    pad = db.Box(gate.center().x - 150, gate.top, gate.center().x + 150, gate.top + 300)
    via_stack(top, "GatPoly", "Metal1", pad)
    for net, rail in zip(("S", "D"), _metal_rails(layout, device)):
        pin(top, net, "Metal1", rail, block)
    pin(top, "G", "Metal1", pad, block)
    return device.bbox() + pad


def ring_min(layout, name):
    top = layout.create_cell(name)
    block = Block(top)
    inside = _resistor(layout, top, block, 0.5, 0.5)
    ring = guard_ring(layout, inside, kind="ptap", width_um=0.3, space_um=0.5, parent=top, label=False)
    pin(top, "TIE", "Metal1", db.Box(ring.outer.left, ring.outer.bottom, ring.inner.left, ring.inner.top), block)
    return block


def ring_typ(layout, name):
    top = layout.create_cell(name)
    block = Block(top)
    inside = _pmos(layout, top, block)
    ring = guard_ring(layout, inside, kind="ntap", parent=top, label=False)
    pin(top, "TIE", "Metal1", db.Box(ring.outer.left, ring.outer.bottom, ring.inner.left, ring.inner.top), block)
    return block


def ring_max(layout, name):
    top = layout.create_cell(name)
    block = Block(top)
    _resistor(layout, top, block, 2.0, 10.0)
    ring = guard_ring(layout, db.Box(-35000, -25000, 37000, 35000), kind="ptap", width_um=1.0, space_um=1.0,
                      parent=top, label=False)
    pin(top, "TIE", "Metal1", db.Box(ring.outer.left, ring.outer.bottom, ring.inner.left, ring.inner.top), block)
    return block


CELLS = {
    "tc_guard_ring_min": ring_min,
    "tc_guard_ring_typ": ring_typ,
    "tc_guard_ring_max": ring_max,
}
