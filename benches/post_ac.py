#!/usr/bin/env python3
"""Unity-gain frequency and phase margin from the open-loop AC sweep of the OTA."""

import math
import os
import sys
from pathlib import Path

NAME = "post_ac"
DEFAULT_FILE = "ota_ac.dat"
COLUMNS = ("frequency", "gain_db", "phase_deg")
START_PHASE_LIMIT_DEG = 20.0
PHASE_STEP_LIMIT_DEG = 180.0


class DataError(Exception):
    pass


def data_path(arguments):
    if len(arguments) > 1:
        raise DataError("takes at most one argument, the data file")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set and no data file was given")
    return Path(folder) / DEFAULT_FILE


def read_columns(path, names, least_rows=2):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        text = path.read_text()
    except OSError as error:
        raise DataError(f"cannot read {path} ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")

    # header
    header = lines[0][1]
    places = {}
    for name in names:
        count = header.count(name)
        if count == 0:
            raise DataError(f"{path} has no column {name} among {' '.join(header[:8])}")
        if count > 1:
            raise DataError(f"{path} names column {name} {count} times, as wrdata does for a complex vector")
        places[name] = header.index(name)

    # rows
    columns = {name: [] for name in names}
    numbers = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise DataError(f"line {number} of {path} holds {len(fields)} values for {len(header)} columns")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise DataError(f"line {number} of {path} holds {field!r}, which is not a number") from None
            if not math.isfinite(value):
                raise DataError(f"line {number} of {path} holds {field}")
            values.append(value)
        for name in names:
            columns[name].append(values[places[name]])
        numbers.append(number)
    if len(numbers) < least_rows:
        raise DataError(f"too few rows in {path}, {len(numbers)} where at least {least_rows} are needed")

    # abscissa
    scale = columns[names[0]]
    for index in range(1, len(scale)):
        if scale[index] <= scale[index - 1]:
            raise DataError(
                f"{names[0]} does not increase at line {numbers[index]} of {path} "
                f"({scale[index]:g} after {scale[index - 1]:g})")
    return columns


def open_loop(frequency, gain_db, phase_deg):
    if frequency[0] <= 0:
        raise DataError(f"the sweep starts at {frequency[0]:g} Hz, a log axis needs positive frequencies")
    if gain_db[0] <= 0:
        raise DataError(f"gain at the lowest frequency, {frequency[0]:g} Hz, is {gain_db[0]:.3f} dB, not above 0 dB")
    if abs(phase_deg[0]) > START_PHASE_LIMIT_DEG:
        raise DataError(
            f"phase at the lowest frequency is {phase_deg[0]:.1f} deg, more than {START_PHASE_LIMIT_DEG:g} deg "
            f"from 0, so the deck measures the wrong sense or an offset phase")

    # first downward crossing
    below = next((index for index, gain in enumerate(gain_db) if gain <= 0), None)
    if below is None:
        raise DataError(f"gain does not fall to 0 dB, it is still {gain_db[-1]:.3f} dB at {frequency[-1]:g} Hz")

    # second downward crossing
    crossings = [
        index for index in range(1, len(gain_db)) if gain_db[index - 1] > 0 and gain_db[index] <= 0]
    if len(crossings) > 1:
        raise DataError(
            f"gain falls through 0 dB {len(crossings)} times, near {frequency[below]:g} Hz and again near "
            f"{frequency[crossings[1]]:g} Hz, so no single phase margin describes the loop")

    # refuse a jump of more than 180 deg between neighbours, as a wrapped phase moves the margin by 360 deg
    for index in range(1, below + 1):
        step = phase_deg[index] - phase_deg[index - 1]
        if abs(step) > PHASE_STEP_LIMIT_DEG:
            raise DataError(
                f"phase jumps by {step:.1f} deg between {frequency[index - 1]:g} and {frequency[index]:g} Hz, "
                f"it must be unwrapped")

    # interpolation against log f
    fraction = gain_db[below - 1] / (gain_db[below - 1] - gain_db[below])
    low, high = math.log10(frequency[below - 1]), math.log10(frequency[below])
    ugf = 10 ** (low + fraction * (high - low))
    phase = phase_deg[below - 1] + fraction * (phase_deg[below] - phase_deg[below - 1])
    return {"ugf_mhz": ugf / 1e6, "phase_margin_deg": 180 + phase}


def report_lines(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} comes out as {value}")
    return [f"{name} = {float(f'{value:.6g}')}" for name, value in figures.items()]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        columns = read_columns(data_path(arguments), COLUMNS)
        lines = report_lines(open_loop(*(columns[name] for name in COLUMNS)))
    except DataError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
