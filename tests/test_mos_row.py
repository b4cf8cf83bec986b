import klayout.db as db
import pytest

from jointcells import gds, pcell
from jointcells.mos_row import RowDevice, RowError, _pack, _span, mos_row
from jointcells.pdk import load_kit
from layout.testcells import mirror_array as testcells
from layouts import GRID, check_pins, check_refused, flat, layer_index, off_grid, read, write_block
from test_mirror_array import extract_devices

ROW = testcells.ROWS["tc_mos_row"]


def build(tmp_path, flavour=ROW["flavour"], polarity=ROW["polarity"], devices=ROW["devices"], **options):
    return write_block(tmp_path / "row.gds", mos_row, flavour, polarity, devices, **options)


def part_of(block, where):
    found = [index for index, activ in enumerate(block.parts) if activ.contains(where)]
    return found[0] if found else None


# pins and devices

def test_one_pin_for_each_net(tmp_path):
    _, block, path = build(tmp_path)
    assert set(block.pins) == {"DA", "DB", "DC", "VB", "VC", "SC", "VDD"}
    assert all(len(pins) == 1 for pins in block.pins.values())
    assert block.pin("VDD").layer == "Metal1" and block.rail == "VDD"
    assert all(block.pin(net).layer == "Metal2" for net in block.pins if net != "VDD")
    check_pins(*read(path), block)


def test_every_device_is_drawn_on_its_own_nets(tmp_path):
    _, block, path = build(tmp_path)
    devices = extract_devices(*read(path))
    assert len(devices) == sum(device.fingers for device in ROW["devices"]) + 2
    for index, device in enumerate(ROW["devices"]):
        fingers = [nets for where, nets in devices if part_of(block, where) == index]
        assert len(fingers) == device.fingers, index
        for nets in fingers:
            assert {nets["S"], nets["D"]} == {device.source, device.drain} and nets["G"] == device.gate, (index, nets)


def test_dummies_sit_on_the_rail_with_diffusion_of_their_own(tmp_path):
    _, block, path = build(tmp_path)
    layout, top = read(path)
    dummies = [nets for where, nets in extract_devices(layout, top)
               if any(dummy.contains(where) for dummy in block.rail_dummies)]
    assert len(dummies) == 2 and all(set(nets.values()) == {"VDD"} for nets in dummies)
    activ = flat(layout, top, "Activ") & db.Region(block.ring.inner)
    boxes = sorted((polygon.bbox() for polygon in activ.each()), key=lambda shape: shape.left)
    assert boxes == [block.rail_dummies[0]] + block.parts + [block.rail_dummies[1]]
    space = load_kit().rule_nm("Act.b")
    assert {second.left - first.right for first, second in zip(boxes, boxes[1:])} == {space}


def test_unequal_widths_and_lengths_are_drawn_as_given(tmp_path):
    _, block, path = build(tmp_path)
    layout, top = read(path)
    gates = flat(layout, top, "GatPoly") & flat(layout, top, "Activ")
    for index, device in enumerate(ROW["devices"]):
        drawn = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each()
                 if block.parts[index].contains(polygon.bbox().center())}
        assert drawn == {(round(device.l * 1000), round(device.w * 1000))}, index


def test_every_shape_and_label_is_on_the_grid(tmp_path):
    _, _, path = build(tmp_path)
    bad = off_grid(*read(path))
    assert not bad, bad[:10]


@pytest.mark.parametrize("flavour, polarity, rail, implant", [
    ("lv", "n", "VSS", "pSD"), ("hv", "n", "VSS", "pSD"), ("lv", "p", "VDD", "NWell"), ("hv", "p", "VDD", "NWell"),
])
def test_every_flavour_ties_its_rail(flavour, polarity, rail, implant, tmp_path):
    devices = [RowDevice("OUT", "IN", rail, 1.0, 0.5, 2), RowDevice("IN", "IN", "TAIL", 0.5, 0.5, 1)]
    _, block, path = build(tmp_path, flavour, polarity, devices, dummy_fingers=2)
    layout, top = read(path)
    ring = db.Region(block.ring.outer) - db.Region(block.ring.inner)
    assert (ring - flat(layout, top, implant)).is_empty()
    found = extract_devices(layout, top)
    assert len(found) == 2 + 1 + 2 * 2
    assert sum(1 for where, nets in found if part_of(block, where) is None and set(nets.values()) == {rail}) == 4
    assert {nets["G"] for where, nets in found if part_of(block, where) is not None} == {"IN"}
    assert set(block.pins) == {"OUT", "IN", "TAIL", rail}


def test_a_cut_riser_leaves_the_gates_unnamed(tmp_path):
    # with VB's Metal3 riser gone its gate track carries no label, so the measure must see the break
    _, block, path = build(tmp_path)
    layout, top = read(path)
    top.shapes(layer_index(layout, "Metal3")).clear()
    gates = {nets["G"] for where, nets in extract_devices(layout, top) if part_of(block, where) in (0, 1, 2)}
    assert len(gates) == 1 and gates != {"VB"}


def test_same_row_gives_the_same_bytes(tmp_path):
    paths = []
    for run in range(2):
        layout = pcell.new_layout()
        block = mos_row(layout, "lv", "n", [RowDevice("D1", "G", "VSS", 1.0, 1.0, 2)])
        paths.append(gds.write(layout, block.cell, tmp_path / f"run{run}.gds"))
        assert block.cell.name == "mos_row_lvn_1000x1000f2"
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_dicts_serve_as_devices():
    layout = pcell.new_layout()
    block = mos_row(layout, "lv", "n", [dict(drain="D1", gate="G", source="VSS", w=1.0, l=0.5, fingers=2)])
    assert set(block.pins) == {"D1", "G", "VSS"}


# tracks

def test_tracks_share_a_row_at_the_metal_space_and_not_a_grid_step_closer():
    space = load_kit().rule_nm("Mn.b")
    assert _pack({"A": (0, 500), "B": (500 + space, 900)}, space) == ({"A": 0, "B": 0}, 1)
    assert _pack({"A": (0, 500), "B": (500 + space - GRID, 900)}, space) == ({"A": 0, "B": 1}, 2)
    assert _pack({"B": (0, 500), "A": (500 + space - GRID, 900)}, space) == ({"B": 0, "A": 1}, 2)


def test_a_short_track_grows_to_the_least_area_and_a_long_one_keeps_its_ends():
    assert _span([100, 400], 480, GRID) == (10, 490)
    assert _span([400, 100], 480, GRID) == (10, 490)
    assert _span([0, 480], 480, GRID) == (0, 480)
    assert _span([0, 475], 480, GRID) == (-5, 480)
    assert _span([900, 0, 300], 480, GRID) == (0, 900)


# refusals

GOOD = RowDevice("D1", "G1", "VSS", 1.0, 0.5, 2)


@pytest.mark.parametrize("flavour, polarity, devices, options, words", [
    ("lv", "x", [GOOD], {}, "polarity"),
    ("mv", "n", [GOOD], {}, "flavour"),
    ("lv", "n", [], {}, "at least one"),
    ("lv", "n", None, {}, "not a list"),
    ("lv", "n", "D1 G1 VSS", {}, "not a list"),
    ("lv", "n", [("D1", "G1", "VSS", 1.0, 0.5, 2)], {}, "not a RowDevice"),
    ("lv", "n", [dict(drain="D1", gate="G1", source="VSS", w=1.0, l=0.5, width=2)], {}, "width"),
    ("lv", "n", [RowDevice("D1", "G1", "vss", 1.0, 0.5)], {}, "only in case"),
    ("lv", "p", [RowDevice("D1", "Vdd", "VDD", 1.0, 0.5)], {}, "only in case"),
    ("lv", "n", [GOOD, RowDevice("d1", "G1", "VSS", 1.0, 0.5)], {}, "only in case"),
    ("lv", "n", [RowDevice("D1", "G1", "D1", 1.0, 0.5)], {}, "drain and source"),
    ("lv", "n", [RowDevice("", "G1", "VSS", 1.0, 0.5)], {}, "not a name"),
    ("lv", "n", [RowDevice("1D", "G1", "VSS", 1.0, 0.5)], {}, "not a name"),
    ("lv", "n", [RowDevice("D-1", "G1", "VSS", 1.0, 0.5)], {}, "not a name"),
    ("lv", "n", [RowDevice("D1", None, "VSS", 1.0, 0.5)], {}, "not a name"),
    ("lv", "n", [RowDevice("D1", "G1", "VSS", 1.0, 0.5, 0)], {}, "finger count"),
    ("lv", "n", [RowDevice("D1", "G1", "VSS", 1.0, 0.5, 2.0)], {}, "finger count"),
    ("lv", "n", [RowDevice("D1", "G1", "VSS", 1.0, 0.5, True)], {}, "finger count"),
    ("lv", "n", [RowDevice("D1", "G1", "VSS", 0.29, 0.5)], {}, "contacts"),
    ("lv", "n", [RowDevice("D1", "G1", "VSS", 1.0, 0.125)], {}, "kit minimum"),
    ("hv", "n", [RowDevice("D1", "G1", "VSS", 1.0, 0.44)], {}, "kit minimum"),
    ("lv", "n", [GOOD, RowDevice("D2", "G1", "VSS", "1u", 0.5)], {}, "device 1: w"),
    ("lv", "n", [GOOD], dict(dummy_fingers=0), "finger count"),
])
def test_bad_row_is_refused_before_anything_is_drawn(flavour, polarity, devices, options, words, tmp_path):
    check_refused(tmp_path, RowError, words, mos_row, flavour, polarity, devices, **options)


def test_same_cell_twice_in_one_layout_is_refused():
    layout = pcell.new_layout()
    mos_row(layout, "lv", "n", [GOOD])
    with pytest.raises(RowError, match="already exists"):
        mos_row(layout, "lv", "n", [GOOD])
