"""Linear fit of a sizing study's records, and the point that a linear program chooses on it.

Each figure is fitted by least squares as a linear function of the knobs over the trials that ran. A figure is named
as one of:

* ``NAME@CORNER``: the figure NAME at one corner (``phase_margin_deg@ff_cold``);
* ``NAME``: a row's figure at its worst corner, the least or the greatest as the row's limit has it;
* ``constraint:NAME``: a constraint's worst reading (``constraint:vg_cm_min``).

The program minimises one figure with the others held to bounds (``--at-least F=V``, ``--at-most F=V``), within the
knobs' ranges of the run, or within a trust region of a fraction of each range round one trial (``--anchor``), where the
fit's constant is set so that it passes through that trial's figures. It prints the fit's quality, the point and the
figures predicted there. A prediction is only a guide for the next attempt's ranges and first trial; doc/sizing.rst
sets each one used against a simulation of the point.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ota  # noqa: E402


class FitError(Exception):
    pass


def value_of(record, name):
    """A named figure of one trial's record."""
    try:
        if name.startswith("constraint:"):
            row = name.split(":", 1)[1]
            if row not in {each.name for each in ota.CONSTRAINTS}:
                raise FitError(f"no constraint {row}")
            value = ota.constraint_worst({row: record["constraints"][row]})[row][0]
        elif "@" in name:
            figure, corner = name.split("@", 1)
            value = record["figures"][corner][figure]
        else:
            if name not in ota.LIMITS:
                raise FitError(f"{name} is no row's figure; name a corner as {name}@CORNER")
            value = ota.worst_corner(record["figures"], name, ota.LIMITS[name][1])[0]
    except (KeyError, TypeError, AttributeError, ValueError):
        raise FitError(f"trial {record.get('trial')} holds no {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"trial {record.get('trial')}: {name} is {value!r}, not a number")
    return float(value)


def fit(records, knobs, names):
    """Least-squares coefficients (per unit of each knob's range, then the constant), R squared and rms residual of
    each figure, over the trials that ran; a failed trial is left out, a garbled one fails the fit."""
    ran = [record for record in records if isinstance(record, dict) and "error" not in record]
    if len(ran) < len(knobs) + 2:
        raise FitError(f"{len(ran)} trials that ran cannot fit {len(knobs)} knobs (at least {len(knobs) + 2})")
    rows = []
    for record in ran:
        try:
            rows.append([(float(record["knobs"][name]) - low) / (high - low) for name, low, high in knobs])
        except (KeyError, TypeError, ValueError):
            raise FitError(f"trial {record.get('trial')} holds no value of every knob of the set") from None
    matrix = np.hstack([np.array(rows), np.ones((len(rows), 1))])
    result = {}
    for name in names:
        values = np.array([value_of(record, name) for record in ran])
        coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = values - matrix @ coefficients
        spread = float(((values - values.mean()) ** 2).sum())
        r2 = 1.0 - float((residual ** 2).sum()) / spread if spread > 0 else 1.0
        result[name] = (coefficients, r2, float(np.sqrt((residual ** 2).mean())))
    return result


def choose(fits, knobs, objective, bounds, anchor=None, trust=0.25):
    """Knob values that minimise the objective's fit with every bound held, and each figure predicted there.
    bounds: (name, "min" or "max", value); anchor: a record whose figures the fit is moved to pass through."""
    coefficients = {name: fit_[0].copy() for name, fit_ in fits.items()}
    box = [(0.0, 1.0)] * len(knobs)
    if anchor is not None:
        start = np.array([(float(anchor["knobs"][name]) - low) / (high - low) for name, low, high in knobs])
        for name, each in coefficients.items():
            each[-1] = value_of(anchor, name) - each[:-1] @ start
        box = [(max(0.0, value - trust), min(1.0, value + trust)) for value in start]
    rows, limits = [], []
    for name, sense, bound in bounds:
        each = coefficients[name]
        if sense == "min":
            rows.append(-each[:-1])
            limits.append(each[-1] - bound)
        else:
            rows.append(each[:-1])
            limits.append(bound - each[-1])
    result = linprog(coefficients[objective][:-1], A_ub=np.array(rows) if rows else None,
                     b_ub=np.array(limits) if rows else None, bounds=box, method="highs")
    if result.status != 0:
        raise FitError(f"no point of the fit holds every bound: {result.message}")
    point = {name: low + value * (high - low) for (name, low, high), value in zip(knobs, result.x)}
    predicted = {name: float(each[:-1] @ result.x + each[-1]) for name, each in coefficients.items()}
    return point, predicted


def parse_bound(text, sense):
    name, _, value = text.rpartition("=")
    try:
        return name, sense, float(value)
    except ValueError:
        raise FitError(f"{text!r} is not FIGURE=NUMBER") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="linear fit of a sizing study's records")
    parser.add_argument("records")
    parser.add_argument("--knobs", required=True, choices=sorted(ota.KNOB_SETS))
    parser.add_argument("--minimise", required=True)
    parser.add_argument("--at-least", action="append", default=[])
    parser.add_argument("--at-most", action="append", default=[])
    parser.add_argument("--anchor", type=int, help="trial whose figures the fit passes through, within a trust region")
    parser.add_argument("--trust", type=float, default=0.25, help="half-width of the trust region, part of each range")
    args = parser.parse_args(argv)
    try:
        knobs = ota.KNOB_SETS[args.knobs]
        bounds = [parse_bound(text, "min") for text in args.at_least] + [parse_bound(text, "max") for text in args.at_most]
        names = list(dict.fromkeys([args.minimise] + [name for name, _, _ in bounds]))
        records = ota.read_records(args.records)
        fits = fit(records, knobs, names)
        anchor = None
        if args.anchor is not None:
            anchor = next((record for record in records if isinstance(record, dict)
                           and record.get("trial") == args.anchor and "error" not in record), None)
            if anchor is None:
                raise FitError(f"no trial {args.anchor} that ran in {args.records}")
        point, predicted = choose(fits, knobs, args.minimise, bounds, anchor, args.trust)
    except (FitError, ota.StudyError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    for name, (_, r2, rms) in fits.items():
        print(f"fit {name}: r2 = {r2:.3f}, rms = {rms:.4g}")
    for name, value in point.items():
        print(f"knob {name} = {value:.4g}")
    for name, value in predicted.items():
        print(f"predicted {name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
