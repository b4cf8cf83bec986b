import argparse
import csv
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
LOGS = ("run.log", "post.log")


class BadInput(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise BadInput(f"{where}: {text!r} is not a number")
    return float(text)


def read_values(path):
    if not os.path.isfile(path):
        raise BadInput(f"no file {path}")
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise BadInput(f"{path}: no header row,where,value")
    for count, row in enumerate(rows[1:], start=2):
        if len(row) < 3:
            raise BadInput(f"{path}:{count}: short line")
        number(row[2], f"{path}:{count}")
        values[(row[1], row[0])] = row[2]
    if not values:
        raise BadInput(f"{path}: no values")
    return values


def read_figures(spec):
    if not os.path.isdir(spec):
        raise BadInput(f"no folder {spec}")
    figures = {}
    for folder, _, files in os.walk(spec):
        if "run.sp" not in files:
            continue
        run = os.path.relpath(folder, spec)
        for log in LOGS:
            if log not in files:
                continue
            with open(os.path.join(folder, log), errors="replace") as handle:
                for line in handle:
                    match = FIGURE.match(line)
                    if not match or not NUMBER.match(match.group(2)):
                        continue
                    figures[(run, match.group(1))] = match.group(2)
    if not figures:
        raise BadInput(f"{spec}: no figures")
    return figures


def compare(first, second):
    same = 0
    differ = []
    for key in sorted(set(first) | set(second)):
        left = first.get(key)
        right = second.get(key)
        if left == right:
            same += 1
            continue
        if left is None or right is None:
            differ.append((key, left, right, None))
            continue
        differ.append((key, left, right, abs(float(right) - float(left))))
    return same, differ


def largest(differ):
    worst = {}
    for key, left, right, change in differ:
        if change is None:
            continue
        name = key[-1]
        if name not in worst or change > worst[name][0]:
            worst[name] = (change, key)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("default")
    parser.add_argument("klu")
    args = parser.parse_args(argv)

    try:
        values = [read_values(os.path.join(f, "spec", "values.csv")) for f in (args.default, args.klu)]
        figures = [read_figures(os.path.join(f, "spec")) for f in (args.default, args.klu)]
    except BadInput as error:
        print(f"error: {error}")
        return 2

    mismatch = 0
    for label, pair in (("values.csv", values), ("printed", figures)):
        same, differ = compare(*pair)
        mismatch += len(differ)
        print(f"{label}: {same} equal as printed, {len(differ)} differ")
        for key, left, right, change in differ:
            shown = "missing" if change is None else f"{change:.6g}"
            print(f"  {' '.join(key)}: {left} / {right} ({shown})")
        for name, (change, key) in sorted(largest(differ).items()):
            print(f"  largest {name}: {change:.6g} at {key[0]}")

    return 1 if mismatch else 0


if __name__ == "__main__":
    sys.exit(main())
