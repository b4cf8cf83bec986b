import hashlib
from fractions import Fraction

import klayout.db as db
import pytest

from jointcells import gds, pcell
from jointcells.mirror_array import PATTERNS, MirrorError, mirror_array
from jointcells.pattern import PatternError
from jointcells.pdk import load_kit
from layout.testcells import mirror_array as testcells
from layouts import GRID, check_refused, flat, layer_index, off_grid, read, write_block

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def build(tmp_path, name, **parameters):
    _, block, path = write_block(tmp_path / f"{name}.gds", mirror_array, name=name, **parameters)
    return block, path


def expected_pins(point):
    devices = sorted(set(point["pattern"]) - {"D"})
    gates = ["G"] if point.get("gates", "common") == "common" else ["G" + letter for letter in devices]
    return {"D" + letter for letter in devices} | set(gates) | {"S", "B"}


@pytest.fixture(scope="module")
def test_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    return {name: build(folder, name, **point)[1] for name, point in testcells.POINTS.items()}


def shape_digest(layout, cell):
    """Hash of every shape and text below a cell, flattened and sorted, so that write order does not count."""
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                lines.append(f"{info.layer}/{info.datatype} text {text.string} {text.trans.disp}")
            else:
                lines.append(f"{info.layer}/{info.datatype} {shape.polygon.transformed(trans)}")
            shapes.next()
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def extract_devices(layout, cell):
    """Every MOS finger as the position of its gate and the names of its source, drain and gate nets.

    Nets take their names from the labels on Metal1 and Metal2; a net without one is '#' and its id.
    The cell is flattened in place.
    """
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layer_index(layout, name), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    labels = {name: l2n.make_text_layer(layer_index(layout, name + ".text"), name + "_text")
              for name in ("Metal1", "Metal2")}
    gate = layers["Activ"] & layers["GatPoly"]
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": layers["GatPoly"]})
    for shapes in (diffusion, layers["GatPoly"], layers["Metal1"], layers["Metal2"], layers["Metal3"]):
        l2n.connect(shapes)
    for lower, upper in ((diffusion, "Cont"), (layers["GatPoly"], "Cont")):
        l2n.connect(lower, layers[upper])
    for lower, upper in (("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"), ("Metal2", "Via2"),
                         ("Via2", "Metal3")):
        l2n.connect(layers[lower], layers[upper])
    for metal, text in labels.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    found = []
    for device in next(l2n.netlist().each_circuit_top_down()).each_device():
        names = {}
        for terminal in ("S", "D", "G"):
            net = device.net_for_terminal(terminal)
            names[terminal] = net.name or f"#{net.cluster_id}"
        where = device.trans.disp / layout.dbu
        found.append((db.Point(round(where.x), round(where.y)), names))
    return found


def gate_centroids(layout, cell):
    """Mean gate position of every device, by the drain net its fingers reach, from an extraction."""
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    activ = l2n.make_polygon_layer(layer_index(layout, "Activ"), "activ")
    poly = l2n.make_polygon_layer(layer_index(layout, "GatPoly"), "poly")
    contact = l2n.make_polygon_layer(layer_index(layout, "Cont"), "contact")
    metal1 = l2n.make_polygon_layer(layer_index(layout, "Metal1"), "metal1")
    via1 = l2n.make_polygon_layer(layer_index(layout, "Via1"), "via1")
    metal2 = l2n.make_polygon_layer(layer_index(layout, "Metal2"), "metal2")
    label2 = l2n.make_text_layer(layer_index(layout, "Metal2.text"), "label2")
    gate = activ & poly
    diffusion = activ - poly
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})
    for shapes in (diffusion, poly, metal1, metal2):
        l2n.connect(shapes)
    for lower, upper in ((diffusion, contact), (poly, contact), (contact, metal1), (metal1, via1),
                         (via1, metal2), (metal2, label2)):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    gates = db.Region(cell.begin_shapes_rec(layer_index(layout, "GatPoly"))) & db.Region(
        cell.begin_shapes_rec(layer_index(layout, "Activ")))
    sums = {}
    for device in next(l2n.netlist().each_circuit_top_down()).each_device():
        names = {device.net_for_terminal(terminal).name for terminal in ("S", "D")}
        drains = sorted(name for name in names if name and name.startswith("D"))
        if not drains:
            continue
        where = device.trans.disp / layout.dbu
        hit = [polygon.bbox() for polygon in gates.each()
               if polygon.bbox().contains(db.Point(round(where.x), round(where.y)))]
        assert len(hit) == 1, f"device at {where} sits on {len(hit)} gates"
        centre = hit[0].center()
        total = sums.setdefault(drains[0], [0, 0, 0])
        total[0] += centre.x
        total[1] += centre.y
        total[2] += 1
    return {net: (Fraction(x, count), Fraction(y, count)) for net, (x, y, count) in sums.items()}


# drawn shapes and pins

def test_every_shape_and_label_is_on_the_grid(test_cells):
    for path in test_cells.values():
        bad = off_grid(*read(path))
        assert not bad, (path.name, bad[:10])


def test_every_pin_is_labelled_on_metal_inside_its_metal(test_cells):
    for name, path in test_cells.items():
        layout, top = read(path)
        found = set()
        for metal in METALS:
            drawn = flat(layout, top, metal)
            pins = db.Region(top.shapes(layer_index(layout, metal + ".pin")))
            assert (pins - drawn).is_empty(), f"{name}: {metal} pin outside {metal}"
            for text in top.shapes(layer_index(layout, metal + ".text")).each():
                where = text.text.trans.disp
                assert pins.interacting(db.Region(db.Box(where.x - 1, where.y - 1, where.x + 1, where.y + 1))).count(), \
                    f"{name}: label {text.text.string} is not on a {metal} pin"
                found.add(text.text.string)
        assert found == expected_pins(testcells.POINTS[name]), name


def test_pins_of_the_block_match_the_pattern():
    layout = pcell.new_layout()
    block = mirror_array(layout, pattern="DABCCBAD", gates="separate")
    assert set(block.nets) == {"DA", "DB", "DC", "GA", "GB", "GC", "S", "B"}
    assert all(pin.layer in METALS for pins in block.pins.values() for pin in pins)


# matching

@pytest.mark.parametrize("pattern", PATTERNS)
def test_gate_centroids_coincide(pattern, tmp_path):
    _, path = build(tmp_path, "centroid", pattern=pattern, w=0.6, l=0.15)
    layout, top = read(path)
    centres = gate_centroids(layout, top)
    devices = sorted(set(pattern) - {"D"})
    assert sorted(centres) == ["D" + letter for letter in devices]
    first = centres["DA"]
    for net, centre in centres.items():
        assert abs(centre[0] - first[0]) <= GRID and abs(centre[1] - first[1]) <= GRID, f"{pattern}: {net} {centre}"


def test_centroid_measure_sees_an_offset_pattern(tmp_path, monkeypatch):
    # draw a pattern the primitive refuses, with its check switched off, to see that the measure notices
    monkeypatch.setattr("jointcells.mirror_array.common_centroid", lambda pattern, devices: None)
    _, path = build(tmp_path, "offset", pattern="DAABBD", w=0.6, l=0.15)
    layout, top = read(path)
    centres = gate_centroids(layout, top)
    gates = flat(layout, top, "GatPoly") & flat(layout, top, "Activ")
    polys = sorted(polygon.bbox().left for polygon in gates.each())
    pitch = polys[1] - polys[0]
    assert centres["DB"][0] - centres["DA"][0] == 4 * pitch
    assert centres["DB"][1] == centres["DA"][1]


def test_symmetric_pattern_gives_a_mirror_symmetric_array(tmp_path):
    block, path = build(tmp_path, "symmetric", pattern="DABCDCBAD", gates="separate", w=1.0, l=0.2)
    layout, top = read(path)
    inner = db.Region(block.ring.inner)
    activ = flat(layout, top, "Activ") & inner
    mirror = db.Trans(db.Trans.M90, db.Vector(activ.bbox().left + activ.bbox().right, 0))
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2"):
        inside = flat(layout, top, name) & inner
        assert (inside ^ inside.transformed(mirror)).is_empty(), name


# refusals

@pytest.mark.parametrize("pattern, words", [
    ("DAABBD", "not common-centroid"),
    ("DABBAAD", "not common-centroid"),
    ("DAXXAD", "unknown letters"),
    ("ABBA", "dummy"),
    ("DABBAD/DABBAD", "one row"),
    ("DDDD", "no device"),
    ("", "not a row"),
    (None, "not a row"),
])
def test_bad_pattern_is_refused_before_anything_is_drawn(pattern, words, tmp_path):
    check_refused(tmp_path, PatternError, words, mirror_array, pattern=pattern)


@pytest.mark.parametrize("parameters, words", [
    (dict(w=0.14), "kit minimum"),
    (dict(flavour="hv", w=0.29, l=0.45), "kit minimum"),
    (dict(w=0.29), "contacts"),
    (dict(w=0.284), "contacts"),
    (dict(l=0.125), "kit minimum"),
    (dict(flavour="hv", polarity="n", l=0.44), "kit minimum"),
    (dict(flavour="hv", polarity="p", l=0.395), "kit minimum"),
    (dict(fingers=3), "even"),
    (dict(fingers=0), "even"),
    (dict(fingers=2.0), "even"),
    (dict(dummy_fingers=0), "finger count"),
    (dict(w="1u"), "number"),
    (dict(w=None), "number"),
    (dict(l=-0.5), "positive"),
    (dict(flavour="mv"), "flavour"),
    (dict(polarity="x"), "polarity"),
    (dict(gates="shared"), "gates"),
])
def test_bad_size_is_refused_before_anything_is_drawn(parameters, words):
    layout = pcell.new_layout()
    with pytest.raises(MirrorError, match=words):
        mirror_array(layout, **parameters)
    assert layout.cells() == 0


@pytest.mark.parametrize("w, drawn", [(0.3, 300), (0.295, 300), (0.304, 300), (0.306, 300), (0.31, 310),
                                      (0.315, 320), (1.234, 1240)])
def test_finger_width_is_snapped_as_the_pcell_front_end_does(w, drawn):
    layout = pcell.new_layout()
    block = mirror_array(layout, w=w, l=0.13)
    assert block.spec.finger_nm == drawn == pcell.snapped_parameters("nmos", {"w": w, "ng": 1})[1]["w"]
    gates = (flat(layout, block.cell, "GatPoly") & flat(layout, block.cell, "Activ")).each()
    assert {polygon.bbox().height() for polygon in gates} == {drawn}


def test_hv_lengths_at_the_kit_minimum_are_drawn():
    for polarity, length in (("n", 0.45), ("p", 0.4)):
        layout = pcell.new_layout()
        block = mirror_array(layout, flavour="hv", polarity=polarity, w=0.3, l=length)
        gates = (flat(layout, block.cell, "GatPoly") & flat(layout, block.cell, "Activ")).each()
        assert {polygon.bbox().width() for polygon in gates} == {round(length * 1000)}


def test_same_cell_twice_in_one_layout_is_refused():
    layout = pcell.new_layout()
    mirror_array(layout)
    with pytest.raises(MirrorError, match="already exists"):
        mirror_array(layout)


# output

# digests of the five test cells as written at commit 11ccbfe, before dummies= was added
SOURCE_DIGESTS = {
    "tc_mirror_array_min": "5712a66c0cf1b56e95e3ee9698d7bf6f9093833373ab420798cdafea7db29795",
    "tc_mirror_array_typ": "fe66e1ed7d27c8635577e485676ece55934713b4f9087198fb82ea97fef5befd",
    "tc_mirror_array_max": "ac569aebbaac0df0a76917d4c0763d93d1481faf8a6d1ab78d41038dea7afbb3",
    "tc_mirror_array_hvn": "dcda947d85912abda88b3a960770199a78132ceb7be3244265ccb8b91c8dea7a",
    "tc_mirror_array_hvp": "bb655baa9b42a8d2473905cbbd8e834fe8b3afff6e19c82432c029b22ac9a3a8",
}


@pytest.mark.parametrize("name", SOURCE_DIGESTS)
def test_default_dummies_draw_what_they_drew_before_the_option(name, tmp_path):
    point = testcells.POINTS[name]
    assert "dummies" not in point
    _, default = build(tmp_path, name, **point)
    _, source = build(tmp_path / "source", name, dummies="source", **point)
    assert default.read_bytes() == source.read_bytes()
    assert shape_digest(*read(default)) == SOURCE_DIGESTS[name]


def test_shape_digest_sees_a_moved_shape_and_a_renamed_label(tmp_path):
    _, path = build(tmp_path, "digest", **testcells.POINTS["tc_mirror_array_min"])
    layout, top = read(path)
    before = shape_digest(layout, top)
    metal2 = top.shapes(layer_index(layout, "Metal2"))
    shape = next(iter(metal2.each()))
    metal2.replace(shape, shape.box.moved(db.Vector(GRID, 0)))
    moved = shape_digest(layout, top)
    assert moved != before
    texts = top.shapes(layer_index(layout, "Metal2.text"))
    label = next(iter(texts.each()))
    texts.replace(label, db.Text("X" + label.text_string, label.text_trans))
    assert shape_digest(layout, top) not in (before, moved)


def test_same_parameters_give_the_same_bytes(tmp_path):
    paths = []
    for run in range(2):
        layout = pcell.new_layout()
        block = mirror_array(layout, flavour="hv", polarity="p", w=0.5, l=0.45, fingers=2, pattern="DABCCBAD")
        paths.append(gds.write(layout, block.cell, tmp_path / f"run{run}.gds"))
        assert block.cell.name == "mirror_array_hvp_w500_l450_f2_DABCCBAD_common"
    assert paths[0].read_bytes() == paths[1].read_bytes()


@pytest.mark.parametrize("flavour, polarity, device", [
    ("lv", "n", "nmos"), ("lv", "p", "pmos"), ("hv", "n", "nmosHV"), ("hv", "p", "pmosHV"),
])
def test_flavour_and_polarity_give_their_devices(flavour, polarity, device, tmp_path):
    block, path = build(tmp_path, "kind", flavour=flavour, polarity=polarity, w=1.0, l=0.5, fingers=2,
                        pattern="DABBAD", dummy_fingers=2)
    layout, top = read(path)
    activ = flat(layout, top, "Activ")
    gates = flat(layout, top, "GatPoly") & activ
    assert gates.count() == 2 * 2 + 2 * 2 + 2 * 2
    devices = activ.interacting(gates)
    thick = flat(layout, top, "ThickGateOx")
    well = flat(layout, top, "NWell")
    assert (devices - thick).is_empty() == (flavour == "hv")
    assert thick.is_empty() == (flavour == "lv")
    assert (devices - well).is_empty() == (polarity == "p")
    assert well.is_empty() == (polarity == "n")
    assert device in {cell.name for cell in layout.each_cell()}
    assert block.spec.model == f"sg13_{flavour}_{'nmos' if polarity == 'n' else 'pmos'}"


def test_ring_ties_the_bulk(tmp_path):
    for polarity, implant in (("n", "pSD"), ("p", "NWell")):
        block, path = build(tmp_path, f"ring{polarity}", polarity=polarity)
        layout, top = read(path)
        ring = db.Region(block.ring.outer) - db.Region(block.ring.inner)
        assert (ring - flat(layout, top, "Activ")).is_empty()
        assert (ring - flat(layout, top, implant)).is_empty()
        assert flat(layout, top, "Activ").interacting(ring).count() == 1
        assert block.pin("B").layer == "Metal1"


def test_without_ring_the_bulk_is_left_to_the_caller():
    layout = pcell.new_layout()
    block = mirror_array(layout, polarity="p", ring=False)
    assert block.ring is None and "B" not in block.nets
    assert block.cell.name.endswith("_noring")
    activ = flat(layout, block.cell, "Activ")
    assert activ.count() == 1
    assert (activ - flat(layout, block.cell, "NWell")).is_empty()


@pytest.mark.parametrize("pattern, order", [
    ("DAD", ["S", "DA"]),
    ("DABBAD", ["DA", "S", "DB"]),
    ("DABCCBAD", ["DA", "S", "DB", "DC"]),
])
def test_the_source_track_runs_between_the_first_two_drains(pattern, order):
    layout = pcell.new_layout()
    block = mirror_array(layout, "lv", "n", w=1.0, l=0.5, fingers=2, pattern=pattern)
    tops = [block.pin(net).box.bottom for net in order]
    assert tops == sorted(tops)
    assert len(set(tops)) == len(tops)


# rail dummies

RAIL_POINTS = [
    dict(flavour="lv", polarity="n", w=1.0, l=0.5, pattern="DABBAD"),
    dict(flavour="lv", polarity="p", w=0.3, l=0.13, pattern="DABBBBAD", dummy_fingers=2),
    dict(flavour="hv", polarity="n", w=0.5, l=0.45, pattern="DDABCCBADD", gates="separate"),
    dict(flavour="hv", polarity="p", w=2.0, l=0.4, fingers=4, pattern="DABBAABBAD"),
]


@pytest.mark.parametrize("point", RAIL_POINTS)
def test_rail_dummies_have_their_own_diffusion(point, tmp_path):
    drawn, block, path = write_block(tmp_path / "rail.gds", mirror_array, dummies="rail", **point)
    assert block.cell.name == block.spec.default_name() and block.cell.name.endswith("_rail")
    fingers = flat(drawn, block.device, "Activ")
    assert fingers.count() == 1
    layout, top = read(path)
    activ = flat(layout, top, "Activ") & db.Region(block.ring.inner)
    boxes = sorted((polygon.bbox() for polygon in activ.each()), key=lambda shape: shape.left)
    assert boxes == [block.rail_dummies[0], fingers.bbox(), block.rail_dummies[1]]
    space = load_kit().rule_nm("Act.b")
    assert [second.left - first.right for first, second in zip(boxes, boxes[1:])] == [space, space]


@pytest.mark.parametrize("point", RAIL_POINTS)
def test_every_rail_dummy_terminal_is_on_the_ring(point, tmp_path):
    block, path = build(tmp_path, "rail", dummies="rail", **point)
    layout, top = read(path)
    devices = extract_devices(layout, top)
    lead, trail = block.spec.ends()
    dummy_fingers = point.get("dummy_fingers", 1)
    for dummy, count in zip(block.rail_dummies, (lead, trail)):
        inside = [nets for where, nets in devices if dummy.contains(where)]
        assert len(inside) == count * dummy_fingers
        assert all(set(nets.values()) == {"B"} for nets in inside), inside
    fingers = [nets for where, nets in devices if not any(dummy.contains(where) for dummy in block.rail_dummies)]
    assert len(fingers) == sum(block.spec.device_fingers().values())
    assert all("B" not in nets.values() for nets in fingers)
    assert all("S" in (nets["S"], nets["D"]) and nets["G"] != "S" for nets in fingers)


def test_source_dummies_sit_on_the_source_as_before(tmp_path):
    block, path = build(tmp_path, "source", pattern="DABBAD")
    layout, top = read(path)
    on_source = [nets for _, nets in extract_devices(layout, top) if set(nets.values()) == {"S"}]
    assert len(on_source) == 2 and block.rail_dummies == []


def test_extraction_names_a_broken_dummy_tie(tmp_path):
    # cut the left dummy's strap to the ring, which must leave that dummy on a net of its own
    block, path = build(tmp_path, "cut", dummies="rail", pattern="DABBAD")
    layout, top = read(path)
    dummy = block.rail_dummies[0]
    gap = db.Box(block.ring.inner.left, dummy.bottom - 5000, dummy.left - 400, dummy.top)
    metal1 = top.shapes(layer_index(layout, "Metal1"))
    straps = [shape for shape in metal1.each_overlapping(gap)
              if shape.is_box() and shape.box.left == block.ring.outer.left]
    assert len(straps) == 1
    metal1.erase(straps[0])
    nets = [nets for where, nets in extract_devices(layout, top) if dummy.contains(where)]
    assert nets and all("B" not in names.values() for names in nets)


@pytest.mark.parametrize("parameters, words", [
    (dict(dummies="Rail"), "dummies"),
    (dict(dummies=""), "dummies"),
    (dict(dummies=None), "dummies"),
    (dict(dummies=True), "dummies"),
    (dict(dummies="rail", ring=False), "ring=True"),
    (dict(dummies="rail", pattern="DABDBAD"), "inner dummy"),
    (dict(dummies="rail", pattern="DABCDCBAD"), "inner dummy"),
])
def test_bad_dummies_are_refused_before_anything_is_drawn(parameters, words, tmp_path):
    check_refused(tmp_path, MirrorError, words, mirror_array, **parameters)
