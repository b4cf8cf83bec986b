"""Channel routing between bands of parts: Metal4 stubs and trunks, Metal3 tracks and Metal5 supply rails."""

from dataclasses import dataclass, field

import klayout.db as db

from jointcells.pdk import load_kit
from jointcells.route import box, cuts, least_length, pin, shape_layer

STUB_NM = 380
WIDE_STUB_NM = 2000
WIDE_PIN_NM = 2000       # a shorter pin of a wide net is left to the narrow stub, so that its neighbours keep lanes
TRACK_NM = 300
WIDE_TRACK_NM = 1000
TRACK_SPACE_NM = 400
CHANNEL_MARGIN_NM = 500
TRACK_END_NM = 300
RAIL_NM = 1300
RAIL_SPACE_NM = 800
RAIL_INSET_NM = 700      # from the channel's edge, so that a rail keeps Mn.f from a MIM plate's Metal5
STRAP_NM = 3000
STRAP_SPACE_NM = 2000
QUIET_SPACE_NM = 1000
NARROW_PIN_NM = 20000   # a pin with less room than this is kept clear of other stubs
BUCKET_NM = 4000
GRID_NM = 10
SUPPLIES = ("VDD", "VSS")


class RouteFailure(ValueError):
    """A stub, trunk or track that found no legal place."""


@dataclass
class Stub:
    net: str
    layer: str
    box: db.Box          # pin shape, in the part's own coordinates
    direction: str = ""  # "up" or "down" in the part's own coordinates; empty takes the pin's side


@dataclass
class Part:
    name: str
    cell: db.Cell
    devices: tuple
    stubs: list
    polarity: str = ""
    box: db.Box = None
    trans: db.Trans = field(default_factory=db.Trans)
    band: int = 0
    keepout: list = field(default_factory=list)   # (layer, box) kept free of other nets, own coordinates
    mim: bool = False

    def placed(self, rect):
        return self.trans * rect

    @property
    def flipped(self):
        """True when the part's own up points down."""
        return (self.trans * db.Point(0, 1)).y < (self.trans * db.Point(0, 0)).y


@dataclass
class Lane:
    part: Part
    stub: Stub
    anchor: db.Box
    direction: str
    channel: int
    width: int
    low: int
    high: int
    x: int = None


@dataclass
class Trunk:
    net: str
    upper: int           # channel index, the higher of the two
    lower: int
    width: int
    x: int = None


class Occupancy:
    """Shapes by layer and net in square buckets, for the space checks of new shapes."""

    def __init__(self, quiet=(), quiet_space=0):
        kit = load_kit()
        self.quiet = set(quiet)
        self.quiet_space = quiet_space
        self.buckets = {}
        self.space = kit.rule_nm("Mn.b")
        self.wide_space = kit.rule_nm("Mn.e")
        self.wide = kit.rule_nm("Mn_e_w")
        self.run = kit.rule_nm("Mn_e_cr")

    def _keys(self, layer, rect, margin=0):
        # a bucket is wider than every space checked, so the buckets next to a shape hold all it can violate
        for column in range(rect.left // BUCKET_NM - margin, rect.right // BUCKET_NM + margin + 1):
            for row in range(rect.bottom // BUCKET_NM - margin, rect.top // BUCKET_NM + margin + 1):
                yield layer, column, row

    def add(self, layer, rect, net):
        entry = (rect, net)
        for key in self._keys(layer, rect):
            self.buckets.setdefault(key, []).append(entry)

    def clear(self, layer, rect, net, quiet=False):
        """True when a new shape keeps its space; with quiet a trunk also keeps the quiet nets' wider space."""
        wide = min(rect.width(), rect.height()) > self.wide
        seen = set()
        for key in self._keys(layer, rect, margin=1):
            for entry in self.buckets.get(key, ()):
                if id(entry) in seen:
                    continue
                seen.add(id(entry))
                other, other_net = entry
                gap_x = max(other.left - rect.right, rect.left - other.right)
                gap_y = max(other.bottom - rect.top, rect.bottom - other.top)
                gap = max(gap_x, gap_y)
                # Mn.e holds wherever two lines run side by side for more than Mn.e's run, whatever their width
                if gap_x >= gap_y:
                    run = min(rect.top, other.top) - max(rect.bottom, other.bottom)
                else:
                    run = min(rect.right, other.right) - max(rect.left, other.left)
                wide_pair = wide or min(other.width(), other.height()) > self.wide
                space = self.wide_space if run > self.run or wide_pair else self.space
                if quiet and run > self.run and other_net is not None \
                        and (net in self.quiet) != (other_net in self.quiet):
                    space = max(space, self.quiet_space)
                if gap >= space:
                    continue
                if other_net is None or other_net != net:
                    return False
                if gap > 0:
                    return False
        return True


def _even(value):
    return value - value % (2 * GRID_NM)


def pad_width(anchor, width):
    """Width of the pads over a pin: the pin's own height, and long enough for the metal's least area."""
    return max(width, least_length(max(anchor.height(), 1), 2 * GRID_NM))


def pad_boxes(anchor, x, width):
    """The via and pad over a pin, from the pin's own layer up to Metal3."""
    half = width // 2
    via = db.Box(x - half, anchor.bottom, x + half, anchor.top)
    pad_half = pad_width(anchor, width) // 2
    return via, db.Box(x - pad_half, anchor.bottom, x + pad_half, anchor.top)


def direction_of(part, stub):
    own = stub.direction
    if not own:
        own = "up" if stub.box.center().y > part.box.center().y else "down"
    if part.flipped:
        own = "down" if own == "up" else "up"
    return own


class Router:
    """Routes the placed parts' stubs into the channels between their bands."""

    def __init__(self, parts, channels, span, wide_nets=(), lone_nets=(), quiet_nets=(), wide_tracks=()):
        self.parts = parts
        self.channels = channels          # [(bottom, top)], top channel first
        self.span = span                  # (left, right) of the routed area
        self.wide_nets = set(wide_nets)
        self.wide_tracks = set(wide_tracks)
        self.lone_nets = tuple(lone_nets)
        self.occupancy = Occupancy(quiet_nets, QUIET_SPACE_NM)
        self.lanes = []
        self.trunks = []
        self.rows = {}

    # obstacles

    def register_parts(self, layout):
        kit = load_kit()
        for part in self.parts:
            pins = {}
            for stub in part.stubs:
                pins.setdefault(stub.layer, []).append((part.placed(stub.box), stub.net))
            for layer in ("Metal2", "Metal3", "Metal4"):
                index = layout.find_layer(*kit.layer(layer))
                if index is None:
                    continue
                region = db.Region(part.cell.begin_shapes_rec(index)).merged().transformed(part.trans)
                for polygon in region.each():
                    shape = polygon.bbox()
                    net = None
                    for pin_box, pin_net in pins.get(layer, ()):
                        if shape.overlaps(pin_box) or shape.contains(pin_box.center()):
                            net = pin_net
                            break
                    if net is None:
                        # a bounding box of an odd polygon would block too much; its pieces do not
                        for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
                            self.occupancy.add(layer, piece.bbox(), None)
                    else:
                        self.occupancy.add(layer, shape, net)
            for layer, rect in part.keepout:
                self.occupancy.add(layer, part.placed(rect), None)

    # stubs

    def _stub_width(self, net, anchor):
        """A wide net's stub takes up to WIDE_STUB_NM of a pin at least WIDE_PIN_NM long, every other STUB_NM.

        The wide stubs carry the second stage's and the supplies' currents on more than one cut a via."""
        if net in self.wide_nets and anchor.width() >= WIDE_PIN_NM:
            return min(WIDE_STUB_NM, _even(anchor.width()))
        return min(STUB_NM, _even(anchor.width()))

    def lanes_for(self):
        for part in self.parts:
            for stub in part.stubs:
                anchor = part.placed(stub.box)
                direction = direction_of(part, stub)
                channel = part.band if direction == "up" else part.band + 1
                if stub.layer == "Metal4":
                    width = anchor.width()
                    low = high = anchor.center().x
                else:
                    width = self._stub_width(stub.net, anchor)
                    reach = (pad_width(anchor, width) if stub.layer != "Metal3" else width) // 2
                    low = anchor.left + reach
                    high = anchor.right - reach
                    low += (-low) % GRID_NM
                    high -= high % GRID_NM
                if high < low:
                    raise RouteFailure(f"{part.name}: pin of {stub.net} is narrower than its stub")
                self.lanes.append(Lane(part, stub, anchor, direction, channel, width, low, high))

    def _stub_shapes(self, lane, x):
        """Shapes a stub at x takes: its pads and its Metal4 through the whole channel."""
        bottom, top = self.channels[lane.channel]
        half = lane.width // 2
        shapes = []
        anchor = lane.anchor
        if lane.stub.layer == "Metal4":
            start = anchor
        else:
            via, pad = pad_boxes(anchor, x, lane.width)
            if lane.stub.layer == "Metal1":
                shapes.append(("Metal2", pad))
            shapes.append(("Metal3", pad if lane.stub.layer != "Metal3" else via))
            start = via
        if lane.direction == "up":
            shapes.append(("Metal4", db.Box(x - half, start.bottom, x + half, top)))
        else:
            shapes.append(("Metal4", db.Box(x - half, bottom, x + half, start.top)))
        return shapes

    def _clear(self, shapes, net):
        return all(self.occupancy.clear(layer, rect, net) for layer, rect in shapes)

    def _take(self, shapes, net):
        for layer, rect in shapes:
            self.occupancy.add(layer, rect, net)

    def targets(self):
        centres = {}
        for lane in self.lanes:
            centres.setdefault(lane.stub.net, []).append(lane.anchor.center().x)
        return {net: sum(values) // len(values) for net, values in centres.items()}

    def place_stubs(self):
        targets = self.targets()
        order = sorted(self.lanes, key=lambda lane: (lane.stub.layer != "Metal4", lane.high - lane.low, lane.low))
        placed = set()
        for lane in order:
            net = lane.stub.net
            target = targets[net]
            if lane.width > STUB_NM and (net in SUPPLIES or net in self.wide_tracks):
                # the supplies and the second stage's source tap their rows' tracks in the middle, so that no
                # part of a 0.3 um track carries a whole row's current
                target = lane.anchor.center().x
            target = min(max(target, lane.low), lane.high)
            choices = range(lane.low, lane.high + 1, GRID_NM) if lane.high > lane.low else [lane.low]
            # a pin walled in on its own side, or one that would stand over another's only lanes, turns to the
            # channel on the other side of its band
            best = None
            for rank, direction in enumerate((lane.direction, "down" if lane.direction == "up" else "up")):
                lane.direction = direction
                lane.channel = lane.part.band if direction == "up" else lane.part.band + 1
                crossed = self._crossed(lane, placed)
                ranked = sorted(choices, key=lambda value: (self._blocks(value, lane.width, crossed),
                                                            abs(value - target), value))
                x = self._first_clear(lane, ranked)
                if x is not None:
                    score = (self._blocks(x, lane.width, crossed), rank)
                    if best is None or score < best[0]:
                        best = (score, direction, x)
            if best is None:
                raise RouteFailure(f"{lane.part.name}: no lane for its {net} pin at {lane.anchor}")
            _, lane.direction, lane.x = best
            lane.channel = lane.part.band if lane.direction == "up" else lane.part.band + 1
            self._take(self._stub_shapes(lane, lane.x), net)
            placed.add(id(lane))

    def _crossed(self, lane, placed):
        """Pins of other nets, not yet given a lane, that a stub from this pin passes over."""
        bottom, top = self.channels[lane.channel]
        low, high = (lane.anchor.top, top) if lane.direction == "up" else (bottom, lane.anchor.bottom)
        return [other for other in self.lanes if id(other) not in placed and other.stub.net != lane.stub.net
                and low <= other.anchor.center().y <= high]

    @staticmethod
    def _blocks(x, width, crossed):
        """How many narrow pins a stub at x would stand over; a pin's own lanes are its whole width."""
        return sum(1 for other in crossed
                   if other.anchor.left - width < x < other.anchor.right + width
                   and other.high - other.low < NARROW_PIN_NM)

    def _first_clear(self, lane, choices):
        for x in choices:
            if self._clear(self._stub_shapes(lane, x), lane.stub.net):
                return x
        return None

    # trunks between channels

    def place_trunks(self):
        used = {}
        for lane in self.lanes:
            used.setdefault(lane.stub.net, {}).setdefault(lane.channel, []).append(lane.x)
        left, right = self.span
        for net in sorted(used):
            if net in SUPPLIES:
                continue
            channels = sorted(used[net])
            for upper, lower in zip(channels, channels[1:]):
                xs = used[net][upper] + used[net][lower]
                target = sum(xs) // len(xs)
                target -= target % GRID_NM
                width = WIDE_TRACK_NM if net in self.wide_tracks else STUB_NM
                trunk = Trunk(net, upper, lower, width)
                low = left + width
                high = right - width
                top = self.channels[upper][1]
                bottom = self.channels[lower][0]
                reach = max(target - low, high - target)
                for step in range(0, reach + GRID_NM, GRID_NM):
                    found = None
                    for x in (target - step, target + step):
                        if not low <= x <= high:
                            continue
                        shape = db.Box(x - width // 2, bottom, x + width // 2, top)
                        if self.occupancy.clear("Metal4", shape, net, quiet=True):
                            found = x
                            self.occupancy.add("Metal4", shape, net)
                            break
                    if found is not None:
                        trunk.x = found
                        break
                else:
                    raise RouteFailure(f"no place for the {net} trunk between channels {upper} and {lower}")
                self.trunks.append(trunk)

    # tracks in each channel

    def connections(self):
        """Each channel's connection points by net: [(x, width)]."""
        found = {}
        for lane in self.lanes:
            found.setdefault(lane.channel, {}).setdefault(lane.stub.net, []).append((lane.x, lane.width))
        for trunk in self.trunks:
            for channel in (trunk.upper, trunk.lower):
                found.setdefault(channel, {}).setdefault(trunk.net, []).append((trunk.x, trunk.width))
        return found

    def track_width(self, net):
        return WIDE_TRACK_NM if net in self.wide_tracks else TRACK_NM

    def pack(self):
        """Rows of tracks in every channel: [(width, [(net, left, right)])], top row first.

        The supplies take no track: their stubs end on the channel's Metal5 rails."""
        self.rows = {}
        self.supplies = {}
        for channel, nets in self.connections().items():
            spans = {}
            for net, points in nets.items():
                if net in SUPPLIES:
                    self.supplies.setdefault(channel, set()).add(net)
                    continue
                left = min(x - width // 2 for x, width in points) - TRACK_END_NM
                right = max(x + width // 2 for x, width in points) + TRACK_END_NM
                if right - left < 2000:
                    middle = (left + right) // 2
                    left, right = middle - 1000, middle + 1000
                spans[net] = (left - left % GRID_NM, right + (-right) % GRID_NM)
            rows = []
            others = sorted((net for net in spans if net not in self.lone_nets), key=lambda net: (spans[net][0], net))
            for net in others:
                width = self.track_width(net)
                low, high = spans[net]
                for row in rows:
                    if row[0] == width and row[1][-1][2] + 1000 <= low:
                        row[1].append((net, low, high))
                        break
                else:
                    rows.append((width, [(net, low, high)]))
            for net in self.lone_nets:
                if net in spans:
                    rows.append((self.track_width(net), [(net,) + spans[net]]))
            self.rows[channel] = rows
        return self.rows

    def gaps(self, rows):
        """Space above each row and below the last; three times the usual beside a lone net."""
        flags = [any(net in self.lone_nets for net, _, _ in members) for _, members in rows]
        result = []
        for index in range(len(rows) + 1):
            near = flags[max(index - 1, 0):index + 1]
            result.append(3 * TRACK_SPACE_NM if any(near) else TRACK_SPACE_NM)
        result[0] = max(result[0], CHANNEL_MARGIN_NM)
        result[-1] = max(result[-1], CHANNEL_MARGIN_NM)
        return result

    def heights(self, count):
        """Height each channel needs for its rows and rails."""
        needed = []
        rails = 2 * RAIL_NM + RAIL_SPACE_NM + 2 * RAIL_INSET_NM
        for channel in range(count):
            rows = self.rows.get(channel, [])
            total = 2 * CHANNEL_MARGIN_NM
            if rows:
                total = sum(width for width, _ in rows) + sum(self.gaps(rows))
            if self.supplies.get(channel):
                total = max(total, rails)
            needed.append(total + total % GRID_NM)
        return needed

    def rail_centres(self):
        """Centre of each supply rail: {(channel, net): y}; VDD along the top of a channel, VSS along its foot."""
        centres = {}
        for channel, nets in self.supplies.items():
            bottom, top = self.channels[channel]
            for net in nets:
                y = top - RAIL_INSET_NM - RAIL_NM // 2 if net == "VDD" else bottom + RAIL_INSET_NM + RAIL_NM // 2
                centres[(channel, net)] = y - y % GRID_NM
        return centres

    def track_centres(self):
        """Centre of every net's track in every channel: {(channel, net): (y, width, left, right)}."""
        centres = {}
        for channel, rows in self.rows.items():
            bottom, top = self.channels[channel]
            gaps = self.gaps(rows)
            y = top - gaps[0]
            for (width, members), gap in zip(rows, gaps[1:]):
                centre = y - width // 2
                centre -= centre % GRID_NM
                for net, left, right in members:
                    centres[(channel, net)] = (centre, width, left, right)
                y -= width + gap
        return centres


class Cuts:
    """Via areas drawn so far; an area that overlaps or touches one already drawn gets no cuts of its own.

    Such areas belong to one net, because the occupancy check keeps other nets apart, and the cuts of two
    arrays side by side would land at odd spaces."""

    def __init__(self):
        self.areas = {}

    def __call__(self, cell, lower, rect):
        drawn = self.areas.setdefault(lower, [])
        if any(rect.enlarged(GRID_NM, GRID_NM).overlaps(other) for other in drawn):
            return None
        drawn.append(rect)
        return cuts(cell, lower, rect)


def draw_stub(cell, lane, track_y, track_width, cuts=cuts, rail=False):
    """From the pin up its via stack to Metal3, along Metal4 to the channel, and onto the net's track.

    With rail true the stub ends on a Metal5 rail instead of a Metal3 track."""
    anchor, half = lane.anchor, lane.width // 2
    layer = lane.stub.layer
    x = lane.x
    if layer in ("Metal1", "Metal2", "Metal3"):
        via, pad = pad_boxes(anchor, x, lane.width)
        levels = ["Metal1", "Metal2", "Metal3"]
        for level in levels[levels.index(layer):]:
            if level != layer:
                box(cell, level, pad)
            cuts(cell, level, via)
        start = via
    elif layer == "Metal4":
        start = anchor
    else:
        raise RouteFailure(f"no stub from {layer}")
    track_half = track_width // 2
    if lane.direction == "up":
        box(cell, "Metal4", db.Box(x - half, start.bottom, x + half, max(start.top, track_y + track_half)))
    else:
        box(cell, "Metal4", db.Box(x - half, min(start.bottom, track_y - track_half), x + half, start.top))
    cuts(cell, "Metal4" if rail else "Metal3", db.Box(x - half, track_y - track_half, x + half, track_y + track_half))


def draw_trunk(cell, trunk, upper_y, lower_y, track_widths, cuts=cuts):
    half = trunk.width // 2
    upper_half, lower_half = (width // 2 for width in track_widths)
    box(cell, "Metal4", db.Box(trunk.x - half, lower_y - lower_half, trunk.x + half, upper_y + upper_half))
    cuts(cell, "Metal3", db.Box(trunk.x - half, upper_y - upper_half, trunk.x + half, upper_y + upper_half))
    cuts(cell, "Metal3", db.Box(trunk.x - half, lower_y - lower_half, trunk.x + half, lower_y + lower_half))


def label(cell, net, layer, rect, port):
    if port:
        pin(cell, net, layer, rect)
        return
    box(cell, layer, rect)
    x = (rect.left + rect.right) // 2
    y = (rect.top + rect.bottom) // 2
    cell.shapes(shape_layer(cell, layer + ".text")).insert(db.Text(net, db.Trans(x - x % GRID_NM, y - y % GRID_NM)))
