#!/usr/bin/env python3
"""Input-referred noise density at 1 MHz and flicker corner from the OTA's noise sweep."""

import math
import sys
from pathlib import Path

NAME = "post_noise"
DEFAULT_FILE = "ota_noise.dat"
COLUMNS = ("frequency", "inoise_spectrum")
SPOT_HZ = 1e6
CORNER_RATIO = math.sqrt(2)
# the white floor is fitted as density^2 = white^2 + b / f over the sweep's upper decade
FIT_DECADES = 1.0
FIT_POINTS = 3
FIT_RESIDUAL = 0.02
BELOW_SWEEP_NOTE = "corner below the sweep, lowest frequency printed as its bound"


# the shared reader sits beside this script
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns, report_lines  # noqa: E402
import wrdata  # noqa: E402


def data_path(arguments):
    return wrdata.data_path(arguments, DEFAULT_FILE)


def log_crossing(frequency, density, index, level):
    """Frequency between points index - 1 and index where the density meets level, log-log."""
    fraction = math.log(level / density[index - 1]) / math.log(density[index] / density[index - 1])
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    return math.exp(low + fraction * (high - low))


def white_floor(frequency, density):
    """White level of a least-squares fit of density^2 = white^2 + b / f over the upper decade."""
    bottom = frequency[-1] / 10 ** FIT_DECADES * (1 - 1e-9)
    points = [(1 / f, d * d) for f, d in zip(frequency, density) if f >= bottom]
    if len(points) < FIT_POINTS:
        raise DataError(
            f"the upper decade from {bottom:g} Hz holds {len(points)} points, the white floor needs {FIT_POINTS}")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise DataError(f"the upper decade from {bottom:g} Hz holds one frequency {count} times")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    white = mean_y - slope * mean_x
    if white <= 0:
        raise DataError("the fit of the upper decade gives no positive white floor")
    if slope < -1e-9 * white * frequency[-1]:
        raise DataError(
            f"the density rises through the upper decade from {bottom:g} Hz, so it holds no white floor")
    residual = max(abs(math.sqrt(max(white + slope * x, 0.0) / y) - 1) for x, y in points)
    if residual > FIT_RESIDUAL:
        raise DataError(
            f"white plus 1/f misses the upper decade by {100 * residual:.1f} %, more than {100 * FIT_RESIDUAL:g} %")
    return math.sqrt(white)


def noise(frequency, density):
    """Figures and notes of a noise sweep."""
    if frequency[0] <= 0:
        raise DataError(f"the sweep starts at {frequency[0]:g} Hz, a log axis needs positive frequencies")
    for index, value in enumerate(density):
        if value <= 0:
            raise DataError(f"inoise_spectrum is {value:g} at {frequency[index]:g} Hz, a density must be positive")

    # spot noise
    if not frequency[0] <= SPOT_HZ <= frequency[-1]:
        raise DataError(f"{SPOT_HZ:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    above = next(index for index, value in enumerate(frequency) if value >= SPOT_HZ)
    if frequency[above] == SPOT_HZ:
        spot = density[above]
    else:
        slope = math.log(density[above] / density[above - 1]) / math.log(frequency[above] / frequency[above - 1])
        spot = density[above - 1] * (SPOT_HZ / frequency[above - 1]) ** slope

    # flicker corner: the highest frequency where the density is CORNER_RATIO times the fitted floor
    floor = white_floor(frequency, density)
    level = CORNER_RATIO * floor
    if density[-1] >= level:
        raise DataError(
            f"the density at {frequency[-1]:g} Hz is {density[-1] / floor:.3f} times the fitted floor, "
            f"so the flicker corner lies above the sweep")
    notes = []
    corner = None
    for index in range(len(density) - 1, 0, -1):
        if density[index - 1] >= level:
            corner = log_crossing(frequency, density, index, level)
            break
    if corner is None:
        corner = frequency[0]
        notes.append(BELOW_SWEEP_NOTE)
    return {"noise_1mhz_nv": spot * 1e9, "flicker_corner_khz": corner / 1e3}, notes


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        columns = read_columns(data_path(arguments), COLUMNS)
        figures, notes = noise(*(columns[name] for name in COLUMNS))
        lines = report_lines(figures)
    except DataError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{NAME}: note: {note}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
