#!/usr/bin/env python3
"""Unity-gain frequency and phase margin from the open-loop AC sweep of the OTA."""

import math
import sys
from pathlib import Path

NAME = "post_ac"
DEFAULT_FILE = "ota_ac.dat"
COLUMNS = ("frequency", "gain_db", "phase_deg")
START_PHASE_LIMIT_DEG = 20.0
PHASE_STEP_LIMIT_DEG = 180.0


# the shared reader sits beside this script
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns, report_lines  # noqa: E402
import wrdata  # noqa: E402


def data_path(arguments):
    return wrdata.data_path(arguments, DEFAULT_FILE)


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

    # a gain that climbs back above 0 dB after the first crossing leaves the loop with gain at a later phase
    climbs = next((index for index in range(below + 1, len(gain_db))
                   if gain_db[index - 1] <= 0 < gain_db[index]), None)
    if climbs is not None:
        raise DataError(
            f"gain falls through 0 dB near {frequency[below]:g} Hz and climbs back above 0 dB near "
            f"{frequency[climbs]:g} Hz, so no single phase margin describes the loop")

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
