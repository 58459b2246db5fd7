"""Codes, thresholds and end-point linearity"""

import numpy as np

from .record import RecordError, sample

BITS = 4
LEVELS = 2 ** BITS


def codes_from_bits(record, times, bit_names, supply):
    """Binary codes at the given times; bit_names lists the LSB first.

    A bit is 1 above supply/2. A bit that sits between 20% and 80% of the
    supply at a sampling time is not a settled logic level, so it fails.
    """
    codes = np.zeros(len(times), dtype=int)
    for weight, name in enumerate(bit_names):
        level = sample(record, name, times) / supply
        unsettled = (level > 0.2) & (level < 0.8)
        if np.any(unsettled):
            first = np.flatnonzero(unsettled)[0]
            raise RecordError(f"{name} unsettled at {times[first]:.4g} s ({level[first] * supply:.3f} V)")
        codes += (level > 0.5).astype(int) << weight
    return codes


def distinct_codes(codes):
    return len(set(int(code) for code in codes))


def reversals(codes):
    """Steps against a rising ramp: each sample whose code is below the one before."""
    codes = np.asarray(codes)
    return int(np.count_nonzero(np.diff(codes) < 0))


def thresholds(inputs, codes):
    """Transition voltages of a rising ramp, tap 1 to 15.

    Threshold k lies halfway between the last input that gave a code below k
    and the first input after it that gave k or more.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.shape != codes.shape or inputs.size < 2:
        raise RecordError("inputs and codes must be equal arrays of two or more samples")
    if np.any(np.diff(inputs) <= 0):
        raise RecordError("the ramp does not rise")

    result = np.empty(LEVELS - 1)
    for k in range(1, LEVELS):
        above = np.flatnonzero(codes >= k)
        if above.size == 0 or above[0] == 0:
            raise RecordError(f"no transition to code {k} in the record")
        first = above[0]
        result[k - 1] = 0.5 * (inputs[first - 1] + inputs[first])
    return result


def end_point(transitions):
    """DNL and INL in LSB against the line through the first and last threshold."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.size != LEVELS - 1:
        raise RecordError(f"{transitions.size} thresholds, expected {LEVELS - 1}")
    lsb = (transitions[-1] - transitions[0]) / (LEVELS - 2)
    if lsb <= 0:
        raise RecordError("thresholds do not rise")
    dnl = np.diff(transitions) / lsb - 1.0
    ideal = transitions[0] + lsb * np.arange(LEVELS - 1)
    inl = (transitions - ideal) / lsb
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("no values")
    return float(values[np.argmax(np.abs(values))])
