# ============================================================================
# __init__.py : shared readers for the measurement scripts
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot be measured. The message names the input."""


class Table:
    """Columns of an ngspice wrdata file, by name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.columns = dict(zip(names, data.T))

    def __getitem__(self, name):
        if name not in self.columns:
            raise MeasureError(f"{self.path} has no column {name!r} "
                               f"(it has {' '.join(self.names)})")
        return self.columns[name]

    @property
    def scale(self):
        return self.columns[self.names[0]]


def read_table(path):
    """Read wrdata output written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [fields for fields in lines if fields]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")

    # header of names
    names = lines[0]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of names "
                           "(written without wr_vecnames?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")

    # rows of numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} "
                               f"fields, the header {len(names)}")
        if not all(is_number(field) for field in fields):
            raise MeasureError(f"{path} line {number} holds a non-numeric "
                               "entry")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale {names[0]} is not ascending")
    return Table(path, names, data)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def meas_value(log, name, path):
    """Value of meas `name` in an ngspice log; a failed or absent meas is an error."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
    failed = re.compile(rf"\b{re.escape(name)}\b.*\bfailed\b", re.IGNORECASE)
    if failed.search(log):
        raise MeasureError(f"meas {name} failed in {path}")
    values = {match.group(1) for match in pattern.finditer(log)}
    if not values:
        raise MeasureError(f"{path} has no meas line {name}")
    if len(values) > 1:
        raise MeasureError(f"{path} gives meas {name} more than one value")
    value = values.pop()
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"meas {name} in {path} reads {value!r}, "
                           "not a number") from None


def report(program, compute):
    """Print the figures that compute() returns as 'name = value', or its
    error; the exit status tells signoff which it was."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
