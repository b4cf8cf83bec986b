"""Tests of sizing/fit.py on made-up records whose figures are known linear functions of the knobs."""
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import fit  # noqa: E402
import ota  # noqa: E402

KNOBS = ota.KNOB_SETS["attempt1"]


def unit(trial, index):
    """A spread of points over the unit cube, the same for every run of the tests."""
    return ((trial * (index + 3) * 0.6180339887) + 0.37 * index) % 1.0


def record(trial, error=None, **changes):
    x = [unit(trial, index) for index in range(len(KNOBS))]
    knobs = {name: low + value * (high - low) for (name, low, high), value in zip(KNOBS, x)}
    if error:
        return {"trial": trial, "knobs": knobs, "error": error}
    figures = {
        "tt": {"phase_margin_deg": 60 - 8 * x[0], "response_error_pct": 10 - 2 * x[0] + 0.5 * x[1]},
        "ff_cold": {"phase_margin_deg": 62 - 8 * x[0] + 3 * x[2], "response_error_pct": 4 + x[1]},
    }
    constraints = {"vg_cm_min": {"ss_hot": 0.90 + 0.02 * x[3], "ff_hot": 0.91 + 0.02 * x[3]},
                   "fold_flicker": {"tt": 100 + 10 * x[4], "fs": 110 + 10 * x[4]}}
    entry = {"trial": trial, "knobs": knobs, "figures": figures, "constraints": constraints, "cost": 1.0}
    for path, value in changes.items():
        corner, figure = path.split(".")
        entry["figures"][corner][figure] = value
    return entry


RECORDS = [record(trial) for trial in range(1, 25)]
NAMES = ["response_error_pct@tt", "phase_margin_deg@tt"]


def test_a_linear_figure_is_fitted_exactly():
    fits = fit.fit(RECORDS, KNOBS, NAMES + ["constraint:vg_cm_min"])
    coefficients, r2, rms = fits["response_error_pct@tt"]
    assert r2 == pytest.approx(1.0) and rms == pytest.approx(0.0, abs=1e-9)
    assert coefficients[0] == pytest.approx(-2.0) and coefficients[1] == pytest.approx(0.5)
    assert coefficients[-1] == pytest.approx(10.0)
    assert fits["constraint:vg_cm_min"][0][3] == pytest.approx(0.02)


@pytest.mark.parametrize("order", ["tt first", "ff_cold first"])
def test_the_worst_corner_is_taken_in_either_order(order):
    entry = record(1)
    if order == "ff_cold first":
        entry["figures"] = dict(reversed(list(entry["figures"].items())))
        entry["constraints"] = {name: dict(reversed(list(values.items())))
                                for name, values in entry["constraints"].items()}
    figures = entry["figures"]
    assert fit.value_of(entry, "phase_margin_deg") == min(figures[c]["phase_margin_deg"] for c in figures)
    assert fit.value_of(entry, "response_error_pct") == max(figures[c]["response_error_pct"] for c in figures)
    assert fit.value_of(entry, "constraint:vg_cm_min") == min(entry["constraints"]["vg_cm_min"].values())
    assert fit.value_of(entry, "constraint:fold_flicker") == max(entry["constraints"]["fold_flicker"].values())


def test_the_program_stops_on_its_bound_and_moves_with_it():
    fits = fit.fit(RECORDS, KNOBS, NAMES)
    name, low, high = KNOBS[0]
    # error 10 - 2 x0 + 0.5 x1 falls as x0 rises; the phase margin 60 - 8 x0 must stay at least 56, so x0 = 0.5
    point, predicted = fit.choose(fits, KNOBS, "response_error_pct@tt", [("phase_margin_deg@tt", "min", 56.0)])
    assert point[name] == pytest.approx(low + 0.5 * (high - low))
    assert predicted["phase_margin_deg@tt"] == pytest.approx(56.0)
    assert predicted["response_error_pct@tt"] == pytest.approx(9.0)
    # just past: a bound 0.08 deg higher holds x0 to 0.49
    point, _ = fit.choose(fits, KNOBS, "response_error_pct@tt", [("phase_margin_deg@tt", "min", 56.08)])
    assert point[name] == pytest.approx(low + 0.49 * (high - low))
    # an upper bound on the error itself: at most 9.5 with the least phase margin wanted
    point, predicted = fit.choose(fits, KNOBS, "phase_margin_deg@tt", [("response_error_pct@tt", "max", 9.5)])
    assert predicted["response_error_pct@tt"] <= 9.5 + 1e-9


def test_a_bound_no_point_holds_is_refused():
    fits = fit.fit(RECORDS, KNOBS, NAMES)
    with pytest.raises(fit.FitError, match="no point of the fit"):
        fit.choose(fits, KNOBS, "response_error_pct@tt", [("phase_margin_deg@tt", "min", 60.5)])


def test_an_anchor_moves_the_fit_through_its_trial_and_holds_the_trust_region():
    fits = fit.fit(RECORDS, KNOBS, NAMES)
    anchor = record(7, **{"tt.response_error_pct": 20.0})
    point, predicted = fit.choose(fits, KNOBS, "response_error_pct@tt", [], anchor=anchor, trust=0.1)
    for name, low, high in KNOBS:
        assert abs(point[name] - anchor["knobs"][name]) <= 0.1 * (high - low) + 1e-9
    start = [(anchor["knobs"][name] - low) / (high - low) for name, low, high in KNOBS]
    moved = [(point[name] - low) / (high - low) - value for (name, low, high), value in zip(KNOBS, start)]
    # through the anchor's 20 %, then down along the fitted slopes
    assert predicted["response_error_pct@tt"] == pytest.approx(20.0 - 2 * moved[0] + 0.5 * moved[1])


def test_failed_trials_are_left_out():
    records = RECORDS + [record(99, error="ngspice exited with 1")]
    assert fit.fit(records, KNOBS, NAMES)["response_error_pct@tt"][1] == pytest.approx(1.0)


@pytest.mark.parametrize("change, message", [
    (lambda records: records[:12], "cannot fit"),
    (lambda records: records + [record(50, **{"tt.phase_margin_deg": float("nan")})], "not a number"),
    (lambda records: records + [record(51, **{"tt.phase_margin_deg": True})], "not a number"),
    (lambda records: records + [record(52, **{"tt.phase_margin_deg": "61"})], "not a number"),
    (lambda records: records + [dict(record(53), figures={"ff_cold": record(53)["figures"]["ff_cold"]})], "no "),
    (lambda records: records + [dict(record(54), knobs={"compensation_side_um": 35.0})], "every knob"),
])
def test_garbled_records_are_refused(change, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit(change(list(RECORDS)), KNOBS, NAMES)


@pytest.mark.parametrize("name, message", [
    ("constraint:tail_width", "no constraint tail_width"), ("margin_sink_mv", "no row's figure"),
    ("phase_margin_deg@ss_hot", "holds no phase_margin_deg@ss_hot"),
])
def test_a_figure_the_records_cannot_give_is_refused(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.fit(RECORDS, KNOBS, [name])


@pytest.mark.parametrize("content, arguments, message", [
    (None, [], "cannot read"), ("{not json", [], "cannot read"), ("{}", [], "no list of trials"),
    ("records", ["--at-least", "phase_margin_deg@tt=abc"], "not FIGURE=NUMBER"),
    ("records", ["--anchor", "999"], "no trial 999"),
])
def test_the_command_fails_on_what_it_cannot_read(tmp_path, capsys, content, arguments, message):
    path = tmp_path / "trials.json"
    if content == "records":
        path.write_text(json.dumps(RECORDS))
    elif content is not None:
        path.write_text(content)
    assert fit.main([str(path), "--knobs", "attempt1", "--minimise", "response_error_pct@tt", *arguments]) == 1
    assert message in capsys.readouterr().err


def test_the_command_prints_the_point(tmp_path, capsys):
    path = tmp_path / "trials.json"
    path.write_text(json.dumps(RECORDS))
    assert fit.main([str(path), "--knobs", "attempt1", "--minimise", "response_error_pct@tt",
                     "--at-least", "phase_margin_deg@tt=56"]) == 0
    out = capsys.readouterr().out
    name, low, high = KNOBS[0]
    line = next(line for line in out.splitlines() if line.startswith(f"knob {name} = "))
    assert float(line.split("= ")[1]) == pytest.approx(low + 0.5 * (high - low), rel=1e-3)
    assert "predicted response_error_pct@tt = 9" in out
    assert not math.isnan(float(out.split("predicted phase_margin_deg@tt = ")[1].split()[0]))
