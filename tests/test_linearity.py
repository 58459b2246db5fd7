"""Record reading, codes and linearity"""

from pathlib import Path

import numpy as np
import pytest

from gumtik.linearity import distinct_codes, end_point, reversals, thresholds, worst
from gumtik.ramp_figures import figures
from gumtik.record import RecordError, read_wrdata

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.2

# thresholds of ramp_known.txt: halfway between samples 5 and 6, 9 and 10, ... (0.005 V a sample from 0.09 V)
STEP_AFTER = [5, 9, 13, 17, 22, 25, 29, 33, 37, 41, 45, 50, 53, 57, 61]
KNOWN = np.array([0.09 + 0.005 * (n + 0.5) for n in STEP_AFTER])


def test_known_ramp_gives_its_thresholds():
    inputs, codes, values = figures(CASES / "ramp_known.txt", SUPPLY)
    assert values == {"codes_seen": 16, "code_reversals": 0}
    found = thresholds(inputs, codes)
    # one sample is 5 mV, so a code read one cycle early or late misses by 5 mV
    np.testing.assert_allclose(found, KNOWN, atol=0.5e-3)


def test_known_ramp_linearity():
    dnl, inl = end_point(KNOWN)
    lsb = (KNOWN[-1] - KNOWN[0]) / 14
    assert lsb == pytest.approx(0.020)
    # the step from tap 4 to tap 5 is 5 samples (25 mV) against a 20 mV LSB
    assert dnl[3] == pytest.approx(0.25)
    assert dnl[5] == pytest.approx(-0.0)
    assert dnl[11] == pytest.approx(-0.25)
    assert worst(dnl) == pytest.approx(0.25)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0, abs=1e-12)
    assert inl[4] == pytest.approx(0.25)


def test_swapped_polarity_is_caught():
    inputs, codes, values = figures(CASES / "ramp_swapped.txt", SUPPLY)
    assert values["codes_seen"] == 16
    assert values["code_reversals"] == 15
    with pytest.raises(RecordError):
        thresholds(inputs, codes)


def test_garbled_record_fails():
    with pytest.raises(RecordError):
        read_wrdata(CASES / "ramp_garbled.txt", ["vin", "clk", "ev", "d0", "d1", "d2", "d3"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        figures(tmp_path / "ramp.txt", SUPPLY)


def test_empty_record_fails(tmp_path):
    (tmp_path / "ramp.txt").write_text("\n")
    with pytest.raises(RecordError):
        figures(tmp_path / "ramp.txt", SUPPLY)


def test_wrong_supply_leaves_bits_unsettled():
    # bits at 1.2 V read against a 2.4 V supply sit at 50%
    with pytest.raises(RecordError):
        figures(CASES / "ramp_known.txt", 2 * SUPPLY)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], -0.3),
    ([0.2, -0.3, 0.1], -0.3),
    ([-0.1, 0.3, -0.2], 0.3),
    ([-0.2, 0.3, -0.1], 0.3),
])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_reversals_count_each_step_down():
    assert reversals([0, 1, 1, 2, 3]) == 0
    assert reversals([0, 2, 1, 3, 2]) == 2
    assert reversals([3, 2, 1, 0]) == 3
    assert distinct_codes([0, 1, 1, 2]) == 3


def test_thresholds_need_every_code():
    inputs = np.linspace(0.1, 0.2, 10)
    with pytest.raises(RecordError):
        thresholds(inputs, np.arange(10))


def test_end_point_needs_fifteen_rising_thresholds():
    with pytest.raises(RecordError):
        end_point(KNOWN[:14])
    with pytest.raises(RecordError):
        end_point(KNOWN[::-1])
