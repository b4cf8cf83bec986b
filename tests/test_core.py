import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jointcells import gds, pcell
from jointcells.guard_ring import guard_ring
from jointcells.pattern import PatternError, common_centroid, two_device_grid
from jointcells.pdk import KitError, load_kit
from jointcells.route import Block, RouteError, box, least_length, pin, via_stack, wire
from layouts import off_grid

ROOT = Path(__file__).resolve().parents[1]


# kit facts

def test_kit_layers_and_rules_come_from_the_kit_files():
    kit = load_kit()
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("Metal1.text") == (8, 25)
    assert kit.rule_um("M1.b") == pytest.approx(0.18)
    assert kit.rule_um("Cnt_a") == pytest.approx(0.16)
    assert kit.rule_nm("Cnt.a") == 160


def test_other_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")


def test_unknown_layer_and_rule_are_refused():
    kit = load_kit()
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="M1.zz"):
        kit.rule_um("M1.zz")


def test_snap_rounds_to_grid():
    kit = load_kit()
    assert kit.snap(0.1234) == 125
    assert kit.snap(0.1226) == 125
    assert kit.snap(0.1224) == 120
    assert kit.snap_up(0.1201) == 125
    assert kit.snap_up(0.12) == 120


# PCell front end

def test_mos_lengths_and_finger_widths_are_snapped():
    values, lengths = pcell.snapped_parameters("nmos", {"w": 1.003, "l": 0.1312, "ng": 2})
    assert lengths["l"] == 130
    assert lengths["w"] % 20 == 0
    assert values["w"] == "1u" and values["l"] == "0.13u"


def test_length_given_as_text_is_refused():
    with pytest.raises(pcell.PCellError, match="as a number"):
        pcell.snapped_parameters("nmos", {"w": "1u", "l": 0.13})


def test_unknown_device_is_refused():
    with pytest.raises(pcell.PCellError, match="inductor2"):
        pcell.place(pcell.new_layout(), "inductor2")


def test_placed_pcell_holds_its_layers():
    layout = pcell.new_layout()
    cell = pcell.place(layout, "pmos", w=1.0, l=0.5, ng=2)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell"):
        assert not pcell.layer_region(layout, cell, name).is_empty(), name


# routing helpers

def test_off_grid_box_is_refused():
    layout = pcell.new_layout()
    cell = layout.create_cell("t")
    with pytest.raises(RouteError, match="grid"):
        box(cell, "Metal1", db.Box(0, 0, 162, 500))


def test_narrow_wire_is_refused():
    layout = pcell.new_layout()
    cell = layout.create_cell("t")
    with pytest.raises(RouteError, match="M1.a"):
        wire(cell, "Metal1", (0, 0), (1000, 0), 150)
    wire(cell, "Metal1", (0, 0), (1000, 0), 160)


def test_via_stack_too_small_for_a_cut_is_refused():
    layout = pcell.new_layout()
    cell = layout.create_cell("t")
    with pytest.raises(RouteError, match="too small"):
        via_stack(cell, "Metal1", "Metal2", db.Box(0, 0, 250, 250))


def test_via_stack_draws_every_level():
    layout = pcell.new_layout()
    cell = layout.create_cell("t")
    via_stack(cell, "Metal1", "Metal4", db.Box(0, 0, 1000, 1000))
    for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
        assert not pcell.layer_region(layout, cell, name).is_empty(), name


def test_pin_is_metal_with_pin_shape_and_label():
    layout = pcell.new_layout()
    cell = layout.create_cell("t")
    block = Block(cell)
    made = pin(cell, "OUT", "Metal2", db.Box(0, 0, 400, 400), block)
    assert block.pin("OUT") == made
    assert pcell.layer_region(layout, cell, "Metal2.pin").inside(pcell.layer_region(layout, cell, "Metal2")).count() == 1
    texts = [shape.text.string for shape in cell.shapes(layout.layer(10, 25)).each() if shape.is_text()]
    assert texts == ["OUT"]
    with pytest.raises(RouteError, match="metal"):
        pin(cell, "X", "GatPoly", db.Box(0, 0, 400, 400))


# patterns

@pytest.mark.parametrize("rows,columns", [(2, 2), (1, 4), (2, 4), (4, 4), (8, 8), (1, 8)])
def test_generated_grids_are_common_centroid(rows, columns):
    grid = two_device_grid(rows, columns)
    assert common_centroid("/".join(grid), "AB") == common_centroid(grid, "AB")


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "AB/AB", "DAABBD"])
def test_pattern_off_centroid_is_refused(pattern):
    with pytest.raises(PatternError, match="not common-centroid"):
        common_centroid(pattern, "AB")


def test_pattern_with_unknown_letter_or_ragged_rows_is_refused():
    with pytest.raises(PatternError, match="unknown letters X"):
        common_centroid("AXXA", "A")
    with pytest.raises(PatternError, match="different lengths"):
        common_centroid("ABBA/BA", "AB")
    with pytest.raises(PatternError, match="no unit of device B"):
        common_centroid("AA", "AB")


# guard ring

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_is_closed_contacted_and_on_grid(kind):
    layout = pcell.new_layout()
    ring = guard_ring(layout, db.Box(0, 0, 3000, 2000), kind=kind)
    activ = pcell.layer_region(layout, ring.cell, "Activ").merged()
    assert activ.count() == 1
    assert next(iter(activ.each())).holes() == 1
    contacts = pcell.layer_region(layout, ring.cell, "Cont")
    assert contacts.inside(activ).count() == contacts.count() > 8
    assert off_grid(layout, ring.cell) == []
    assert ring.nets == ("TIE",)
    implant = "pSD" if kind == "ptap" else "NWell"
    assert pcell.layer_region(layout, ring.cell, implant).covering(activ).count() == 1


def test_guard_ring_narrower_than_a_contact_is_refused():
    with pytest.raises(RouteError, match="narrower"):
        guard_ring(pcell.new_layout(), db.Box(0, 0, 1000, 1000), width_um=0.25)


def test_guard_ring_of_unknown_kind_is_refused():
    with pytest.raises(RouteError, match="kind"):
        guard_ring(pcell.new_layout(), db.Box(0, 0, 1000, 1000), kind="deepn")


# test-cell driver

def run_driver(*arguments, out):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "primitives.py"), "--out", str(out), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_driver_refuses_other_kit_and_writes_nothing(tmp_path):
    result = run_driver("--kit", "nokit", "tc_guard_ring_min", out=tmp_path)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_driver_refuses_unknown_cell_and_writes_nothing(tmp_path):
    result = run_driver("tc_no_such_cell", out=tmp_path)
    assert result.returncode != 0
    assert "tc_no_such_cell" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_same_parameters_give_the_same_bytes(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    assert run_driver("tc_guard_ring_typ", out=first).returncode == 0
    assert run_driver("tc_guard_ring_typ", out=second).returncode == 0
    assert (first / "tc_guard_ring_typ.gds").read_bytes() == (second / "tc_guard_ring_typ.gds").read_bytes()


def test_gds_writer_keeps_only_the_cell_and_its_children(tmp_path):
    layout = pcell.new_layout()
    ring = guard_ring(layout, db.Box(0, 0, 1000, 1000), name="keep")
    layout.create_cell("stray")
    path = gds.write(layout, ring.cell, tmp_path / "keep.gds")
    readback = db.Layout()
    readback.read(str(path))
    assert [cell.name for cell in readback.each_cell()] == ["keep"]


def test_least_length_meets_the_least_area_on_its_step():
    area = round(load_kit().rule_um("Mn.d") * 1e6)
    for width, step in ((300, 10), (380, 20), (1000, 20), (7, 10)):
        length = least_length(width, step)
        assert length % step == 0
        assert length * width >= area
        assert (length - step) * width < area
