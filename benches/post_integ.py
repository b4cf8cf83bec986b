#!/usr/bin/env python3
"""Trim code and largest deviation from the ideal response of the first integrator, from its AC run."""

import math
import os
import sys
from pathlib import Path

NAME = "post_integ"
REPLICA_FILE = "integ_ac_replica.dat"
SWEEP_FILE = "integ_ac.dat"
REPLICA_COLUMNS = ("frequency", "r_unit", "c_unit", "r_units", "c_fixed_units", "trim_bits", "trim_code")
SWEEP_COLUMNS = ("frequency", "h_re", "h_im")
MOST_BITS = 8
TARGET_RC_S = 15.625e-9
NOMINAL_R_OHM = 15.625e3
NOMINAL_C_F = 1e-12
BAND_HZ = (100e3, 2e6)
BAND_TOLERANCE = 1e-6
ROUNDING_MARGIN = 1e-9


# the shared reader sits beside this script
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns, report_lines  # noqa: E402


def run_folder(arguments):
    if len(arguments) > 1:
        raise DataError("takes at most one argument, the run folder")
    if arguments:
        folder = Path(arguments[0])
    else:
        name = os.environ.get("SIGNOFF_DIR")
        if not name:
            raise DataError("SIGNOFF_DIR is not set and no run folder was given")
        folder = Path(name)
    if not folder.is_dir():
        raise DataError(f"{folder} is not a folder")
    return folder


def whole(name, value, path, least, most):
    if value != int(value) or not least <= value <= most:
        raise DataError(f"{name} is {value:g} in {path}, it must be a whole number from {least} to {most}")
    return int(value)


def replica(path):
    """Measured unit resistor and trim capacitor, the unit counts of the integrator and the code the deck applied."""
    columns = read_columns(path, REPLICA_COLUMNS, least_rows=1)
    rows = len(columns["frequency"])
    if rows != 1:
        raise DataError(f"{path} holds {rows} rows, where the replica is measured once")

    values = {name: columns[name][0] for name in REPLICA_COLUMNS[1:]}
    for name in ("r_unit", "c_unit", "r_units"):
        if values[name] <= 0:
            raise DataError(f"{name} is {values[name]:g} in {path}, it must be positive")
    if values["c_fixed_units"] < 0:
        raise DataError(f"c_fixed_units is {values['c_fixed_units']:g} in {path}, it must not be negative")
    bits = whole("trim_bits", values.pop("trim_bits"), path, 1, MOST_BITS)
    applied = whole("trim_code", values.pop("trim_code"), path, 0, 2 ** bits - 1)
    return values, bits, applied


def trim(r_unit, c_unit, r_units, c_fixed_units, bits):
    """Code whose R C lies nearest the target, as the modulator's calibration picks it, and that R C."""
    resistance = r_units * r_unit
    last = 2 ** bits - 1

    def rc(code):
        return resistance * (c_fixed_units + code) * c_unit

    # target in trim steps from code 0
    place = TARGET_RC_S / (resistance * c_unit) - c_fixed_units

    # the margin keeps the rounding of the division from moving a target that lies exactly half a
    # step from a code, at the ends of the range or between two codes, where the lower code takes it
    for code, outside in ((0, place < -0.5 - ROUNDING_MARGIN), (last, place > last + 0.5 + ROUNDING_MARGIN)):
        if outside:
            raise DataError(
                f"R C at code {code} is {rc(code) * 1e9:.4g} ns, so {TARGET_RC_S * 1e9:g} ns is outside "
                f"the trim range by more than half a step")
    code = min(max(math.ceil(place - 0.5 - ROUNDING_MARGIN), 0), last)
    return code, rc(code)


def in_band(path, columns):
    """Frequency and complex response at each point of the band."""
    frequency = columns["frequency"]
    low, high = BAND_HZ
    # 1 ppm at the band edges passes a sweep whose end points are written rounded
    if frequency[0] > low * (1 + BAND_TOLERANCE) or frequency[-1] < high * (1 - BAND_TOLERANCE):
        raise DataError(
            f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz and does not cover {low:g} to {high:g} Hz")
    inside = [
        index for index, value in enumerate(frequency)
        if low * (1 - BAND_TOLERANCE) <= value <= high * (1 + BAND_TOLERANCE)]
    if len(inside) < 2:
        raise DataError(f"{path} needs at least 2 points from {low:g} to {high:g} Hz, it holds {len(inside)}")
    return [(frequency[index], complex(columns["h_re"][index], columns["h_im"][index])) for index in inside]


def largest_deviation(points):
    """Largest |H / (-1 / (jw R0 C0)) - 1| over the points, with the frequency where it occurs."""
    deviations = []
    for frequency, response in points:
        ideal = -1 / (2j * math.pi * frequency * NOMINAL_R_OHM * NOMINAL_C_F)
        deviations.append((abs(response / ideal - 1), frequency))
    return max(deviations, key=lambda pair: pair[0])


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        folder = run_folder(arguments)
        units, bits, applied = replica(folder / REPLICA_FILE)
        code, rc = trim(**units, bits=bits)

        # the deck chooses the code itself and sweeps only that one, so its choice is checked here
        if applied != code:
            raise DataError(
                f"the deck swept code {applied}, where the replica in {REPLICA_FILE} gives code {code}")

        path = folder / SWEEP_FILE
        deviation, frequency = largest_deviation(in_band(path, read_columns(path, SWEEP_COLUMNS)))
        lines = report_lines({
            "response_error_pct": deviation * 100,
            "trim_code": code,
            "rc_ns": rc * 1e9,
            "worst_frequency_khz": frequency / 1e3,
        })
    except DataError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
