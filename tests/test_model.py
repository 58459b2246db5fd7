# Model and model bench parsing

import numpy as np
import pytest

from gumtik import model
from gumtik.comparators import trim_shift
from gumtik.model_bench import trim_point, noise_figure
from gumtik.spice_run import SpiceError

WEIGHTS = np.array([2e-3, 4e-3, 8e-3, 16e-3])


def figures(kick=0.0, noise=0.0, step=2e-3):
    ends = (0.104, 0.416)
    taps = ends[0] + (ends[1] - ends[0]) * np.arange(1, 16) / 16
    points = [model.TrimPoint(vcm, -8 * step, -7 * step, -6 * step, -4 * step, 0.0, 7 * step, -0.5 * step)
              for vcm in (0.12, 0.26, 0.40)]
    return model.BlockFigures(0.1, 0.42, ends, taps, points, noise, np.array([2, 8, 14]), np.full(3, kick))


# Trim point weights and half step
def test_trim_point_weights():
    point = model.TrimPoint(0.26, -16e-3, -14e-3, -12e-3, -8e-3, 0.0, 14e-3, -1e-3)
    assert np.allclose(point.weights, [2e-3, 4e-3, 8e-3, 16e-3, 0.0])
    assert point.half_step == pytest.approx(1e-3)


# Code 0 below the line of the other codes
def test_trim_code_zero():
    point = model.TrimPoint(0.26, -19e-3, -14e-3, -12e-3, -8e-3, 0.0, 14e-3, -1e-3)
    weights = point.weights
    assert weights[4] == pytest.approx(-3e-3)
    shifts = trim_shift(np.array([0, 1, 8, 15]), weights)
    assert np.allclose(shifts, [-19e-3, -14e-3, 0.0, 14e-3])


# Calibration rounds to the nearest code without noise
@pytest.mark.parametrize("offset, expected", [(0.0, 8), (2.9e-3, 7), (3.1e-3, 6), (-5.1e-3, 11), (40e-3, 0), (-40e-3, 15)])
def test_calibrate_nearest(offset, expected):
    rng = np.random.default_rng(1)
    offsets = np.full((1, 15), offset)
    codes = model.calibrate(offsets, WEIGHTS, 1e-3, 0.0, rng)
    assert codes[0, 0] == expected


# Residual after calibration within half a step
def test_calibrate_residual():
    rng = np.random.default_rng(3)
    offsets = rng.normal(0, 4e-3, (50, 15))
    codes = model.calibrate(offsets, WEIGHTS, 1e-3, 0.0, rng)
    residual = offsets + trim_shift(codes, WEIGHTS)
    inside = np.abs(offsets) < 14e-3
    assert np.all(np.abs(residual[inside]) <= 1e-3 + 1e-12)


# Ladder without deviations gives its simulated taps
def test_ladder_nominal():
    nominal = figures()
    taps = model.ladder_taps(nominal, np.zeros((2, 16)))
    assert np.allclose(taps, nominal.taps, atol=1e-9)


# A longer bottom segment raises every tap
def test_ladder_deviation_sign():
    nominal = figures()
    deviations = np.zeros((1, 16))
    deviations[0, 0] = 0.01
    taps = model.ladder_taps(nominal, deviations)
    assert np.all(taps[0] > nominal.taps)


# An ideal 4-bit quantizer gives 6.02 N + 1.76 dB
def test_sndr_ideal():
    ideal = figures()
    thresholds = 0.1 + 0.02 * np.arange(1, 16)
    codes = model.convert(thresholds, model.sine_record(ideal), 0.0, np.random.default_rng(0))
    assert model.sndr_db(codes) == pytest.approx(25.8, abs=0.6)


# A common kick cancels in end-point linearity
def test_kick_cancels():
    flat = model.run(figures(kick=0.0), draws=20)
    kicked = model.run(figures(kick=-6e-3), draws=20)
    assert kicked.linearity_p95_lsb == pytest.approx(flat.linearity_p95_lsb, abs=1e-9)


# A bit at half weight worsens linearity
def test_half_weight_bit():
    good = figures()
    bad = figures()
    for point in bad.trim:
        point.code8 = point.code0 + 8e-3 / 2
        point.code8_half = point.code8 + 1e-3
    assert model.run(bad, draws=50).linearity_p95_lsb > model.run(good, draws=50).linearity_p95_lsb + 0.05


# Trim and noise logs, good and garbled
def test_trim_point_parse():
    log = "trim: thresholds at codes 8, 0, 1, 2, 4, 15 and at 8 with the half step (mV): 0.8 -15.2 -13.3 -11.4 -7.6 14.1 -0.2\n"
    point = trim_point(log, 0.26)
    assert point.code15 == pytest.approx(14.1e-3)
    assert point.code8 == pytest.approx(0.8e-3)
    assert point.code0 == pytest.approx(-15.2e-3)
    with pytest.raises(SpiceError):
        trim_point("trim: a bisection step at setting 2 left the SR latch unwritten\n", 0.26)
    with pytest.raises(SpiceError):
        trim_point("trim: thresholds at codes 8, 0, 1, 2, 4, 15 and at 8 with the half step (mV): -15.2 -1.1\n", 0.26)


def test_noise_parse():
    assert noise_figure("tail_on = 1\nbalance = 1e-8\nnoise_v = 0.00064\n") == pytest.approx(0.64e-3)
    with pytest.raises(SpiceError):
        noise_figure("tail_on = 0\nbalance = 1e-8\nnoise_v = 0.00064\n")
    with pytest.raises(SpiceError):
        noise_figure("tail_on = 1\nbalance = 1e-8\n")
