# ==============================================================================
# table.py  reads the tables ngspice's wrdata writes
# ==============================================================================
"""Reads a wrdata table written with wr_singlescale and wr_vecnames.

The first line names the columns, the first of them time; every later line
holds one number a column. Anything else is refused with a named error.
"""

import math
import os

import numpy as np

from .errors import (BadValueError, MissingColumnError, MissingFileError,
                     TruncatedError)


def read_table(path, required=(), min_rows=2):
    """Return {column name: numpy array} of a wrdata table."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if not lines:
        raise TruncatedError(f"{path}: empty")
    names = lines[0].split()
    if names[0] != "time":
        raise MissingColumnError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise BadValueError(f"{path}: repeated column name in {names}")
    missing = [n for n in required if n not in names]
    if missing:
        raise MissingColumnError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise TruncatedError(
                f"{path}:{k}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise BadValueError(f"{path}:{k}: not a number in {ln.strip()!r}")
        if not all(math.isfinite(x) for x in row):
            raise BadValueError(f"{path}:{k}: NaN or infinity in {ln.strip()!r}")
        rows.append(row)
    if len(rows) < min_rows:
        raise TruncatedError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        k = int(np.argmax(np.diff(t) < 0)) + 3
        raise TruncatedError(f"{path}:{k}: time runs backwards")
    if t[-1] <= t[0]:
        raise TruncatedError(f"{path}: no time span")
    return {n: data[:, i].copy() for i, n in enumerate(names)}


def read_sweep(path, columns, min_rows=2):
    """Array of a table whose header is exactly columns, one number a field
    and the first column rising (a frequency sweep)."""
    if not os.path.isfile(path):
        raise MissingFileError(f"{path}: no such file")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise MissingColumnError(f"{path}: header is not {' '.join(columns)}")
    rows = []
    for k, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise TruncatedError(f"{path}:{k}: {len(fields)} fields")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise BadValueError(f"{path}:{k}: not a number")
    if len(rows) < min_rows:
        raise TruncatedError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise BadValueError(f"{path}: NaN or infinity")
    if np.any(np.diff(d[:, 0]) <= 0):
        raise TruncatedError(f"{path}: {columns[0]} does not rise")
    return d
