import klayout.db as db
import pytest

from jointcells import gds, pcell
from jointcells.npn_pair import PINS, npn_pair
from jointcells.pattern import PatternError, two_device_grid
from jointcells.pdk import load_kit

GRID = 5

TEST_CELLS = {
    "min": ("AB/BA", False),
    "typ": ("/".join(two_device_grid(2, 4)), True),
    "max": ("/".join(two_device_grid(8, 8)), False),
}


def build(tmp_path, pattern, dummies=False, name=None, file="pair.gds"):
    layout = pcell.new_layout()
    block = npn_pair(layout, pattern, dummies=dummies, name=name)
    return layout, block, gds.write(layout, block.cell, tmp_path / file)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def layer_index(layout, name):
    return layout.layer(*load_kit().layer(name))


def off_grid_points(shape):
    if shape.is_text():
        points = [shape.text_pos]
    else:
        polygon = shape.polygon
        points = list(polygon.each_point_hull()) if polygon is not None else []
    return [point for point in points if point.x % GRID or point.y % GRID]


@pytest.mark.parametrize("point", TEST_CELLS)
def test_every_shape_on_grid(tmp_path, point):
    pattern, dummies = TEST_CELLS[point]
    _, _, path = build(tmp_path, pattern, dummies)
    layout, top = read(path)
    bad = []
    for index in layout.layer_indexes():
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            # the npn13G2 PCell places its own annotation texts off the grid; only geometry is checked there
            if not (shape.is_text() and shapes.cell_index() != top.cell_index()):
                moved = [shapes.trans() * point for point in off_grid_points(shape)]
                bad += [(layout.get_info(index).to_s(), point) for point in moved]
            shapes.next()
    assert not bad, bad[:10]


@pytest.mark.parametrize("point", TEST_CELLS)
def test_pins_labelled_on_metal(tmp_path, point):
    pattern, dummies = TEST_CELLS[point]
    _, block, path = build(tmp_path, pattern, dummies)
    layout, top = read(path)
    assert set(block.pins) == set(PINS)
    for name in PINS:
        metal = block.pin(name).layer
        texts = [shape for shape in top.shapes(layer_index(layout, metal + ".text")).each()
                 if shape.is_text() and shape.text_string == name]
        assert len(texts) == 1, f"{name}: {len(texts)} labels on {metal}.text"
        pin_shapes = db.Region(top.shapes(layer_index(layout, metal + ".pin")))
        under = [polygon for polygon in pin_shapes.each() if polygon.bbox().contains(texts[0].text_pos)]
        assert under, f"{name} label has no {metal}.pin shape under it"
        drawn = db.Region(top.begin_shapes_rec(layer_index(layout, metal))).merged()
        for polygon in under:
            assert (db.Region(polygon) - drawn).is_empty(), f"{name} pin sticks out of its {metal}"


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
    ("DABBAD/DBAABD", False),
])
def test_centroids_coincide(pattern, dummies):
    layout = pcell.new_layout()
    block = npn_pair(layout, pattern, dummies=dummies)
    centres = emitter_centres(layout, block)
    placed = sum(len(points) for points in block.units.values())
    assert placed == len(centres)
    sums = {}
    for device in "AB":
        points = [centres[(point.x, point.y)] for point in block.units[device]]
        sums[device] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    assert len(block.units["A"]) == len(block.units["B"])
    assert abs(sums["A"][0] - sums["B"][0]) <= GRID and abs(sums["A"][1] - sums["B"][1]) <= GRID, sums


@pytest.mark.parametrize("pattern, message", [
    ("AABB", "not common-centroid"),
    ("AB/AB", "not common-centroid"),
    ("AX/XA", "unknown letters X"),
    ("ABA", "equal counts"),
    ("ABA/BDB/ABA", "walled in"),
])
def test_bad_pattern_refused_before_drawing(tmp_path, pattern, message):
    layout = pcell.new_layout()
    with pytest.raises(PatternError, match=message):
        block = npn_pair(layout, pattern)
        gds.write(layout, block.cell, tmp_path / "refused.gds")
    assert layout.cells() == 0
    assert not list(tmp_path.iterdir())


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
    assert len(instances) == 64
    assert all(instance.size() == 1 for instance in instances)
    for instance in instances:
        parameters = instance.pcell_parameters_by_name()
        assert parameters["Nx"] == 1 and str(parameters["m"]) == "1"
    assert len(block.units["A"]) == 32 and len(block.units["B"]) == 32 and not block.units["D"]
    _, top = read(path)
    references = [instance for instance in top.each_inst() if instance.cell.name.startswith("npn13G2")]
    assert len(references) == 64
