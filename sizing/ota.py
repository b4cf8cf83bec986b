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
import shutil
import subprocess
import sys
import tomllib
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

# the knobs of the study: (name, low, high)
KNOBS = (
    ("compensation_side_um", 31.0, 37.0),
    ("nulling_length_um", 3.3, 4.3),
    ("tail_ref_ua", 14.5, 17.0),
    ("load_width_um", 320.0, 390.0),
    ("second_stage_width_um", 85.0, 125.0),
    ("sink_bias_ua", 8.5, 11.5),
)
POPULATION = 5

OFFSET_BUDGET_MV = 2.7
ACCEPT_CORNERS = ("tt", "ss_hot", "ff_hot")
ACCEPT_SETS = ((1, 60), (61, 60))
PENALTY = 10.0
# a point short of any limit costs at least this much more than it would otherwise; a feasible point
# costs at most its current plus PENALTY times its guard shortfalls, below 10 (a test checks it)
INFEASIBLE = 100.0
# a trial whose simulation fails costs more than any real one
FAILED = math.inf
POST_TIMEOUT_S = 60


class Budget(Exception):
    pass


def knobs_of(sizes):
    """The point of the knobs that a sizes file holds, the study's first trial."""
    return [
        sizes["compensation_cap"]["w"],
        sizes["nulling_res"]["l"],
        sizes["currents_ua"]["tail_ref"],
        sizes["load_fixed"]["w"],
        sizes["second_stage"]["w"],
        sizes["currents_ua"]["sink_bias"],
    ]


def apply(base, point):
    """Sizes of the OTA with the knobs of one point set."""
    values = dict(zip((name for name, _, _ in KNOBS), point))
    sizes = copy.deepcopy(base)
    side = round(values["compensation_side_um"], 2)
    sizes["compensation_cap"] = {"w": side, "l": side}
    sizes["nulling_res"] = {"w": sizes["nulling_res"]["w"], "l": round(values["nulling_length_um"], 2)}
    sizes["currents_ua"]["tail_ref"] = round(values["tail_ref_ua"], 2)
    fingers = max(1, round(values["load_width_um"] / 10))
    sizes["load_fixed"] = {"w": 10 * fingers, "l": sizes["load_fixed"]["l"], "ng": fingers}
    fingers = max(1, round(values["second_stage_width_um"] / 5))
    sizes["second_stage"] = {"w": 5 * fingers, "l": sizes["second_stage"]["l"], "ng": fingers}
    sizes["currents_ua"]["sink_bias"] = round(values["sink_bias_ua"], 2)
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


def simulate(folder, cells, bench, corner, seed=None, timeout_s=600):
    """Figures of one bench at one corner, from its own run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"{bench}\n" + header(corner, seed=seed) + deck)
    shutil.copy(kit_path() / ".spiceinit", folder / ".spiceinit")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                             env=environment, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{bench} at {corner}: ngspice did not finish") from None
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"{bench} at {corner}: ngspice exited with {run.returncode}")
    found = figures_of(run.stdout, f"{bench} at {corner}")

    post = BENCHES.get(bench)
    if post:
        try:
            result = subprocess.run([sys.executable, str(ROOT / "benches" / post)], capture_output=True, text=True,
                                    env=dict(environment, SIGNOFF_DIR=str(folder)), timeout=POST_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{bench} at {corner}: {post} did not finish in {POST_TIMEOUT_S} s") from None
        (folder / "post.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise StudyError(f"{bench} at {corner}: {result.stderr.strip()}")
        found.update(figures_of(result.stdout, f"{post} at {corner}"))
    return found


def evaluate(sizes, folder, corners, workers):
    """Figures by corner; any failed simulation fails the whole point."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = "\n".join([
        netlist.write_subckt(folder / "ota.spice", "ota.json", "trial", "ota", netlist.PINS, netlist.build(sizes)),
        (ROOT / "cells" / "integrator.spice").read_text(),
    ])
    jobs = [(bench, corner) for corner in corners for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(
            lambda job: (job, simulate(folder / job[0] / job[1], cells, *job)), jobs))
    figures = {corner: {} for corner in corners}
    for (bench, corner), found in results:
        figures[corner].update(found)
    for corner, found in figures.items():
        missing = [name for name in GUARDED if name not in found]
        if missing:
            raise StudyError(f"no {', '.join(missing)} at {corner}")
    return figures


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


def worst(figures):
    """Worst value of every guarded figure over the corners, with its corner."""
    result = {}
    for name, (_, sense) in GUARDED.items():
        pick = min if sense == "min" else max
        corner = pick(figures, key=lambda each: figures[each][name])
        result[name] = (figures[corner][name], corner)
    return result


def shortfall(worsts, bounds=GUARDED):
    """Sum of the relative shortfalls against the bounds, zero when every row holds its bound."""
    total = 0.0
    for name, (value, _) in worsts.items():
        bound, sense = bounds[name]
        gap = bound - value if sense == "min" else value - bound
        total += max(0.0, gap / bound)
    return total


def cost(worsts):
    """Current, plus the guard shortfalls; a point short of a limit adds INFEASIBLE and ten times as much
    again for its shortfalls against the limits themselves."""
    missed = shortfall(worsts, LIMITS)
    return (worsts["supply_current_ma"][0] + PENALTY * shortfall(worsts)
            + (INFEASIBLE + 10 * PENALTY * missed if missed > 0 else 0.0))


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


def study(base, seed, trials, corners, workers, out):
    out.mkdir(parents=True, exist_ok=True)
    log = []

    def trial(point):
        index = len(log)
        sizes = apply(base, point)
        folder = out / f"trial_{index:04d}"
        knobs = {name: float(value) for (name, _, _), value in zip(KNOBS, point)}
        try:
            figures = evaluate(sizes, folder, corners, workers)
        except (StudyError, netlist.SizesError, OSError) as error:
            log.append({"trial": index, "knobs": knobs, "error": str(error)})
            return None
        worsts = worst(figures)
        log.append({"trial": index, "knobs": knobs, "figures": figures, "worst": worsts, "cost": cost(worsts)})
        print(f"trial {index}: cost {cost(worsts):.4f}, " + ", ".join(
            f"{name} {value:.4g} ({corner})" for name, (value, corner) in worsts.items())
            + "; knobs " + " ".join(f"{value:.4g}" for value in knobs.values()), flush=True)
        return cost(worsts)

    bounds = [(low, high) for _, low, high in KNOBS]
    start = [min(max(value, low), high) for value, (low, high) in zip(knobs_of(base), bounds)]
    try:
        best, records = optimise(trial, bounds, seed, trials, start)
    finally:
        # the records of the trials already run are kept whatever stops the study
        (out / "trials.json").write_text(json.dumps(log, indent=1))
    if best is None:
        raise StudyError(f"none of the {len(records)} trials simulated at every corner")
    index = records.index(best)
    return apply(base, best["point"]), log[index], len(records)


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
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split(",")
        for corner in corners:
            header(corner)
        base = netlist.load_sizes(args.sizes)
        sizes, record, count = study(base, args.seed, args.trials, corners, args.workers, Path(args.out))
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
                          "trial": record["trial"], "figures": record["figures"], "acceptance": acceptance}
        Path(args.sizes).write_text(json.dumps(sizes, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
