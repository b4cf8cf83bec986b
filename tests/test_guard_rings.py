import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from jointcells.checks.guard_rings import CheckError, check, contact_gap_limit_um, judge, main
from jointcells.pdk import load_kit

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import guard_ring_cases as cases  # noqa: E402


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    directory = tmp_path_factory.mktemp("guard_rings")

    def built(name):
        path = directory / f"{name}.gds"
        return path if path.exists() else cases.write(name, directory)

    built.directory = directory
    return built


def only(findings):
    assert len(findings) == 1, findings
    return findings[0]


def gap_place(finding):
    found = re.search(r"gap of ([\d.]+) um near \(([-\d.]+), ([-\d.]+)\) um", finding)
    assert found, finding
    return float(found.group(1)), float(found.group(2))


# limit

def test_contact_gap_limit_is_two_array_spaces_and_one_missing_contact_exceeds_it():
    kit = load_kit()
    limit = contact_gap_limit_um(kit)
    assert limit == pytest.approx(0.40)
    assert kit.rule_um("Cnt.a") + 2 * kit.rule_um("Cnt.b") > limit


# rings that pass

@pytest.mark.parametrize("name, devices, rings", [
    ("separate_nmos_npn", 2, 2),
    ("ntap_pmos", 1, 1),
    ("label_through_via", 1, 1),
    ("gap_at_limit", 1, 1),
    ("rppd_outside", 1, 1),
])
def test_good_ring_passes(build, name, devices, rings):
    report = judge(build(name))
    assert report.findings == []
    assert (report.devices, report.rings) == (devices, rings)


@pytest.mark.parametrize("name", ["nested_good_inside", "nested_good_outside"])
def test_good_ring_passes_whether_inside_or_outside_a_faulty_one(build, name):
    report = judge(build(name))
    assert report.findings == []
    assert report.rings == 1


def test_library_guard_ring_passes(build):
    assert check(build("lead_rings")) == []


# a ring round a whole block

@pytest.mark.parametrize("name", ["block_ring_kept_left", "block_ring_kept_right"])
def test_pair_keeps_its_own_ring_inside_a_block_ring(build, name):
    report = judge(build(name))
    assert report.findings == []
    assert (report.devices, report.rings) == (5, 2)


@pytest.mark.parametrize("name", ["block_ring_pair_left", "block_ring_pair_right"])
def test_block_ring_does_not_stand_in_for_a_deleted_pair_ring(build, name):
    finding = only(check(build(name)))
    assert finding.startswith("no guard ring encloses npn13G2 at ")
    assert "and 3 more devices" in finding
    assert "also encloses nmos" in finding and "holds no MOS device" in finding


def test_npn_and_nmos_in_one_ring_both_fail(build):
    findings = check(build("ptap_nmos_npn"))
    assert len(findings) == 2, findings
    npn, nmos = sorted(findings, key=lambda finding: "encloses nmos" in finding.split(":")[0])
    assert npn.startswith("no guard ring encloses npn13G2") and "holds no MOS device" in npn
    assert nmos.startswith("no guard ring encloses nmos") and "holds no npn13G2" in nmos


def test_mos_array_whose_only_ring_is_the_pair_ring_fails(build):
    findings = check(build("mos_in_pair_ring"))
    mos = [finding for finding in findings if finding.startswith("no guard ring encloses nmos")]
    assert len(mos) == 1, findings
    assert "also encloses npn13G2" in mos[0] and "holds no npn13G2" in mos[0]


def named_x(finding, where):
    found = re.search(where + r" at \(([-\d.]+), ", finding)
    assert found, finding
    return float(found.group(1))


@pytest.mark.parametrize("name, ringless_left", [("pairs_ring_deleted_left", True),
                                                  ("pairs_ring_deleted_right", False)])
def test_block_ring_round_two_pairs_does_not_guard_the_ringless_one(build, name, ringless_left):
    finding = only(check(build(name)))
    assert "holds no other array" in finding
    ringless = named_x(finding, "no guard ring encloses npn13G2")
    other = named_x(finding, "also encloses npn13G2")
    assert (ringless < other) == ringless_left


@pytest.mark.parametrize("name, says", [
    ("resistor_array_beside_ringless_pair", "also encloses the ptap ring at "),
    ("rppd_beside_ringless_pair", "also encloses a poly resistor at "),
    ("cmim_beside_ringless_pair", "also encloses a MIM capacitor at "),
])
def test_block_ring_round_pair_and_passives_does_not_guard_the_pair(build, name, says):
    finding = only(check(build(name)))
    assert finding.startswith("no guard ring encloses npn13G2 at ")
    assert says in finding and "holds no other array" in finding


def test_pair_with_its_own_ring_beside_a_resistor_array_passes(build):
    report = judge(build("resistor_array_beside_pair"))
    assert report.findings == []
    assert (report.devices, report.rings) == (4, 1)


def test_two_pairs_with_their_own_rings_pass(build):
    report = judge(build("pairs_rings_kept"))
    assert report.findings == []
    assert (report.devices, report.rings) == (8, 2)


# rings that fail

@pytest.mark.parametrize("name, says", [
    pytest.param("activ_break", ["no guard ring encloses nmos", "is open"], id="break_in_activ_and_metal1"),
    pytest.param("no_contacts", ["no guard ring encloses nmos", "no contacts"], id="ring_without_contacts"),
    pytest.param("npn_own_ring", ["no guard ring encloses npn13G2"], id="npn_with_only_its_pcell_ring"),
    pytest.param("pmos_in_ptap", ["no guard ring encloses pmos", "needs an ntap ring"], id="pmos_in_a_ptap_ring"),
    pytest.param("ntap_other_well", ["no guard ring encloses pmos", "another NWell"],
                 id="ntap_ring_in_another_nwell"),
    pytest.param("unlabelled", ["no label"], id="ring_without_a_label"),
    pytest.param("shared_gap", ["and 2 more devices"], id="one_finding_round_several_devices"),
    pytest.param("odd_gate", ["neither an NMOS"], id="gate_neither_nmos_nor_pmos"),
])
def test_faulty_ring_fails(build, name, says):
    finding = only(check(build(name)))
    for words in says:
        assert words in finding


def test_device_outside_every_ring_fails(build):
    finding = only(check(build("outside")))
    assert finding == "no guard ring encloses nmos at (6.405, 0.5) um"


def test_contact_gap_just_past_the_limit_fails(build):
    size, _ = gap_place(only(check(build("gap_past_limit"))))
    assert size == pytest.approx(0.405)


def test_one_missing_contact_fails(build):
    size, _ = gap_place(only(check(build("missing_contact"))))
    assert size == pytest.approx(0.52)


def test_largest_contact_gap_is_reported_in_either_order(build):
    small_first = gap_place(only(check(build("gaps_small_first"))))
    large_first = gap_place(only(check(build("gaps_large_first"))))
    assert small_first[0] == pytest.approx(0.6)
    assert large_first[0] == pytest.approx(0.6)
    assert small_first[1] > large_first[1]


def test_open_metal1_over_a_closed_ring_fails(build):
    finding = only(check(build("metal_break")))
    assert "Metal1 does not close" in finding
    assert "gap" not in finding


def test_hv_devices_are_named_and_judged(build):
    report = judge(build("hv_mix"))
    assert report.devices == 2
    assert "no guard ring encloses pmosHV" in only(report.findings)


# inputs that cannot be judged

@pytest.mark.parametrize("make, says", [
    (lambda directory: directory / "absent.gds", "no such file"),
    (cases.write_garbled, "not a readable layout"),
    (cases.write_truncated, "not a readable layout"),
    (cases.write_no_cells, "no top cell"),
    (cases.write_two_tops, "name one with --cell"),
    (lambda directory: cases.write("rppd_only", directory), "nothing to judge"),
    (lambda directory: cases.write("empty", directory), "nothing to judge"),
])
def test_input_that_cannot_be_judged_raises(build, make, says):
    with pytest.raises(CheckError, match=says):
        check(make(build.directory))


def test_cell_picks_one_of_several_tops(build):
    path = cases.write_two_tops(build.directory)
    assert check(path, cell="second") == []
    with pytest.raises(CheckError, match="no cell third"):
        check(path, cell="third")


# command line

def test_command_line_pass_fail_and_error_lines(build, capsys):
    assert main([str(build("ntap_pmos"))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: PASS (1 devices in 1 rings)"

    assert main([str(build("outside"))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["no guard ring encloses nmos at (6.405, 0.5) um", "guard rings: FAIL (1 findings)"]

    assert main([str(cases.write_garbled(build.directory))]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "guard rings: FAIL (cannot check)"


def test_module_runs_from_the_shell(build):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "jointcells.checks.guard_rings"]
    passed = subprocess.run(command + [str(build("separate_nmos_npn"))], capture_output=True, text=True,
                            env=environment)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "guard rings: PASS (2 devices in 2 rings)"

    missing = subprocess.run(command + [str(build.directory / "absent.gds")], capture_output=True, text=True,
                             env=environment)
    assert missing.returncode != 0
    assert "no such file" in missing.stdout

    picked = subprocess.run(command + [str(cases.write_two_tops(build.directory)), "--cell", "first"],
                            capture_output=True, text=True, env=environment)
    assert picked.returncode == 0, picked.stdout + picked.stderr
