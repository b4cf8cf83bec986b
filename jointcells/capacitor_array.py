"""Matched cmim capacitors in a 2-D common-centroid grid, with a ring of dummies."""

import klayout.db as db

from jointcells import pcell
from jointcells.pattern import DEVICE_LETTERS, DUMMY, PatternError, common_centroid, unit_counts, with_dummies
from jointcells.pdk import load_kit
from jointcells.route import Block, box, cuts, grid_box, pin

DUMMY_NET = "DUM"

BUS_NM = 400
BUS_PITCH_NM = 700
TRUNK_NM = 1000
TAB_NM = 1000
TRUNK_SPACE_NM = 600


def capacitor_grid(pattern, units, dummies=True):
    """The pattern as rows of letters, checked before anything is drawn; returns (rows, devices)."""
    if int(units) != units or units < 1:
        raise PatternError(f"units = {units} is not a count of units per capacitor")
    if isinstance(pattern, str):
        text = pattern.strip()
    else:
        text = "/".join(str(row).strip() for row in pattern)
    distinct = sorted(set(text) - {DUMMY, "/"})
    devices = "".join(DEVICE_LETTERS[:max(len(distinct), 1)])
    rows = common_centroid(text, devices)
    counts = unit_counts(rows, devices)
    wrong = {letter: count for letter, count in counts.items() if count != units}
    if wrong:
        shown = ", ".join(f"{letter} {count}" for letter, count in wrong.items())
        raise PatternError(f"pattern {text!r} gives {shown} units where units = {units}")
    if dummies:
        rows = with_dummies(rows)
    return rows, devices


def checked_size(w, l):
    """Unit w and l in nm, refused below the kit's minimum width or MIM area, or above its largest area."""
    kit = load_kit()
    least = kit.device_limits("cmim")["minLW"]
    sizes = []
    for what, value in (("w", w), ("l", l)):
        sizes.append(pcell.checked_length("cmim", what, value, least))
    area = sizes[0] * sizes[1] / 1e6
    if area < kit.rule_um("Mim.f"):
        raise pcell.PCellError(f"cmim {w} x {l} um has {area:.4g} um2 of MIM, under the "
                               f"{kit.rule_um('Mim.f')} um2 of MIM.f")
    if area > kit.rule_um("Mim.g"):
        raise pcell.PCellError(f"cmim {w} x {l} um has {area:.6g} um2 of MIM, over the "
                               f"{kit.rule_um('Mim.g')} um2 of MIM.g")
    return sizes


def cell_name(w_nm, l_nm, rows, units):
    return f"capacitor_array_w{w_nm}_l{l_nm}_u{units}_{'_'.join(rows)}"


def _centred(box_, width, height):
    centre = box_.center()
    return db.Box(centre.x - width // 2, centre.y - height // 2,
                  centre.x - width // 2 + width, centre.y - height // 2 + height)


class Geometry:
    """Unit plates, tab positions, pitches and channel tracks, all in nm from the MIM's lower left."""

    def __init__(self, layout, device, w_nm, l_nm, devices, dummies):
        kit = load_kit()
        self.grid = kit.grid_nm
        self.mim = db.Box(0, 0, w_nm, l_nm)
        tm1_width = kit.rule_nm("TM1.a")
        self.tm1_space = kit.rule_nm("TM1.b")
        self.m5_space = kit.rule_nm("Mn.f")
        self.m5_over_mim = kit.rule_nm("Mim.c")
        self.via_top = kit.rule_nm("TV1.a")
        self.tm1_over_via = kit.rule_nm("TV1.d")
        self.m5_over_via = kit.rule_nm("TV1.c")

        # the PCell's plates, with TopMetal1 widened to TM1.a where the unit is small
        plate = pcell.layer_region(layout, device, "TopMetal1").bbox()
        wanted = _centred(self.mim, max(plate.width(), tm1_width), max(plate.height(), tm1_width))
        self.top_plate = grid_box(plate + wanted)
        self.bottom_plate = pcell.layer_region(layout, device, "Metal5").bbox()

        # top tab at the right of the top plate, bottom tab at the left of the bottom plate
        self.top_tab_x = (self.top_plate.right - tm1_width, self.top_plate.right)
        pad_half = self.via_top // 2 + self.m5_over_via
        centre = (self.top_tab_x[0] + self.top_tab_x[1]) // 2
        self.pad_x = (centre - pad_half, centre + pad_half)
        right = min(self.bottom_plate.left + TAB_NM, self.pad_x[0] - self.m5_space)
        left = min(self.bottom_plate.left, right - BUS_NM)
        if right - self.bottom_plate.left < kit.rule_nm("Mn.a"):
            raise pcell.PCellError(f"cmim {w_nm} x {l_nm} nm leaves no room for its bottom-plate tab")
        self.bottom_tab_x = (left, right)

        self.pitch_x = max(self.top_plate.width() + self.tm1_space,
                           self.bottom_plate.width() + self.m5_space,
                           self.bottom_plate.right - left + self.m5_space,
                           self.pad_x[1] - left + self.m5_space)

        # tracks of a channel, from the lower row up: tops, the dummy net, bottoms
        self.devices = devices
        self.dummies = dummies
        self.low = self.m5_over_mim + self.m5_space + pad_half
        tops = len(devices) + (1 if dummies else 0)
        last = 2 * len(devices) + (1 if dummies else 0)
        height = max(self.low + (tops - 1) * BUS_PITCH_NM + self.via_top // 2 + self.tm1_over_via
                     + self.tm1_space - self.top_plate.bottom,
                     self.low + (last - 1) * BUS_PITCH_NM + BUS_NM // 2 + self.m5_over_mim)
        self.channel = self._up(height)
        self.pitch_y = l_nm + self.channel

    def nets(self, channel):
        """Track order in a channel; the capacitors take turns next to the plates to even out coupling."""
        turn = channel % len(self.devices)
        order = self.devices[turn:] + self.devices[:turn]
        return [f"T{letter}" for letter in order] + ([DUMMY_NET] if self.dummies else []) + \
            [f"B{letter}" for letter in order]

    def track(self, channel, net):
        """Height of a net's bus above the floor of a channel."""
        return self.low + self.nets(channel).index(net) * BUS_PITCH_NM

    def _up(self, value):
        return value + (-value) % self.grid


def _top_drop(cell, geometry, x_left, track_y, tab_bottom):
    """TopMetal1 tab from a plate (or trunk) down to a bus: TopVia1, Metal5 pad and Via4."""
    tm1_half = geometry.via_top // 2 + geometry.tm1_over_via
    tab = db.Box(x_left, tab_bottom, x_left + (geometry.top_tab_x[1] - geometry.top_tab_x[0]), track_y + tm1_half)
    box(cell, "TopMetal1", tab)
    via_box = db.Box(tab.left, track_y - tm1_half, tab.right, track_y + tm1_half)
    cut_box = cuts(cell, "Metal5", via_box)
    pad = cut_box.enlarged(geometry.m5_over_via, geometry.m5_over_via)
    box(cell, "Metal5", pad)
    cuts(cell, "Metal4", db.Box(pad.left, track_y - BUS_NM // 2, pad.right, track_y + BUS_NM // 2))
    return pad


def capacitor_array(layout, w, l, units, pattern, dummies=True, name=None):
    """cmim units in a common-centroid grid, tops joined on TopMetal1 trunks and bottoms on Metal5 trunks.

    Pins are TA BA, TB BB, ... (top plate first) and DUM, which ties every dummy's two plates.
    """
    w_nm, l_nm = checked_size(w, l)
    rows, devices = capacitor_grid(pattern, units, dummies)
    name = name or cell_name(w_nm, l_nm, rows, int(units))
    has_dummies = any(DUMMY in row for row in rows)

    device = pcell.place(layout, "cmim", w=w_nm / 1000, l=l_nm / 1000)
    geometry = Geometry(layout, device, w_nm, l_nm, devices, has_dummies)
    cell = layout.create_cell(name)
    block = Block(cell)
    block.units = {letter: [] for letter in devices + DUMMY}

    height = len(rows)
    pitch_x, pitch_y = geometry.pitch_x, geometry.pitch_y

    def net_of(letter, plate):
        return DUMMY_NET if letter == DUMMY else plate + letter

    def track_y(channel, net):
        return channel * pitch_y - geometry.channel + geometry.track(channel, net)

    # units and their plates, first pattern row on top
    buses = {}
    for row_index, row in enumerate(rows):
        level = height - 1 - row_index
        for column, letter in enumerate(row):
            x, y = column * pitch_x, level * pitch_y
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
            block.units[letter].append(geometry.mim.moved(x, y))
            box(cell, "TopMetal1", geometry.top_plate.moved(x, y))

            # top plate up into the channel above
            top_net = net_of(letter, "T")
            _top_drop(cell, geometry, x + geometry.top_tab_x[0], track_y(level + 1, top_net),
                      y + geometry.top_plate.bottom)
            buses.setdefault((level + 1, top_net), []).append((x + geometry.pad_x[0], x + geometry.pad_x[1]))

            # bottom plate down into the channel below
            bottom_net = net_of(letter, "B")
            bus_y = track_y(level, bottom_net)
            tab_left, tab_right = geometry.bottom_tab_x
            tab = db.Box(x + tab_left, bus_y - BUS_NM // 2, x + tab_right, y + geometry.bottom_plate.bottom)
            box(cell, "Metal5", tab)
            cuts(cell, "Metal4", db.Box(tab.left, bus_y - BUS_NM // 2, tab.right, bus_y + BUS_NM // 2))
            buses.setdefault((level, bottom_net), []).append((tab.left, tab.right))

    # buses and trunks: bottoms and dummies to Metal5 trunks on the left, tops to TopMetal1 on the right
    drawn = db.Box()
    for layer in ("Metal4", "Metal5", "TopMetal1"):
        drawn += pcell.layer_region(layout, cell, layer).bbox()
    metal5_right = pcell.layer_region(layout, cell, "Metal5").bbox().right
    tm1_width = geometry.top_tab_x[1] - geometry.top_tab_x[0]
    left_nets = [f"B{letter}" for letter in devices] + ([DUMMY_NET] if has_dummies else [])
    right_nets = [f"T{letter}" for letter in devices]
    trunks = {}

    for order, net in enumerate(left_nets):
        right = drawn.left - geometry.m5_space - order * (TRUNK_NM + TRUNK_SPACE_NM)
        ys = [track_y(channel, net) for channel, found in sorted(buses) if found == net]
        trunk = db.Box(right - TRUNK_NM, min(ys) - BUS_NM // 2, right, max(ys) + BUS_NM // 2)
        trunks[net] = ("Metal5", trunk)
        for (channel, found), drops in sorted(buses.items()):
            if found != net:
                continue
            y = track_y(channel, net)
            box(cell, "Metal4", db.Box(trunk.left, y - BUS_NM // 2, max(end for _, end in drops), y + BUS_NM // 2))
            cuts(cell, "Metal4", db.Box(trunk.left, y - BUS_NM // 2, trunk.right, y + BUS_NM // 2))

    first = max(drawn.right + geometry.tm1_space,
                metal5_right + geometry.m5_space - (geometry.pad_x[0] - geometry.top_tab_x[0]))
    reach = geometry.via_top // 2 + geometry.tm1_over_via
    for order, net in enumerate(right_nets):
        left = first + order * (tm1_width + geometry.tm1_space)
        ys = [track_y(channel, net) for channel, found in sorted(buses) if found == net]
        bottom, top = min(ys) - reach, max(ys) + reach
        if top - bottom < tm1_width:
            bottom -= (tm1_width - (top - bottom)) // (2 * geometry.grid) * geometry.grid
            top = bottom + tm1_width
        trunk = db.Box(left, bottom, left + tm1_width, top)
        trunks[net] = ("TopMetal1", trunk)
        for (channel, found), drops in sorted(buses.items()):
            if found != net:
                continue
            y = track_y(channel, net)
            pad = _top_drop(cell, geometry, left, y, y - reach)
            box(cell, "Metal4", db.Box(min(start for start, _ in drops), y - BUS_NM // 2, pad.right,
                                       y + BUS_NM // 2))

    # pins, each capacitor's top plate first
    pin_order = [plate + letter for letter in devices for plate in "TB"] + ([DUMMY_NET] if has_dummies else [])
    for net in pin_order:
        layer, trunk = trunks[net]
        pin(cell, net, layer, trunk, block)

    block.rows = rows
    block.pitch = (pitch_x, pitch_y)
    return block
