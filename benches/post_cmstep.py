#!/usr/bin/env python3
"""Overshoot of the OTA's output common mode after the up and down steps of its VCM pin."""

import bisect
import math
import statistics
import sys
from pathlib import Path

NAME = "post_cmstep"
DEFAULT_FILE = "ota_cmstep.dat"
COLUMNS = ("time", "vcm_in", "vcm_out")
TAIL_SHARE = 0.05
LEAST_TAIL_SAMPLES = 5
MOVE_RATIO_LIMITS = (0.5, 1.5)
SETTLE_SHARE = 0.02


# the shared reader sits beside this script
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import DataError, read_columns, report_lines  # noqa: E402
import wrdata  # noqa: E402


def data_path(arguments):
    return wrdata.data_path(arguments, DEFAULT_FILE)


def value_at(time, values, moment):
    index = bisect.bisect_left(time, moment)
    if index == len(time):
        return values[-1]
    if time[index] == moment or index == 0:
        return values[index]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def span(time, values, start, end):
    """Samples from start to end, with the waveform interpolated at both ends."""
    first = bisect.bisect_left(time, start)
    last = bisect.bisect_right(time, end)
    moments = [start] + time[first:last] + [end]
    levels = [value_at(time, values, start)] + values[first:last] + [value_at(time, values, end)]
    return moments, levels, last - first


def tail(time, values, start, end):
    """Time-weighted mean, peak-to-peak and sample count over the last part of a window."""
    moments, levels, count = span(time, values, end - TAIL_SHARE * (end - start), end)
    # the mean is taken about the first level so that a flat tail returns its level exactly
    area = 0.0
    for index in range(1, len(moments)):
        area += (moments[index] - moments[index - 1]) * (levels[index] + levels[index - 1] - 2 * levels[0]) / 2
    return levels[0] + area / (moments[-1] - moments[0]), max(levels) - min(levels), count


def edges(time, vcm_in):
    """Time and sense of each crossing of vcm_in through the middle of its range."""
    middle = (min(vcm_in) + max(vcm_in)) / 2
    found = []
    for index in range(1, len(time)):
        before, after = vcm_in[index - 1] > middle, vcm_in[index] > middle
        if before != after:
            fraction = (middle - vcm_in[index - 1]) / (vcm_in[index] - vcm_in[index - 1])
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after))
    return found


def window_ends(time, vcm_in, found):
    """Last sample before each edge at which vcm_in still holds its level, then the last sample."""
    starts = [time[0]] + [edge for edge, _ in found]
    firsts = [bisect.bisect_left(time, start) for start in starts] + [len(time)]
    # the median passes over the half edges at both ends of a window
    levels = [statistics.median(vcm_in[first:last]) for first, last in zip(firsts, firsts[1:])]

    # end each window before vcm_in leaves its level, so that no tail holds the start of the next edge
    ends = []
    for index, (edge, _) in enumerate(found):
        limit = SETTLE_SHARE * abs(levels[index + 1] - levels[index])
        sample = bisect.bisect_left(time, edge) - 1
        while sample >= firsts[index] and abs(vcm_in[sample] - levels[index]) > limit:
            sample -= 1
        if sample < firsts[index]:
            raise DataError(
                f"vcm_in does not settle within {SETTLE_SHARE:.0%} of the step before the edge "
                f"at {edge * 1e6:.4g} us")
        ends.append(time[sample])
    return ends + [time[-1]]


def steps(time, vcm_in, vcm_out):
    found = edges(time, vcm_in)
    if len(found) != 2:
        raise DataError(
            f"vcm_in crosses the middle of its range {len(found)} times, one step up and one down are needed")

    # windows and their tails
    ends = window_ends(time, vcm_in, found)
    windows = list(zip([time[0]] + [edge for edge, _ in found], ends))
    inputs = [tail(time, vcm_in, start, end)[0] for start, end in windows]
    outputs = [tail(time, vcm_out, start, end) for start, end in windows]
    for (_, end), (_, _, count) in zip(windows, outputs):
        if count < LEAST_TAIL_SAMPLES:
            raise DataError(
                f"the last {TAIL_SHARE:.0%} of the window ending at {end * 1e6:.4g} us holds {count} samples, "
                f"at least {LEAST_TAIL_SAMPLES} are needed")

    figures = {}
    for index, (edge, rising) in enumerate(found, 1):
        step = inputs[index] - inputs[index - 1]
        initial, final = outputs[index - 1][0], outputs[index][0]
        move = final - initial
        at = f"at {edge * 1e6:.4g} us"

        # settling
        for window in (index - 1, index):
            spread = outputs[window][1]
            if spread > SETTLE_SHARE * abs(step):
                raise DataError(
                    f"vcm_out spreads over {spread * 1e3:.3g} mV in the last {TAIL_SHARE:.0%} of the window "
                    f"ending at {windows[window][1] * 1e6:.4g} us, more than {SETTLE_SHARE:.0%} "
                    f"of the {abs(step) * 1e3:.3g} mV step")

        # size of the move
        ratio = move / step
        if ratio < 0:
            raise DataError(f"vcm_out moves {move * 1e3:+.3g} mV against the {step * 1e3:+.3g} mV step {at}")
        low, high = MOVE_RATIO_LIMITS
        if not low <= ratio <= high:
            raise DataError(
                f"vcm_out moves {move * 1e3:+.3g} mV for the {step * 1e3:+.3g} mV step {at}, "
                f"{ratio:.3f} times the step, outside {low:g} to {high:g}")

        # overshoot
        _, response, _ = span(time, vcm_out, edge, ends[index])
        extreme = max(response) if rising else min(response)
        # the window holds its own tail, so only rounding could take this below 0
        figures["up" if rising else "down"] = max(0.0, (extreme - final) / move * 100)

    return {
        "cm_overshoot_up_pct": figures["up"],
        "cm_overshoot_down_pct": figures["down"],
        "cm_overshoot_pct": max(figures["up"], figures["down"]),
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    try:
        columns = read_columns(data_path(arguments), COLUMNS)
        lines = report_lines(steps(*(columns[name] for name in COLUMNS)))
    except DataError as error:
        print(f"{NAME}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
