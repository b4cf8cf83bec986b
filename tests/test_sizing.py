import importlib.util
import json
import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizing" / "ota.json"

spec = importlib.util.spec_from_file_location("sizing_study", ROOT / "sizing" / "ota.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

BOUNDS = [(-1.0, 1.0), (-1.0, 1.0)]
OPTIMUM = (0.3, -0.2)


def bowl(point):
    return (point[0] - OPTIMUM[0]) ** 2 + (point[1] - OPTIMUM[1]) ** 2


def guarded_figures(**changes):
    """Figures just inside every guard, with some changed."""
    figures = {}
    for name, (bound, sense) in study.GUARDED.items():
        figures[name] = bound * (1.01 if sense == "min" else 0.99)
    figures.update(changes)
    return figures


# the optimiser on a cheap function

def test_finds_the_optimum_of_a_bowl():
    best, records = study.optimise(bowl, BOUNDS, seed=3, trials=400)
    assert len(records) == 400
    assert best["cost"] < 1e-3
    assert math.dist(best["point"], OPTIMUM) < 0.03


def test_same_seed_same_result():
    first = study.optimise(bowl, BOUNDS, seed=5, trials=60)
    second = study.optimise(bowl, BOUNDS, seed=5, trials=60)
    assert first == second
    other = study.optimise(bowl, BOUNDS, seed=6, trials=60)
    assert other[1] != first[1]


def test_a_failed_point_is_never_chosen():
    # the region round the optimum fails to simulate
    def fails_near_optimum(point):
        return None if point[0] > 0.1 else bowl(point)

    best, records = study.optimise(fails_near_optimum, BOUNDS, seed=2, trials=200)
    assert any(record["cost"] is None for record in records)
    assert best["cost"] is not None and best["point"][0] <= 0.1


def test_nothing_chosen_when_every_point_fails():
    best, records = study.optimise(lambda point: None, BOUNDS, seed=1, trials=10)
    assert best is None and len(records) == 10


def test_budget_must_be_a_trial_at_least():
    with pytest.raises(study.StudyError):
        study.optimise(bowl, BOUNDS, seed=1, trials=0)


# guards, worst corners and the cost

@pytest.mark.parametrize("name", list(study.GUARDED))
def test_just_past_each_guard_costs_and_just_inside_does_not(name):
    bound, sense = study.GUARDED[name]
    inside = {"tt": guarded_figures()}
    past = {"tt": guarded_figures(**{name: bound * (0.99 if sense == "min" else 1.01)})}
    assert study.shortfall(study.worst(inside)) == 0
    assert study.shortfall(study.worst(past)) == pytest.approx(0.01, rel=1e-6)
    assert study.cost(study.worst(past)) > study.cost(study.worst(inside))


@pytest.mark.parametrize("name", list(study.LIMITS))
def test_a_missed_limit_costs_more_than_the_guard(name):
    limit, sense = study.LIMITS[name]
    guard, _ = study.GUARDED[name]
    assert (guard > limit) if sense == "min" else (guard < limit)
    at_limit = {"tt": guarded_figures(**{name: limit})}
    past_limit = {"tt": guarded_figures(**{name: limit * (0.99 if sense == "min" else 1.01)})}
    assert study.shortfall(study.worst(at_limit), study.LIMITS) == 0
    assert study.shortfall(study.worst(past_limit), study.LIMITS) == pytest.approx(0.01, rel=1e-6)
    step = study.cost(study.worst(past_limit)) - study.cost(study.worst(at_limit))
    assert step > 10 * study.PENALTY * 0.0099


def at_limits(**changes):
    """Figures on every limit, the worst a feasible point can be, with some changed."""
    figures = {name: limit for name, (limit, _) in study.LIMITS.items()}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name", list(study.LIMITS))
def test_just_past_a_limit_costs_more_than_any_feasible_point(name):
    limit, sense = study.LIMITS[name]
    feasible = study.cost(study.worst({"tt": at_limits()}))
    # a point that holds every guard but one limit, missed by 0.1 %, at the least current
    past = guarded_figures(**{name: limit * (0.999 if sense == "min" else 1.001)})
    if name != "supply_current_ma":
        past["supply_current_ma"] = 0.1
    assert study.cost(study.worst({"tt": past})) > feasible


def test_a_failed_trial_costs_more_than_the_worst_real_one():
    # a 120 % integrator error and every other row far off
    awful = {"tt": at_limits(response_error_pct=120.0, ugf_mhz=1.0, phase_margin_deg=1.0, dc_gain_db=1.0,
                             noise_1mhz_nv=100.0, supply_current_ma=10.0)}
    assert study.FAILED > study.cost(study.worst(awful))
    seen = []

    def failing_then_awful(point):
        seen.append(point)
        return None if len(seen) % 2 else study.cost(study.worst(awful))

    best, records = study.optimise(failing_then_awful, BOUNDS, seed=1, trials=20)
    assert best["cost"] == study.cost(study.worst(awful))


@pytest.mark.parametrize("name", list(study.GUARDED))
def test_worst_corner_whichever_order(name):
    bound, sense = study.GUARDED[name]
    low, high = bound * 0.9, bound * 1.1
    expected = low if sense == "min" else high
    for first, second in ((low, high), (high, low)):
        figures = {"tt": guarded_figures(**{name: first}), "ss_hot": guarded_figures(**{name: second})}
        value, corner = study.worst(figures)[name]
        assert value == expected
        assert corner == ("tt" if first == expected else "ss_hot")


# constraints of the second round

def readings_inside(**changes):
    """Readings 1 % inside every constraint at tt, with some changed."""
    readings = {}
    for row in study.CONSTRAINTS:
        step = 0.01 * abs(row.bound)
        readings[row.name] = {"tt": row.bound + (step if row.sense == "min" else -step)}
    readings.update(changes)
    return readings


def past(row, fraction):
    """A reading beyond a constraint's bound by a fraction of its size."""
    step = fraction * abs(row.bound)
    return row.bound - step if row.sense == "min" else row.bound + step


@pytest.mark.parametrize("row", study.CONSTRAINTS, ids=lambda row: row.name)
def test_just_past_each_constraint_breaks_it_and_just_inside_does_not(row):
    for inside in (row.bound, past(row, -0.001)):
        worsts = study.constraint_worst(readings_inside(**{row.name: {"tt": inside}}))
        assert study.breaches(worsts) == {}
    worsts = study.constraint_worst(readings_inside(**{row.name: {"tt": past(row, 0.001)}}))
    broken = study.breaches(worsts)
    assert list(broken) == [row.name]
    assert broken[row.name] == pytest.approx(0.001, rel=1e-6)


@pytest.mark.parametrize("row", study.CONSTRAINTS, ids=lambda row: row.name)
def test_worst_reading_whichever_order(row):
    low, high = row.bound - 0.1 * abs(row.bound), row.bound + 0.1 * abs(row.bound)
    expected = low if row.sense == "min" else high
    for first, second in ((low, high), (high, low)):
        readings = readings_inside(**{row.name: {"ss_hot": first, "ss_hot_1.65v": second}})
        value, place = study.constraint_worst(readings)[row.name]
        assert value == expected
        assert place == ("ss_hot" if first == expected else "ss_hot_1.65v")


def feasible_worst():
    """Cost of the worst feasible point: every limit and every constraint on its bound."""
    on_bounds = {row.name: {"tt": row.bound} for row in study.CONSTRAINTS}
    worsts = study.worst({"tt": at_limits(response_error_pct=9.0)})
    return study.cost(worsts, study.constraint_worst(on_bounds))


@pytest.mark.parametrize("row", study.CONSTRAINTS, ids=lambda row: row.name)
def test_breaking_a_constraint_costs_more_than_any_feasible_point(row):
    assert feasible_worst() < 10
    # every guard held at the least current, one constraint missed by 0.1 %
    worsts = study.worst({"tt": guarded_figures(supply_current_ma=0.1)})
    readings = readings_inside(**{row.name: {"tt": past(row, 0.001)}})
    assert study.cost(worsts, study.constraint_worst(readings)) > feasible_worst()


@pytest.mark.parametrize("name", list(study.LIMITS))
@pytest.mark.parametrize("row", study.CONSTRAINTS, ids=lambda row: row.name)
def test_just_past_a_limit_costs_more_than_any_point_that_only_breaks_constraints(row, name):
    limit, sense = study.LIMITS[name]
    # every constraint broken by far more than any trial of attempt 1 broke one, the limits held
    readings = readings_inside(**{each.name: {"tt": past(each, 5.0)} for each in study.CONSTRAINTS})
    breaking = study.cost(study.worst({"tt": at_limits()}), study.constraint_worst(readings))
    # one limit missed by 0.1 %, every constraint held, the least current
    figures = dict(supply_current_ma=0.1)
    figures[name] = limit * (0.999 if sense == "min" else 1.001)
    short = study.worst({"tt": guarded_figures(**figures)})
    assert study.cost(short, study.constraint_worst(readings_inside())) > breaking
    # and a wider miss of the constraints alone still costs less than the limit's miss
    assert study.cost(study.worst({"tt": at_limits()}), study.constraint_worst(readings)) < study.MISSED_LIMIT


@pytest.mark.parametrize("row", study.CONSTRAINTS, ids=lambda row: row.name)
def test_a_wider_miss_of_a_constraint_costs_more(row):
    worsts = study.worst({"tt": guarded_figures()})
    costs = [study.cost(worsts, study.constraint_worst(readings_inside(**{row.name: {"tt": past(row, fraction)}})))
             for fraction in (0.01, 0.02)]
    assert costs[1] - costs[0] == pytest.approx(10 * study.PENALTY * 0.01, rel=1e-6)


def test_constraints_name_known_corners_and_the_bench_vcm():
    for row in study.CONSTRAINTS:
        assert row.sense in ("min", "max"), row.name
        assert set(row.corners) <= set(study.CORNERS), row.name
    assert [row.name for row in study.CONSTRAINTS if row.corners != tuple(study.CORNERS)] == [
        "settle_error", "vg_cm_min"]
    assert ".param vcm = 1.0\n" in (ROOT / "benches" / "ota_margins.sp").read_text()
    assert study.VCM_MV == 1000.0


def test_the_doc_lists_every_constraint():
    text = (ROOT / "doc" / "sizing.rst").read_text()
    for row in study.CONSTRAINTS:
        words = "at least" if row.sense == "min" else "at most"
        line = rf"^{row.name} +``{re.escape(row.figure)}`` +{words} {row.bound:g} "
        assert re.search(line, text, re.MULTILINE), row.name


# the runs of a trial, on canned ngspice and post script output

MARGINS = {
    "margin_tail_mv": 200.0, "margin_fold_source_mv": 130.0, "margin_fold_cascode_mv": 600.0,
    "margin_sink_mv": 80.0, "margin_sink_cascode_mv": 70.0, "margin_second_stage_mv": 800.0,
    "margin_load_mv": 300.0, "fold_vgs_v": 0.5739, "fold_vds_v": 0.3534, "fold_ua": 101.7, "output_cm_mv": 1002.0,
}


def printed(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


class Canned:
    """ngspice and the post scripts, replaced by fixed figures for each bench and run folder."""

    def __init__(self, **margins):
        self.margins = printed(dict(MARGINS, **margins))
        self.runs = []
        self.posts = []

    def __call__(self, command, cwd=None, **options):
        if command[0] == "ngspice":
            bench, place = Path(cwd).parent.name, Path(cwd).name
            self.runs.append((bench, place))
            # every sign-off bench prints every guarded figure
            text = {
                **{name: printed(guarded_figures()) for name in study.BENCHES},
                "ota_margins": self.margins,
                "ota_startup": "settle_error_mv = 3.0\n",
                "integ_step": "return_mv = 0.2\nvg_cm_min_v = 1.0\n",
                study.FOLD_FLICKER: "drain_ua = 101.7\n",
            }.get(bench, "")
        else:
            self.posts.append(command[1:])
            text = "noise_1mhz_nv = 6.7\nflicker_corner_khz = 100.0\n" if len(command) > 2 else ""
        return study.subprocess.CompletedProcess(command, 0, text, "")


def canned_trial(monkeypatch, tmp_path, corners=("tt",), **margins):
    canned = Canned(**margins)
    monkeypatch.setattr(study.subprocess, "run", canned)
    base = json.loads(SIZES.read_text())
    figures, readings = study.evaluate(base, tmp_path, list(corners), 2)
    return canned, figures, readings


def test_hot_benches_run_only_at_the_hot_corners(monkeypatch, tmp_path):
    canned, _, readings = canned_trial(monkeypatch, tmp_path / "tt")
    assert sorted(canned.runs) == sorted(
        [(bench, "tt") for bench in study.BENCHES] + [("ota_margins", "tt"), (study.FOLD_FLICKER, "tt")])
    assert "settle_error" not in readings and "vg_cm_min" not in readings

    canned, _, readings = canned_trial(monkeypatch, tmp_path / "three", ("tt", "ss_hot", "ff_hot"))
    assert len(canned.runs) == 3 * 6 + 2 + 4
    assert sorted(place for bench, place in canned.runs if bench == "ota_startup") == ["ff_hot", "ss_hot"]
    assert sorted(place for bench, place in canned.runs if bench == "integ_step") == [
        "ff_hot", "ff_hot_1.65v", "ss_hot", "ss_hot_1.65v"]
    assert readings["vg_cm_min"] == {place: 1.0 for place in ("ss_hot", "ss_hot_1.65v", "ff_hot", "ff_hot_1.65v")}
    assert set(readings["fold_flicker"]) == {"tt", "ss_hot", "ff_hot"}


def test_fold_flicker_deck_holds_the_fold_source_at_its_bias(monkeypatch, tmp_path):
    canned, _, readings = canned_trial(monkeypatch, tmp_path)
    deck = (tmp_path / study.FOLD_FLICKER / "tt" / "run.sp").read_text()
    fold = json.loads(SIZES.read_text())["fold_source"]
    assert f"XMfold d g vdd vdd sg13_lv_pmos w={fold['w']:g}u l={fold['l']:g}u ng={fold['ng']}\n" in deck
    assert "Vg vdd g dc 0.5739 ac 1\n" in deck and "Vd d 0 {vdd - 0.3534}\n" in deck
    assert "Hout out 0 Vd 1\n" in deck and "noise v(out) Vg dec 20 1k 10meg\n" in deck
    assert study.header("tt") in deck
    flicker_post = [arguments for arguments in canned.posts if len(arguments) == 2]
    assert flicker_post == [[str(ROOT / "benches" / "post_noise.py"),
                             str(tmp_path / study.FOLD_FLICKER / "tt" / "fold_flicker.dat")]]
    assert readings["fold_flicker"] == {"tt": 100.0}
    assert readings["sink_margin"] == {"tt": 80.0}
    assert readings["output_cm_low"] == readings["output_cm_high"] == {"tt": 2.0}


@pytest.mark.parametrize("output_cm_mv, broken", [
    (991.0, []), (1009.0, []), (990.9, ["output_cm_low"]), (1009.1, ["output_cm_high"]),
])
def test_output_common_mode_within_9_mv_of_vcm(monkeypatch, tmp_path, output_cm_mv, broken):
    _, _, readings = canned_trial(monkeypatch, tmp_path, output_cm_mv=output_cm_mv)
    assert list(study.breaches(study.constraint_worst(readings))) == broken


@pytest.mark.parametrize("margins, message", [
    ({"margin_sink_mv": None}, "ota_margins at tt printed no margin_sink_mv"),
    ({"margin_sink_mv": "nan"}, "margin_sink_mv is nan"),
    ({"margin_sink_mv": "abc"}, "margin_sink_mv = 'abc' is not a number"),
    ({"fold_vds_v": None}, "printed no fold_vds_v"),
    ({"output_cm_mv": None}, "printed no output_cm_mv"),
])
def test_a_missing_or_garbled_margins_line_fails(monkeypatch, tmp_path, margins, message):
    with pytest.raises(study.StudyError, match=message):
        canned_trial(monkeypatch, tmp_path, **margins)


def test_a_garbled_margins_line_fails_the_trial(monkeypatch, tmp_path):
    monkeypatch.setattr(study.subprocess, "run", Canned(margin_sink_mv="abc"))
    base = json.loads(SIZES.read_text())
    with pytest.raises(study.StudyError, match="none of the 1 trials"):
        study.study(base, 1, 1, ["tt"], 2, tmp_path / "study")
    log = json.loads((tmp_path / "study" / "trials.json").read_text())
    assert "margin_sink_mv" in log[0]["error"] and "cost" not in log[0]


def test_every_run_is_held_to_one_thread(monkeypatch, tmp_path):
    monkeypatch.setattr(study.subprocess, "run", Canned())
    study.spice(tmp_path / "run", "* cells\n", "deck\n.end\n", "deck at tt")
    kit = (study.kit_path() / ".spiceinit").read_text()
    written = (tmp_path / "run" / ".spiceinit").read_text()
    assert written.startswith(kit) and written[len(kit):].strip() == "set num_threads=1"


def test_constraints_of_a_canned_trial_are_logged(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(study.subprocess, "run", Canned(margin_sink_mv=49.9))
    base = json.loads(SIZES.read_text())
    _, record, _ = study.study(base, 1, 1, ["tt", "ss_hot"], 2, tmp_path / "study")
    assert record["broken"] == ["sink_margin"]
    assert record["constraints"]["sink_margin"] == {"tt": 49.9, "ss_hot": 49.9}
    assert record["constraints"]["vg_cm_min"] == {"ss_hot": 1.0, "ss_hot_1.65v": 1.0}
    assert record["cost"] > study.INFEASIBLE
    assert "; broken sink_margin 49.9 (tt)" in capsys.readouterr().out


# reading ngspice and the post scripts

def test_figures_are_read():
    found = study.figures_of("Note: nothing\nugf_mhz = 248.7\n dc_gain_db=89.39 \n", "test")
    assert found == {"ugf_mhz": 248.7, "dc_gain_db": 89.39}


@pytest.mark.parametrize("text", ["ugf_mhz = abc", "ugf_mhz = nan", "ugf_mhz = inf", "ugf_mhz = "])
def test_garbled_figure_fails(text):
    with pytest.raises(study.StudyError):
        study.figures_of(text, "test")


def test_unknown_corner_is_refused():
    with pytest.raises(study.StudyError, match="no corner"):
        study.header("xx_cold")


# the knobs

@pytest.mark.parametrize("knob_set", sorted(study.KNOB_SETS))
@pytest.mark.parametrize("end", [1, 2], ids=["lows", "highs"])
def test_knobs_reach_the_sizes_and_keep_fingers_narrow(end, knob_set):
    base = json.loads(SIZES.read_text())
    knobs = study.KNOB_SETS[knob_set]
    ends = {knob[0]: knob[end] for knob in knobs}
    sizes = study.apply(base, list(ends.values()), knobs)
    currents = sizes["currents_ua"]
    assert sizes["compensation_cap"]["w"] == sizes["compensation_cap"]["l"] == ends["compensation_side_um"]
    assert sizes["nulling_res"]["l"] == ends["nulling_length_um"]
    tail = currents["tail_ptat"] + currents["tail_ref"] - currents["tail_shift"]
    assert tail == pytest.approx(ends["tail_ua"], abs=0.011)
    assert currents["tail_ptat"] == pytest.approx(ends["tail_ua"] * ends["tail_share"], abs=0.006)
    assert sizes["ptat_ratio"]["k"] == round(ends["generator_ratio"])
    assert sizes["second_stage"]["w"] == 5 * round(ends["second_stage_width_um"] / 5)
    assert sizes["sink_fixed"]["w"] == 10 * round(ends["sink_width_um"] / 10)
    assert sizes["sink_bias"]["w"] == pytest.approx(sizes["sink_fixed"]["w"] / 3, abs=0.01)
    assert sizes["fold_bias"]["w"] == pytest.approx(sizes["fold_source"]["w"] / study.FOLD_BIAS_RATIO, abs=0.01)
    assert sizes["string_lower"]["l"] == ends["low_clamp_trip_um"]
    # a set without the load's knob leaves the load as the base has it
    load = ends.get("load_width_um", base["load_fixed"]["w"])
    assert sizes["load_fixed"] == {"w": 10 * round(load / 10), "l": base["load_fixed"]["l"], "ng": round(load / 10)}
    # the loop's tails follow the tail's two shares and the sinks
    assert currents["cmfb_fold_tail_ptat"] == pytest.approx(study.LOOP_FROM_SHARE * currents["tail_ptat"], abs=0.006)
    assert currents["cmfb_fold_tail"] == pytest.approx(
        study.LOOP_FROM_CONSTANT * (currents["tail_ref"] - currents["tail_shift"])
        + study.LOOP_FROM_SINK * currents["sink_bias"], abs=0.006)
    assert base["compensation_cap"]["w"] != ends["compensation_side_um"], "the base must be left alone"
    lines = study.netlist.build(sizes)
    assert all(float(line.split("w=")[1].split("u")[0]) / int(line.split("ng=")[1]) <= 10
               for line in lines if " ng=" in line)


def test_generator_resistor_follows_its_ratio():
    base = json.loads(SIZES.read_text())
    point = study.knobs_of(base)
    names = [knob[0] for knob in study.KNOBS]
    lengths = []
    for ratio in (10, 20, 30):
        point[names.index("generator_ratio")] = ratio
        lengths.append(study.apply(base, point)["ptat_res"]["l"])
    assert lengths[1] == study.GENERATOR_LENGTH_AT_20_UM
    assert lengths[0] < lengths[1] < lengths[2]


def written_set(base):
    """The knob set of the run that wrote the sizes file (attempt 1 wrote no name)."""
    return study.KNOB_SETS[base["study"].get("knobs", "attempt1")]


def test_the_sizes_file_is_a_point_of_the_knobs_of_its_run():
    base = json.loads(SIZES.read_text())
    knobs = written_set(base)
    point = study.knobs_of(base, knobs)
    assert study.apply(base, point, knobs) == base
    for value, (name, low, high) in zip(point, knobs):
        assert low <= value <= high, name


@pytest.mark.parametrize("knob_set", sorted(study.KNOB_SETS))
def test_every_knob_set_keeps_the_sizes_file_where_it_stands(knob_set):
    base = json.loads(SIZES.read_text())
    knobs = study.KNOB_SETS[knob_set]
    assert study.apply(base, study.knobs_of(base, knobs), knobs) == base


def test_a_knob_the_study_does_not_know_is_refused():
    with pytest.raises(study.StudyError, match="no knob tail_width_um"):
        study.knobs_of(json.loads(SIZES.read_text()), (("tail_width_um", 200.0, 400.0),))


# a short real run: two trials at one corner

def test_two_trials_at_one_corner(tmp_path):
    out = tmp_path / "study"
    base = json.loads(SIZES.read_text())
    knob_set = base["study"].get("knobs", "attempt1")
    assert study.main(["--trials", "2", "--seed", "1", "--corners", "tt", "--workers", "4",
                       "--knobs", knob_set, "--out", str(out)]) == 0
    log = json.loads((out / "trials.json").read_text())
    assert [record["trial"] for record in log] == [0, 1]
    assert list(log[0]["knobs"].values()) == study.knobs_of(base, study.KNOB_SETS[knob_set])
    # the first trial is the committed design; 259.666 MHz is its tt figure from a second simulation,
    # `signoff sim signoff/integrator.toml ota_ac --schematic --corner tt`, on the drawn sizes of
    # cells/netlist.py (issue 17). The study record of sizing/ota.json, 241.0 MHz, predates the drawn sizes.
    assert log[0]["figures"]["tt"]["ugf_mhz"] == pytest.approx(259.666, abs=0.1)
    for record in log:
        assert set(record["figures"]) == {"tt"}
        assert set(study.GUARDED) <= set(record["figures"]["tt"])


def test_margins_and_fold_flicker_of_the_committed_design_at_tt(monkeypatch, tmp_path, capsys):
    # the sign-off benches are canned within their guards; ota_margins and the flicker deck run
    real_job = study.job

    def margins_only(folder, cells, sizes, bench, corner, vdd):
        if bench in study.BENCHES:
            return {(bench, corner, vdd): guarded_figures()}
        return real_job(folder, cells, sizes, bench, corner, vdd)

    monkeypatch.setattr(study, "job", margins_only)
    base = json.loads(SIZES.read_text())
    _, record, _ = study.study(base, 1, 1, ["tt"], 2, tmp_path, written_set(base))
    trial = tmp_path / "trial_0000"
    body = (ROOT / "cells" / "ota.spice").read_text().split(".subckt", 1)[1]
    assert (trial / "ota.spice").read_text().split(".subckt", 1)[1] == body

    constraints = record["constraints"]
    assert {row.name for row in study.CONSTRAINTS if row.corners != ("ss_hot", "ff_hot")} == set(constraints)
    assert all(set(values) == {"tt"} for values in constraints.values())
    # 114.5 kHz and 99.66 uA from a deck written by hand at tt, 120u/2u ng=12 at vgs 0.543573 V and
    # vds 0.328277 V (trial 11 of the second round's attempt 3)
    assert constraints["fold_flicker"]["tt"] == pytest.approx(114.5, rel=0.05)
    margins = study.figures_of((trial / "ota_margins" / "tt" / "run.log").read_text(), "ota_margins")
    deck = study.figures_of((trial / study.FOLD_FLICKER / "tt" / "run.log").read_text(), "fold flicker deck")
    assert deck["drain_ua"] == pytest.approx(margins["fold_ua"], rel=0.01)
    # at tt the committed point holds every constraint that binds there (its sink margin is 151.6 mV)
    assert record["broken"] == []
    assert record["cost"] < study.INFEASIBLE
    assert "; constraints held" in capsys.readouterr().out


def test_a_post_script_past_its_time_out_fails_the_trial_and_keeps_the_records(monkeypatch, tmp_path):
    # ngspice "runs" at once and prints nothing; every post script passes its time-out
    def fake_run(command, **options):
        if command[0] == study.sys.executable:
            raise study.subprocess.TimeoutExpired(command, options.get("timeout"))
        return study.subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(study.subprocess, "run", fake_run)
    base = json.loads(SIZES.read_text())
    with pytest.raises(study.StudyError, match="none of the 3 trials"):
        study.study(base, 1, 3, ["tt"], 2, tmp_path / "study")
    log = json.loads((tmp_path / "study" / "trials.json").read_text())
    assert [record["trial"] for record in log] == [0, 1, 2]
    assert all("did not finish" in record["error"] for record in log)


# offset acceptance

def test_spread_of_samples():
    low, high = study.spread([1.0, 2.0, 3.0])
    assert (low, high) == pytest.approx((2.0 - 3.0, 2.0 + 3.0))
    with pytest.raises(study.StudyError):
        study.spread([1.0])


def test_mismatch_header_names_the_seed():
    text = study.header("ss_hot", seed=61)
    assert ".option seed=61" in text
    assert "mos_ss_mismatch" in text and "hbt_wcs_mismatch" in text and "res_wcs_mismatch" in text
    assert "_mismatch" not in study.header("ss_hot")


@pytest.mark.parametrize("samples, passed", [
    ([0.0, 0.899, -0.899], True),     # mean 0, 3 sigma 2.697 mV
    ([0.0, 0.901, -0.901], False),    # 3 sigma 2.703 mV
    ([0.5, 1.233, -0.233], True),     # mean 0.5, high side 2.699 mV
    ([-0.5, -1.235, 0.235], False),   # mean -0.5, low side -2.705 mV
])
def test_acceptance_just_inside_and_outside_the_budget(monkeypatch, tmp_path, samples, passed):
    monkeypatch.setattr(study, "offsets", lambda *arguments: samples)
    result, spreads = study.accept({}, tmp_path, ["tt"], [(1, 3)], 1)
    assert result is passed
    assert list(spreads) == ["tt seeds 1 to 3"]


def test_acceptance_fails_on_any_corner(monkeypatch, tmp_path):
    by_corner = {"tt": [0.0, 0.1, -0.1], "ss_hot": [0.0, 1.0, -1.0]}
    monkeypatch.setattr(study, "offsets", lambda sizes, folder, corner, seeds, workers: by_corner[corner])
    for corners in (["tt", "ss_hot"], ["ss_hot", "tt"]):
        assert study.accept({}, tmp_path, corners, [(1, 3)], 1)[0] is False


def test_offsets_of_two_real_samples(tmp_path):
    base = json.loads(SIZES.read_text())
    values = study.offsets(base, tmp_path, "tt", [1, 2], 2)
    assert len(values) == 2 and values[0] != values[1]
    assert all(abs(value) < 5 for value in values)


# the specification the study reads

def test_guards_are_the_limits_with_ten_percent():
    assert study.GUARDED == {
        "dc_gain_db": (55.0, "min"), "ugf_mhz": (165.0, "min"), "phase_margin_deg": (60.5, "min"),
        "noise_1mhz_nv": (5.4, "max"), "supply_current_ma": (1.08, "max"), "response_error_pct": (9.0, "max"),
    }
    assert list(study.CORNERS) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf", "fs"]


def locked_text(**changes):
    text = study.LIMITS_FILE.read_text()
    for old, new in changes.values():
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.mark.parametrize("changes, message", [
    ({"row": ('name = "phase_margin"', 'name = "phase_margins"')}, "no row phase_margin"),
    ({"bound": ('figure = "ota_ac.dc_gain_db"\nmin = 50', 'figure = "ota_ac.dc_gain_db"\nmin = 50\nmax = 120')},
     "one side"),
    ({"garbled": ("[[corner]]", "[[corner]")}, "cannot read"),
    ({"corner": ('res = "typ"', 'resistor = "typ"')}, "lacks"),
])
def test_a_wrong_limits_file_is_refused(tmp_path, changes, message):
    path = tmp_path / "integrator.limits.toml"
    path.write_text(locked_text(**changes))
    with pytest.raises(study.StudyError, match=message):
        study.specification(path)


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.specification(tmp_path / "absent.toml")


# choosing from the records of a finished run

def record_of(trial, cost, knobs=None):
    base = json.loads(SIZES.read_text())
    names = [name for name, _, _ in study.KNOBS]
    values = knobs or dict(zip(names, study.knobs_of(base)))
    entry = {"trial": trial, "knobs": values}
    if cost is not None:
        entry.update(cost=cost, figures={}, constraints={}, broken=[])
    else:
        entry["error"] = "ngspice exited with 1"
    return entry


RUN = {"seed": 2, "budget": 30, "corners": ["tt", "ss_hot"]}


def study_json(folder, **changes):
    made = dict(RUN, knobs=[list(knob) for knob in study.KNOBS])
    made.update(changes)
    (folder / "study.json").write_text(json.dumps(made))


def choose(path):
    return study.chosen_from(path, json.loads(SIZES.read_text()), RUN["seed"], RUN["budget"], RUN["corners"])


@pytest.mark.parametrize("costs, chosen", [((5.0, 3.0), 1), ((3.0, 5.0), 0), ((None, 150.0), 1)])
def test_the_least_cost_trial_is_chosen_from_records(tmp_path, costs, chosen):
    path = tmp_path / "trials.json"
    path.write_text(json.dumps([record_of(index, cost) for index, cost in enumerate(costs)]))
    study_json(tmp_path)
    base = json.loads(SIZES.read_text())
    sizes, record, count = choose(path)
    assert record["trial"] == chosen and count == 2
    assert sizes == study.apply(base, study.knobs_of(base))


@pytest.mark.parametrize("changes, message", [
    ({"seed": 3}, "not the run asked for"), ({"budget": 31}, "not the run asked for"),
    ({"corners": ["tt"]}, "not the run asked for"), ({"knobs": [["compensation_side_um", 34.0, 41.0]]}, "not the run"),
    (None, "seed and budget are unknown"),
])
def test_records_of_another_run_are_refused(tmp_path, changes, message):
    path = tmp_path / "trials.json"
    path.write_text(json.dumps([record_of(0, 5.0)]))
    if changes is not None:
        study_json(tmp_path, **changes)
    with pytest.raises(study.StudyError, match=message):
        choose(path)


def test_a_study_leaves_its_study_json(monkeypatch, tmp_path):
    monkeypatch.setattr(study, "evaluate", lambda *arguments: (_ for _ in ()).throw(study.StudyError("no run")))
    with pytest.raises(study.StudyError):
        study.study(json.loads(SIZES.read_text()), RUN["seed"], 1, RUN["corners"], 1, tmp_path)
    made = json.loads((tmp_path / "study.json").read_text())
    start = [study.held(value, low, high)
             for value, (_, low, high) in zip(study.knobs_of(json.loads(SIZES.read_text())), study.KNOBS)]
    assert made == dict(RUN, budget=1, knobs=[list(knob) for knob in study.KNOBS], start=start)


# the first trial of a run: the sizes file's point or a starting point, held within the ranges

def first_trial(monkeypatch, tmp_path, start):
    monkeypatch.setattr(study, "evaluate", lambda *arguments: (_ for _ in ()).throw(study.StudyError("no run")))
    with pytest.raises(study.StudyError):
        study.study(json.loads(SIZES.read_text()), RUN["seed"], 1, RUN["corners"], 1, tmp_path, start=start)
    return json.loads((tmp_path / "trials.json").read_text())[0]["knobs"]


@pytest.mark.parametrize("where", ["inside", "below", "above"])
def test_the_starting_point_is_the_first_trial_and_held_in_its_ranges(monkeypatch, tmp_path, where):
    pick = {"inside": lambda low, high: (low + high) / 2, "below": lambda low, high: low - 1,
            "above": lambda low, high: high + 1}[where]
    start = {name: pick(low, high) for name, low, high in study.KNOBS}
    knobs = first_trial(monkeypatch, tmp_path, start)
    expected = {name: min(max(start[name], low), high) for name, low, high in study.KNOBS}
    assert knobs == pytest.approx(expected)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"), ("{not json", "cannot read"), ("[]", "exactly the knobs"),
    ("drop", "exactly the knobs"), ("extra", "exactly the knobs"), ("text", "not a number"),
    ("nan", "not a number"), ("bool", "not a number"),
])
def test_a_garbled_starting_point_is_refused(tmp_path, content, message):
    path = tmp_path / "start.json"
    values = {name: (low + high) / 2 for name, low, high in study.KNOBS}
    first = study.KNOBS[0][0]
    text = {"drop": lambda: json.dumps({k: v for k, v in values.items() if k != first}),
            "extra": lambda: json.dumps(dict(values, tail_width_um=300.0)),
            "text": lambda: json.dumps(dict(values, **{first: "34"})),
            "nan": lambda: json.dumps(dict(values, **{first: float("nan")})),
            "bool": lambda: json.dumps(dict(values, **{first: True}))}.get(content, lambda: content)()
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.starting_point(path, study.KNOBS)
    assert study.main(["--trials", "1", "--start", str(path), "--out", str(tmp_path / "run")]) == 1


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"), ("{not json", "cannot read"), ("{}", "no list"),
    (json.dumps([{"trial": 0, "error": "x"}]), "none of the 1 trials"),
    (json.dumps([{"trial": 0, "cost": 1.0, "knobs": {"compensation_side_um": 36}}]), "not the study's"),
])
def test_garbled_or_failed_records_are_refused(tmp_path, content, message):
    path = tmp_path / "trials.json"
    if content is not None:
        path.write_text(content)
    study_json(tmp_path)
    with pytest.raises(study.StudyError, match=message):
        choose(path)


@pytest.mark.parametrize("low, high", [(0.4, 0.75), (0.4, 1.2), (32.0, 35.0), (0.88, 1.0), (4.6, 5.6)])
def test_a_first_trial_on_either_end_scales_into_the_unit_interval(low, high):
    for value, end in ((high + 1, high), (low - 1, low), (high, high), (low, low)):
        kept = study.held(value, low, high)
        assert kept == pytest.approx(end, rel=1e-12)
        assert 0.0 <= (kept - 0.5 * (low + high)) / abs(high - low) + 0.5 <= 1.0
