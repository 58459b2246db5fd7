"""Simulation records"""

import math
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or cannot be read."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file written as `wrdata FILE v1 v2 ...`.

    wrdata writes a scale column before every vector, so a row holds
    time, v1, time, v2, ... in that order.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != 2 * len(names):
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two rows")
    table = np.array(rows)

    # check every scale column is the same time axis
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise RecordError(f"{path}: scale columns differ")
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")

    record = {"time": time}
    for index, name in enumerate(names):
        record[name] = table[:, 2 * index + 1]
    return record


def sample(record, name, times):
    """Values of one signal at the given times, by linear interpolation."""
    time = record["time"]
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise RecordError(f"sample times outside the record ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(times, time, record[name])
