"""Synthetic wrdata files for the tests of the bench post-processing scripts."""

import math
from dataclasses import dataclass

NATURAL_HZ = 10e6
RISE_S = 2e-9
SAMPLE_S = 2e-9
STOP_S = 2.5e-6
BASE_V = 0.75
STEP_V = 0.05


def write_table(path, columns):
    """Columns written as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in columns)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def log_grid(first, last, per_decade=20):
    low, high = math.log10(first), math.log10(last)
    count = round((high - low) * per_decade)
    return [10 ** (low + (high - low) * index / count) for index in range(count + 1)]


def broken_line(knots, x):
    """Piecewise-linear function through the knots (x, y), held flat beyond them."""
    if x <= knots[0][0]:
        return knots[0][1]
    for (x0, y0), (x1, y1) in zip(knots, knots[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return knots[-1][1]


def wrapped(phase):
    return (phase + 180) % 360 - 180


# open-loop sweeps

def two_pole(path, gain, first_pole_hz, second_pole_hz, first=10, last=1e10):
    """gain / ((1 + s/p1)(1 + s/p2)) in dB and unwrapped degrees."""
    frequency = log_grid(first, last)
    return write_table(path, {
        "frequency": frequency,
        "gain_db": [
            20 * math.log10(gain) - 10 * math.log10((1 + (f / first_pole_hz) ** 2) * (1 + (f / second_pole_hz) ** 2))
            for f in frequency],
        "phase_deg": [
            -math.degrees(math.atan(f / first_pole_hz) + math.atan(f / second_pole_hz)) for f in frequency],
    })


def bode(path, gain_knots, phase_knots, wrap=False):
    """Gain (dB) and phase (deg) as broken lines over log10 of the frequency, on knots of the grid."""
    frequency = log_grid(10 ** gain_knots[0][0], 10 ** gain_knots[-1][0])
    phase = [broken_line(phase_knots, math.log10(f)) for f in frequency]
    return write_table(path, {
        "frequency": frequency,
        "gain_db": [broken_line(gain_knots, math.log10(f)) for f in frequency],
        "phase_deg": [wrapped(value) for value in phase] if wrap else phase,
    })


# noise sweeps

def flicker(path, white_nv, corner_hz, first=1e3, last=1e7):
    """White floor with 1/f noise below the corner, w sqrt(1 + fk / f)."""
    frequency = log_grid(first, last)
    density = [white_nv * 1e-9 * math.sqrt(1 + corner_hz / f) for f in frequency]
    return write_table(path, {"frequency": frequency, "inoise_spectrum": density})


def power_law(path, frequency, spot_nv, slope):
    """Density spot_nv at 1 MHz and proportional to f ** slope."""
    density = [spot_nv * 1e-9 * (f / 1e6) ** slope for f in frequency]
    return write_table(path, {"frequency": frequency, "inoise_spectrum": density})


def noise_knots(path, knots):
    """Density as a broken line in log-log through knots (log10 f, nV/sqrt(Hz)), on knots of the grid."""
    frequency = log_grid(10 ** knots[0][0], 10 ** knots[-1][0])
    logs = [(x, math.log10(y)) for x, y in knots]
    density = [10 ** broken_line(logs, math.log10(f)) * 1e-9 for f in frequency]
    return write_table(path, {"frequency": frequency, "inoise_spectrum": density})


# common-mode steps

def second_order(zeta, t):
    """Unit step response of a second-order low pass at NATURAL_HZ, zero before t = 0."""
    if t <= 0:
        return 0.0
    omega = 2 * math.pi * NATURAL_HZ
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        return 1 - math.exp(-zeta * omega * t) * (
            math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t))
    if zeta == 1:
        return 1 - (1 + omega * t) * math.exp(-omega * t)
    raise ValueError(f"no overdamped response, zeta {zeta}")


def overshoot_pct(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@dataclass
class Edge:
    """A ramp of vcm_in starting at start_s and the response of vcm_out to it.

    The response starts at the middle of the ramp, where the script places the edge, so that the
    overshoot read back can be compared with the closed form.
    """

    start_s: float
    step_v: float
    zeta: float = 0.5
    ratio: float = 1.0
    rise_s: float = RISE_S

    @property
    def middle_s(self):
        return self.start_s + self.rise_s / 2

    def vcm_in(self, t):
        return self.step_v * min(1.0, max(0.0, (t - self.start_s) / self.rise_s))

    def vcm_out(self, t):
        return self.ratio * self.step_v * second_order(self.zeta, t - self.middle_s)


def up_down(up_zeta=0.5, down_zeta=0.5, up_ratio=1.0, down_ratio=1.0, rise_s=RISE_S):
    return [Edge(0.5e-6, STEP_V, up_zeta, up_ratio, rise_s), Edge(1.5e-6, -STEP_V, down_zeta, down_ratio, rise_s)]


def down_up(down_zeta=0.5, up_zeta=0.5):
    return [Edge(0.5e-6, -STEP_V, down_zeta), Edge(1.5e-6, STEP_V, up_zeta)]


def cm_step(path, edges, base=BASE_V, ripple=None, tail_samples=None):
    """vcm_in and vcm_out over edges.

    ripple (window, peak-to-peak) alternates vcm_out by that amount over the last 10 % of a window,
    counted from 0 before the first edge. A window runs from the middle of one edge to the start of
    the next. tail_samples leaves that many samples in the last 5 % of the final window.
    """
    time = [index * SAMPLE_S for index in range(round(STOP_S / SAMPLE_S) + 1)]
    starts = [0.0] + [edge.middle_s for edge in edges]
    ends = [edge.start_s for edge in edges] + [time[-1]]
    if tail_samples is not None:
        start = ends[-1] - 0.05 * (ends[-1] - starts[-1])
        time = [t for t in time if t <= start]
        time += [start + (ends[-1] - start) * (index + 1) / tail_samples for index in range(tail_samples)]

    vcm_in = [base + sum(edge.vcm_in(t) for edge in edges) for t in time]
    vcm_out = [base + sum(edge.vcm_out(t) for edge in edges) for t in time]
    if ripple is not None:
        window, spread = ripple
        low, high = starts[window], ends[window]
        inside = [index for index, t in enumerate(time) if high - 0.1 * (high - low) <= t <= high]
        for order, index in enumerate(inside):
            vcm_out[index] += spread / 2 if order % 2 else -spread / 2
    return write_table(path, {"time": time, "vcm_in": vcm_in, "vcm_out": vcm_out})
