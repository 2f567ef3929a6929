"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names=None):
    """Return a dict of column name to numpy array, time first.

    Raises MeasureError on a missing file, an empty table, a short or
    non-numeric row, a non-finite value, time that does not increase, or a
    requested column that is absent.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time" and header[0] != "frequency":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(values)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: {header[0]} does not increase")
    columns = {name: table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name!r}")
    return columns


def sample_at(time, values, instants):
    """Linear interpolation of values at each instant, which must lie inside the record."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("sample instant outside the simulated interval")
    return np.interp(instants, time, values)


def printed_values(text, names):
    """Values printed as 'name = number' in a run log, the last under each name winning."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S*)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = []
    for name in names:
        if name not in found:
            raise MeasureError(f"{name} is missing from the run log")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        values.append(value)
    return values


def read_declared(path, key):
    """The count a deck declares in a file holding one line 'key = N'."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 3 or fields[0] != key or fields[1] != "=" or not fields[2].isdigit():
        raise MeasureError(f"{path}: expected '{key} = N'")
    return int(fields[2])


def settled_level(values):
    """Level of a supply after start-up: the median of the second half of the record."""
    level = float(np.median(values[len(values) // 2:]))
    if level <= 0:
        raise MeasureError("supply never came up")
    return level


def crossings(time, values, level, rising):
    """Instants where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def signoff_path(filename):
    """A file in the run folder that signoff names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, filename)


def report(figures):
    """Print figures as signoff reads them, one 'name = value' a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_main(main):
    """Exit non-zero with the reason when a measurement cannot be made."""
    try:
        main()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
