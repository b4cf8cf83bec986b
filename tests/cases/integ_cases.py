"""Synthetic runs of the integrator AC bench for the tests of its post script."""

import math
from dataclasses import dataclass

from post_cases import log_grid, write_table

NOMINAL_RC_S = 15.625e-9
CODES = range(16)
REPLICA_FILE = "integ_ac_replica.dat"
REPLICA_HZ = 1e3


def code_file(code):
    return f"integ_ac_code_{code:02d}.dat"


@dataclass
class Replica:
    """Replica measurement; the defaults give the nominal 15.625 ns at code 8, in steps of 1/32 of it."""

    r_unit: float = 1953.125
    c_unit: float = 31.25e-15
    r_units: float = 8.0
    c_fixed_units: float = 24.0

    def rc(self, code):
        return self.r_units * self.r_unit * (self.c_fixed_units + code) * self.c_unit


def ideal(frequency, rc):
    return -1 / (2j * math.pi * frequency * rc)


def ota_model(gain, ugf_hz):
    """Integrator around a one-pole OTA, -1 / (s R C) / (1 + e)."""
    def response(frequency, rc):
        s = 2j * math.pi * frequency
        omega_t = 2 * math.pi * ugf_hz
        error = 1 / gain + s / omega_t + 1 / (s * rc * gain) + 1 / (omega_t * rc)
        return ideal(frequency, rc) / (1 + error)
    return response


def deviated(deviation):
    """Ideal integrator times 1 + deviation(f)."""
    return lambda frequency, rc: ideal(frequency, rc) * (1 + deviation(frequency))


def write_replica(folder, replica, rows=1):
    return write_table(folder / REPLICA_FILE, {
        "frequency": [REPLICA_HZ * 10 ** row for row in range(rows)],
        "r_unit": [replica.r_unit] * rows,
        "c_unit": [replica.c_unit] * rows,
        "r_units": [replica.r_units] * rows,
        "c_fixed_units": [replica.c_fixed_units] * rows,
    })


def write_code(folder, code, rc, response, frequency):
    values = [response(f, rc) for f in frequency]
    return write_table(folder / code_file(code), {
        "frequency": frequency,
        "h_re": [value.real for value in values],
        "h_im": [value.imag for value in values],
    })


def integ_run(folder, replica=None, response=ideal, first=1e5, last=2e6):
    """Replica file and one sweep per code, each code's response taken with its own R C."""
    replica = replica or Replica()
    write_replica(folder, replica)
    frequency = log_grid(first, last)
    for code in CODES:
        write_code(folder, code, replica.rc(code), response, frequency)
    return folder
