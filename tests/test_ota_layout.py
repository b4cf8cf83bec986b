"""The OTA layout generator: every device drawn once, its choices at their limits, and the ring rule on its GDS."""

import copy
import importlib.util
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "ota.json"

spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "layout" / "ota.py")
ota = importlib.util.module_from_spec(spec)
sys.modules["ota_layout"] = ota
spec.loader.exec_module(ota)

from jointcells import gds, pcell  # noqa: E402
from jointcells.checks import guard_rings  # noqa: E402


def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout, cell = ota.draw(sizes())
    path = gds.write(layout, cell, tmp_path_factory.mktemp("ota") / "ota.gds")
    return layout, cell, path


def test_every_netlist_device_is_in_exactly_one_part(drawn):
    layout, _, _ = drawn
    names = [member for part in layout.made.values() for member in part.devices]
    table = ota.devices(sizes())
    assert sorted(names) == sorted(table)
    assert len(names) == len(set(names)) == 181


def test_every_part_is_placed_once_in_the_top_cell(drawn):
    layout, cell, _ = drawn
    placed = sorted(layout.cell(instance.cell_index).name for instance in cell.each_inst())
    assert placed == sorted(part.cell.name for part in layout.made.values())


def test_ring_rule_holds_on_the_ota(drawn):
    _, _, path = drawn
    report = guard_rings.judge(str(path))
    assert report.findings == []
    assert report.devices > 0


def test_without_the_pair_ring_the_check_names_the_pair(monkeypatch, tmp_path):
    real = ota.npn_pair
    monkeypatch.setattr(ota, "npn_pair", lambda *args, **kwargs: real(*args, **kwargs, ring=False))
    layout, cell = ota.draw(sizes())
    path = gds.write(layout, cell, tmp_path / "ota.gds")
    findings = guard_rings.check(str(path))
    assert findings and all(finding.startswith("no guard ring encloses npn13G2") for finding in findings)


def test_every_net_is_named_on_metal_in_the_top_cell_and_only_ports_have_pins(drawn):
    layout, cell, _ = drawn
    kit = ota.load_kit()
    texts = set()
    pins = set()
    for name in ("Metal3.text",):
        index = layout.find_layer(*kit.layer(name))
        texts |= {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    index = layout.find_layer(*kit.layer("Metal3.pin"))
    pins = {shape.bbox() for shape in cell.shapes(index).each()}
    nets = {net for device in ota.devices(sizes()).values() for net in device.nets}
    assert nets <= texts
    assert len(pins) == len(ota.PORTS)
    # no block keeps a label of its own, so no two blocks join by a name
    for part in layout.made.values():
        for name in kit.layers:
            if name.endswith(".text") or name.endswith(".pin"):
                found = layout.find_layer(*kit.layer(name))
                if found is not None:
                    assert part.cell.shapes(found).is_empty(), (part.name, name)


def test_bench_named_nets_are_labelled(drawn):
    layout, cell, _ = drawn
    index = layout.find_layer(*ota.load_kit().layer("Metal3.text"))
    texts = {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}
    named = set()
    for deck in (ROOT / "benches").glob("*.sp"):
        for word in deck.read_text().replace("(", " ").replace(")", " ").split():
            if word.lower().startswith("xdut.") and word.count(".") == 1:
                named.add(word.split(".")[1].split("=")[0].upper())
    assert named and named <= texts, sorted(named - texts)


# ---------------------------------------------------------------------------------------------------------------
# the device list


def test_devices_refuses_a_sizes_file_the_netlist_refuses():
    broken = sizes()
    del broken["tail"]
    with pytest.raises(ota.LayoutError, match="tail"):
        ota.devices(broken)


def test_devices_are_the_netlist_writers_own_records():
    table = ota.devices(sizes())
    lines = [line for line in ota.netlist.build(sizes()) if not line.startswith("*")]
    assert [device.line() for device in table.values()] == lines


def _size(text):
    return float(text.rstrip("u"))


def _table(*lines):
    found = {}
    for line in lines:
        words = line.split()
        params = dict(word.split("=") for word in words[6:])
        found[words[0][1:]] = ota.netlist.Device(words[0][1:], words[5], tuple(words[1:5]), w=_size(params["w"]),
                                                 l=_size(params["l"]), ng=int(params["ng"]))
    return found


def test_mos_row_refuses_unequal_lengths_sources_and_finger_widths():
    layout = pcell.new_layout()
    table = _table("XMA D1 G S VSS sg13_lv_nmos w=2u l=1u ng=4",
                   "XMB D2 G S VSS sg13_lv_nmos w=2u l=2u ng=4",
                   "XMC D3 G T VSS sg13_lv_nmos w=2u l=1u ng=4",
                   "XME D4 G S VSS sg13_lv_nmos w=4u l=1u ng=4")
    with pytest.raises(ota.LayoutError, match="unequal length"):
        ota._mos_row(layout, "AB", ("MA", "MB"), table)
    with pytest.raises(ota.LayoutError, match="different sources"):
        ota._mos_row(layout, "AC", ("MA", "MC"), table)
    with pytest.raises(ota.LayoutError, match="finger widths differ"):
        ota._mos_row(layout, "AE", ("MA", "ME"), table)


def test_mos_row_patterns_for_a_pair_a_ratio_and_an_odd_ratio():
    layout = pcell.new_layout()
    table = _table("XMA D1 G S VSS sg13_lv_nmos w=4u l=1u ng=4",
                   "XMB D2 G S VSS sg13_lv_nmos w=4u l=1u ng=4",
                   "XMC D3 G S VSS sg13_lv_nmos w=8u l=1u ng=8",
                   "XME D4 G S VSS sg13_lv_nmos w=6u l=1u ng=6",
                   "XMF D5 G S VSS sg13_lv_nmos w=2u l=1u ng=2")
    block, nets, polarity = ota._mos_row(layout, "pair", ("MA", "MB"), table)
    assert block.spec.pattern == "DABBAD" and block.spec.fingers == 2 and polarity == "n"
    assert nets == {"S": "S", "B": "VSS", "DA": "D1", "DB": "D2", "G": "G"}
    block, _, _ = ota._mos_row(layout, "ratio", ("MC", "MF"), table)
    assert block.spec.pattern == "DAABAAD" and block.spec.fingers == 2
    with pytest.raises(ota.LayoutError, match="odd ratio"):
        ota._mos_row(layout, "odd", ("ME", "MF"), table)


def test_mos_row_refuses_a_bulk_that_is_not_the_ring():
    layout = pcell.new_layout()
    table = _table("XMA D G S S sg13_lv_nmos w=2u l=1u ng=2")
    with pytest.raises(ota.LayoutError, match="bulk"):
        ota._mos_row(layout, "A", ("MA",), table)


# ---------------------------------------------------------------------------------------------------------------
# lanes and tracks


def test_lane_clear_at_the_space_and_one_grid_step_inside_it():
    space = ota.load_kit().rule_nm("Mn.b") + 90
    taken = [(0, 400, "A")]
    assert ota.lane_clear(400 + space, 400, "B", taken)
    assert not ota.lane_clear(400 + space - 10, 400, "B", taken)
    # a stub of the same net shares a lane only in the same place at the same width
    assert ota.lane_clear(0, 400, "A", taken)
    assert not ota.lane_clear(10, 400, "A", taken)
    assert not ota.lane_clear(0, 1000, "A", taken)


def _lane(net, low, high, width=400):
    stub = ota.Stub(net, "Metal2", db.Box(low - width // 2, 0, high + width // 2, 300))
    lane = ota.Lane(None, stub, width=width, anchor=stub.box)
    lane.low, lane.high = low, high
    return lane


def test_fit_gives_every_stub_a_lane_in_its_range():
    lanes = [_lane("A", 0, 2000), _lane("B", 0, 2000), _lane("C", 0, 0)]
    fitted = ota._fit(lanes, {"A": 2000, "B": 2000}, True)
    assert fitted is not None
    assert sorted(lane.x for lane in fitted)[0] == 0
    assert all(lane.low <= lane.x <= lane.high for lane in fitted)


def test_fit_is_none_when_the_range_is_too_narrow_in_both_orders():
    for order in (("A", "B"), ("B", "A")):
        lanes = [_lane(order[0], 0, 300), _lane(order[1], 0, 300)]
        assert ota._fit(lanes, {}, True) is None
        assert ota._fit(lanes, {}, False) is None


def test_earliest_end_first_fits_where_nearest_target_does_not():
    # a wide range whose target sits on the narrow one's only place
    lanes = [_lane("A", 0, 3000), _lane("B", 0, 0)]
    assert ota._fit(lanes, {"A": 0}, False) is not None


def _spanning(net, low, high):
    lanes = []
    for x in (low, high):
        lane = _lane(net, x, x)
        lane.x = x
        lanes.append(lane)
    return lanes


def test_tracks_share_only_with_room_between_in_both_orders():
    gap = 2000 + 400
    for first, second in (("A", "B"), ("B", "A")):
        lanes = _spanning(first, 0, 10000) + _spanning(second, 10000 + gap + 10, 20000)
        lanes += _spanning("VDD", 0, 20000) + _spanning("VSS", 0, 20000)
        rows, _ = ota.tracks(lanes)
        assert [nets for _, nets in rows] == [["VDD"], [first, second], ["VSS"]]
        lanes = _spanning(first, 0, 10000) + _spanning(second, 10000 + gap - 10, 20000)
        lanes += _spanning("VDD", 0, 20000) + _spanning("VSS", 0, 20000)
        rows, _ = ota.tracks(lanes)
        assert len(rows) == 4


def test_tracks_refuse_a_cell_without_a_supply_stub():
    with pytest.raises(ota.LayoutError, match="VSS"):
        ota.tracks(_spanning("A", 0, 100) + _spanning("VDD", 0, 100))


# ---------------------------------------------------------------------------------------------------------------
# the floorplan


def test_floorplan_refuses_a_missing_an_unknown_and_a_doubled_part(drawn):
    layout, _, _ = drawn
    made = layout.made
    top = copy.deepcopy(ota.TOP)
    top[0] = []
    with pytest.raises(ota.LayoutError, match="missing"):
        ota.place(made, top, ota.BOTTOM)
    with pytest.raises(ota.LayoutError, match="unknown"):
        ota.place(made, ota.TOP + [["nothing"]], ota.BOTTOM)
    with pytest.raises(ota.LayoutError, match="twice"):
        ota.place(made, ota.TOP + [[ota.TOP[0][0]]], ota.BOTTOM)


def test_floorplan_refuses_a_metal4_part_below_another_in_its_column(drawn):
    layout, _, _ = drawn
    top = [list(column) for column in ota.TOP]
    index = next(index for index, column in enumerate(top) if column == ["pair"])
    top[index] = ["pair", top[index + 1].pop()]
    with pytest.raises(ota.LayoutError, match="outermost"):
        ota.place(layout.made, top, ota.BOTTOM)


def test_the_emitter_track_lies_alone_next_to_vss():
    lanes = _spanning("E", 0, 10000) + _spanning("A", 20000, 30000)
    lanes += _spanning("VDD", 0, 30000) + _spanning("VSS", 0, 30000)
    rows, _ = ota.tracks(lanes)
    assert [nets for _, nets in rows][-2:] == [["E"], ["VSS"]]
    gaps = ota.spaces(rows)
    assert len(gaps) == len(rows) + 1
    # above E and between E and VSS the space is three times the usual; above A and below VSS it is not
    assert gaps[-3] == gaps[-2] == 3 * ota.TRACK_SPACE_NM
    assert gaps[0] == gaps[1] == gaps[-1] == ota.TRACK_SPACE_NM


@pytest.mark.parametrize("units, rows, columns", [(48, 8, 12), (24, 8, 6), (6, 4, 3)])
def test_the_pair_is_drawn_in_rows_of_one_device(units, rows, columns):
    table = {}
    for index in range(1, units + 1):
        for side in "PN":
            table[f"Q{side}{index}"] = ota.netlist.Device(f"Q{side}{index}", "npn13G2",
                                                          (f"F{side}", f"IN{side}", "E", "VSS"), nx=1)
    block, nets, members = ota._pair(pcell.new_layout(), table)
    assert len(block.rows) == rows and all(len(row) == columns and len(set(row)) == 1 for row in block.rows)
    assert [row[0] for row in block.rows] == list("ABBABAAB" if rows == 8 else "ABBA")
    assert len(members) == 2 * units
    assert nets["CA"] == "FP" and nets["CB"] == "FN" and nets["EA"] == nets["EB"] == "E"


def test_a_pair_of_an_odd_count_a_side_is_refused():
    table = {f"Q{side}{index}": ota.netlist.Device(f"Q{side}{index}", "npn13G2", ("C", "B", "E", "VSS"), nx=1)
             for index in range(1, 4) for side in "PN"}
    with pytest.raises(ota.LayoutError, match="no row pattern"):
        ota._pair(pcell.new_layout(), table)


def test_a_stub_from_a_layer_without_a_via_stack_is_refused():
    stub = ota.Stub("A", "Metal5", db.Box(0, 0, 1000, 400))
    lane = ota.Lane(None, stub, x=500, width=400, anchor=stub.box)
    lane.track_width = 400
    with pytest.raises(ota.LayoutError, match="no stub from Metal5"):
        ota.draw_stub(pcell.new_layout().create_cell("t"), lane, 5000, "top", 230)
