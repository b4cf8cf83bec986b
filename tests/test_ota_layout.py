"""The OTA layout generator: every device drawn once, the bands of the plan, the ring rule and the router's limits."""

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
channels = ota.channels

from jointcells import gds, pcell  # noqa: E402
from jointcells.checks import guard_rings  # noqa: E402

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def sizes():
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    layout, cell = ota.draw(sizes())
    path = gds.write(layout, cell, tmp_path_factory.mktemp("ota") / "ota.gds")
    return layout, cell, path


def _shapes(layout, cell, name):
    index = layout.find_layer(*ota.load_kit().layer(name))
    return [] if index is None else list(cell.shapes(index).each())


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
    texts = {shape.text_string for metal in METALS for shape in _shapes(layout, cell, metal + ".text")
             if shape.is_text()}
    pins = [(metal, shape.bbox()) for metal in METALS for shape in _shapes(layout, cell, metal + ".pin")]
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
    texts = {shape.text_string for metal in METALS for shape in _shapes(layout, cell, metal + ".text")
             if shape.is_text()}
    named = set()
    for deck in (ROOT / "benches").glob("*.sp"):
        for word in deck.read_text().replace("(", " ").replace(")", " ").split():
            if word.lower().startswith("xdut.") and word.count(".") == 1:
                named.add(word.split(".")[1].split("=")[0].upper())
    assert named and named <= texts, sorted(named - texts)


def test_the_bands_stand_as_planned_about_the_axis(drawn):
    layout, _, _ = drawn
    made = layout.made

    def centre(name):
        return made[name].placed(made[name].box).center().x

    pair = made["pair"].band
    assert made["MFSP_MFSN"].band == made["fold_p"].band == made["fold_n"].band == pair - 1
    assert made["MTAIL_MTREF"].band == pair + 1
    assert pair + 1 < made["MOSP_MOSN"].band < made["MOLP_MOLN"].band
    for name in ("pair", "MFSP_MFSN", "MTAIL_MTREF", "MSFP_MSFN", "MOLP_MOLN"):
        assert abs(centre(name)) <= channels.GRID_NM, name
    for left, right in (("fold_p", "fold_n"), ("clamp_p", "clamp_n"), ("CCP", "CCN")):
        assert abs(centre(left) + centre(right)) <= channels.GRID_NM, (left, right)


def test_each_collector_meets_its_folding_node_in_one_channel(drawn):
    layout, _, _ = drawn
    router = layout.router
    pair = layout.made["pair"].band
    for net in ("FP", "FN"):
        assert {lane.channel for lane in router.lanes if lane.stub.net == net} == {pair}
        assert not [trunk for trunk in router.trunks if trunk.net == net]


def test_no_supply_strap_or_rail_lies_over_a_mim(drawn):
    layout, cell, _ = drawn
    plates = db.Region()
    for part in layout.made.values():
        if part.mim:
            plates += pcell.layer_region(layout, part.cell, "MIM").transformed(part.trans)
    assert not plates.is_empty()
    for metal in ("Metal5", "TopMetal1"):
        own = db.Region([shape.bbox() for shape in _shapes(layout, cell, metal)])
        assert not own.is_empty()
        assert (own & plates).is_empty(), metal


# ---------------------------------------------------------------------------------------------------------------
# the device list and the parts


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


def test_mos_row_patterns_for_a_pair_a_ratio_and_an_odd_ratio_with_rail_dummies():
    layout = pcell.new_layout()
    table = _table("XMA D1 G S VSS sg13_lv_nmos w=4u l=1u ng=4",
                   "XMB D2 G S VSS sg13_lv_nmos w=4u l=1u ng=4",
                   "XMC D3 G S VSS sg13_lv_nmos w=8u l=1u ng=8",
                   "XME D4 G S VSS sg13_lv_nmos w=6u l=1u ng=6",
                   "XMF D5 G S VSS sg13_lv_nmos w=2u l=1u ng=2")
    block, nets, polarity = ota._mos_row(layout, "pair", ("MA", "MB"), table)
    assert block.spec.pattern == "DABBAD" and block.spec.fingers == 2 and polarity == "n"
    assert block.spec.dummies == "rail"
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


def test_a_row_of_unlike_devices_names_its_pins_by_net_and_climbs_on_its_riser():
    layout = pcell.new_layout()
    table = _table("XMA D G S VSS sg13_lv_nmos w=2u l=1u ng=2",
                   "XMB G G VSS VSS sg13_lv_nmos w=1u l=2u ng=2")
    part = ota._row(layout, "ab", ("MA", "MB"), table)
    assert part.polarity == "n" and part.devices == ("MA", "MB")
    assert {stub.net for stub in part.stubs} == {"D", "G", "S", "VSS"}
    # G is a drain above the row and a gate below it, so its stub starts on the row's Metal3
    assert [stub.layer for stub in part.stubs if stub.net == "G"] == ["Metal3"]


def test_a_row_refuses_mixed_models_and_a_bulk_off_its_rail():
    layout = pcell.new_layout()
    table = _table("XMA D G S VSS sg13_lv_nmos w=2u l=1u ng=2",
                   "XMB D G S VDD sg13_lv_pmos w=2u l=1u ng=2",
                   "XMC D G S VDD sg13_lv_nmos w=2u l=1u ng=2")
    with pytest.raises(ota.LayoutError, match="one MOS model"):
        ota._row(layout, "ab", ("MA", "MB"), table)
    with pytest.raises(ota.LayoutError, match="bulk VDD"):
        ota._row(layout, "c", ("MC",), table)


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


# ---------------------------------------------------------------------------------------------------------------
# spaces, pads and sides


def _kit_space(name):
    return ota.load_kit().rule_nm(name)


def test_occupancy_keeps_mn_b_on_a_short_run_and_mn_e_on_a_long_one():
    space, wide = _kit_space("Mn.b"), _kit_space("Mn.e")
    run = _kit_space("Mn_e_cr")
    occupancy = channels.Occupancy()
    occupancy.add("Metal4", db.Box(0, 0, 380, 5 * run), "A")
    assert occupancy.clear("Metal4", db.Box(380 + space, 0, 760 + space, run), "B")
    assert not occupancy.clear("Metal4", db.Box(370 + space, 0, 750 + space, run), "B")
    assert not occupancy.clear("Metal4", db.Box(380 + space, 0, 760 + space, run + 10), "B")
    assert occupancy.clear("Metal4", db.Box(380 + wide, 0, 760 + wide, run + 10), "B")


def test_occupancy_lets_one_net_touch_but_not_come_near():
    space = _kit_space("Mn.b")
    occupancy = channels.Occupancy()
    occupancy.add("Metal3", db.Box(0, 0, 380, 380), "A")
    assert occupancy.clear("Metal3", db.Box(190, 0, 570, 380), "A")
    assert occupancy.clear("Metal3", db.Box(380, 0, 760, 380), "A")
    assert not occupancy.clear("Metal3", db.Box(390, 0, 770, 380), "A")
    assert occupancy.clear("Metal3", db.Box(380 + space, 0, 760 + space, 380), "A")
    occupancy.add("Metal3", db.Box(0, 1000, 380, 1380), None)
    assert not occupancy.clear("Metal3", db.Box(0, 1000, 380, 1380), "A")


@pytest.mark.parametrize("quiet_net, other_net", [("FP", "C"), ("C", "FP")])
def test_a_trunk_keeps_the_quiet_space_beside_a_quiet_net_in_both_orders(quiet_net, other_net):
    quiet = channels.QUIET_SPACE_NM
    occupancy = channels.Occupancy(["FP"], quiet)
    occupancy.add("Metal4", db.Box(0, 0, 380, 20000), quiet_net)
    near = db.Box(370 + quiet, 0, 750 + quiet, 20000)
    assert not occupancy.clear("Metal4", near, other_net, quiet=True)
    assert occupancy.clear("Metal4", near.moved(10, 0), other_net, quiet=True)
    # stubs, which are placed without quiet, keep only the metal's own space
    assert occupancy.clear("Metal4", near, other_net)


def test_occupancy_keeps_only_its_space_between_two_quiet_nets():
    occupancy = channels.Occupancy(["FP", "INP"], channels.QUIET_SPACE_NM)
    occupancy.add("Metal4", db.Box(0, 0, 300, 20000), "FP")
    assert occupancy.clear("Metal4", db.Box(300 + _kit_space("Mn.e"), 0, 600 + _kit_space("Mn.e"), 20000), "INP",
                           quiet=True)


def test_a_pad_is_as_tall_as_its_pin_and_long_enough_for_mn_d_in_both_orders():
    area = ota.load_kit().rule_um("Mn.d") * 1e6
    # a 300 nm pin needs 480 nm for the least area, more than the stub
    assert channels.pad_width(db.Box(0, 0, 2000, 300), 380) == 480
    assert 480 * 300 >= area > 470 * 300
    # a 420 nm ring side needs less than the stub, which then sets the pad
    assert channels.pad_width(db.Box(0, 0, 2000, 420), 380) == 380
    via, pad = channels.pad_boxes(db.Box(0, 0, 2000, 300), 1000, 380)
    assert via == db.Box(810, 0, 1190, 300) and pad == db.Box(760, 0, 1240, 300)


def _part(name, stubs=(), size=(4000, 4000), transform=db.Trans.R0):
    layout = _part.layout
    cell = layout.create_cell(name)
    channels.box(cell, "Metal1", db.Box(0, 0, *size))
    part = channels.Part(name, cell, (name,), list(stubs))
    part.box = cell.bbox()
    part.trans = db.Trans(transform, 0, 0)
    return part


_part.layout = pcell.new_layout()


def test_a_pin_faces_its_own_side_and_a_flip_turns_it():
    top = channels.Stub("A", "Metal2", db.Box(0, 3600, 4000, 3900))
    told = channels.Stub("A", "Metal4", db.Box(0, 0, 400, 4000), "down")
    assert channels.direction_of(_part("side_r0"), top) == "up"
    assert channels.direction_of(_part("side_told"), told) == "down"
    assert channels.direction_of(_part("side_m0", transform=db.Trans.M0), top) == "down"
    assert channels.direction_of(_part("side_m90", transform=db.Trans.M90), top) == "up"
    assert channels.direction_of(_part("side_r180", transform=db.Trans.R180), told) == "up"


# ---------------------------------------------------------------------------------------------------------------
# the router on small cases


def _router(parts, channel_ranges=((4000, 10000), (-6000, 0)), span=(0, 20000), lone=()):
    router = channels.Router(parts, list(channel_ranges), span, lone_nets=lone)
    for part in parts:
        part.band = 0
    return router


@pytest.mark.parametrize("target", [1000, 15000])
def test_a_stub_takes_the_lane_nearest_the_middle_of_its_net_in_both_orders(target):
    pin = channels.Stub("A", "Metal2", db.Box(0, 3600, 16000, 3900))
    other = channels.Stub("A", "Metal4", db.Box(target - 200, 0, target + 200, 3000), "up")
    part = _part(f"near_{target}", [pin, other], size=(16000, 4000))
    router = _router([part])
    router.lanes_for()
    router.place_stubs()
    lane = next(lane for lane in router.lanes if lane.stub is pin)
    assert lane.x == (8000 + target) // 2


def test_a_walled_in_pin_turns_to_the_other_channel_and_one_walled_in_both_ways_is_refused():
    pin = channels.Stub("A", "Metal2", db.Box(1000, 3600, 2000, 3900))
    part = _part("walled", [pin])
    router = _router([part])
    router.occupancy.add("Metal4", db.Box(0, 5000, 4000, 5500), None)
    router.lanes_for()
    router.place_stubs()
    assert router.lanes[0].direction == "down" and router.lanes[0].channel == 1
    part = _part("shut", [channels.Stub("A", "Metal2", db.Box(1000, 3600, 2000, 3900))])
    router = _router([part])
    router.occupancy.add("Metal4", db.Box(0, 5000, 4000, 5500), None)
    router.occupancy.add("Metal4", db.Box(0, -1500, 4000, -1000), None)
    router.lanes_for()
    with pytest.raises(channels.RouteFailure, match="no lane for its A pin"):
        router.place_stubs()


def test_a_pin_narrower_than_its_pad_is_refused():
    part = _part("narrow", [channels.Stub("A", "Metal2", db.Box(1000, 3600, 1400, 3900))])
    router = _router([part])
    with pytest.raises(channels.RouteFailure, match="narrower than its stub"):
        router.lanes_for()


def _lanes(router, placed):
    """Lanes at given places: [(net, channel, x, width)]."""
    for net, channel, x, width in placed:
        stub = channels.Stub(net, "Metal4", db.Box(x - width // 2, 0, x + width // 2, 100))
        router.lanes.append(channels.Lane(None, stub, stub.box, "up", channel, width, x, x, x))


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_tracks_share_a_row_only_with_a_micron_between_in_both_orders(first, second):
    end = channels.TRACK_END_NM
    for gap, rows in ((1000, 1), (990, 2)):
        router = _router([])
        left_end = 10000 + 190 + end
        right_start = left_end + gap
        _lanes(router, [(first, 0, 0, 380), (first, 0, 10000, 380),
                        (second, 0, right_start + end + 190, 380), (second, 0, 30000, 380)])
        assert len(router.pack()[0]) == rows


def test_a_lone_net_keeps_its_own_row_and_three_spaces_and_supplies_take_none():
    router = _router([], lone=("E",))
    _lanes(router, [("E", 0, 0, 380), ("E", 0, 10000, 380), ("A", 0, 20000, 380), ("A", 0, 30000, 380),
                    ("VSS", 0, 5000, 1000)])
    rows = router.pack()[0]
    assert [[net for net, _, _ in members] for _, members in rows] == [["A"], ["E"]]
    assert router.supplies == {0: {"VSS"}}
    gaps = router.gaps(rows)
    assert gaps[1] == gaps[2] == 3 * channels.TRACK_SPACE_NM
    assert gaps[0] == channels.CHANNEL_MARGIN_NM


def test_a_channel_is_as_high_as_its_rails_or_its_tracks_whichever_is_more():
    rails = 2 * channels.RAIL_NM + channels.RAIL_SPACE_NM + 2 * channels.RAIL_INSET_NM
    router = _router([])
    _lanes(router, [("A", 0, 0, 380), ("A", 0, 1000, 380), ("VDD", 0, 0, 1000), ("VSS", 0, 0, 1000)])
    router.pack()
    assert router.heights(1) == [rails]
    router = _router([])
    placed = [("VDD", 0, 0, 1000)]
    for index in range(12):
        placed += [(f"N{index}", 0, 0, 380), (f"N{index}", 0, 1000, 380)]
    _lanes(router, placed)
    router.pack()
    tracks = 12 * channels.TRACK_NM + 11 * channels.TRACK_SPACE_NM + 2 * channels.CHANNEL_MARGIN_NM
    assert tracks > rails and router.heights(1) == [tracks]


def test_via_areas_that_touch_share_one_array_of_cuts():
    layout = pcell.new_layout()
    cell = layout.create_cell("vias")
    vias = channels.Cuts()
    assert vias(cell, "Metal3", db.Box(0, 0, 380, 300)) is not None
    assert vias(cell, "Metal3", db.Box(380, 0, 760, 300)) is None
    assert vias(cell, "Metal3", db.Box(380 + 240, 0, 760 + 240, 300)) is not None


def test_a_stub_from_a_layer_without_a_via_stack_is_refused():
    stub = channels.Stub("A", "Metal5", db.Box(0, 0, 1000, 400))
    lane = channels.Lane(None, stub, stub.box, "up", 0, 400, 500, 500, 500)
    layout = pcell.new_layout()
    with pytest.raises(channels.RouteFailure, match="no stub from Metal5"):
        channels.draw_stub(layout.create_cell("t"), lane, 5000, 300)


# ---------------------------------------------------------------------------------------------------------------
# the floorplan


def test_floorplan_refuses_a_missing_an_unknown_and_a_doubled_part(drawn):
    layout, _, _ = drawn
    made = layout.made
    bands = copy.deepcopy(ota.BANDS)
    bands[0] = bands[0][1:]
    heights = [1000] * (len(ota.BANDS) + 1)
    with pytest.raises(ota.LayoutError, match="missing"):
        ota.place(made, bands, heights)
    with pytest.raises(ota.LayoutError, match="unknown"):
        ota.place(made, ota.BANDS + [[["nothing"]]], heights + [1000])
    with pytest.raises(ota.LayoutError, match="twice"):
        ota.place(made, ota.BANDS + [[[ota.BANDS[0][0][0]]]], heights + [1000])


def test_floorplan_refuses_a_garbled_transform_and_a_wrong_count_of_channels(drawn):
    layout, _, _ = drawn
    bands = copy.deepcopy(ota.BANDS)
    bands[0][0][0] += ":turn"
    with pytest.raises(ota.LayoutError, match="no transform"):
        ota.place(layout.made, bands, [1000] * (len(bands) + 1))
    with pytest.raises(ota.LayoutError, match="channel heights"):
        ota.place(layout.made, ota.BANDS, [1000] * len(ota.BANDS))


@pytest.mark.parametrize("heights", [(3000, 5000), (5000, 3000)])
def test_a_band_is_as_high_as_its_tallest_column_in_both_orders(heights):
    made = {f"band_{heights[0]}_{index}": _part(f"band_{heights[0]}_{index}", size=(2000, height))
            for index, height in enumerate(heights)}
    ranges, span = ota.place(made, [[[name] for name in made]], [1000, 1000])
    assert ranges[0][0] - ranges[1][1] == 5000
    assert span[1] - span[0] == 2 * 2000 + ota.BLOCK_GAP_NM


@pytest.mark.parametrize("plate, side", [((0, 30000), -1), ((-30000, 0), 1)])
def test_the_supply_straps_take_the_side_of_the_axis_clear_of_a_mim(plate, side):
    cap = _part(f"mim_{plate[0]}", size=(plate[1] - plate[0], 20000))
    cap.mim = True
    cap.trans = db.Trans(plate[0], 0)
    places = ota.strap_places({"cap": cap}, [(20000, 22000), (-2000, 0)], (-100000, 100000))
    strap = channels.STRAP_NM // 2 + ota.load_kit().rule_nm("TM1.b")
    for x in places.values():
        assert x * side > 0
        assert x + strap <= plate[0] or x - strap >= plate[1]


def test_the_supply_straps_are_refused_where_mim_lies_everywhere():
    cap = _part("mim_all", size=(200000, 20000))
    cap.mim = True
    cap.trans = db.Trans(-100000, 0)
    with pytest.raises(ota.LayoutError, match="no place for the supply straps"):
        ota.strap_places({"cap": cap}, [(20000, 22000), (-2000, 0)], (-100000, 100000))


def test_a_wide_net_widens_its_stub_only_on_a_pin_long_enough():
    router = channels.Router([], [], (0, 0), wide_nets=("OS",))
    least = channels.WIDE_PIN_NM
    assert router._stub_width("OS", db.Box(0, 0, least, 300)) == least
    assert router._stub_width("OS", db.Box(0, 0, least - 20, 300)) == channels.STUB_NM
    assert router._stub_width("OS", db.Box(0, 0, 30000, 300)) == channels.WIDE_STUB_NM
    assert router._stub_width("A", db.Box(0, 0, 30000, 300)) == channels.STUB_NM
    assert router._stub_width("A", db.Box(0, 0, 310, 300)) == 300


@pytest.mark.parametrize("side", [1, -1])
def test_a_stub_keeps_off_a_narrow_pin_it_would_cross_in_both_orders(side):
    # A is placed first, being narrower; its stub up passes the row of B, whose pin it leaves free where it can
    def span(low, high):
        return (low, high) if side == 1 else (16000 - high, 16000 - low)

    crossing = channels.Stub("A", "Metal2", db.Box(span(0, 6000)[0], 1000, span(0, 6000)[1], 1300), "up")
    crossed = channels.Stub("B", "Metal2", db.Box(span(2000, 9000)[0], 3000, span(2000, 9000)[1], 3300), "down")
    part = _part(f"cross_{side}", [crossing, crossed], size=(16000, 4000))
    router = _router([part])
    router.lanes_for()
    router.place_stubs()
    lane = next(lane for lane in router.lanes if lane.stub is crossing)
    edge = 2000 - 380 if side == 1 else 16000 - 2000 + 380
    assert lane.x * side <= edge * side


@pytest.mark.parametrize("net, centred", [("VDD", True), ("OS", True), ("OUTP", False)])
def test_a_supply_or_a_wide_track_taps_its_row_in_the_middle(net, centred):
    row = channels.Stub(net, "Metal2", db.Box(0, 3600, 30000, 3900))
    far = channels.Stub(net, "Metal4", db.Box(1800, 0, 2200, 3000), "up")
    part = _part(f"tap_{net}", [row, far], size=(30000, 4000))
    part.band = 0
    router = channels.Router([part], [(4000, 10000), (-6000, 0)], (0, 30000), wide_nets=(net,),
                             wide_tracks=("OS",))
    router.lanes_for()
    router.place_stubs()
    lane = next(lane for lane in router.lanes if lane.stub is row)
    assert lane.width == channels.WIDE_STUB_NM
    assert lane.x == (15000 if centred else (15000 + 2000) // 2)
