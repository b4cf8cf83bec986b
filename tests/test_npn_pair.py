import klayout.db as db
import pytest

from jointcells import pcell
from jointcells.checks.guard_rings import judge
from jointcells import npn_pair as npn_pair_module
from jointcells.npn_pair import (
    MIDDLE_BASE_LAYER, PINS, ROW_LAYERS, ROW_TRACK_NM, island_nm, npn_pair, row_layers)
from jointcells.pdk import load_kit
from jointcells.pattern import PatternError, two_device_grid
from jointcells.route import RouteError
from layouts import (
    GRID, centroid, check_pins, check_refused, layer_index, off_grid, read, write_block)

TEST_CELLS = {
    "min": ("AB/BA", False),
    "typ": ("/".join(two_device_grid(2, 4)), True),
    "8x8": ("/".join(two_device_grid(8, 8)), False),
    "max": ("/".join(two_device_grid(8, 12)), False),
}


def build(tmp_path, pattern, dummies=False, name=None, file="pair.gds"):
    return write_block(tmp_path / file, npn_pair, pattern, dummies=dummies, name=name)


@pytest.mark.parametrize("point", TEST_CELLS)
def test_every_shape_on_grid(tmp_path, point):
    pattern, dummies = TEST_CELLS[point]
    _, _, path = build(tmp_path, pattern, dummies)
    # the npn13G2 PCell places its own annotation texts off the grid, so only geometry is checked there
    bad = off_grid(*read(path), skip_pcell_texts=True)
    assert not bad, bad[:10]


@pytest.mark.parametrize("point", TEST_CELLS)
def test_pins_labelled_on_metal(tmp_path, point):
    pattern, dummies = TEST_CELLS[point]
    _, block, path = build(tmp_path, pattern, dummies)
    assert set(block.pins) == set(PINS)
    check_pins(*read(path), block)


def emitter_centres(layout, block):
    """Emitter window centre of every placed npn13G2, from the instances themselves."""
    window = layer_index(layout, "EmWind")
    centres = {}
    for instance in block.cell.each_inst():
        assert instance.is_pcell() and instance.pcell_declaration().name() == "npn13G2"
        local = db.Region(instance.cell.begin_shapes_rec(window)).bbox()
        centres[(instance.trans.disp.x, instance.trans.disp.y)] = instance.trans * local.center()
    return centres


@pytest.mark.parametrize("pattern, dummies", [
    ("AB/BA", False), ("BA/AB", True), ("ABBA/BAAB", False), ("A/B/B/A", False),
    ("/".join(two_device_grid(2, 4)), True), ("/".join(two_device_grid(3, 4)), False),
    ("/".join(two_device_grid(4, 4)), True), ("/".join(two_device_grid(4, 6)), False),
    ("/".join(two_device_grid(8, 8)), False), ("/".join(two_device_grid(8, 8)), True),
    ("/".join(two_device_grid(8, 12)), False),
    ("DABBAD/DBAABD", False),
])
def test_centroids_coincide(pattern, dummies):
    layout = pcell.new_layout()
    block = npn_pair(layout, pattern, dummies=dummies)
    centres = emitter_centres(layout, block)
    placed = sum(len(points) for points in block.units.values())
    assert placed == len(centres)
    means = {device: centroid(centres[(point.x, point.y)] for point in block.units[device]) for device in "AB"}
    assert len(block.units["A"]) == len(block.units["B"])
    assert abs(means["A"][0] - means["B"][0]) <= GRID and abs(means["A"][1] - means["B"][1]) <= GRID, means


@pytest.mark.parametrize("pattern, message", [
    ("AABB", "not common-centroid"),
    ("AB/AB", "not common-centroid"),
    ("AX/XA", "unknown letters X"),
    ("ABA", "equal counts"),
    ("ABA/BDB/ABA", "walled in"),
])
def test_bad_pattern_refused_before_drawing(tmp_path, pattern, message):
    check_refused(tmp_path, PatternError, message, npn_pair, pattern)


@pytest.mark.parametrize("nx", [0, 11, 1.5])
def test_emitter_count_out_of_range(nx):
    layout = pcell.new_layout()
    with pytest.raises(pcell.PCellError, match="outside"):
        npn_pair(layout, "AB/BA", nx=nx)
    assert layout.cells() == 0


def test_same_parameters_same_bytes(tmp_path):
    pattern = "/".join(two_device_grid(2, 4))
    first_layout, first, one = build(tmp_path, pattern, True, file="one.gds")
    second_layout, second, two = build(tmp_path, pattern, True, file="two.gds")
    assert first.cell.name == second.cell.name
    assert one.read_bytes() == two.read_bytes()
    other_layout, other, _ = build(tmp_path, pattern, False, file="three.gds")
    assert other.cell.name != first.cell.name


def test_input_pair_has_separate_instances(tmp_path):
    pattern, dummies = TEST_CELLS["max"]
    layout, block, path = build(tmp_path, pattern, dummies)
    instances = [instance for instance in block.cell.each_inst()
                 if instance.is_pcell() and instance.pcell_declaration().name() == "npn13G2"]
    assert len(instances) == 96
    assert all(instance.size() == 1 for instance in instances)
    for instance in instances:
        parameters = instance.pcell_parameters_by_name()
        assert parameters["Nx"] == 1 and str(parameters["m"]) == "1"
    assert len(block.units["A"]) == 48 and len(block.units["B"]) == 48 and not block.units["D"]
    _, top = read(path)
    references = [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]
    assert len(references) == 96


@pytest.mark.parametrize("ring", [True, False])
def test_a_pair_without_its_ring_has_no_sub_pin_and_fails_the_ring_check(tmp_path, ring):
    _, block, path = write_block(tmp_path / "pair.gds", npn_pair, "AB/BA", ring=ring)
    assert set(block.pins) == (set(PINS) if ring else set(PINS) - {"SUB"})
    check_pins(*read(path), block)
    findings = judge(path).findings
    if ring:
        assert findings == []
    else:
        assert len(findings) == 1 and findings[0].startswith("no guard ring encloses npn13G2 at "), findings


def test_dummies_without_the_ring_are_refused():
    with pytest.raises(RouteError, match="nothing to tie its dummies to"):
        npn_pair(pcell.new_layout(), "AB/BA", dummies=True, ring=False)


def _long_tracks(layout, cell, layer, least_nm):
    """Boxes at least least_nm long in x, left unmerged because a Metal4 track merges with its bus."""
    region = pcell.layer_region(layout, cell, layer)
    return [polygon.bbox() for polygon in region.each() if polygon.bbox().width() >= least_nm]


@pytest.mark.parametrize("pattern, tracks", [
    # rows of one device: collectors on Metal3, emitters on Metal4, bases on Metal5 but Metal3 in the middle rows
    ("AAAA/BBBB/BBBB/AAAA", {"Metal2": 0, "Metal3": 6, "Metal4": 4, "Metal5": 2}),
    # checkerboard: both devices' tracks in every row, collectors and bases on Metal2, emitters on Metal3
    ("ABAB/BABA/BABA/ABAB", {"Metal2": 16, "Metal3": 8, "Metal4": 0, "Metal5": 0}),
])
def test_a_row_of_one_device_draws_only_its_own_tracks(pattern, tracks):
    layout = pcell.new_layout()
    block = npn_pair(layout, pattern)
    least = 3 * block.unit.pitch_x
    found = {layer: _long_tracks(layout, block.cell, layer, least) for layer in tracks}
    assert {layer: len(boxes) for layer, boxes in found.items()} == tracks
    if "AAAA" in pattern:
        assert {track.height() for boxes in found.values() for track in boxes} == {ROW_TRACK_NM}


@pytest.mark.parametrize("height, middle", [(8, {3, 4}), (4, {1, 2}), (5, {1, 2}), (2, {0, 1})])
def test_only_the_bases_facing_across_the_middle_leave_metal5(height, middle):
    for level in range(height):
        layers = row_layers(level, height)
        assert layers["B"] == (MIDDLE_BASE_LAYER if level in middle else ROW_LAYERS["B"]), level
        assert layers["C"] == ROW_LAYERS["C"] and layers["E"] == ROW_LAYERS["E"]


def test_island_is_the_least_square_of_mn_d_on_whole_grid_pairs():
    side = island_nm()
    area = round(load_kit().rule_um("Mn.d") * 1e6)
    assert side * side >= area and (side - 2 * GRID) ** 2 < area
    assert side % (2 * GRID) == 0


def test_every_metal_island_of_the_rows_meets_its_area():
    layout = pcell.new_layout()
    block = npn_pair(layout, "AAAA/BBBB/BBBB/AAAA")
    area = round(load_kit().rule_um("Mn.d") * 1e6)
    for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
        region = pcell.layer_region(layout, block.cell, layer).merged()
        small = [polygon.bbox() for polygon in region.each() if polygon.area() < area]
        assert not small, (layer, small[:5])


@pytest.mark.parametrize("edge, drawn", [(750, True), (755, False)])
def test_buses_keep_mn_b_from_the_end_units_landings(monkeypatch, edge, drawn):
    # with 5.8 um units, a bus edge of 750 nm leaves exactly Mn.b between the innermost bus and the landings
    monkeypatch.setattr(npn_pair_module, "BUS_EDGE_NM", edge)
    layout = pcell.new_layout()
    if drawn:
        npn_pair(layout, "AB/BA")
    else:
        with pytest.raises(RouteError, match="no room for three buses"):
            npn_pair(layout, "AB/BA")
