"""Gumtik threshold and linearity model"""

from dataclasses import dataclass

import numpy as np
from math import erf, sqrt

from .comparators import COMPARATORS, TRIM_BITS, MID_CODE, code_bits, trim_shift
from .linearity import end_point

OFFSET_SIGMA_V = 4e-3
VOTES = 31
MAJORITY = 16
DRAWS = 200
SEED = 2026

# Ladder segment, rppd 20 um x 3.55 um (gumtik_ladder)
SEGMENT_W_UM = 20.0
SEGMENT_L_UM = 3.55
SOURCE_OHM = 10.0

# Kit matching data for rppd (r3_cmc parameters of the kit's mismatch library)
RPPD_SMM_RSH_PCT_UM = 1.5
RPPD_SMM_W_UM15 = 0.01
RPPD_SMM_L_UM15 = 0.01

# Sine for SNDR: coherent, 511 cycles in 1024 conversions, 49.9 MHz at 100 MS/s
SINE_SAMPLES = 1024
SINE_CYCLES = 511


def segment_sigma():
    """Relative sigma of one ladder segment: sheet, width and length terms."""
    sheet = RPPD_SMM_RSH_PCT_UM / 100 / sqrt(SEGMENT_W_UM * SEGMENT_L_UM)
    width = RPPD_SMM_W_UM15 / sqrt(SEGMENT_L_UM) / SEGMENT_W_UM
    length = RPPD_SMM_L_UM15 / sqrt(SEGMENT_W_UM) / SEGMENT_L_UM
    return sqrt(sheet ** 2 + width ** 2 + length ** 2)


@dataclass
class TrimPoint:
    """Trim bench thresholds at one tap voltage, relative to the tap (V)."""

    vcm: float
    code0: float
    code1: float
    code2: float
    code4: float
    code8: float
    code15: float
    code8_half: float

    @property
    def base(self):
        """Threshold that the bit weights add to: codes 1, 2, 4 and 8 each hold one bit, code 15 all four."""
        return (self.code1 + self.code2 + self.code4 + self.code8 - self.code15) / 3

    @property
    def weights(self):
        """Bit weights 0 to 3, and code 0's own departure from the base."""
        bits = np.array([self.code1, self.code2, self.code4, self.code8]) - self.base
        return np.append(bits, self.code0 - self.base)

    @property
    def half_step(self):
        return self.code8 - self.code8_half


@dataclass
class BlockFigures:
    """Block simulation results at one corner."""

    vrefl: float
    vrefh: float
    ladder_ends: tuple       # (bottom, top) ladder node voltages, after the source drops
    taps: np.ndarray         # 15 tap voltages, nominal devices
    trim: list               # TrimPoint at each simulated tap voltage
    noise_v: float           # input-referred noise estimate from .noise
    kick_taps: np.ndarray    # tap numbers where the converter's threshold was bisected
    kick_v: np.ndarray       # converter threshold minus (tap + trim bench code-8 threshold)

    def trim_at(self, taps):
        """Bit weights, half steps and code-8 offsets interpolated over the tap voltage."""
        points = sorted(self.trim, key=lambda point: point.vcm)
        vcm = np.array([point.vcm for point in points])
        weights = np.array([point.weights for point in points])
        weights_at = np.stack([np.interp(taps, vcm, weights[:, column]) for column in range(weights.shape[1])],
                              axis=-1)
        half_at = np.interp(taps, vcm, [point.half_step for point in points])
        offset_at = np.interp(taps, vcm, [point.code8 for point in points])
        return weights_at, half_at, offset_at

    def kick_at(self, tap_numbers):
        return np.interp(tap_numbers, self.kick_taps, self.kick_v)


def ladder_taps(figures, deviations):
    """Tap voltages with relative segment deviations, shape (draws, 16) -> (draws, 15).

    Each segment's resistance is its simulated share times (1 + deviation); the two
    10 ohm sources stay in series, so the string current follows the sum.
    """
    bottom, top = figures.ladder_ends
    nodes = np.concatenate([[bottom], figures.taps, [top]])
    nominal = np.diff(nodes)
    string_ohm = SOURCE_OHM * 2 * (top - bottom) / ((figures.vrefh - top) + (bottom - figures.vrefl))
    segments = string_ohm * nominal / (top - bottom) * (1 + deviations)
    total = segments.sum(axis=-1, keepdims=True)
    current = (figures.vrefh - figures.vrefl) / (total + 2 * SOURCE_OHM)
    bottom_node = figures.vrefl + current * SOURCE_OHM
    return bottom_node + current * np.cumsum(segments, axis=-1)[..., :-1]


def normal_cdf(x):
    return 0.5 * (1 + np.vectorize(erf)(np.asarray(x) / sqrt(2)))


def calibrate(offsets, weights, half_steps, noise_v, rng):
    """Successive approximation with 31 votes a bit, all comparators at once.

    With cal high the comparator sees its tap on both inputs and switches at
    offset + trim_shift(code) - half_step; a vote is 1 when the noise exceeds it.
    A bit stays set when at least 16 of 31 votes are 1.
    """
    codes = np.zeros(offsets.shape, dtype=int)
    for bit in reversed(range(TRIM_BITS)):
        trial = codes | (1 << bit)
        balance = offsets + trim_shift(trial, weights) - half_steps
        if noise_v > 0:
            ones = rng.binomial(VOTES, 1 - normal_cdf(balance / noise_v))
        else:
            ones = np.where(balance < 0, VOTES, 0)
        codes = np.where(ones >= MAJORITY, trial, codes)
    return codes


@dataclass
class Draws:
    """Thresholds of every draw after calibration, with their linearity."""

    thresholds: np.ndarray   # (draws, 15) in V at the input source
    codes: np.ndarray        # (draws, 15)
    dnl: np.ndarray          # (draws, 14) LSB
    inl: np.ndarray          # (draws, 15) LSB

    @property
    def worst_lsb(self):
        return np.maximum(np.abs(self.dnl).max(axis=1), np.abs(self.inl).max(axis=1))

    @property
    def linearity_p95_lsb(self):
        return float(np.percentile(self.worst_lsb, 95))


def draw_comparators(figures, draws=DRAWS, seed=SEED):
    """Fixed-seed draws of ladder deviations, comparator offsets and vote noise."""
    rng = np.random.default_rng(seed)
    deviations = rng.normal(0, segment_sigma(), (draws, COMPARATORS + 1))
    random_offsets = rng.normal(0, OFFSET_SIGMA_V, (draws, COMPARATORS))
    return deviations, random_offsets, rng


def thresholds_after(figures, codes, taps, offsets, weights, kicks):
    """Converter thresholds at the input source: tap + offset + trim + kick."""
    return taps + offsets + trim_shift(codes, weights) + kicks


def run(calibration, conversion=None, draws=DRAWS, seed=SEED):
    """Calibrate with one corner's block figures and convert with another's (default: the same).

    Offsets and ladder deviations are the same draws in both; only the block
    figures (trim, systematic offset, kick, taps) change with the corner.
    """
    conversion = conversion or calibration
    deviations, random_offsets, rng = draw_comparators(calibration, draws, seed)
    tap_numbers = np.arange(1, COMPARATORS + 1)

    taps_cal = ladder_taps(calibration, deviations)
    weights_cal, half_cal, offset_cal = calibration.trim_at(taps_cal)
    codes = calibrate(random_offsets + offset_cal, weights_cal, half_cal, calibration.noise_v, rng)

    taps = ladder_taps(conversion, deviations)
    weights, _, offset = conversion.trim_at(taps)
    kicks = conversion.kick_at(tap_numbers)
    thresholds = thresholds_after(conversion, codes, taps, random_offsets + offset, weights, kicks)

    dnl = np.empty((draws, COMPARATORS - 1))
    inl = np.empty((draws, COMPARATORS))
    for index in range(draws):
        dnl[index], inl[index] = end_point(thresholds[index])
    return Draws(thresholds, codes, dnl, inl)


def convert(thresholds, samples, noise_v, rng):
    """Codes of a record: the count of comparators whose threshold lies below the input plus noise."""
    samples = np.asarray(samples, dtype=float)[:, None]
    noise = rng.normal(0, noise_v, (samples.shape[0], COMPARATORS)) if noise_v > 0 else 0.0
    return np.sum(samples + noise > thresholds[None, :], axis=1)


def sine_record(figures):
    """Full-scale coherent sine over the input window, vrefl to vrefh."""
    middle = 0.5 * (figures.vrefl + figures.vrefh)
    amplitude = 0.5 * (figures.vrefh - figures.vrefl)
    phase = 2 * np.pi * SINE_CYCLES * np.arange(SINE_SAMPLES) / SINE_SAMPLES
    return middle + amplitude * np.sin(phase + 0.1)


def sndr_db(codes):
    """Signal bin against every other bin but DC, coherent record, no window."""
    spectrum = np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2
    signal = spectrum[SINE_CYCLES]
    rest = spectrum[1:].sum() - signal
    return float(10 * np.log10(signal / rest))


def sndr_draws(figures, result, seed=SEED):
    rng = np.random.default_rng(seed + 1)
    record = sine_record(figures)
    return np.array([sndr_db(convert(thresholds, record, figures.noise_v, rng)) for thresholds in result.thresholds])
