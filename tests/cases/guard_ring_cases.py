"""Layouts for the guard-ring check tests: the kit's PCells inside hand-drawn rings."""

import math
import random
import sys
from pathlib import Path

import klayout.db as db

from jointcells import gds
from jointcells.guard_ring import guard_ring
from jointcells.mirror_array import mirror_array
from jointcells.npn_pair import npn_pair
from jointcells.pcell import new_layout, place
from jointcells.pdk import load_kit
from jointcells.resistor_array import resistor_array
from jointcells.route import shape_layer, via_stack

WIDTH = 420
SPACE = 600
SLOT = 400


def snap(value):
    grid = load_kit().grid_nm
    return int(round(value / grid)) * grid


def fill(first, last):
    """Lower edges of contacts from one at first to one at last, spaced no more than Cnt.b."""
    kit = load_kit()
    pitch = kit.rule_nm("Cnt.a") + kit.rule_nm("Cnt.b")
    span = last - first
    if span < 0:
        raise ValueError(f"contact row from {first} to {last} runs backwards")
    if span == 0:
        return [first]
    steps = math.ceil(span / pitch)
    return [first + snap(span * index / steps) for index in range(steps + 1)]


def row(first, last, gaps=(), drop=()):
    """A contact row from first to last; each gap (start, size) leaves exactly size nm after start."""
    size = load_kit().rule_nm("Cnt.a")
    ends = [first]
    for start, length in sorted(gaps):
        ends += [start - size, start + length]
    ends.append(last)
    edges = []
    for low, high in zip(ends[::2], ends[1::2]):
        edges += fill(low, high)
    return [edge for index, edge in enumerate(edges) if index not in drop]


class Ring:
    """A hand-drawn tie ring round a box (nm), with the faults the tests need.

    gaps and drop map a side ("bottom", "top", "left", "right") to contact gaps (start, size) and
    to indices of contacts left out. cut opens Activ, Metal1 and the contacts across the middle
    of a side; metal_cut opens only Metal1, in a space between two contacts.
    """

    def __init__(self, enclosed, tie="ptap", width=WIDTH, space=SPACE, well="box"):
        kit = load_kit()
        pitch = kit.rule_nm("Cnt.a") + kit.rule_nm("Cnt.b")
        inner = enclosed.enlarged(space, space)
        # whole pitches between corner contacts, so that regular rows are spaced exactly Cnt.b
        right = inner.right + (-(inner.width() + width)) % pitch
        top = inner.top + (-(inner.height() + width)) % pitch
        self.inner = db.Box(inner.left, inner.bottom, right, top)
        self.outer = self.inner.enlarged(width, width)
        self.tie = tie
        self.width = width
        self.well = well
        offset = (width - kit.rule_nm("Cnt.a")) // 2
        size = kit.rule_nm("Cnt.a")
        self.first = (self.outer.left + offset, self.outer.bottom + offset)
        self.last = (self.outer.right - offset - size, self.outer.top - offset - size)

    def after(self, side, count):
        """Where a gap starts when it follows the count-th regular contact from the lower left corner."""
        kit = load_kit()
        pitch = kit.rule_nm("Cnt.a") + kit.rule_nm("Cnt.b")
        start = self.first[0] if side in ("bottom", "top") else self.first[1]
        return start + count * pitch + kit.rule_nm("Cnt.a")

    def side(self, name):
        inner, outer = self.inner, self.outer
        return {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                "top": db.Box(outer.left, inner.top, outer.right, outer.top),
                "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
                "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}[name]

    def contacts(self, gaps=None, drop=None):
        gaps = gaps or {}
        drop = drop or {}
        size = load_kit().rule_nm("Cnt.a")
        (left, bottom), (right, top) = self.first, self.last
        boxes = []
        for name, y in (("bottom", bottom), ("top", top)):
            for x in row(left, right, gaps.get(name, ()), drop.get(name, ())):
                boxes.append(db.Box(x, y, x + size, y + size))
        for name, x in (("left", left), ("right", right)):
            column = row(bottom, top, gaps.get(name, ()))
            kept = [y for index, y in enumerate(column[1:-1]) if index not in drop.get(name, ())]
            for y in kept:
                boxes.append(db.Box(x, y, x + size, y + size))
        return boxes

    def slot(self, name):
        """A SLOT nm long break across the middle of a side."""
        band = self.side(name)
        centre = band.center()
        half = SLOT // 2
        if name in ("bottom", "top"):
            return db.Box(centre.x - half, band.bottom - 10, centre.x + half, band.top + 10)
        return db.Box(band.left - 10, centre.y - half, band.right + 10, centre.y + half)

    def metal_slot(self, name):
        """A 100 nm break in Metal1 that falls in a space between two contacts of a side."""
        kit = load_kit()
        size, pitch = kit.rule_nm("Cnt.a"), kit.rule_nm("Cnt.a") + kit.rule_nm("Cnt.b")
        band = self.side(name)
        if name in ("bottom", "top"):
            middle = self.first[0] + (band.width() // 2 // pitch) * pitch + size + kit.rule_nm("Cnt.b") // 2
            return db.Box(middle - 50, band.bottom - 10, middle + 50, band.top + 10)
        middle = self.first[1] + (band.height() // 2 // pitch) * pitch + size + kit.rule_nm("Cnt.b") // 2
        return db.Box(band.left - 10, middle - 50, band.right + 10, middle + 50)

    def draw(self, cell, contacts=True, gaps=None, drop=None, cut=None, metal_cut=None,
             label="VSS", label_on="Metal1"):
        kit = load_kit()
        band = db.Region(self.outer) - db.Region(self.inner)
        activ = band.dup()
        metal = band.dup()
        removed = db.Region()
        if cut:
            removed = db.Region(self.slot(cut))
            activ -= removed
            metal -= removed
        if metal_cut:
            metal -= db.Region(self.metal_slot(metal_cut))
        cell.shapes(shape_layer(cell, "Activ")).insert(activ)
        cell.shapes(shape_layer(cell, "Metal1")).insert(metal)

        if self.tie == "ptap":
            grow = kit.rule_nm("pSD.c")
            implant = db.Region(self.outer.enlarged(grow, grow)) - db.Region(self.inner.enlarged(-grow, -grow))
            cell.shapes(shape_layer(cell, "pSD")).insert(implant)
        else:
            grow = kit.rule_nm("NW.c")
            well = db.Region(self.outer.enlarged(grow, grow))
            if self.well == "band":
                well -= db.Region(self.inner.enlarged(-grow, -grow))
            cell.shapes(shape_layer(cell, "NWell")).insert(well)

        if contacts:
            layer = shape_layer(cell, "Cont")
            for box in self.contacts(gaps, drop):
                if removed.interacting(db.Region(box)).is_empty():
                    cell.shapes(layer).insert(box)

        if label:
            band = self.side("bottom")
            x = snap(band.center().x)
            y = snap(band.center().y)
            if label_on != "Metal1":
                pad = db.Box(x - 400, band.bottom, x + 400, band.top)
                via_stack(cell, "Metal1", label_on, pad)
            cell.shapes(shape_layer(cell, label_on + ".text")).insert(db.Text(label, db.Trans(x, y)))
        return self


def put(top, cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    return cell.bbox().moved(x, y)


def nmos(layout, top, x=0, y=0, **parameters):
    return put(top, place(layout, "nmos", **({"w": 1.0, "l": 0.13} | parameters)), x, y)


def pmos(layout, top, x=0, y=0, **parameters):
    return put(top, place(layout, "pmos", **({"w": 1.0, "l": 0.13} | parameters)), x, y)


def npn(layout, top, x=0, y=0):
    return put(top, place(layout, "npn13G2", Nx=1), x, y)


def union(*boxes):
    total = db.Box()
    for box in boxes:
        total += box
    return total


# cases

def ptap_nmos_npn(layout, top):
    Ring(union(nmos(layout, top), npn(layout, top, 5000, 0))).draw(top)


def separate_nmos_npn(layout, top):
    Ring(nmos(layout, top)).draw(top)
    Ring(npn(layout, top, 8000, 0)).draw(top)


def ntap_pmos(layout, top):
    Ring(pmos(layout, top), tie="ntap").draw(top, label="VDD")


def activ_break(layout, top):
    Ring(nmos(layout, top)).draw(top, cut="right")


def no_contacts(layout, top):
    Ring(nmos(layout, top)).draw(top, contacts=False)


def outside(layout, top):
    Ring(nmos(layout, top)).draw(top)
    nmos(layout, top, 6000, 0)


def npn_own_ring(layout, top):
    npn(layout, top)


def pmos_in_ptap(layout, top):
    Ring(pmos(layout, top), space=1000).draw(top)


def gap_ring(layout, top, sizes):
    """An nmos ring whose bottom row has gaps of the given sizes, left to right."""
    ring = Ring(nmos(layout, top, w=20.0, ng=8))
    starts = [ring.after("bottom", 2 + 6 * index) for index in range(len(sizes))]
    ring.draw(top, gaps={"bottom": list(zip(starts, sizes))})


def gap_at_limit(layout, top):
    gap_ring(layout, top, [400])


def gap_past_limit(layout, top):
    gap_ring(layout, top, [405])


def gaps_small_first(layout, top):
    gap_ring(layout, top, [450, 600])


def gaps_large_first(layout, top):
    gap_ring(layout, top, [600, 450])


def missing_contact(layout, top):
    Ring(nmos(layout, top, w=4.0)).draw(top, drop={"top": [3]})


def metal_break(layout, top):
    Ring(nmos(layout, top, w=4.0)).draw(top, metal_cut="right")


def unlabelled(layout, top):
    Ring(nmos(layout, top)).draw(top, label=None)


def label_through_via(layout, top):
    Ring(nmos(layout, top)).draw(top, label_on="Metal2")


def nested(layout, top, good_inside):
    """An nmos in two rings, one of them with a 600 nm contact gap."""
    inner = Ring(nmos(layout, top))
    outer = Ring(inner.outer, space=800)
    good, faulty = (inner, outer) if good_inside else (outer, inner)
    good.draw(top)
    faulty.draw(top, gaps={"bottom": [(faulty.after("bottom", 2), 600)]})


def nested_good_inside(layout, top):
    nested(layout, top, True)


def nested_good_outside(layout, top):
    nested(layout, top, False)


def ntap_other_well(layout, top):
    Ring(pmos(layout, top), tie="ntap", space=1500, well="band").draw(top, label="VDD")


def hv_mix(layout, top):
    Ring(put(top, place(layout, "nmosHV", w=1.0, l=0.45), 0, 0)).draw(top)
    put(top, place(layout, "pmosHV", w=1.0, l=0.45), 8000, 0)


def rppd_outside(layout, top):
    Ring(nmos(layout, top)).draw(top)
    put(top, place(layout, "rppd", w=0.5, l=2.0), 6000, 0)


def rppd_only(layout, top):
    put(top, place(layout, "rppd", w=0.5, l=2.0), 0, 0)


def odd_gate(layout, top):
    """Poly across Activ in NWell without pSD (a varactor's form), inside a good ntap ring."""
    activ = db.Box(0, 0, 1000, 500)
    top.shapes(shape_layer(top, "Activ")).insert(activ)
    top.shapes(shape_layer(top, "GatPoly")).insert(db.Box(420, -180, 580, 680))
    Ring(activ.enlarged(310, 310), tie="ntap").draw(top, label="VDD")


def shared_gap(layout, top):
    devices = [nmos(layout, top, 1500 * index, 0) for index in range(3)]
    ring = Ring(union(*devices))
    ring.draw(top, gaps={"right": [(ring.after("right", 1), 600)]})


def empty(layout, top):
    top.shapes(shape_layer(top, "Metal1")).insert(db.Box(0, 0, 1000, 1000))


def lead_rings(layout, top):
    """The library's own guard_ring round an nmos, round an npn13G2 and round a pmos."""
    guard_ring(layout, nmos(layout, top), kind="ptap", parent=top, net="VSS")
    guard_ring(layout, npn(layout, top, 8000, 0), kind="ptap", parent=top, net="VSS")
    guard_ring(layout, pmos(layout, top, 0, 12000), kind="ntap", parent=top, net="VDD")


# arrays of the library inside a ring drawn round the whole block

def erase_ring(layout, block):
    """Take the pair's own substrate ring out of its cell, as a deleted ring would leave it."""
    kit = load_kit()
    grow = kit.rule_nm("pSD.c")
    band = db.Region(block.ring.outer.enlarged(grow, grow)) - db.Region(block.ring.inner.enlarged(-grow, -grow))
    for name in ("Activ", "pSD", "Cont", "Metal1", "Metal1.pin", "Metal1.text"):
        shapes = block.cell.shapes(layout.layer(*kit.layer(name)))
        if name.endswith(".text"):
            for shape in list(shapes.each()):
                if band.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))).count():
                    shapes.erase(shape)
            continue
        kept = db.Region(shapes) - band
        shapes.clear()
        shapes.insert(kept)


def pair(layout, ring=True, pattern="AB/BA"):
    block = npn_pair(layout, pattern)
    if not ring:
        erase_ring(layout, block)
    return block.cell


def row_of(top, cells, space=2000):
    """Cells side by side, left to right, bottoms aligned; their boxes in the top cell."""
    boxes = []
    x = 0
    for cell in cells:
        outline = cell.bbox()
        boxes.append(put(top, cell, x - outline.left, -outline.bottom))
        x = boxes[-1].right + space
    return boxes


def ringed_row(layout, top, cells):
    guard_ring(layout, union(*row_of(top, cells)), kind="ptap", parent=top, net="VSS")


def block_ring(pair_left, pair_ring):
    """A pair and an nmos array side by side in one ptap ring."""
    def draw(layout, top):
        cells = [pair(layout, pair_ring), mirror_array(layout, "lv", "n", pattern="DABBAD").cell]
        ringed_row(layout, top, cells if pair_left else cells[::-1])
    return draw


def passive_block_ring(pair_ring, passive):
    """A pair beside a resistor array in its own ring, or beside a bare rppd or cmim, in one ptap ring."""
    def draw(layout, top):
        if passive == "array":
            other = resistor_array(layout, 0.5, 2.0, 2, "ABBA").cell
        elif passive == "cmim":
            other = place(layout, "cmim", w=5.0, l=5.0)
        else:
            other = place(layout, "rppd", w=0.5, l=2.0)
        ringed_row(layout, top, [pair(layout, pair_ring), other])
    return draw


def mos_in_pair_ring(layout, top):
    """An nmos array without a ring of its own, placed below the pair inside the pair's ring."""
    mirror = mirror_array(layout, "lv", "n", pattern="DABBAD", ring=False).cell
    space = mirror.bbox().height() + 2000
    block = npn_pair(layout, "AB/BA", ring_space_um=space / 1000)
    put(top, block.cell, 0, 0)
    array = block.ring.inner.enlarged(-space, -space)
    outline = mirror.bbox()
    x = snap(array.center().x - outline.center().x)
    put(top, mirror, x, array.bottom - 1000 - outline.top)


def two_pairs(first_left, first_ring):
    """Two pairs side by side in one ptap ring; only the first may lose its own ring."""
    def draw(layout, top):
        cells = [pair(layout, first_ring, "AB/BA"), pair(layout, True, "BA/AB")]
        ringed_row(layout, top, cells if first_left else cells[::-1])
    return draw


CASES = {
    "ptap_nmos_npn": ptap_nmos_npn,
    "separate_nmos_npn": separate_nmos_npn,
    "ntap_pmos": ntap_pmos,
    "activ_break": activ_break,
    "no_contacts": no_contacts,
    "outside": outside,
    "npn_own_ring": npn_own_ring,
    "pmos_in_ptap": pmos_in_ptap,
    "gap_at_limit": gap_at_limit,
    "gap_past_limit": gap_past_limit,
    "gaps_small_first": gaps_small_first,
    "gaps_large_first": gaps_large_first,
    "missing_contact": missing_contact,
    "metal_break": metal_break,
    "unlabelled": unlabelled,
    "label_through_via": label_through_via,
    "nested_good_inside": nested_good_inside,
    "nested_good_outside": nested_good_outside,
    "ntap_other_well": ntap_other_well,
    "hv_mix": hv_mix,
    "rppd_outside": rppd_outside,
    "rppd_only": rppd_only,
    "odd_gate": odd_gate,
    "shared_gap": shared_gap,
    "empty": empty,
    "lead_rings": lead_rings,
    "block_ring_pair_left": block_ring(pair_left=True, pair_ring=False),
    "block_ring_pair_right": block_ring(pair_left=False, pair_ring=False),
    "block_ring_kept_left": block_ring(pair_left=True, pair_ring=True),
    "block_ring_kept_right": block_ring(pair_left=False, pair_ring=True),
    "mos_in_pair_ring": mos_in_pair_ring,
    "resistor_array_beside_ringless_pair": passive_block_ring(pair_ring=False, passive="array"),
    "rppd_beside_ringless_pair": passive_block_ring(pair_ring=False, passive="rppd"),
    "cmim_beside_ringless_pair": passive_block_ring(pair_ring=False, passive="cmim"),
    "resistor_array_beside_pair": passive_block_ring(pair_ring=True, passive="array"),
    "pairs_ring_deleted_left": two_pairs(first_left=True, first_ring=False),
    "pairs_ring_deleted_right": two_pairs(first_left=False, first_ring=False),
    "pairs_rings_kept": two_pairs(first_left=True, first_ring=True),
}


def write(name, directory):
    layout = new_layout()
    top = layout.create_cell(name)
    CASES[name](layout, top)
    return gds.write(layout, top, Path(directory) / f"{name}.gds")


def write_two_tops(directory):
    layout = new_layout()
    for name in ("first", "second"):
        top = layout.create_cell(name)
        ntap_pmos(layout, top)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.write_context_info = False
    path = Path(directory) / "two_tops.gds"
    layout.write(str(path), options)
    return path


def write_no_cells(directory):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path = Path(directory) / "no_cells.gds"
    new_layout().write(str(path), options)
    return path


def write_garbled(directory):
    path = Path(directory) / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def write_truncated(directory):
    whole = write("ptap_nmos_npn", directory).read_bytes()
    path = Path(directory) / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/guard_ring_cases")
    for case in CASES:
        print(write(case, target))
