"""Reading of the wrdata files that the OTA benches write, shared by their post scripts.

A file is written with wr_singlescale and wr_vecnames: one header line naming the columns,
then one row of numbers per point, the first column rising.
"""

import math
import os
from pathlib import Path


class DataError(Exception):
    pass


def data_path(arguments, default_file):
    if len(arguments) > 1:
        raise DataError("takes at most one argument, the data file")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set and no data file was given")
    return Path(folder) / default_file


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


def report_lines(figures):
    """One `name = value` line a figure, six digits, a whole count printed as one."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{name} comes out as {value}")
    return [f"{name} = {value if isinstance(value, int) else float(f'{value:.6g}')}" for name, value in figures.items()]
