"""Behavioural bank of the fifteen trimmed comparators"""

import numpy as np

COMPARATORS = 15
TRIM_BITS = 4
MID_CODE = 8


def code_bits(codes):
    """Trim bits of each code, bit 0 first, as an array of shape (..., 4)."""
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes > 2 ** TRIM_BITS - 1)):
        raise ValueError("trim codes run from 0 to 15")
    return (codes[..., None] >> np.arange(TRIM_BITS)) & 1


def trim_shift(codes, weights):
    """Threshold shift from the mid code: sum of w_b (bit_b(code) - bit_b(8)).

    A fifth weight, where given, is added at code 0 alone: the trim's own step from
    code 0 to code 1 differs from bit 0's weight elsewhere.
    """
    weights = np.asarray(weights, dtype=float)
    shift = np.sum(weights[..., :TRIM_BITS] * (code_bits(codes) - code_bits(MID_CODE)), axis=-1)
    if weights.shape[-1] > TRIM_BITS:
        shift = shift + weights[..., TRIM_BITS] * (np.asarray(codes) == 0)
    return shift


class ComparatorBank:
    """Fifteen comparators with offset, binary trim, half step, input kick and noise.

    In terms of the input, comparator k switches at

        threshold_k = tap_k + offset_k + trim_shift(code_k) + kick_k - cal * half_k

    where kick_k is the shift that the converter's input path adds when vin is
    sampled (cal low only, since with cal high both inputs sit on the tap).
    A decision is 1 when the input plus Gaussian noise of noise_v lies above it.
    """

    def __init__(self, taps, offsets, weights, half_steps, kicks, noise_v, seed):
        self.taps = np.asarray(taps, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float)
        self.weights = np.broadcast_to(np.asarray(weights, dtype=float), (COMPARATORS, TRIM_BITS))
        self.half_steps = np.broadcast_to(np.asarray(half_steps, dtype=float), (COMPARATORS,))
        self.kicks = np.broadcast_to(np.asarray(kicks, dtype=float), (COMPARATORS,))
        self.noise_v = float(noise_v)
        self.rng = np.random.default_rng(seed)
        for name in ("taps", "offsets"):
            if getattr(self, name).shape != (COMPARATORS,):
                raise ValueError(f"{name} needs {COMPARATORS} values")

    def thresholds(self, codes, cal=False):
        codes = np.broadcast_to(np.asarray(codes, dtype=int), (COMPARATORS,))
        shift = trim_shift(codes, self.weights)
        if cal:
            return self.taps + self.offsets + shift - self.half_steps
        return self.taps + self.offsets + shift + self.kicks

    def decide(self, vin, codes, cal=False):
        """One conversion: fifteen decisions, comparator 1 first."""
        inputs = self.taps if cal else np.full(COMPARATORS, float(vin))
        noise = self.rng.normal(0.0, self.noise_v, COMPARATORS) if self.noise_v > 0 else 0.0
        return (inputs + noise > self.thresholds(codes, cal)).astype(int)
