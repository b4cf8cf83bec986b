"""Synthetic runs of the integrator AC bench for the tests of its post script."""

import math
from dataclasses import dataclass

from post_cases import log_grid, write_table

NOMINAL_RC_S = 15.625e-9
BITS = 4
REPLICA_FILE = "integ_ac_replica.dat"
SWEEP_FILE = "integ_ac.dat"
REPLICA_HZ = 1e3


@dataclass
class Replica:
    """Replica measurement; the defaults give the nominal 15.625 ns at code 8, in steps of 1/32 of it."""

    r_unit: float = 1953.125
    c_unit: float = 31.25e-15
    r_units: float = 8.0
    c_fixed_units: float = 24.0
    bits: float = BITS

    def rc(self, code):
        return self.r_units * self.r_unit * (self.c_fixed_units + code) * self.c_unit

    def nearest(self):
        """Code of least |R C - target| by search, the lower of two equal ones."""
        codes = range(2 ** int(self.bits))
        return min(codes, key=lambda code: (abs(self.rc(code) - NOMINAL_RC_S), code))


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


def write_replica(folder, replica, code, rows=1):
    return write_table(folder / REPLICA_FILE, {
        "frequency": [REPLICA_HZ * 10 ** row for row in range(rows)],
        "r_unit": [replica.r_unit] * rows,
        "c_unit": [replica.c_unit] * rows,
        "r_units": [replica.r_units] * rows,
        "c_fixed_units": [replica.c_fixed_units] * rows,
        "trim_bits": [replica.bits] * rows,
        "trim_code": [code] * rows,
    })


def write_sweep(folder, rc, response, frequency):
    values = [response(f, rc) for f in frequency]
    return write_table(folder / SWEEP_FILE, {
        "frequency": frequency,
        "h_re": [value.real for value in values],
        "h_im": [value.imag for value in values],
    })


def integ_run(folder, replica=None, response=ideal, first=1e5, last=2e6, code=None):
    """Replica file with the code the deck applied, by default the nearest, and the sweep at that code."""
    replica = replica or Replica()
    code = replica.nearest() if code is None else code
    write_replica(folder, replica, code)
    write_sweep(folder, replica.rc(code), response, log_grid(first, last))
    return folder
