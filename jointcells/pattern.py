"""Placement patterns for matched devices: letters A, B, C ... name devices, D is a dummy."""

from fractions import Fraction

DUMMY = "D"
DEVICE_LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


class PatternError(ValueError):
    """A pattern with an unknown letter, ragged rows, or centroids that do not coincide."""


def parse(pattern, devices):
    """Rows of letters from 'ABBA' or 'ABBA/BAAB' (or a list of rows)."""
    rows = pattern.split("/") if isinstance(pattern, str) else list(pattern)
    rows = [row.strip() for row in rows]
    if not rows or not all(rows):
        raise PatternError(f"pattern {pattern!r} has an empty row")
    if len({len(row) for row in rows}) != 1:
        raise PatternError(f"pattern {pattern!r} has rows of different lengths")
    allowed = set(devices) | {DUMMY}
    for row in rows:
        unknown = sorted(set(row) - allowed)
        if unknown:
            raise PatternError(f"pattern {pattern!r} has unknown letters {''.join(unknown)}; "
                               f"devices are {''.join(devices)} and {DUMMY} marks a dummy")
    for device in devices:
        if not any(device in row for row in rows):
            raise PatternError(f"pattern {pattern!r} places no unit of device {device}")
    return rows


def positions(rows, device):
    return [(column, row_index) for row_index, row in enumerate(rows)
            for column, letter in enumerate(row) if letter == device]


def centroid(rows, device):
    """Centroid of a device's units, in unit pitches, exactly."""
    units = positions(rows, device)
    count = len(units)
    return (Fraction(sum(x for x, _ in units), count), Fraction(sum(y for _, y in units), count))


def unit_counts(rows, devices):
    return {device: len(positions(rows, device)) for device in devices}


def check_common_centroid(rows, devices):
    """Refuse a pattern whose devices do not share one centroid."""
    centres = {device: centroid(rows, device) for device in devices}
    first = centres[devices[0]]
    for device in devices[1:]:
        if centres[device] != first:
            shown = ", ".join(f"{name} at ({float(x):g}, {float(y):g})" for name, (x, y) in centres.items())
            raise PatternError(f"pattern {'/'.join(rows)} is not common-centroid: {shown}")
    return first


def common_centroid(pattern, devices):
    """Parse a pattern and insist that it is common-centroid; returns its rows."""
    rows = parse(pattern, devices)
    check_common_centroid(rows, devices)
    return rows


def two_device_grid(rows, columns):
    """A 2-D common-centroid pattern of A and B with equal unit counts.

    A checkerboard where a half turn keeps each unit's colour, otherwise rows of ABBA mirrored
    about both axes.
    """
    if rows < 1 or columns < 1 or (rows * columns) % 2:
        raise PatternError(f"{rows} x {columns} units cannot be split evenly between A and B")
    grid = []
    for row in range(rows):
        letters = []
        for column in range(columns):
            if (rows + columns) % 2 == 0:
                parity = row + column
            else:
                parity = min(column, columns - 1 - column) + min(row, rows - 1 - row)
            letters.append("AB"[parity % 2])
        grid.append("".join(letters))
    counts = unit_counts(grid, "AB")
    if counts["A"] != counts["B"] or not counts["A"]:
        raise PatternError(f"{rows} x {columns} units give no common-centroid pattern with equal counts")
    check_common_centroid(grid, "AB")
    return grid


def with_dummies(rows, ring=1):
    """Surround a pattern with a border of dummies."""
    width = len(rows[0]) + 2 * ring
    border = [DUMMY * width] * ring
    return border + [DUMMY * ring + row + DUMMY * ring for row in rows] + border
