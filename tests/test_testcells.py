import sys
from pathlib import Path

import pytest

from jointcells.checks.guard_rings import CheckError, check

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import primitives  # noqa: E402

CELLS = primitives.test_cells()

# cells whose only devices are passives, so the ring check has nothing to judge
PASSIVE_ONLY = {name for name in CELLS if name.startswith(("tc_resistor_array", "tc_capacitor_array"))} | {
    "tc_guard_ring_min", "tc_guard_ring_max"}


def test_every_family_has_three_points():
    for family in primitives.FAMILIES:
        names = [name for name in CELLS if name.startswith(f"tc_{family}_")]
        assert {f"tc_{family}_{point}" for point in ("min", "typ", "max")} <= set(names), family


def test_every_test_cell_has_a_schematic():
    root = Path(__file__).resolve().parents[1]
    for name in CELLS:
        text = (root / "cells" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text


@pytest.mark.parametrize("name", sorted(set(CELLS) - PASSIVE_ONLY))
def test_devices_of_every_test_cell_sit_in_guard_rings(name, tmp_path):
    path = primitives.build(name, CELLS[name], tmp_path)
    assert check(path) == []


@pytest.mark.parametrize("name", sorted(PASSIVE_ONLY))
def test_ring_check_refuses_to_judge_a_cell_without_active_devices(name, tmp_path):
    path = primitives.build(name, CELLS[name], tmp_path)
    with pytest.raises(CheckError, match="nothing to judge"):
        check(path)
