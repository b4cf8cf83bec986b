import klayout.db as db
import pytest

from jointcells import pcell
from jointcells.capacitor_array import capacitor_array, checked_size
from jointcells.pattern import PatternError, two_device_grid
from layouts import (
    GRID, centroid, check_pins, check_refused, flat, layer_index, off_grid, probe_net, read, write_block)

TEST_CELLS = {
    "min": (1.145, 1.145, 2, "AB/BA"),
    "typ": (5.0, 5.0, 2, "AB/BA"),
    "max": (15.76, 15.76, 4, "/".join(two_device_grid(2, 4))),
}

PATTERNS = [
    (2, "AB/BA", True),
    (2, "ABBA", True),
    (4, "/".join(two_device_grid(2, 4)), True),
    (8, "/".join(two_device_grid(4, 4)), False),
    (4, "ABBA/BAAB", True),
    (2, "ABC/CBA", True),
]

CONDUCTORS = ["Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def build(tmp_path, w, l, units, pattern, dummies=True, file="array.gds"):
    _, block, path = write_block(tmp_path / file, capacitor_array, w, l, units, pattern, dummies=dummies)
    return block, path


def plate_nets(layout, top):
    """Top and bottom plate net of every drawn MIM, by the labels the wiring reaches."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_polygon_layer(layer_index(layout, name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for metal in ("Metal4", "Metal5", "TopMetal1"):
        l2n.connect(layers[metal], l2n.make_text_layer(layer_index(layout, metal + ".text"), metal + "_text"))
    l2n.extract_netlist()

    def probe(name, point):
        return probe_net(l2n, layers[name], point, name)

    units = {}
    for polygon in flat(layout, top, "MIM").each():
        mim = polygon.bbox()
        units.setdefault((probe("TopMetal1", mim.center()), probe("Metal5", mim.center())), []).append(mim)
    return units


@pytest.mark.parametrize("point", TEST_CELLS)
def test_every_shape_on_grid(tmp_path, point):
    _, path = build(tmp_path, *TEST_CELLS[point])
    bad = off_grid(*read(path))
    assert not bad, bad[:10]


@pytest.mark.parametrize("point", TEST_CELLS)
def test_pins_labelled_inside_their_metal(tmp_path, point):
    block, path = build(tmp_path, *TEST_CELLS[point])
    assert list(block.pins) == ["TA", "BA", "TB", "BB", "DUM"]
    assert [block.pin(name).layer for name in block.pins] == ["TopMetal1", "Metal5", "TopMetal1", "Metal5", "Metal5"]
    check_pins(*read(path), block)


@pytest.mark.parametrize("units, pattern, dummies", PATTERNS)
def test_drawn_plates_share_one_centroid(tmp_path, units, pattern, dummies):
    block, path = build(tmp_path, 2.0, 3.0, units, pattern, dummies)
    layout, top = read(path)
    plates = plate_nets(layout, top)
    letters = sorted(set(pattern) - {"/"})
    expected = {(f"T{letter}", f"B{letter}") for letter in letters}
    if dummies:
        expected.add(("DUM", "DUM"))
    assert set(plates) == expected
    for letter in letters:
        assert len(plates[(f"T{letter}", f"B{letter}")]) == units
    first = centroid(box.center() for box in plates[("TA", "BA")])
    for letter in letters[1:]:
        other = centroid(box.center() for box in plates[(f"T{letter}", f"B{letter}")])
        assert abs(other[0] - first[0]) <= GRID and abs(other[1] - first[1]) <= GRID, (letter, first, other)
    assert sorted(block.units["A"]) == sorted(plates[("TA", "BA")])


def test_dummies_surround_the_grid(tmp_path):
    _, path = build(tmp_path, *TEST_CELLS["typ"])
    layout, top = read(path)
    plates = plate_nets(layout, top)
    dummies = plates[("DUM", "DUM")]
    active = db.Region(plates[("TA", "BA")] + plates[("TB", "BB")]).bbox()
    assert len(dummies) == 12
    assert all(not active.overlaps(box) for box in dummies)
    everything = db.Region(dummies).bbox()
    assert everything.left < active.left and everything.right > active.right
    assert everything.bottom < active.bottom and everything.top > active.top


def test_no_metal5_reaches_under_another_mim(tmp_path):
    _, path = build(tmp_path, *TEST_CELLS["max"])
    layout, top = read(path)
    metal5 = flat(layout, top, "Metal5")
    mims = flat(layout, top, "MIM")
    for polygon in mims.each():
        own = db.Region(polygon)
        plate = metal5.interacting(own)
        assert plate.count() == 1
        assert plate.interacting(mims - own).is_empty()


@pytest.mark.parametrize("pattern, message", [
    ("AB/AB", "not common-centroid"),
    ("AABB", "not common-centroid"),
    ("AB/BX", "unknown letters X"),
    ("ab/ba", "unknown letters"),
    ("AB/B", "different lengths"),
    ("", "empty row"),
])
def test_bad_pattern_is_refused_before_drawing(tmp_path, pattern, message):
    check_refused(tmp_path, PatternError, message, capacitor_array, 2.0, 2.0, 2, pattern)


def test_unit_count_must_match_the_pattern():
    with pytest.raises(PatternError, match="units = 3"):
        capacitor_array(pcell.new_layout(), 2.0, 2.0, 3, "AB/BA")
    with pytest.raises(PatternError, match="not a count"):
        capacitor_array(pcell.new_layout(), 2.0, 2.0, 0, "AB/BA")


@pytest.mark.parametrize("w, l, message", [
    (1.135, 2.0, "under the kit minimum of 1.14 um"),
    (2.0, 1.135, "under the kit minimum of 1.14 um"),
    (1.14, 1.14, "under the 1.3 um2 of MIM.f"),
    (75.0, 75.005, "over the 5625.0 um2 of MIM.g"),
    ("5u", 5.0, "length in um"),
])
def test_size_outside_the_kit_limits_is_refused(w, l, message):
    layout = pcell.new_layout()
    with pytest.raises(pcell.PCellError, match=message):
        capacitor_array(layout, w, l, 2, "AB/BA")
    assert layout.cells() == 0


def test_sizes_at_the_kit_limits_are_accepted():
    assert checked_size(1.14, 1.145) == [1140, 1145]
    assert checked_size(75.0, 75.0) == [75000, 75000]


def test_lengths_are_snapped(tmp_path):
    _, path = build(tmp_path, 2.0012, 3.0038, 2, "AB/BA")
    layout, top = read(path)
    mim = next(flat(layout, top, "MIM").each()).bbox()
    assert (mim.width(), mim.height()) == (2000, 3005)
    assert top.name == "capacitor_array_w2000_l3005_u2_DDDD_DABD_DBAD_DDDD"


def test_same_parameters_give_the_same_bytes(tmp_path):
    _, first = build(tmp_path, *TEST_CELLS["typ"], file="first.gds")
    _, second = build(tmp_path, *TEST_CELLS["typ"], file="second.gds")
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("dummies, pins", [(False, ["TA", "BA"]), (True, ["TA", "BA", "DUM"])])
def test_one_capacitor_alone_is_drawn(tmp_path, dummies, pins):
    block, path = build(tmp_path, 12.0, 12.0, 1, "A", dummies=dummies)
    assert list(block.pins) == pins
    check_pins(*read(path), block)
    units = plate_nets(*read(path))
    assert len(units[("TA", "BA")]) == 1
    assert sum(len(each) for each in units.values()) == (9 if dummies else 1)
