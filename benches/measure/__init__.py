#==============================================================================
# __init__.py  Readers for ngspice wrdata records
#==============================================================================
"""Measurements on ngspice wrdata text files.

A transient record holds the columns time, value for each vector, with the
time repeated per vector. An .ac record holds freq, re, im for each vector.
Records written with ``set wr_singlescale`` (one scale column) and with
``set wr_vecnames`` (a header line) are read as well.
"""

import dataclasses
import math
import sys

import numpy as np


class MeasureError(Exception):
    """An input that can't be measured, or a measurement that has no answer."""


@dataclasses.dataclass
class Transient:
    time: np.ndarray
    value: np.ndarray


@dataclasses.dataclass
class Sweep:
    freq: np.ndarray
    value: np.ndarray


#------------------------------------------------------------------------------
# Text parsing
#------------------------------------------------------------------------------
def _read_table(path):
    try:
        with open(path, encoding="ascii", errors="strict") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: can't be read ({error})") from None

    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty record")

    # wr_vecnames puts one line of names on top
    try:
        float(rows[0][0])
    except ValueError:
        rows = rows[1:]
        if not rows:
            raise MeasureError(f"{path}: a header and no data")

    width = len(rows[0])
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}: data row {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: the record holds nan or inf")
    return table


def _split(path, table, group):
    """Scale and per-vector columns, for pairs (group 2) or triples (group 3)."""
    width = table.shape[1]
    stride = group
    repeated = width % stride == 0 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(0, width, stride))
    if repeated:
        scale = table[:, 0]
        columns = [table[:, k + 1:k + stride] for k in range(0, width, stride)]
    elif (width - 1) % (stride - 1) == 0 and width > 1:
        scale = table[:, 0]
        columns = [table[:, k:k + stride - 1] for k in range(1, width, stride - 1)]
    else:
        raise MeasureError(f"{path}: {width} columns fit neither layout of a wrdata record")
    return scale, columns


def _check_scale(path, scale, least, name):
    if len(scale) < least:
        raise MeasureError(f"{path}: {len(scale)} points, at least {least} are needed")
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: the {name} column is not in order")


def _pick(path, columns, vector, minus):
    for index in (vector, minus):
        if index is not None and not 0 <= index < len(columns):
            raise MeasureError(f"{path}: no vector {index}, the record holds {len(columns)}")
    value = columns[vector]
    if minus is not None:
        value = value - columns[minus]
    return value


#------------------------------------------------------------------------------
# Record readers
#------------------------------------------------------------------------------
def read_transient(path, vector=0, minus=None, least=8):
    """One vector of a transient record (less vector minus, if given)."""
    table = _read_table(path)
    time, columns = _split(path, table, 2)
    _check_scale(path, time, least, "time")
    value = _pick(path, columns, vector, minus)[:, 0]

    # Breakpoints can repeat a time point; keep the last value written
    keep = np.append(np.diff(time) > 0, True)
    return Transient(time[keep], value[keep])


def read_sweep(path, vector=0, minus=None, least=2):
    """One complex vector of an .ac record (less vector minus, if given)."""
    table = _read_table(path)
    freq, columns = _split(path, table, 3)
    _check_scale(path, freq, least, "frequency")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    pairs = _pick(path, columns, vector, minus)
    return Sweep(freq, pairs[:, 0] + 1j * pairs[:, 1])


#------------------------------------------------------------------------------
# Command-line helpers
#------------------------------------------------------------------------------
def number_pair(text):
    """'A:B' as two floats."""
    parts = text.split(":")
    if len(parts) != 2:
        raise ValueError(f"{text!r} is not A:B")
    return float(parts[0]), float(parts[1])


def report(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def run(main, argv=None):
    """Run a command-line main and turn a MeasureError into exit status 1."""
    try:
        main(argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
