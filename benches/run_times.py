#!/usr/bin/env python3
"""Core-seconds of every bench at every corner of a signoff report folder."""

import re
import sys
from pathlib import Path

NAME = "run_times"
FINISHED = "Note: Simulation executed from .control section"
SAMPLE = re.compile(r"_sample_\d+$")
AT = re.compile(r"(?:_[a-z][a-z0-9]*_-?\d[\d.e+-]*)+$")
STAGES = (("run.log.cmd", "run.log"), ("post.log.cmd", "post.log"))


class TimingError(Exception):
    pass


def written(path):
    try:
        return path.stat().st_mtime
    except OSError as error:
        raise TimingError(f"cannot read {path} ({error.strerror or error})") from None


def run_seconds(folder):
    """Seconds of one run folder, ngspice and post script together."""
    try:
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise TimingError(f"cannot read {folder / 'run.log'} ({error.strerror or error})") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != FINISHED:
        raise TimingError(f"{folder / 'run.log'} does not end as a finished ngspice run does")

    # signoff writes each command file as it starts ngspice or the post script, which write their log up to
    # its last line. One thread a run and no more runs than cores make each span a run's core time.
    seconds = 0.0
    for start, end in STAGES:
        if start == "post.log.cmd" and not (folder / start).exists():
            if (folder / end).exists():
                raise TimingError(f"{folder / end} has no {start} to give its start")
            continue
        span = written(folder / end) - written(folder / start)
        if span < 0:
            raise TimingError(f"{folder / end} is older than {folder / start}")
        seconds += span
    return seconds


def condition(run):
    """Corner and parameter values of a run folder's name, without its sample number."""
    return SAMPLE.sub("", run)


def corner(run):
    return AT.sub("", condition(run))


def report(folder):
    """Seconds and run count for each bench and run condition of a report folder."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TimingError(f"{spec} is not a folder, so {folder} is no signoff report folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimingError(f"{bench} holds no run")
        for run in runs:
            key = (bench.name, condition(run.name))
            seconds, count = table.get(key, (0.0, 0))
            table[key] = (seconds + run_seconds(run), count + 1)
    if not table:
        raise TimingError(f"{spec} holds no bench")
    return table


def by_corner(table):
    corners = {}
    for (bench, name), (seconds, count) in table.items():
        key = (bench, corner(name))
        total, runs = corners.get(key, (0.0, 0))
        corners[key] = (total + seconds, runs + count)
    return corners


def lines(tables, labels):
    """Table text: one row for each bench and corner, one column of seconds for each report.

    Of two reports, a corner that only one of them ran shows a dash in the other, and the total row sums only
    the corners that both ran.
    """
    merged = [by_corner(table) for table in tables]
    keys = sorted(set().union(*merged))
    heading = ["bench", "corner"] + [f"runs {label}".strip() for label in labels]
    heading += [f"core-s {label}".strip() for label in labels]
    if len(tables) == 2:
        heading.append("saved core-s")
    rows = []
    totals = [0.0] * len(tables)
    for key in keys:
        cells = [table.get(key) for table in merged]
        if None not in cells:
            for index, (seconds, _) in enumerate(cells):
                totals[index] += seconds
        row = list(key) + ["-" if cell is None else str(cell[1]) for cell in cells]
        row += ["-" if cell is None else f"{cell[0]:.1f}" for cell in cells]
        if len(tables) == 2:
            row.append("-" if None in cells else f"{cells[0][0] - cells[1][0]:.1f}")
        rows.append(row)
    last = ["all" if len(tables) == 1 else "in both", ""] + [""] * len(tables)
    last += [f"{total:.1f}" for total in totals]
    if len(tables) == 2:
        last.append(f"{totals[0] - totals[1]:.1f}")
    rows.append(last)
    return ["| " + " | ".join(row) + " |" for row in [heading, ["---"] * len(heading), *rows]]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        if not 1 <= len(arguments) <= 2:
            raise TimingError("takes one report folder, or two to compare (before, after)")
        tables = [report(argument) for argument in arguments]
        labels = ["before", "after"] if len(tables) == 2 else [""]
        text = lines(tables, labels)
    except TimingError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
