"""rppd resistors, one or several matched: straight units in one row, common-centroid, with dummies and a ptap ring."""

import klayout.db as db

from jointcells import pcell
from jointcells.guard_ring import guard_ring
from jointcells.pattern import DEVICE_LETTERS, DUMMY, PatternError, common_centroid, unit_counts
from jointcells.pdk import load_kit
from jointcells.route import Block, box, pin

TRACK_NM = 400
TRACK_SPACE_NM = 300


def resistor_row(pattern, units, dummies=True):
    """The pattern as one row of letters, checked before anything is drawn; returns (row, devices)."""
    if not isinstance(pattern, str) or "/" in pattern:
        raise PatternError(f"resistor pattern {pattern!r} must be a single row such as 'ABBA'")
    if int(units) != units or units < 1:
        raise PatternError(f"units = {units} is not a count of units per resistor")
    text = pattern.strip()
    core = text.strip(DUMMY)
    if DUMMY in core:
        raise PatternError(f"pattern {pattern!r} has a dummy between resistors; dummies may only stand at the ends")
    distinct = sorted(set(core) - {DUMMY})
    devices = "".join(DEVICE_LETTERS[:max(len(distinct), 1)])
    row = common_centroid(text, devices)[0]
    counts = unit_counts([row], devices)
    wrong = {letter: count for letter, count in counts.items() if count != units}
    if wrong:
        shown = ", ".join(f"{letter} {count}" for letter, count in wrong.items())
        raise PatternError(f"pattern {pattern!r} gives {shown} units where units = {units}")
    if dummies:
        row = DUMMY + row + DUMMY
    return row, devices


def chains(row, devices):
    """Series joins of each resistor, left to right: {letter: [(side, left, right), ...]}.

    The first unit runs bottom to top, so joins alternate top, bottom, top ...
    """
    result = {}
    for letter in devices:
        places = [index for index, found in enumerate(row) if found == letter]
        result[letter] = [("top" if step % 2 == 0 else "bottom", left, right)
                          for step, (left, right) in enumerate(zip(places, places[1:]))]
    return result


def join_levels(row, devices):
    """Track level of every join on each side: one more than the deepest join nested inside it.

    Joins on one side that cross cannot share Metal1, so such a pattern is refused.
    """
    joins = chains(row, devices)
    levels = {}
    for side in ("top", "bottom"):
        spans = sorted((left, right, letter) for letter in devices
                       for where, left, right in joins[letter] if where == side)
        for first, (left, right, letter) in enumerate(spans):
            for other_left, other_right, other in spans[first + 1:]:
                if left < other_left < right < other_right:
                    raise PatternError(
                        f"pattern {row.strip(DUMMY)!r}: the {side} Metal1 joins of {letter} "
                        f"(units {left} to {right}) and {other} (units {other_left} to {other_right}) "
                        "would cross; mirror the pattern instead, for example ABBAABBA")
        for left, right, letter in sorted(spans, key=lambda span: span[1] - span[0]):
            inside = [levels[(side, other_left)] for other_left, other_right, _ in spans
                      if left < other_left and other_right < right]
            levels[(side, left)] = 1 + max(inside, default=0)
    return joins, levels


def cell_name(w_nm, l_nm, row, units):
    return f"resistor_array_w{w_nm}_l{l_nm}_u{units}_{row}"


def unit_pitch(w_nm):
    """Unit width plus the poly gap at which neighbouring SalBlock, pSD and EXTBlock stay apart."""
    kit = load_kit()
    salblock = 2 * kit.rule_nm("Sal.c") + kit.rule_nm("Sal.b")
    implant = 2 * kit.rule_nm("Rppd.b") + kit.rule_nm("pSD.b")
    extblock = 2 * kit.rule_nm("Sal.c") + kit.rule_nm("EXTB.b")
    return w_nm + max(salblock, implant, extblock)


def resistor_array(layout, w, l, units, pattern, dummies=True, name=None):
    """Straight rppd units in a row, each resistor's units in series on Metal1, in a ptap ring.

    Pins are A1 A2, B1 B2, ... (the first and last head of each resistor's chain) and SUB (the ring).
    """
    limits = load_kit().device_limits("rppd")
    w_nm = pcell.checked_length("rppd", "w", w, limits["minW"])
    l_nm = pcell.checked_length("rppd", "l", l, limits["minL"])
    row, devices = resistor_row(pattern, units, dummies)
    joins, levels = join_levels(row, devices)
    name = name or cell_name(w_nm, l_nm, row, int(units))

    device = pcell.place(layout, "rppd", w=w_nm / 1000, l=l_nm / 1000, b=0)
    heads = sorted((polygon.bbox() for polygon in pcell.layer_region(layout, device, "Metal1").merged().each()),
                   key=lambda head: head.bottom)
    body = pcell.layer_region(layout, device, "PolyRes").bbox()
    if len(heads) != 2 or heads[0].top > body.bottom or heads[1].bottom < body.top:
        raise pcell.PCellError(f"rppd {device.name} does not have one Metal1 head below and one above its body")
    bottom_head, top_head = heads
    pitch = unit_pitch(w_nm)

    cell = layout.create_cell(name)
    block = Block(cell)
    block.units = {letter: [] for letter in devices + DUMMY}

    # units
    for index, letter in enumerate(row):
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(index * pitch, 0)))
        block.units[letter].append(body.moved(index * pitch, 0))

    def head(index, side):
        return (top_head if side == "top" else bottom_head).moved(index * pitch, 0)

    # series joins: a stub from each head up (or down) to the join's track
    track_step = TRACK_NM + TRACK_SPACE_NM
    for letter in devices:
        for side, left, right in joins[letter]:
            level = levels[(side, left)]
            offset = TRACK_SPACE_NM + (level - 1) * track_step
            if side == "top":
                lower = top_head.top + offset
                track = db.Box(head(left, side).left, lower, head(right, side).right, lower + TRACK_NM)
            else:
                upper = bottom_head.bottom - offset
                track = db.Box(head(left, side).left, upper - TRACK_NM, head(right, side).right, upper)
            box(cell, "Metal1", track)
            for index in (left, right):
                end = head(index, side)
                box(cell, "Metal1", end + db.Box(end.left, track.bottom, end.right, track.top))

    # ring round units and tracks
    ring = guard_ring(layout, cell.bbox(), kind="ptap", parent=cell, net="SUB")

    # dummies: both heads straight out to the ring's Metal1
    for index, letter in enumerate(row):
        if letter != DUMMY:
            continue
        top_end, bottom_end = head(index, "top"), head(index, "bottom")
        box(cell, "Metal1", db.Box(top_end.left, top_end.bottom, top_end.right, ring.inner.top))
        box(cell, "Metal1", db.Box(bottom_end.left, ring.inner.bottom, bottom_end.right, bottom_end.top))

    # pins
    for letter in devices:
        places = [index for index, found in enumerate(row) if found == letter]
        last_side = "top" if len(places) % 2 else "bottom"
        pin(cell, f"{letter}1", "Metal1", head(places[0], "bottom"), block)
        pin(cell, f"{letter}2", "Metal1", head(places[-1], last_side), block)
    for ring_pin in ring.pins["SUB"]:
        block.add(ring_pin)

    block.row = row
    block.pitch = pitch
    block.ring = ring
    return block
