#!/usr/bin/env python3
"""Sizing study of the OTA: differential evolution over batch ngspice runs at every corner.

    python3 sizing/ota.py --trials 60 --seed 1 [--corners tt,ss_hot] [--workers 8] [--out build/sizing] [--accept] [--write]
"""

import argparse
import copy
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import netlist  # noqa: E402

KIT = "ihp-sg13g2/libs.tech/ngspice"

BENCHES = {
    "ota_ac": "post_ac.py",
    "ota_noise": "post_noise.py",
    "ota_op": None,
    "integ_ac": "post_integ.py",
}

LIMITS_FILE = ROOT / "signoff" / "integrator.limits.toml"

# figures of the study and the binding rows of the specification that judge them
ROWS = {
    "dc_gain_db": "dc_gain",
    "ugf_mhz": "unity_gain_frequency",
    "phase_margin_deg": "phase_margin",
    "noise_1mhz_nv": "input_noise",
    "supply_current_ma": "supply_current",
    "response_error_pct": "integrator_response",
}


class StudyError(Exception):
    pass


def specification(path):
    """Corners and the limits of the binding rows, from the locked limits file."""
    try:
        locked = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    try:
        corners = {
            corner["name"]: (corner["process"], corner["temp"], corner["res"], corner["cap"], corner["hbt"])
            for corner in locked["corner"]}
        rows = {row["name"]: row for row in locked["spec"]}
    except (KeyError, TypeError) as error:
        raise StudyError(f"{path} lacks {error}") from None

    limits = {}
    for figure, name in ROWS.items():
        row = rows.get(name)
        if row is None:
            raise StudyError(f"{path} has no row {name}")
        bounds = [(row[sense], sense) for sense in ("min", "max") if sense in row]
        if len(bounds) != 1 or not row["figure"].endswith("." + figure):
            raise StudyError(f"{path}: row {name} must bound {figure} on one side")
        limits[figure] = (float(bounds[0][0]), bounds[0][1])
    return corners, limits


CORNERS, LIMITS = specification(LIMITS_FILE)
GUARD_BAND = 0.1
GUARDED = {
    name: (round(limit * (1 + GUARD_BAND if sense == "min" else 1 - GUARD_BAND), 6), sense)
    for name, (limit, sense) in LIMITS.items()
}

NOMINAL_VDD = 1.5
# .param vcm of ota_margins
VCM_MV = 1000.0
# the folding source's flicker deck is written by the study and runs after its corner's ota_margins
FOLD_FLICKER = "fold_flicker"

# constraints of the second round: a point that breaks one is infeasible
Constraint = namedtuple("Constraint", "name figure bound sense corners supplies")
EVERY = tuple(CORNERS)
HOT = ("ss_hot", "ff_hot")
NOMINAL = (NOMINAL_VDD,)
CONSTRAINTS = tuple(Constraint(*row) for row in (
    ("tail_margin", "ota_margins.margin_tail_mv", 50.0, "min", EVERY, NOMINAL),
    ("fold_source_margin", "ota_margins.margin_fold_source_mv", 50.0, "min", EVERY, NOMINAL),
    ("fold_cascode_margin", "ota_margins.margin_fold_cascode_mv", 50.0, "min", EVERY, NOMINAL),
    ("sink_margin", "ota_margins.margin_sink_mv", 50.0, "min", EVERY, NOMINAL),
    ("sink_cascode_margin", "ota_margins.margin_sink_cascode_mv", 50.0, "min", EVERY, NOMINAL),
    ("second_stage_margin", "ota_margins.margin_second_stage_mv", 50.0, "min", EVERY, NOMINAL),
    ("load_margin", "ota_margins.margin_load_mv", 50.0, "min", EVERY, NOMINAL),
    ("output_cm_low", "ota_margins.output_cm_offset_mv", -9.0, "min", EVERY, NOMINAL),
    ("output_cm_high", "ota_margins.output_cm_offset_mv", 9.0, "max", EVERY, NOMINAL),
    ("fold_flicker", "fold_flicker.fold_flicker_khz", 150.0, "max", EVERY, NOMINAL),
    ("response_error", "integ_ac.response_error_pct", 9.0, "max", EVERY, NOMINAL),
    ("supply_current", "ota_op.supply_current_ma", 1.2, "max", EVERY, NOMINAL),
    ("settle_error", "ota_startup.settle_error_mv", 9.0, "max", HOT, NOMINAL),
    ("vg_cm_min", "integ_step.vg_cm_min_v", 0.91, "min", HOT, (NOMINAL_VDD, 1.65)),
))

# the knobs of each attempt of the study: (name, low, high); a run names its set, and the latest is the default
KNOB_SETS = {
    # the second round's first attempt
    "attempt1": (
        ("compensation_side_um", 34.0, 41.0),
        ("nulling_length_um", 3.5, 6.0),
        ("tail_ua", 9.0, 11.5),
        ("tail_share", 0.5, 1.0),
        ("generator_ratio", 12.0, 30.0),
        ("second_stage_width_um", 90.0, 135.0),
        ("second_stage_source_um", 9.0, 15.0),
        ("sink_width_um", 50.0, 100.0),
        ("sink_cascode_bias_width_um", 0.4, 1.2),
        ("fold_width_um", 90.0, 130.0),
        ("low_clamp_trip_um", 55.0, 95.0),
    ),
    # narrowed round the region that a linear fit of attempt 1's trials gave (doc/sizing.rst), with the
    # second stage's load mirror (its current) added
    "attempt2": (
        ("compensation_side_um", 33.0, 35.5),
        ("nulling_length_um", 4.6, 5.4),
        ("tail_ua", 9.2, 10.2),
        ("tail_share", 0.88, 1.0),
        ("generator_ratio", 26.0, 38.0),
        ("second_stage_width_um", 80.0, 100.0),
        ("second_stage_source_um", 13.5, 17.5),
        ("sink_width_um", 90.0, 120.0),
        ("sink_cascode_bias_width_um", 0.5, 0.8),
        ("fold_width_um", 100.0, 120.0),
        ("low_clamp_trip_um", 55.0, 72.0),
        ("load_width_um", 330.0, 370.0),
    ),
    # narrowed again round the point that a linear fit of attempt 2's trials gave for 56.5 deg, and widened past
    # the ends of attempt 2 where that point lay on them
    "attempt3": (
        ("compensation_side_um", 34.0, 35.5),
        ("nulling_length_um", 4.6, 5.0),
        ("tail_ua", 8.9, 9.5),
        ("tail_share", 0.82, 0.94),
        ("generator_ratio", 28.0, 34.0),
        ("second_stage_width_um", 92.0, 110.0),
        ("second_stage_source_um", 15.0, 17.5),
        ("sink_width_um", 110.0, 130.0),
        ("sink_cascode_bias_width_um", 0.45, 0.6),
        ("fold_width_um", 110.0, 120.0),
        ("low_clamp_trip_um", 50.0, 62.0),
        ("load_width_um", 340.0, 360.0),
    ),
}
KNOB_SET = "attempt3"
KNOBS = KNOB_SETS[KNOB_SET]
# every knob that any set holds, each once
ALL_KNOBS = tuple({knob[0]: knob for knobs in KNOB_SETS.values() for knob in knobs}.values())
POPULATION = 2

# feed-forward of the first-stage common-mode loop's two tails (finding 18): each tail is the folding
# current over FOLD_BIAS_RATIO, its temperature-shaped part from the tail's share and its constant part
# from the tail's constant share and the sinks; the factors were fitted at tt, ss and ff, -40 C and
# 125 C, on the point of the second round's start (the output common mode then within 6 mV of VCM)
FOLD_BIAS_RATIO = 2.5
LOOP_FROM_SHARE = 3.30
LOOP_FROM_CONSTANT = 1.71
LOOP_FROM_SINK = 0.73
# the generator's resistor keeps its own branch near 2 uA at 27 C: length 200 um at K = 20, and in
# proportion to ln(0.95 K) (runs of K = 20 to 48 at tt gave 2.02 to 2.15 uA)
GENERATOR_LENGTH_AT_20_UM = 200.0

OFFSET_BUDGET_MV = 2.7
ACCEPT_CORNERS = ("tt", "ss_hot", "ff_hot")
ACCEPT_SETS = ((1, 300),)
PENALTY = 10.0
# a point short of any limit or breaking a constraint costs at least this much more than it would otherwise;
# a feasible point costs at most its current plus PENALTY times its guard shortfalls, below 10 (a test checks it)
INFEASIBLE = 100.0
# a point short of a limit of the specification costs this much more again, so that it ranks below every point that
# meets the limits and only breaks constraints: a point's shortfalls against the constraint bounds are counted up to
# CONSTRAINT_SHORTFALL_CAP, which keeps their part of the cost, 10 * PENALTY * 8 = 800, under the 900 between the
# two (the second round's attempt 2 added this, doc/sizing.rst)
MISSED_LIMIT = 1000.0
CONSTRAINT_SHORTFALL_CAP = 8.0
# a trial whose simulation fails costs more than any real one
FAILED = math.inf
POST_TIMEOUT_S = 60
# a run that takes longer than the sign-off's limit of its benches (minutes = 4 in signoff/integrator.toml)
# fails, as it would fail the sign-off
SPICE_TIMEOUT_S = 240


class Budget(Exception):
    pass


def knobs_of(sizes, knobs=KNOBS):
    """The point of the knobs that a sizes file holds, in the order of a knob set."""
    currents = sizes["currents_ua"]
    tail = currents["tail_ptat"] + currents["tail_ref"] - currents["tail_shift"]
    values = {
        "compensation_side_um": sizes["compensation_cap"]["w"],
        "nulling_length_um": sizes["nulling_res"]["l"],
        "tail_ua": round(tail, 6),
        "tail_share": round(currents["tail_ptat"] / tail, 6),
        "generator_ratio": sizes["ptat_ratio"]["k"],
        "second_stage_width_um": sizes["second_stage"]["w"],
        "second_stage_source_um": sizes["second_stage_source"]["l"],
        "sink_width_um": sizes["sink_fixed"]["w"],
        "sink_cascode_bias_width_um": sizes["sink_cascode_bias"]["w"],
        "fold_width_um": sizes["fold_source"]["w"],
        "low_clamp_trip_um": sizes["string_lower"]["l"],
        "load_width_um": sizes["load_fixed"]["w"],
    }
    try:
        return [values[name] for name, _, _ in knobs]
    except KeyError as error:
        raise StudyError(f"no knob {error.args[0]} in the study") from None


def fingers_of(width, finger):
    return max(1, round(width / finger))


def apply(base, point, knobs=KNOBS):
    """Sizes of the OTA with the knobs of one point set, and the sizes that follow from them; a knob that the
    set leaves out keeps the base's size."""
    values = dict(zip((name for name, _, _ in ALL_KNOBS), knobs_of(base, ALL_KNOBS)))
    values.update(zip((name for name, _, _ in knobs), point))
    sizes = copy.deepcopy(base)
    currents = sizes["currents_ua"]
    side = round(values["compensation_side_um"], 2)
    sizes["compensation_cap"] = {"w": side, "l": side}
    sizes["nulling_res"] = {"w": sizes["nulling_res"]["w"], "l": round(values["nulling_length_um"], 2)}

    # the tail's reference: a share from the generator, the rest constant from IBIAS
    tail, share = values["tail_ua"], values["tail_share"]
    currents["tail_ptat"] = round(tail * share, 2)
    currents["tail_ref"] = round(tail - currents["tail_ptat"] + currents["tail_shift"], 2)
    ratio = round(values["generator_ratio"])
    sizes["ptat_ratio"] = {"k": ratio}
    length = GENERATOR_LENGTH_AT_20_UM * math.log(0.95 * ratio) / math.log(0.95 * 20)
    sizes["ptat_res"] = {"w": sizes["ptat_res"]["w"], "l": round(length, 1)}

    fingers = fingers_of(values["second_stage_width_um"], 5)
    sizes["second_stage"] = {"w": 5 * fingers, "l": sizes["second_stage"]["l"], "ng": fingers}
    sizes["second_stage_source"] = {"w": sizes["second_stage_source"]["w"],
                                    "l": round(values["second_stage_source_um"], 2)}

    # sinks of 10 um fingers; their diode a third as wide, for a third of the current
    fingers = fingers_of(values["sink_width_um"], 10)
    sizes["sink_fixed"] = {"w": 10 * fingers, "l": sizes["sink_fixed"]["l"], "ng": fingers}
    diode = round(10 * fingers / 3, 2)
    sizes["sink_bias"] = {"w": diode, "l": sizes["sink_bias"]["l"], "ng": math.ceil(diode / 10 - 1e-9)}
    sizes["sink_cascode_bias"] = {"w": round(values["sink_cascode_bias_width_um"], 2),
                                  "l": sizes["sink_cascode_bias"]["l"], "ng": 1}

    # folding sources of 10 um fingers, and their diode FOLD_BIAS_RATIO times narrower
    fingers = fingers_of(values["fold_width_um"], 10)
    length = sizes["fold_source"]["l"]
    sizes["fold_source"] = {"w": 10 * fingers, "l": length, "ng": fingers}
    diode = round(10 * fingers / FOLD_BIAS_RATIO, 2)
    sizes["fold_bias"] = {"w": diode, "l": length, "ng": math.ceil(diode / 10 - 1e-9)}

    sizes["string_lower"] = {"w": sizes["string_lower"]["w"], "l": round(values["low_clamp_trip_um"], 1)}

    # the second stage's loads, 10 um fingers mirrored from the wide-swing family's 10 uA diode
    fingers = fingers_of(values["load_width_um"], 10)
    sizes["load_fixed"] = {"w": 10 * fingers, "l": sizes["load_fixed"]["l"], "ng": fingers}

    # the first-stage loop's tails follow the folding current
    currents["cmfb_fold_tail_ptat"] = round(LOOP_FROM_SHARE * currents["tail_ptat"], 2)
    currents["cmfb_fold_tail"] = round(
        LOOP_FROM_CONSTANT * (currents["tail_ref"] - currents["tail_shift"]) + LOOP_FROM_SINK * currents["sink_bias"], 2)
    return sizes


def kit_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def header(corner, vdd=1.5, seed=None):
    """Models of a corner; with a seed, their mismatch variants and that seed's sample."""
    try:
        process, temperature, resistor, capacitor, bipolar = CORNERS[corner]
    except KeyError:
        raise StudyError(f"no corner {corner!r}, the corners are {', '.join(CORNERS)}") from None
    diode = process if process in ("tt", "ss", "ff") else "tt"
    mismatch = "" if seed is None else "_mismatch"
    models = kit_path() / "models"
    return "\n".join([
        f"* run at {corner}, {vdd} V, {temperature} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {models}/cornerMOShv.lib mos_{process}{mismatch}",
        f".lib {models}/cornerRES.lib res_{resistor}{mismatch}",
        f".lib {models}/cornerCAP.lib cap_{capacitor}{mismatch}",
        f".lib {models}/cornerHBT.lib hbt_{bipolar}{mismatch}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".option seed={1 if seed is None else seed}",
        f".temp {temperature}",
        f".param vdd={vdd}",
        ".include cells.spice",
        "",
    ])


def figures_of(text, source):
    """Every `name = number` line; a line that names a figure but holds no number fails."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise StudyError(f"{source}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise StudyError(f"{source}: {name} is {value}")
        found[name] = number
    return found


def where(corner, vdd=NOMINAL_VDD):
    """Name of a corner and supply, for run folders and the log."""
    return corner if vdd == NOMINAL_VDD else f"{corner}_{vdd:g}v"


def environment():
    return dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")


def spice(folder, cells, deck, source, timeout_s=None):
    """Figures that ngspice prints for a deck, run in its own folder."""
    timeout_s = SPICE_TIMEOUT_S if timeout_s is None else timeout_s
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    # ngspice built with OpenMP starts two threads a run whatever OMP_NUM_THREADS says
    init = (kit_path() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + ("" if init.endswith("\n") else "\n") + "set num_threads=1\n")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env=environment(), timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{source}: ngspice did not finish in {timeout_s} s") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"{source}: ngspice exited with {run.returncode}")
    return figures_of(run.stdout, source)


def post(folder, script, arguments, source):
    """Figures that a post script prints for a run folder."""
    try:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                                text=True, env=dict(environment(), SIGNOFF_DIR=str(folder)), timeout=POST_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{source}: {script} did not finish in {POST_TIMEOUT_S} s") from None
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{source}: {result.stderr.strip()}")
    return figures_of(result.stdout, f"{source}, {script}")


def simulate(folder, cells, bench, corner, seed=None, vdd=NOMINAL_VDD, timeout_s=None):
    """Figures of one bench at one corner and supply, from its own run folder."""
    source = f"{bench} at {where(corner, vdd)}"
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    found = spice(folder, cells, f"{bench}\n" + header(corner, vdd=vdd, seed=seed) + deck, source, timeout_s)
    script = BENCHES.get(bench)
    if script:
        found.update(post(folder, script, [], source))
    return found


def fold_flicker(folder, cells, device, corner, operating):
    """Flicker corner of one folding source alone, at the bias that ota_margins found for it."""
    source = f"{FOLD_FLICKER} at {corner}"
    missing = [name for name in ("fold_vgs_v", "fold_vds_v") if name not in operating]
    if missing:
        raise StudyError(f"ota_margins at {corner} printed no {', '.join(missing)}")
    try:
        width, length, fingers = device["w"], device["l"], int(device["ng"])
    except (KeyError, TypeError, ValueError):
        raise StudyError(f"{source}: sizes fold_source must hold w, l and ng, not {device!r}") from None
    vgs, vds = operating["fold_vgs_v"], operating["fold_vds_v"]
    deck = "\n".join([
        "OTA folding source alone at its bias in the OTA, gate-referred noise",
        header(corner),
        "Vdd vdd 0 {vdd}",
        f"Vg vdd g dc {vgs} ac 1",
        f"Vd d 0 {{vdd - {vds}}}",
        "* the current through the held drain is the output, 1 V per A",
        "Hout out 0 Vd 1",
        f"XMfold d g vdd vdd sg13_lv_pmos w={width:g}u l={length:g}u ng={fingers}",
        "",
        ".control",
        "op",
        "let drain_ua = i(Vd) * 1e6",
        'echo "drain_ua = $&drain_ua"',
        "noise v(out) Vg dec 20 1k 10meg",
        "setplot noise1",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata fold_flicker.dat inoise_spectrum",
        ".endc",
        "",
        ".end",
        "",
    ])
    found = spice(folder, cells, deck, source)
    noise = post(folder, "post_noise.py", [str(folder / "fold_flicker.dat")], source)
    if "flicker_corner_khz" not in noise:
        raise StudyError(f"{source}: post_noise.py printed no flicker_corner_khz")
    return dict(found, fold_flicker_khz=noise["flicker_corner_khz"])


def margins(folder, cells, sizes, corner):
    """ota_margins at one corner, then the flicker deck of its folding source."""
    found = simulate(folder / "ota_margins" / corner, cells, "ota_margins", corner)
    if "output_cm_mv" not in found:
        raise StudyError(f"ota_margins at {corner} printed no output_cm_mv")
    found["output_cm_offset_mv"] = round(found["output_cm_mv"] - VCM_MV, 6)
    flicker = fold_flicker(folder / FOLD_FLICKER / corner, cells, sizes.get("fold_source"), corner, found)
    return {("ota_margins", corner, NOMINAL_VDD): found, (FOLD_FLICKER, corner, NOMINAL_VDD): flicker}


def jobs_of(corners):
    """Bench, corner and supply of every job of a trial, the sign-off benches first."""
    jobs = [(bench, corner, NOMINAL_VDD) for corner in corners for bench in BENCHES]
    for row in CONSTRAINTS:
        bench = row.figure.split(".")[0]
        bench = "ota_margins" if bench == FOLD_FLICKER else bench
        for corner in corners:
            for vdd in row.supplies if corner in row.corners else ():
                if (bench, corner, vdd) not in jobs:
                    jobs.append((bench, corner, vdd))
    return jobs


def job(folder, cells, sizes, bench, corner, vdd):
    if bench == "ota_margins":
        return margins(folder, cells, sizes, corner)
    return {(bench, corner, vdd): simulate(folder / bench / where(corner, vdd), cells, bench, corner, vdd=vdd)}


def cells_of(sizes, folder):
    """The OTA of a point and the committed integrator, as the runs include them."""
    folder.mkdir(parents=True, exist_ok=True)
    return "\n".join([
        netlist.write_subckt(folder / "ota.spice", "ota.json", "trial", "ota", netlist.PINS, netlist.build(sizes)),
        (ROOT / "cells" / "integrator.spice").read_text(),
    ])


def evaluate(sizes, folder, corners, workers):
    """Figures of the sign-off benches by corner, and the readings of the constraints; any failed
    simulation fails the whole point."""
    cells = cells_of(sizes, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda each: job(folder, cells, sizes, *each), jobs_of(corners)))
    runs = {}
    for found in results:
        runs.update(found)

    figures = {corner: {} for corner in corners}
    for (bench, corner, _), found in runs.items():
        if bench in BENCHES:
            figures[corner].update(found)
    for corner, found in figures.items():
        missing = [name for name in GUARDED if name not in found]
        if missing:
            raise StudyError(f"no {', '.join(missing)} at {corner}")
    return figures, readings(runs, corners)


def readings(runs, corners):
    """Figure of every constraint at each of the trial's corners and supplies that it binds."""
    result = {}
    for row in CONSTRAINTS:
        bench, figure = row.figure.split(".")
        values = {}
        for corner in corners:
            for vdd in row.supplies if corner in row.corners else ():
                try:
                    values[where(corner, vdd)] = runs[(bench, corner, vdd)][figure]
                except KeyError:
                    raise StudyError(f"{bench} at {where(corner, vdd)} printed no {figure}") from None
        if values:
            result[row.name] = values
    return result


def spread(values):
    """Mean minus and plus three standard deviations of the samples."""
    if len(values) < 2:
        raise StudyError(f"{len(values)} samples give no spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean - 3 * sigma, mean + 3 * sigma


def offsets(sizes, folder, corner, seeds, workers):
    """Offset of each mismatch sample, one seed a run, on the schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist.write_subckt(folder / "ota.spice", "ota.json", "trial", "ota", netlist.PINS, netlist.build(sizes))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = list(pool.map(
            lambda seed: simulate(folder / f"{corner}_seed_{seed}", cells, "ota_offset", corner, seed=seed), seeds))
    try:
        return [each["offset_mv"] for each in found]
    except KeyError:
        raise StudyError(f"ota_offset at {corner} printed no offset_mv") from None


def accept(sizes, folder, corners, sets, workers):
    """Offset spread for every corner and seed set, and whether all lie within the budget."""
    results = {}
    for corner in corners:
        for first, count in sets:
            low, high = spread(offsets(sizes, folder, corner, range(first, first + count), workers))
            results[f"{corner} seeds {first} to {first + count - 1}"] = (low, high)
    passed = all(-OFFSET_BUDGET_MV <= low and high <= OFFSET_BUDGET_MV for low, high in results.values())
    return passed, results


def worst_corner(figures, name, sense):
    """The least ("min") or greatest ("max") value of one figure over the corners, with its corner."""
    pick = min if sense == "min" else max
    corner = pick(figures, key=lambda each: figures[each][name])
    return figures[corner][name], corner


def worst(figures):
    """Worst value of every guarded figure over the corners, with its corner."""
    return {name: worst_corner(figures, name, sense) for name, (_, sense) in GUARDED.items()}


def shortfall(worsts, bounds=GUARDED):
    """Sum of the relative shortfalls against the bounds, zero when every row holds its bound."""
    total = 0.0
    for name, (value, _) in worsts.items():
        bound, sense = bounds[name]
        gap = bound - value if sense == "min" else value - bound
        total += max(0.0, gap / bound)
    return total


def constraint_worst(found):
    """Worst reading of every constraint, with where it was read."""
    result = {}
    for row in CONSTRAINTS:
        if row.name in found:
            values = found[row.name]
            pick = min if row.sense == "min" else max
            place = pick(values, key=values.get)
            result[row.name] = (values[place], place)
    return result


def breaches(worsts):
    """Relative shortfall of every broken constraint, against the size of its bound."""
    result = {}
    for row in CONSTRAINTS:
        if row.name in worsts:
            value = worsts[row.name][0]
            gap = row.bound - value if row.sense == "min" else value - row.bound
            if gap > 0:
                result[row.name] = gap / abs(row.bound)
    return result


def cost(worsts, constraint_worsts=None):
    """Current, plus the guard shortfalls; a point breaking a constraint adds INFEASIBLE, one short of a limit
    MISSED_LIMIT more, and either adds ten times as much again for its shortfalls against the limits and (up to
    CONSTRAINT_SHORTFALL_CAP) the constraint bounds."""
    short = shortfall(worsts, LIMITS)
    broken = min(sum(breaches(constraint_worsts or {}).values()), CONSTRAINT_SHORTFALL_CAP)
    missed = short + broken
    return (worsts["supply_current_ma"][0] + PENALTY * shortfall(worsts)
            + (INFEASIBLE + 10 * PENALTY * missed if missed > 0 else 0.0)
            + (MISSED_LIMIT if short > 0 else 0.0))


def optimise(function, bounds, seed, trials, start=None):
    """Differential evolution stopped after a count of trials; the records of every trial.

    function returns a cost, or None for a point that failed, which is never chosen.
    """
    from scipy.optimize import differential_evolution

    if trials < 1:
        raise StudyError("the budget must be at least one trial")
    records = []

    def counted(point):
        if len(records) >= trials:
            raise Budget
        value = function(point)
        records.append({"point": [float(each) for each in point], "cost": value})
        return FAILED if value is None else value

    try:
        differential_evolution(counted, bounds, seed=seed, maxiter=10 ** 6, popsize=POPULATION, polish=False,
                               tol=0, atol=0, init="latinhypercube", updating="immediate", workers=1, x0=start)
    except Budget:
        pass
    good = [record for record in records if record["cost"] is not None]
    best = min(good, key=lambda record: record["cost"]) if good else None
    return best, records


def held(value, low, high):
    """A value clamped into its range so that SciPy's scaling, (value - middle) / span + 0.5, stays within the unit
    interval (a value on the upper end can scale to a hair above 1, which SciPy refuses as a first trial)."""
    value = min(max(value, low), high)
    middle, span = 0.5 * (low + high), abs(high - low)
    while (value - middle) / span + 0.5 > 1.0:
        value = math.nextafter(value, low)
    while (value - middle) / span + 0.5 < 0.0:
        value = math.nextafter(value, high)
    return value


def study(base, seed, trials, corners, workers, out, knobs=KNOBS, start=None):
    """The least-cost point of a run; its first trial is start (knob values by name) or else the base's point,
    either held within the knobs' ranges."""
    out.mkdir(parents=True, exist_ok=True)
    bounds = [(low, high) for _, low, high in knobs]
    first = knobs_of(base, knobs) if start is None else [start[name] for name, _, _ in knobs]
    first = [held(value, low, high) for value, (low, high) in zip(first, bounds)]
    # what --records checks before it takes a point from this run's trials.json
    (out / "study.json").write_text(json.dumps(
        {"seed": seed, "budget": trials, "corners": list(corners), "knobs": [list(knob) for knob in knobs],
         "start": first}, indent=1))
    log = []

    def trial(point):
        index = len(log)
        sizes = apply(base, point, knobs)
        folder = out / f"trial_{index:04d}"
        values = {name: float(value) for (name, _, _), value in zip(knobs, point)}
        try:
            figures, constraint_figures = evaluate(sizes, folder, corners, workers)
        except (StudyError, netlist.SizesError, OSError) as error:
            log.append({"trial": index, "knobs": values, "error": str(error)})
            print(f"trial {index}: failed: {error}; knobs " + " ".join(f"{knob:.4g}" for knob in values.values()),
                  flush=True)
            return None
        worsts = worst(figures)
        constraint_worsts = constraint_worst(constraint_figures)
        broken = list(breaches(constraint_worsts))
        value = cost(worsts, constraint_worsts)
        log.append({"trial": index, "knobs": values, "figures": figures, "worst": worsts,
                    "constraints": constraint_figures, "broken": broken, "cost": value})

        line = f"trial {index}: cost {value:.4f}, " + ", ".join(
            f"{name} {figure:.4g} ({corner})" for name, (figure, corner) in worsts.items())
        line += "; knobs " + " ".join(f"{knob:.4g}" for knob in values.values())
        if broken:
            line += "; broken " + ", ".join(
                f"{name} {constraint_worsts[name][0]:.4g} ({constraint_worsts[name][1]})" for name in broken)
        else:
            line += "; constraints held"
        print(line, flush=True)
        return value

    try:
        best, records = optimise(trial, bounds, seed, trials, first)
    finally:
        # the records of the trials already run are kept whatever stops the study
        (out / "trials.json").write_text(json.dumps(log, indent=1))
    if best is None:
        raise StudyError(f"none of the {len(records)} trials simulated at every corner")
    index = records.index(best)
    return apply(base, best["point"], knobs), log[index], len(records)


def read_records(path):
    """The list of trials of a run's trials.json."""
    try:
        log = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read the records {path}: {error}") from None
    if not isinstance(log, list):
        raise StudyError(f"{path} holds no list of trials")
    return log


def chosen_from(records_path, base, seed, budget, corners, knobs=KNOBS):
    """The least-cost trial of a finished study's records, and its sizes; the run's study.json must name the
    seed, budget, corners and knobs given, so that the sizes file records the run that chose the point."""
    run = Path(records_path).parent / "study.json"
    try:
        made = json.loads(run.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read {run}, so the records' seed and budget are unknown: {error}") from None
    given = {"seed": seed, "budget": budget, "corners": list(corners), "knobs": [list(knob) for knob in knobs]}
    if not isinstance(made, dict) or any(made.get(key) != value for key, value in given.items()):
        raise StudyError(f"{run} holds {made!r}, not the run asked for, {given!r}")
    log = read_records(records_path)
    ran = [record for record in log if isinstance(record, dict) and "cost" in record]
    if not ran:
        raise StudyError(f"none of the {len(log)} trials in {records_path} simulated at every corner")
    record = min(ran, key=lambda each: each["cost"])
    names = [name for name, _, _ in knobs]
    if list(record.get("knobs", {})) != names:
        raise StudyError(f"trial {record.get('trial')} of {records_path} has knobs {list(record.get('knobs', {}))}, "
                         f"not the study's {names}")
    return apply(base, [record["knobs"][name] for name in names], knobs), record, len(log)


def starting_point(path, knobs):
    """Knob values by name from a JSON file, one for every knob of the set and nothing else, each a number."""
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read the starting point {path}: {error}") from None
    names = [name for name, _, _ in knobs]
    if not isinstance(values, dict) or sorted(values) != sorted(names):
        raise StudyError(f"{path} must give exactly the knobs {names}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{path}: {name} = {value!r} is not a number")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing study of the OTA")
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--sizes", default=str(ROOT / "sizing" / "ota.json"))
    parser.add_argument("--out", default=str(ROOT / "build" / "sizing"))
    parser.add_argument("--accept", action="store_true", help="run the offset acceptance on the chosen point")
    parser.add_argument("--write", action="store_true", help="write the chosen point to the sizes file")
    parser.add_argument("--knobs", default=KNOB_SET, choices=sorted(KNOB_SETS),
                        help=f"the knob set of the attempt (default {KNOB_SET})")
    parser.add_argument("--start", help="JSON file of knob values by name for the first trial, instead of the "
                                        "sizes file's point")
    parser.add_argument("--records", help="choose from the trials.json of a finished run of this seed and budget "
                                          "instead of running the study again")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",")
        for corner in corners:
            header(corner)
        base = netlist.load_sizes(args.sizes)
        knobs = KNOB_SETS[args.knobs]
        start = None
        if args.start:
            start = starting_point(args.start, knobs)
        if args.records:
            sizes, record, count = chosen_from(args.records, base, args.seed, args.trials, corners, knobs)
        else:
            sizes, record, count = study(base, args.seed, args.trials, corners, args.workers, Path(args.out), knobs,
                                         start)
    except (StudyError, netlist.SizesError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print(f"chosen: trial {record['trial']} of {count}, cost {record['cost']:.4f}")
    acceptance = None
    if args.accept:
        try:
            passed, results = accept(sizes, Path(args.out) / "accept", ACCEPT_CORNERS, ACCEPT_SETS, args.workers)
        except (StudyError, OSError) as error:
            print(f"sizing: acceptance: {error}", file=sys.stderr)
            return 1
        for name, (low, high) in results.items():
            print(f"offset {name}: {low:.3f} to {high:.3f} mV")
        print(f"acceptance {'passed' if passed else 'failed'} against {OFFSET_BUDGET_MV} mV")
        acceptance = {"passed": passed, "budget_mv": OFFSET_BUDGET_MV,
                      "offset_mv": {name: list(bounds) for name, bounds in results.items()}}
    if args.write:
        sizes["source"] = "sizing study, python3 sizing/ota.py"
        sizes["study"] = {"seed": args.seed, "budget": args.trials, "trials": count, "corners": corners,
                          "knobs": args.knobs,
                          "trial": record["trial"], "figures": record["figures"],
                          "constraints": record["constraints"], "broken": record["broken"], "acceptance": acceptance}
        Path(args.sizes).write_text(json.dumps(sizes, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
