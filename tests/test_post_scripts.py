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
BENCHES = ROOT / "benches"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import post_cases as cases  # noqa: E402

FIGURES = {
    "post_ac": ["ugf_mhz", "phase_margin_deg"],
    "post_noise": ["noise_1mhz_nv", "flicker_corner_khz"],
    "post_cmstep": ["cm_overshoot_up_pct", "cm_overshoot_down_pct", "cm_overshoot_pct"],
}
SCRIPTS = list(FIGURES)
DEFAULT_FILES = {"post_ac": "ota_ac.dat", "post_noise": "ota_noise.dat", "post_cmstep": "ota_cmstep.dat"}
BELOW_SWEEP_NOTE = "post_noise: note: corner below the sweep, lowest frequency printed as its bound\n"
FIGURE_LINE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?(?:e[-+]\d+)?)")


@functools.cache
def load(script):
    spec = importlib.util.spec_from_file_location(script, BENCHES / f"{script}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(script, *arguments, signoff_dir=None, process=False):
    """Exit status, stdout and stderr of a script, in a child interpreter or in this one."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    arguments = [str(argument) for argument in arguments]
    if process:
        command = [sys.executable, str(BENCHES / f"{script}.py"), *arguments]
        return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)

    stdout, stderr = io.StringIO(), io.StringIO()
    with mock.patch.dict(os.environ, environment, clear=True), redirect_stdout(stdout), redirect_stderr(stderr):
        status = load(script).main(arguments)
    return subprocess.CompletedProcess(arguments, status, stdout.getvalue(), stderr.getvalue())


def figures(script, *arguments, signoff_dir=None, notes="", process=False):
    result = run(script, *arguments, signoff_dir=signoff_dir, process=process)
    assert result.returncode == 0, result.stderr
    assert result.stderr == notes
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, line
        found[match[1]] = float(match[2])
    assert list(found) == FIGURES[script]
    return found


def refused(script, *arguments, signoff_dir=None, reason="", process=False):
    result = run(script, *arguments, signoff_dir=signoff_dir, process=process)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.fullmatch(rf"{script}: error: [^\n]+\n", result.stderr), result.stderr
    assert re.search(reason, result.stderr), result.stderr
    return result.stderr


def good_file(script, directory):
    path = directory / DEFAULT_FILES[script]
    if script == "post_ac":
        return cases.two_pole(path, 1e4, 20e3, 400e6)
    if script == "post_noise":
        return cases.flicker(path, 4.0, 20e3)
    return cases.cm_step(path, cases.up_down())


def rewrite(path, change):
    path.write_text("".join(line + "\n" for line in change(path.read_text().splitlines())))
    return path


# open-loop gain

def two_pole_crossing(gain, first_pole_hz, second_pole_hz):
    """UGF (Hz) and phase margin (deg) of gain / ((1 + s/p1)(1 + s/p2)) from |H| = 1."""
    a, b = first_pole_hz ** -2, second_pole_hz ** -2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    ugf = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(ugf / first_pole_hz) + math.atan(ugf / second_pole_hz))
    return ugf, margin


@pytest.mark.parametrize("gain, first_pole_hz, second_pole_hz", [(1e4, 20e3, 400e6), (3e3, 50e3, 80e6)])
def test_ac_two_pole_matches_closed_form(tmp_path, gain, first_pole_hz, second_pole_hz):
    ugf, margin = two_pole_crossing(gain, first_pole_hz, second_pole_hz)
    found = figures("post_ac", cases.two_pole(tmp_path / "ac.dat", gain, first_pole_hz, second_pole_hz))
    assert found["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, rel=0.01)


def test_ac_negative_margin_is_printed_negative(tmp_path):
    path = cases.bode(tmp_path / "ac.dat", [(1, 87), (9, -113)], [(1, 0), (9, -460)])
    crossing = 1 + 8 * 87 / 200
    found = figures("post_ac", path)
    assert found["ugf_mhz"] == pytest.approx(10 ** crossing / 1e6, rel=1e-4)
    assert found["phase_margin_deg"] == pytest.approx(180 - 460 * (crossing - 1) / 8, abs=0.01)
    assert found["phase_margin_deg"] < -19


def test_ac_wrapped_phase_is_refused(tmp_path):
    path = cases.bode(tmp_path / "ac.dat", [(1, 87), (9, -113)], [(1, 0), (9, -460)], wrap=True)
    refused("post_ac", path, reason="unwrapped")


@pytest.mark.parametrize("jump, accepted", [(170, True), (190, False), (-170, True), (-190, False)])
def test_ac_phase_step_limit(tmp_path, jump, accepted):
    phase_knots = [(1, 0), (4, -10), (4.05, -10 - jump), (9, -10 - jump)]
    path = cases.bode(tmp_path / "ac.dat", [(1, 80), (9, -80)], phase_knots)
    if accepted:
        assert figures("post_ac", path)["phase_margin_deg"] == pytest.approx(170 - jump, abs=1e-3)
    else:
        refused("post_ac", path, reason="jumps")


@pytest.mark.parametrize("start, accepted", [
    (19, True), (21, False), (-19, True), (-21, False), (180, False), (-180, False)])
def test_ac_phase_at_lowest_frequency_limit(tmp_path, start, accepted):
    path = cases.bode(tmp_path / "ac.dat", [(1, 80), (9, -80)], [(1, start), (9, start - 200)])
    if accepted:
        found = figures("post_ac", path)
        assert found["ugf_mhz"] == pytest.approx(0.1, rel=1e-4)
        assert found["phase_margin_deg"] == pytest.approx(80 + start, abs=1e-3)
    else:
        refused("post_ac", path, reason="phase at the lowest frequency")


@pytest.mark.parametrize("start, accepted", [(0.1, True), (-0.1, False)])
def test_ac_gain_at_lowest_frequency_limit(tmp_path, start, accepted):
    path = cases.bode(tmp_path / "ac.dat", [(1, start), (3, start - 40)], [(1, 0), (3, -90)])
    if accepted:
        crossing = 1 + 2 * start / 40
        found = figures("post_ac", path)
        assert found["ugf_mhz"] == pytest.approx(10 ** crossing / 1e6, rel=1e-4)
        assert found["phase_margin_deg"] == pytest.approx(180 - 45 * (crossing - 1), abs=1e-3)
    else:
        refused("post_ac", path, reason="not above 0 dB")


def test_ac_gain_that_never_falls_to_0_db_is_refused(tmp_path):
    path = cases.bode(tmp_path / "ac.dat", [(1, 80), (9, 1)], [(1, 0), (9, -180)])
    refused("post_ac", path, reason="does not fall")


def test_ac_sweep_from_0_hz_is_refused(tmp_path):
    path = cases.write_table(tmp_path / "ac.dat", {
        "frequency": [0.0, 10.0, 100.0], "gain_db": [40.0, 20.0, -20.0], "phase_deg": [0.0, -45.0, -90.0]})
    refused("post_ac", path, reason="positive frequencies")


@pytest.mark.parametrize("gain_knots", [
    [(1, 60), (5, -10), (6, 5), (7, -30), (9, -70)],
    [(1, 60), (5, -10), (6, 0.1), (7, -30), (9, -70)],
    [(1, 60), (4, 0), (5, 5), (7, -30), (9, -70)],
], ids=["peak_5_db", "peak_0.1_db", "touch_from_above"])
def test_ac_second_downward_crossing_is_refused(tmp_path, gain_knots):
    path = cases.bode(tmp_path / "ac.dat", gain_knots, [(1, 0), (4.5, -150), (5.5, -60), (9, -60)])
    refused("post_ac", path, reason="falls through 0 dB 2 times")


def test_ac_gain_that_returns_to_0_db_without_recrossing_is_accepted(tmp_path):
    # the peak after the first crossing reaches 0 dB exactly, on a sample of the grid
    path = cases.bode(tmp_path / "ac.dat", [(1, 60), (5, -10), (6, 0), (7, -30), (9, -70)], [(1, 0), (9, -160)])
    first = 1 + 4 * 60 / 70
    found = figures("post_ac", path)
    assert found["ugf_mhz"] == pytest.approx(10 ** first / 1e6, rel=1e-4)
    assert found["phase_margin_deg"] == pytest.approx(180 - 20 * (first - 1), abs=0.01)


@pytest.mark.parametrize("last_gain_db", [5.0, 0.01])
def test_ac_gain_that_climbs_back_above_0_db_is_refused(tmp_path, last_gain_db):
    # the sweep of the repair issue: 60 dB down to -10 dB by 100 kHz, flat to 10 MHz, then up to +5 dB
    # from 100 MHz to 1 GHz, with the phase falling from 0 to -300 deg; the loop has gain at -270 deg
    path = cases.bode(tmp_path / "ac.dat", [(1, 60), (5, -10), (7, -10), (8, last_gain_db), (9, last_gain_db)],
                      [(1, 0), (9, -300)])
    refused("post_ac", path, reason="climbs back above 0 dB")


def test_ac_complex_gain_column_is_refused(tmp_path):
    path = rewrite(good_file("post_ac", tmp_path), lambda lines: [lines[0] + " gain_db"] + [
        line + " 0.0" for line in lines[1:]])
    refused("post_ac", path, reason="complex")


# input-referred noise

def test_noise_flicker_model_matches_hand_calculation(tmp_path):
    white_nv, corner_hz = 4.0, 20e3
    found = figures("post_noise", cases.flicker(tmp_path / "noise.dat", white_nv, corner_hz))
    assert found["noise_1mhz_nv"] == pytest.approx(white_nv * math.sqrt(1 + corner_hz / 1e6), rel=1e-4)
    # the fitted floor is the white level itself, so the corner is the model's
    assert found["flicker_corner_khz"] == pytest.approx(corner_hz / 1e3, rel=1e-3)


def test_noise_floor_still_falling_at_10_mhz_is_fitted(tmp_path):
    # the repair issue's curve: 3.716 nV/sqrt(Hz) with a 240 kHz corner, 1 kHz to 10 MHz; the least density
    # of the sweep (3.760 nV at 10 MHz) as the floor gave 229.1 kHz
    found = figures("post_noise", cases.flicker(tmp_path / "noise.dat", 3.716, 240e3))
    assert found["flicker_corner_khz"] == pytest.approx(240.0, rel=2e-3)


def test_noise_at_1_mhz_is_interpolated_log_log(tmp_path):
    # slope -0.3 through 5 nV at 1 MHz on a coarse grid up to 10 ** 6.5 Hz, then flat to 10 ** 7.5 Hz
    frequency = [10 ** (2.5 + decade) for decade in range(5)] + [10 ** 7, 10 ** 7.25, 10 ** 7.5]
    density = [5.0 * min(f, 10 ** 6.5) ** -0.3 / 1e6 ** -0.3 for f in frequency]
    found = figures("post_noise", cases.write_table(tmp_path / "noise.dat", {
        "frequency": frequency, "inoise_spectrum": [value * 1e-9 for value in density]}))
    assert found["noise_1mhz_nv"] == pytest.approx(5.0, rel=1e-5)
    corner_log = 6.5 - math.log10(math.sqrt(2)) / 0.3
    assert found["flicker_corner_khz"] == pytest.approx(10 ** corner_log / 1e3, rel=1e-4)


@pytest.mark.parametrize("knots, corner_log", [
    # one crossing
    ([(3, 40), (4.5, 8), (6, 4), (7, 4)], 5.25),
    # a dip below the floor at a lower frequency: the highest crossing counts
    ([(3, 40), (4, 3.9), (5, 8), (6, 4), (7, 4)], 5.5),
    # the same dip at the higher frequency
    ([(3, 40), (4, 8), (5, 3.9), (6, 4), (7, 4)], 4 + math.log10(8 / (4 * math.sqrt(2))) / math.log10(8 / 3.9)),
])
def test_noise_corner_is_the_highest_crossing(tmp_path, knots, corner_log):
    found = figures("post_noise", cases.noise_knots(tmp_path / "noise.dat", knots))
    assert found["noise_1mhz_nv"] == pytest.approx(4.0, rel=1e-5)
    assert found["flicker_corner_khz"] == pytest.approx(10 ** corner_log / 1e3, rel=1e-4)


@pytest.mark.parametrize("knots", [
    [(3, 4), (7, 4)],
    [(3, 5.5), (5, 4), (7, 4)],
])
def test_noise_corner_below_the_sweep_prints_the_lowest_frequency(tmp_path, knots):
    path = cases.noise_knots(tmp_path / "noise.dat", knots)
    found = figures("post_noise", path, notes=BELOW_SWEEP_NOTE)
    assert found["flicker_corner_khz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_noise_corner_limit_at_the_lowest_frequency(tmp_path, ratio):
    path = cases.noise_knots(tmp_path / "noise.dat", [(3, 4 * math.sqrt(2) * ratio), (5, 4), (7, 4)])
    if ratio > 1:
        corner_log = 3 + 2 * math.log10(ratio) / math.log10(ratio * math.sqrt(2))
        found = figures("post_noise", path)
        assert found["flicker_corner_khz"] == pytest.approx(10 ** corner_log / 1e3, rel=1e-4)
        assert found["flicker_corner_khz"] > 1.1
    else:
        found = figures("post_noise", path, notes=BELOW_SWEEP_NOTE)
        assert found["flicker_corner_khz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("knots, reason", [
    ([(3, 40), (4.5, 8), (6, 4), (7, 10)], "rises through the upper decade"),
    ([(3, 3), (7, 30)], "rises through the upper decade"),
    # slope -0.3 over the upper decade is no white plus 1/f curve
    ([(3, 40), (6, 8), (7, 8 * 10 ** -0.3)], "misses the upper decade"),
])
def test_noise_upper_decade_without_a_white_floor_is_refused(tmp_path, knots, reason):
    refused("post_noise", cases.noise_knots(tmp_path / "noise.dat", knots), reason=reason)


@pytest.mark.parametrize("corner_hz, accepted", [(9.9e6, True), (10.1e6, False)])
def test_noise_corner_near_the_top_of_the_sweep(tmp_path, corner_hz, accepted):
    # the density at 10 MHz reaches sqrt(2) times the floor when the corner is at 10 MHz
    path = cases.flicker(tmp_path / "noise.dat", 4.0, corner_hz)
    if accepted:
        assert figures("post_noise", path)["flicker_corner_khz"] == pytest.approx(corner_hz / 1e3, rel=0.01)
    else:
        refused("post_noise", path, reason="lies above the sweep")


def test_noise_upper_decade_with_too_few_points_is_refused(tmp_path):
    path = cases.write_table(tmp_path / "noise.dat", {
        "frequency": [1e3, 1e4, 1e5, 1e6, 1e7], "inoise_spectrum": [4e-8, 1e-8, 5e-9, 4e-9, 4e-9]})
    refused("post_noise", path, reason="holds 2 points")


@pytest.mark.parametrize("first, last, accepted", [
    (1e3, 1e6, True), (1e3, 0.99e6, False), (1e6, 1e7, True), (1.01e6, 1e7, False)])
def test_noise_1_mhz_must_lie_in_the_sweep(tmp_path, first, last, accepted):
    path = cases.flicker(tmp_path / "noise.dat", 4.0, 20e3, first=first, last=last)
    if accepted:
        found = figures("post_noise", path, notes=BELOW_SWEEP_NOTE if first == 1e6 else "")
        assert found["noise_1mhz_nv"] == pytest.approx(4.0 * math.sqrt(1.02), rel=1e-6)
    else:
        refused("post_noise", path, reason="outside the sweep")


def test_noise_density_that_is_not_positive_is_refused(tmp_path):
    path = rewrite(good_file("post_noise", tmp_path), lambda lines: [
        *lines[:3], lines[3].split()[0] + " 0.00000000e+00", *lines[4:]])
    refused("post_noise", path, reason="must be positive")


# common-mode step

def test_cmstep_second_order_overshoot(tmp_path):
    expected = cases.overshoot_pct(0.5)
    assert expected == pytest.approx(16.3, abs=0.05)
    found = figures("post_cmstep", cases.cm_step(tmp_path / "cm.dat", cases.up_down()))
    assert found["cm_overshoot_up_pct"] == pytest.approx(expected, rel=0.01)
    assert found["cm_overshoot_down_pct"] == pytest.approx(expected, rel=0.01)
    assert found["cm_overshoot_pct"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("order, up_zeta, down_zeta", [
    ("up_down", 0.4, 0.6), ("up_down", 0.6, 0.4), ("down_up", 0.4, 0.6), ("down_up", 0.6, 0.4)])
def test_cmstep_larger_overshoot_is_taken(tmp_path, order, up_zeta, down_zeta):
    if order == "up_down":
        path = cases.cm_step(tmp_path / "cm.dat", cases.up_down(up_zeta, down_zeta))
    else:
        path = cases.cm_step(tmp_path / "cm.dat", cases.down_up(down_zeta, up_zeta), base=0.8)
    found = figures("post_cmstep", path)
    up, down = cases.overshoot_pct(up_zeta), cases.overshoot_pct(down_zeta)
    assert found["cm_overshoot_up_pct"] == pytest.approx(up, rel=0.01)
    assert found["cm_overshoot_down_pct"] == pytest.approx(down, rel=0.01)
    assert found["cm_overshoot_pct"] == pytest.approx(max(up, down), rel=0.01)


@pytest.mark.parametrize("order", ["up_down", "down_up"])
def test_cmstep_response_without_overshoot_gives_zero(tmp_path, order):
    edges = cases.up_down(1.0, 1.0) if order == "up_down" else cases.down_up(1.0, 1.0)
    found = figures("post_cmstep", cases.cm_step(tmp_path / "cm.dat", edges))
    assert found == {"cm_overshoot_up_pct": 0.0, "cm_overshoot_down_pct": 0.0, "cm_overshoot_pct": 0.0}


def test_cmstep_slow_edge_stays_out_of_the_tails(tmp_path):
    # a 150 ns ramp is longer than the 5 % tail, so a tail that ran on to the midpoint would read vcm_in on it
    path = cases.cm_step(tmp_path / "cm.dat", cases.up_down(rise_s=150e-9))
    found = figures("post_cmstep", path)
    assert found["cm_overshoot_pct"] == pytest.approx(cases.overshoot_pct(0.5), rel=0.01)


@pytest.mark.parametrize("which", ["up", "down"])
@pytest.mark.parametrize("ratio, accepted", [(0.49, False), (0.51, True), (1.49, True), (1.51, False)])
def test_cmstep_move_ratio_limits(tmp_path, which, ratio, accepted):
    edges = cases.up_down(up_ratio=ratio) if which == "up" else cases.up_down(down_ratio=ratio)
    path = cases.cm_step(tmp_path / "cm.dat", edges)
    if accepted:
        found = figures("post_cmstep", path)
        assert found[f"cm_overshoot_{which}_pct"] == pytest.approx(cases.overshoot_pct(0.5), rel=0.01)
    else:
        refused("post_cmstep", path, reason="times the step, outside 0.5 to 1.5")


def test_cmstep_move_against_the_step_is_refused(tmp_path):
    refused("post_cmstep", cases.cm_step(tmp_path / "cm.dat", cases.up_down(up_ratio=-1.0)), reason="against")


@pytest.mark.parametrize("window", [0, 1, 2])
@pytest.mark.parametrize("share, accepted", [(0.019, True), (0.021, False)])
def test_cmstep_settling_limit(tmp_path, window, share, accepted):
    path = cases.cm_step(tmp_path / "cm.dat", cases.up_down(), ripple=(window, share * cases.STEP_V))
    if accepted:
        figures("post_cmstep", path)
    else:
        refused("post_cmstep", path, reason="spreads over")


@pytest.mark.parametrize("edges", [
    [],
    [cases.Edge(0.5e-6, cases.STEP_V)],
    [cases.Edge(0.5e-6, cases.STEP_V), cases.Edge(1.2e-6, -cases.STEP_V), cases.Edge(1.9e-6, cases.STEP_V)],
], ids=["none", "one", "three"])
def test_cmstep_needs_exactly_two_edges(tmp_path, edges):
    refused("post_cmstep", cases.cm_step(tmp_path / "cm.dat", edges), reason="crosses the middle")


@pytest.mark.parametrize("count, accepted", [(4, False), (5, True)])
def test_cmstep_tail_sample_limit(tmp_path, count, accepted):
    path = cases.cm_step(tmp_path / "cm.dat", cases.up_down(), tail_samples=count)
    if accepted:
        figures("post_cmstep", path)
    else:
        refused("post_cmstep", path, reason="holds 4 samples")


def test_cmstep_edges_are_crossings_of_the_middle():
    found = load("post_cmstep").edges([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.0, 1.0, 0.25, 0.0])
    assert found == [(1.5, True), (2.0 + 0.5 / 0.75, False)]


def test_cmstep_windows_end_where_vcm_in_leaves_its_level():
    script = load("post_cmstep")
    time = [float(index) for index in range(12)]
    vcm_in = [0.0, 0.0, 0.0, 0.019, 0.6, 1.0, 1.0, 1.0, 0.979, 0.4, 0.0, 0.0]
    assert script.window_ends(time, vcm_in, script.edges(time, vcm_in)) == [3.0, 7.0, 11.0]


def test_cmstep_input_without_a_settled_level_is_refused():
    script = load("post_cmstep")
    time = [float(index) for index in range(8)]
    vcm_in = [0.0, 0.4, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0]
    with pytest.raises(script.DataError, match="does not settle"):
        script.window_ends(time, vcm_in, script.edges(time, vcm_in))


# command line

@pytest.mark.parametrize("script", SCRIPTS)
def test_default_file_is_read_from_signoff_dir(tmp_path, script):
    good_file(script, tmp_path)
    found = figures(script, signoff_dir=tmp_path, process=True)
    assert found == figures(script, tmp_path / DEFAULT_FILES[script])


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_signoff_dir_is_refused(script):
    refused(script, reason="SIGNOFF_DIR is not set", process=True)
    refused(script, signoff_dir="", reason="SIGNOFF_DIR is not set")


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_file_is_refused(tmp_path, script):
    refused(script, tmp_path / "absent.dat", reason="No such file", process=True)
    refused(script, signoff_dir=tmp_path, reason=DEFAULT_FILES[script])


@pytest.mark.parametrize("script", SCRIPTS)
def test_second_argument_is_refused(tmp_path, script):
    path = good_file(script, tmp_path)
    refused(script, path, path, reason="at most one argument")


# refused files

def with_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return [*lines[:row], " ".join(fields), *lines[row + 1:]]


BROKEN = {
    "empty": (lambda lines: [], "is empty"),
    "header_only": (lambda lines: lines[:1], "too few rows"),
    "one_row": (lambda lines: lines[:2], "too few rows"),
    "garbled": (lambda lines: with_field(lines, 5, 1, lines[5].split()[1].replace("e", "x")), "is not a number"),
    "renamed": (lambda lines: [lines[0].replace(lines[0].split()[1], "v(out)"), *lines[1:]], "has no column"),
    "nan": (lambda lines: with_field(lines, 5, -1, "nan"), "holds nan"),
    "short_row": (lambda lines: [*lines[:5], lines[5].rsplit(None, 1)[0], *lines[6:]], "values for"),
    "repeated_row": (lambda lines: [*lines[:6], lines[5], *lines[6:]], "does not increase"),
    "no_header": (lambda lines: lines[1:], "has no column"),
}


@pytest.mark.parametrize("script", SCRIPTS)
@pytest.mark.parametrize("broken", list(BROKEN))
def test_broken_file_is_refused(tmp_path, script, broken):
    change, reason = BROKEN[broken]
    refused(script, rewrite(good_file(script, tmp_path), change), reason=reason, process=broken == "nan")


def test_column_order_does_not_matter(tmp_path):
    path = cases.write_table(tmp_path / "ac.dat", {
        "phase_deg": [-1.0, -45.0, -90.0], "frequency": [10.0, 100.0, 1000.0], "gain_db": [20.0, 0.0, -20.0]})
    found = figures("post_ac", path)
    assert found["ugf_mhz"] == pytest.approx(1e-4)
    assert found["phase_margin_deg"] == pytest.approx(135.0)
