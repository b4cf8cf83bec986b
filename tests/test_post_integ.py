import functools
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post_integ.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import integ_cases as cases  # noqa: E402
import post_cases  # noqa: E402

FIGURES = ["response_error_pct", "trim_code", "rc_ns", "worst_frequency_khz"]
FIGURE_LINE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]\d+)?)")
OUTSIDE = "outside the trim range"


@functools.cache
def load():
    spec = importlib.util.spec_from_file_location("post_integ", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(*arguments, signoff_dir=None, process=False):
    """Exit status, stdout and stderr of the script, in a child interpreter or in this one."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    arguments = [str(argument) for argument in arguments]
    if process:
        command = [sys.executable, str(SCRIPT), *arguments]
        return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)

    stdout, stderr = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), redirect_stdout(stdout), redirect_stderr(stderr):
        status = load().main(arguments)
    return subprocess.CompletedProcess(arguments, status, stdout.getvalue(), stderr.getvalue())


def figures(*arguments, signoff_dir=None, process=False):
    result = run(*arguments, signoff_dir=signoff_dir, process=process)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        found[match[1]] = float(match[2])
    assert list(found) == FIGURES
    return found


def refused(*arguments, signoff_dir=None, reason="", process=False):
    result = run(*arguments, signoff_dir=signoff_dir, process=process)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.fullmatch(r"post_integ: error: [^\n]+\n", result.stderr), result.stderr
    assert re.search(reason, result.stderr), result.stderr
    return result.stderr


def rewrite(path, change):
    path.write_text("".join(line + "\n" for line in change(path.read_text().splitlines())))
    return path


def with_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return [*lines[:row], " ".join(fields), *lines[row + 1:]]


# response

def test_one_pole_ota_matches_hand_calculation(tmp_path):
    gain, ugf_hz = 562, 165e6
    s = 2j * math.pi * 100e3
    omega_t = 2 * math.pi * ugf_hz
    rc = cases.NOMINAL_RC_S
    error = 1 / gain + s / omega_t + 1 / (s * rc * gain) + 1 / (omega_t * rc)
    expected = abs(error / (1 + error)) * 100
    assert expected == pytest.approx(17.75, abs=0.01)

    found = figures(cases.integ_run(tmp_path, response=cases.ota_model(gain, ugf_hz)))
    assert found["response_error_pct"] == pytest.approx(17.75, abs=0.1)
    assert found["response_error_pct"] == pytest.approx(expected, rel=1e-5)
    assert found["trim_code"] == 8
    assert found["rc_ns"] == pytest.approx(15.625, rel=1e-9)
    assert found["worst_frequency_khz"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("gain_error", [0.101, 0.099])
def test_real_gain_error_either_side_of_the_limit(tmp_path, gain_error):
    found = figures(cases.integ_run(tmp_path, response=cases.deviated(lambda f: gain_error)))
    assert found["response_error_pct"] == pytest.approx(gain_error * 100, abs=1e-3)


@pytest.mark.parametrize("deviation, peak_pct, peak_khz", [
    (lambda f: 0.05j * 1e5 / f, 5.0, 100),
    (lambda f: -0.07 * f / 2e6, 7.0, 2000),
], ids=["low_end", "high_end"])
def test_worst_frequency_at_either_end_of_the_band(tmp_path, deviation, peak_pct, peak_khz):
    found = figures(cases.integ_run(tmp_path, response=cases.deviated(deviation)))
    assert found["response_error_pct"] == pytest.approx(peak_pct, rel=1e-5)
    assert found["worst_frequency_khz"] == pytest.approx(peak_khz, rel=1e-6)


def test_points_outside_the_band_are_left_out(tmp_path):
    path = cases.integ_run(tmp_path, response=cases.deviated(lambda f: 0.05 * 1e5 / f), first=1e4, last=1e7)
    found = figures(path)
    assert found["response_error_pct"] == pytest.approx(5.0, rel=1e-5)
    assert found["worst_frequency_khz"] == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("first, last, accepted", [
    (1e5 * (1 + 0.5e-6), 2e6, True),
    (1e5 * (1 + 2e-6), 2e6, False),
    (1e5, 2e6 * (1 - 0.5e-6), True),
    (1e5, 2e6 * (1 - 2e-6), False),
])
def test_sweep_must_cover_the_band(tmp_path, first, last, accepted):
    path = cases.integ_run(tmp_path, first=first, last=last)
    if accepted:
        assert figures(path)["response_error_pct"] == pytest.approx(0, abs=1e-5)
    else:
        refused(path, reason="does not cover 100000 to 2e[+]06 Hz")


# trim code

@pytest.mark.parametrize("c_fixed_units, code", [
    (32.0, 0), (17.0, 15), (24.0, 8), (32.49, 0), (16.51, 15), (24.49, 8), (24.51, 7)])
def test_code_nearest_the_target(tmp_path, c_fixed_units, code):
    replica = cases.Replica(c_fixed_units=c_fixed_units)
    assert replica.nearest() == code
    found = figures(cases.integ_run(tmp_path, replica))
    assert found["trim_code"] == code
    assert found["rc_ns"] == pytest.approx(replica.rc(code) * 1e9, rel=1e-5)
    shortfall = cases.NOMINAL_RC_S / replica.rc(code) - 1
    assert found["response_error_pct"] == pytest.approx(abs(shortfall) * 100, abs=1e-5)


@pytest.mark.parametrize("c_fixed_units, reason", [
    (32.51, r"R C at code 0 is 15\.87 ns, so 15\.625 ns is outside the trim range"),
    (16.49, r"R C at code 15 is 15\.38 ns, so 15\.625 ns is outside the trim range"),
], ids=["below_code_0", "above_code_15"])
def test_target_beyond_half_a_step_is_refused(tmp_path, c_fixed_units, reason):
    refused(cases.integ_run(tmp_path, cases.Replica(c_fixed_units=c_fixed_units)), reason=reason)


# with 10 units in series the nominal R C takes 25.6 trim units, and the division puts the half steps
# past codes 10 and 15 2e-15 high
@pytest.mark.parametrize("r_units, c_fixed_units, code, units", [
    (8.0, 24.5, 7, 32.0),
    (10.0, 15.1, 10, 25.6),
    (8.0, 32.5, 0, 32.0),
    (10.0, 26.1, 0, 25.6),
    (8.0, 16.5, 15, 32.0),
    (10.0, 10.1, 15, 25.6),
], ids=["between_7_and_8", "between_10_and_11_of_25.6", "below_0", "below_0_of_25.6", "above_15",
        "above_15_of_25.6"])
def test_target_exactly_half_a_step_from_a_code(tmp_path, r_units, c_fixed_units, code, units):
    replica = cases.Replica(r_units=r_units, c_fixed_units=c_fixed_units)
    found = figures(cases.integ_run(tmp_path, replica, code=code))
    assert found["trim_code"] == code
    held = c_fixed_units + code
    assert found["rc_ns"] == pytest.approx(15.625 * held / units, rel=1e-5)
    assert found["response_error_pct"] == pytest.approx(100 * abs(units / held - 1), rel=1e-5)


def test_measured_spread_moves_the_code(tmp_path):
    replica = cases.Replica(r_unit=1953.125 * 1.1)
    found = figures(cases.integ_run(tmp_path, replica))
    assert found["trim_code"] == 5
    assert found["rc_ns"] == pytest.approx(15.625 * 1.1 * 29 / 32, rel=1e-5)


# five bits double the range, so 32 units of 1/64 of the target reach from 64 - 31 to 64 units
@pytest.mark.parametrize("c_fixed_units, code", [(64.0, 0), (33.0, 31), (44.49, 20), (44.51, 19)])
def test_bit_count_sets_the_range(tmp_path, c_fixed_units, code):
    replica = cases.Replica(r_units=4.0, c_fixed_units=c_fixed_units, bits=5)
    assert replica.nearest() == code
    found = figures(cases.integ_run(tmp_path, replica))
    assert found["trim_code"] == code
    assert found["rc_ns"] == pytest.approx(replica.rc(code) * 1e9, rel=1e-5)


@pytest.mark.parametrize("c_fixed_units", [64.51, 32.49])
def test_five_bit_target_beyond_the_range_is_refused(tmp_path, c_fixed_units):
    replica = cases.Replica(r_units=4.0, c_fixed_units=c_fixed_units, bits=5)
    refused(cases.integ_run(tmp_path, replica), reason=OUTSIDE)


@pytest.mark.parametrize("c_fixed_units, chosen, applied", [
    (24.0, 8, 7), (24.0, 8, 9), (32.0, 0, 1), (17.0, 15, 14)])
def test_sweep_at_another_code_is_refused(tmp_path, c_fixed_units, chosen, applied):
    replica = cases.Replica(c_fixed_units=c_fixed_units)
    reason = rf"the deck swept code {applied}, where the replica in integ_ac_replica\.dat gives code {chosen}"
    refused(cases.integ_run(tmp_path, replica, code=applied), reason=reason)


# refused runs

def missing(name):
    return lambda folder: (folder / name).unlink()


def changed(name, change):
    return lambda folder: rewrite(folder / name, change)


def renamed(name, column, other):
    return changed(name, lambda lines: [lines[0].replace(column, other), *lines[1:]])


def replica_with(code=8, **values):
    return lambda folder: cases.write_replica(folder, cases.Replica(**values), code)


def narrow_sweep(frequency):
    return lambda folder: cases.write_sweep(folder, cases.NOMINAL_RC_S, cases.ideal, frequency)


SWEEP = cases.SWEEP_FILE
BROKEN = {
    "missing_replica": (missing(cases.REPLICA_FILE), r"cannot read \S+integ_ac_replica\.dat \(No such file"),
    "missing_sweep": (missing(SWEEP), r"cannot read \S+integ_ac\.dat \(No such file"),
    "empty_sweep": (changed(SWEEP, lambda lines: []), r"integ_ac\.dat is empty"),
    "missing_column": (renamed(SWEEP, "h_im", "v(out)"), "has no column h_im"),
    "missing_replica_column": (renamed(cases.REPLICA_FILE, "c_unit", "c"), "has no column c_unit"),
    "missing_code_column": (renamed(cases.REPLICA_FILE, "trim_code", "code"), "has no column trim_code"),
    "missing_bits_column": (renamed(cases.REPLICA_FILE, "trim_bits", "bits"), "has no column trim_bits"),
    "garbled": (changed(SWEEP, lambda lines: with_field(lines, 5, 1, lines[5].split()[1].replace("e", "x"))),
                "is not a number"),
    "garbled_replica": (changed(cases.REPLICA_FILE, lambda lines: with_field(lines, 1, 2, "3.125e-14f")),
                        "is not a number"),
    "garbled_code": (changed(cases.REPLICA_FILE, lambda lines: with_field(lines, 1, 6, "8.0e+0x")),
                     "is not a number"),
    "nan": (changed(SWEEP, lambda lines: with_field(lines, 5, 2, "nan")), "holds nan"),
    "falling": (changed(SWEEP, lambda lines: [*lines[:6], lines[5], *lines[6:]]), "does not increase"),
    "replica_two_rows": (lambda folder: cases.write_replica(folder, cases.Replica(), 8, rows=2),
                         "holds 2 rows, where the replica is measured once"),
    "replica_no_rows": (changed(cases.REPLICA_FILE, lambda lines: lines[:1]), "too few rows"),
    "starts_late": (narrow_sweep(post_cases.log_grid(2e5, 2e6)), "runs from 200000 to 2e[+]06 Hz"),
    "stops_early": (narrow_sweep(post_cases.log_grid(1e5, 1.5e6)), "does not cover"),
    "band_without_points": (narrow_sweep([1e4, 1e7]), "at least 2 points from 100000 to 2e[+]06 Hz, it holds 0"),
    "one_point_in_band": (narrow_sweep([1e4, 1e6, 1e7]), "it holds 1"),
    "zero_r_unit": (replica_with(r_unit=0.0), "r_unit is 0 in .*, it must be positive"),
    "negative_c_unit": (replica_with(c_unit=-31.25e-15), "c_unit is -3.125e-14 in .*, it must be positive"),
    "zero_r_units": (replica_with(r_units=0.0), "r_units is 0 in .*, it must be positive"),
    "negative_c_fixed_units": (replica_with(c_fixed_units=-1.0), "c_fixed_units is -1 in .*, it must not be"),
    "fractional_code": (replica_with(code=8.5), "trim_code is 8.5 in .*, it must be a whole number from 0 to 15"),
    "code_past_the_bank": (replica_with(code=16), "trim_code is 16 in .*, it must be a whole number from 0 to 15"),
    "negative_code": (replica_with(code=-1), "trim_code is -1 in .*, it must be a whole number from 0 to 15"),
    "no_bits": (replica_with(bits=0), "trim_bits is 0 in .*, it must be a whole number from 1 to 8"),
    "fractional_bits": (replica_with(bits=4.5), "trim_bits is 4.5 in .*, it must be a whole number from 1 to 8"),
    "too_many_bits": (replica_with(bits=9), "trim_bits is 9 in .*, it must be a whole number from 1 to 8"),
}


@pytest.mark.parametrize("broken", list(BROKEN))
def test_broken_run_is_refused(tmp_path, broken):
    change, reason = BROKEN[broken]
    cases.integ_run(tmp_path)
    change(tmp_path)
    refused(tmp_path, reason=reason)


# command line

def test_run_folder_is_read_from_signoff_dir(tmp_path):
    cases.integ_run(tmp_path, response=cases.deviated(lambda f: 0.03))
    found = figures(signoff_dir=tmp_path, process=True)
    assert found == figures(tmp_path)
    assert found["response_error_pct"] == pytest.approx(3.0, rel=1e-6)


def test_broken_run_is_refused_by_the_child_process(tmp_path):
    cases.integ_run(tmp_path)
    (tmp_path / SWEEP).unlink()
    refused(tmp_path, reason="integ_ac.dat", process=True)


def test_missing_signoff_dir_is_refused():
    refused(reason="SIGNOFF_DIR is not set")
    refused(signoff_dir="", reason="SIGNOFF_DIR is not set")


def test_second_argument_is_refused(tmp_path):
    cases.integ_run(tmp_path)
    refused(tmp_path, tmp_path, reason="at most one argument")


def test_file_in_place_of_the_folder_is_refused(tmp_path):
    cases.integ_run(tmp_path)
    refused(tmp_path / cases.REPLICA_FILE, reason="is not a folder")
