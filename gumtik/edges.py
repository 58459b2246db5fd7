"""Edge times in a record"""

import numpy as np

from .record import RecordError


def crossings(time, values, level, rising=True):
    """Times at which a signal crosses a level in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float) - level
    if rising:
        index = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        index = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    before, after = values[index], values[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(record, supply, clock="clk", strobe="ev", read_before=0.5e-9):
    """Sampling instants and read-out times of each conversion.

    A conversion samples at the rise of the evaluate strobe and its code is
    read just before the next rising clock edge.
    """
    clock_edges = crossings(record["time"], record[clock], supply / 2)
    strobe_edges = crossings(record["time"], record[strobe], supply / 2)
    if clock_edges.size < 2 or strobe_edges.size < 1:
        raise RecordError("too few clock or strobe edges in the record")

    instants, reads = [], []
    for start, stop in zip(clock_edges[:-1], clock_edges[1:]):
        inside = strobe_edges[(strobe_edges > start) & (strobe_edges < stop)]
        if inside.size != 1:
            raise RecordError(f"{inside.size} strobe edges in the cycle at {start:.4g} s")
        instants.append(inside[0])
        reads.append(stop - read_before)
    return np.array(instants), np.array(reads)
