import klayout.db as db
import pytest

from jointcells import pcell
from jointcells.pattern import PatternError
from jointcells.resistor_array import resistor_array
from layouts import (
    GRID, centroid, check_pins, check_refused, flat, layer_index, off_grid, probe_net, read, write_block)

TEST_CELLS = {
    "min": (0.5, 0.5, 2, "ABBA"),
    "typ": (2.0, 10.0, 4, "ABBAABBA"),
    "max": (2.0, 14.845, 8, "ABBA" * 4),
}

PATTERNS = [
    (2, "ABBA", True),
    (2, "BAAB", False),
    (4, "ABBAABBA", True),
    (8, "ABBA" * 4, True),
    (2, "ABCCBA", True),
    (4, "ABCCBAABCCBA", False),
]


def build(tmp_path, w, l, units, pattern, dummies=True, file="array.gds"):
    _, block, path = write_block(tmp_path / file, resistor_array, w, l, units, pattern, dummies=dummies)
    return block, path


def metal1_nets(layout, top):
    """Net of the Metal1 at a point: the label's name, or an id for an unlabelled net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metal = l2n.make_polygon_layer(layer_index(layout, "Metal1"), "metal1")
    text = l2n.make_text_layer(layer_index(layout, "Metal1.text"), "metal1_text")
    l2n.connect(metal)
    l2n.connect(metal, text)
    l2n.extract_netlist()

    return lambda point: probe_net(l2n, metal, point, "Metal1")


def drawn_chains(layout, top):
    """Each resistor's units, traced from its first pin to its last over Metal1 and the rppd bodies."""
    probe = metal1_nets(layout, top)
    contacts = list(flat(layout, top, "Cont").each())
    units = []
    for body in sorted((polygon.bbox() for polygon in flat(layout, top, "PolyRes").each()),
                       key=lambda body: body.left):
        below = [contact.bbox() for contact in contacts if body.left <= contact.bbox().left
                 and contact.bbox().right <= body.right and contact.bbox().top <= body.bottom]
        above = [contact.bbox() for contact in contacts if body.left <= contact.bbox().left
                 and contact.bbox().right <= body.right and contact.bbox().bottom >= body.top]
        nearest_below = max(below, key=lambda contact: contact.top)
        nearest_above = min(above, key=lambda contact: contact.bottom)
        units.append((body, probe(nearest_below.center()), probe(nearest_above.center())))

    chains = {}
    letters = sorted({net[0] for _, low, high in units for net in (low, high) if net[:1].isalpha() and
                      net.endswith("1")})
    for letter in letters:
        net, chain, left = f"{letter}1", [], list(units)
        while net != f"{letter}2":
            found = [unit for unit in left if net in unit[1:]]
            assert len(found) == 1, f"{letter}: {len(found)} units on net {net}"
            body, low, high = found[0]
            left.remove(found[0])
            chain.append(body)
            net = high if net == low else low
        chains[letter] = chain
    dummies = [body for body, low, high in units if low == high == "SUB"]
    return chains, dummies, len(units)


@pytest.mark.parametrize("point", TEST_CELLS)
def test_every_shape_on_grid(tmp_path, point):
    _, path = build(tmp_path, *TEST_CELLS[point])
    # the rppd PCell writes its value as a text at the body's centre, which is not geometry
    bad = off_grid(*read(path), skip_pcell_texts=True)
    assert not bad, bad[:10]


@pytest.mark.parametrize("point", TEST_CELLS)
def test_pins_labelled_inside_their_metal(tmp_path, point):
    block, path = build(tmp_path, *TEST_CELLS[point])
    assert list(block.pins) == ["A1", "A2", "B1", "B2", "SUB"]
    assert {block.pin(name).layer for name in block.pins} == {"Metal1"}
    check_pins(*read(path), block)


@pytest.mark.parametrize("units, pattern, dummies", PATTERNS)
def test_drawn_chains_share_one_centroid(tmp_path, units, pattern, dummies):
    block, path = build(tmp_path, 1.0, 2.0, units, pattern, dummies)
    layout, top = read(path)
    chains, dummy_units, count = drawn_chains(layout, top)
    letters = sorted(set(pattern))
    assert sorted(chains) == letters
    assert {letter: len(chain) for letter, chain in chains.items()} == {letter: units for letter in letters}
    assert len(dummy_units) == (2 if dummies else 0)
    assert count == units * len(letters) + len(dummy_units)
    first = centroid(box.center() for box in chains["A"])
    for letter in letters[1:]:
        other = centroid(box.center() for box in chains[letter])
        assert abs(other[0] - first[0]) <= GRID and abs(other[1] - first[1]) <= GRID, (letter, first, other)
    assert sorted(block.units["A"]) == sorted(chains["A"])


def test_dummies_sit_at_both_ends(tmp_path):
    block, path = build(tmp_path, 0.5, 0.5, 2, "ABBA")
    layout, top = read(path)
    _, dummy_units, _ = drawn_chains(layout, top)
    bodies = sorted(polygon.bbox().left for polygon in flat(layout, top, "PolyRes").each())
    assert sorted(box.left for box in dummy_units) == [bodies[0], bodies[-1]]


@pytest.mark.parametrize("pattern, message", [
    ("AABB", "not common-centroid"),
    ("ABAB", "not common-centroid"),
    ("ABXA", "unknown letters X"),
    ("abba", "unknown letters"),
    ("ABDBA", "dummy between resistors"),
    ("AB/BA", "single row"),
    ("", "empty row"),
    ("ABABBABA", "would cross"),
])
def test_bad_pattern_is_refused_before_drawing(tmp_path, pattern, message):
    check_refused(tmp_path, PatternError, message, resistor_array, 1.0, 2.0, 4 if len(pattern) == 8 else 2, pattern)


def test_unit_count_must_match_the_pattern():
    with pytest.raises(PatternError, match="units = 4"):
        resistor_array(pcell.new_layout(), 1.0, 2.0, 4, "ABBA")
    with pytest.raises(PatternError, match="not a count"):
        resistor_array(pcell.new_layout(), 1.0, 2.0, 0, "ABBA")


@pytest.mark.parametrize("w, l", [(0.495, 2.0), (1.0, 0.495), (0.0, 2.0), (1.0, -1.0)])
def test_below_minimum_size_is_refused(tmp_path, w, l):
    layout = pcell.new_layout()
    with pytest.raises(pcell.PCellError, match="under the kit minimum of 0.5 um"):
        resistor_array(layout, w, l, 2, "ABBA")
    assert layout.cells() == 0


def test_minimum_size_is_accepted(tmp_path):
    _, path = build(tmp_path, 0.5, 0.5, 2, "ABBA")
    layout, top = read(path)
    assert top.name == "resistor_array_w500_l500_u2_DABBAD"


def test_length_as_text_is_refused():
    with pytest.raises(pcell.PCellError, match="length in um"):
        resistor_array(pcell.new_layout(), "2u", 10.0, 2, "ABBA")


def test_lengths_are_snapped(tmp_path):
    _, path = build(tmp_path, 1.0012, 2.0038, 2, "ABBA")
    layout, top = read(path)
    body = next(flat(layout, top, "PolyRes").each()).bbox()
    assert (body.width(), body.height()) == (1000, 2005)
    assert top.name.startswith("resistor_array_w1000_l2005_")


def test_same_parameters_give_the_same_bytes(tmp_path):
    _, first = build(tmp_path, *TEST_CELLS["typ"], file="first.gds")
    _, second = build(tmp_path, *TEST_CELLS["typ"], file="second.gds")
    assert first.read_bytes() == second.read_bytes()


def test_one_resistor_alone_is_a_chain_of_its_units(tmp_path):
    block, path = build(tmp_path, 1.0, 10.0, 4, "AAAA")
    assert list(block.pins) == ["A1", "A2", "SUB"]
    check_pins(*read(path), block)
    assert block.row == "DAAAAD"
    chains, dummy_units, _ = drawn_chains(*read(path))
    assert list(chains) == ["A"] and len(chains["A"]) == 4
    assert sorted(block.units["A"]) == sorted(chains["A"])
    assert len(dummy_units) == 2
