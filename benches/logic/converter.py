"""Converter around the calibration logic"""

import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from gumtik.comparators import COMPARATORS, TRIM_BITS, ComparatorBank

# Comparator bank
# Fixed figures near the model's at tt: the offset sigma at its limit, a 1.9 mV trim
# step as at mid-scale, and the .noise estimate (0.64 mV) rounded up.
TAPS_V = 0.1 + 0.02 * np.arange(1, COMPARATORS + 1)
OFFSET_SIGMA_V = 4e-3
WEIGHTS_V = [1.9e-3, 3.8e-3, 7.6e-3, 15.2e-3]
HALF_STEP_V = 0.95e-3
NOISE_V = 0.65e-3
NOISE_SEED = 7
VIN_V = 0.25

# Converter timing
PERIOD_NS = 10
DECISION_NS = 2
LOOK_BEFORE_NS = 1

CODES = 2 ** TRIM_BITS
READINGS = ("before", "after")


def draw_offsets(seed):
    return np.random.default_rng(seed).normal(0.0, OFFSET_SIGMA_V, COMPARATORS)


def make_bank(offsets):
    # Leave the input kick out, because calibration never sees it
    return ComparatorBank(TAPS_V, offsets, WEIGHTS_V, HALF_STEP_V, 0.0, NOISE_V, NOISE_SEED)


def threshold_errors(bank):
    """Threshold minus tap with cal low, one row a code, shape (16, 15)."""
    return np.array([bank.thresholds(np.full(COMPARATORS, code)) - bank.taps for code in range(CODES)])


def accepted_codes(bank, sigmas=3):
    """Codes a calibration may end at: the nearest, and a neighbour near a rounding boundary."""
    errors = threshold_errors(bank)
    accepted = []
    for k in range(COMPARATORS):
        nearest = int(np.argmin(np.abs(errors[:, k])))
        codes = {nearest}

        # Allow the neighbour whose rounding boundary lies within a few noise sigmas
        for neighbour in (nearest - 1, nearest + 1):
            if 0 <= neighbour < CODES:
                boundary = (errors[nearest, k] + errors[neighbour, k]) / 2
                if abs(boundary) < sigmas * bank.noise_v:
                    codes.add(neighbour)
        accepted.append((nearest, codes))
    return accepted


def unpack_codes(trim):
    return [(trim >> (TRIM_BITS * k)) & (CODES - 1) for k in range(COMPARATORS)]


def trial_bit(code):
    return max((code & -code).bit_length() - 1, 0)


def directed(ones_at_bit):
    """Comparator that answers exactly ones_at_bit[b] of the counted votes 1 at trial bit b.

    The ones follow the first two conversions at a trial code, so that all of them fall in
    the counted window whether the converter reads cal and trim before or after its
    launching edge, and the conversions that the logic skips while the trim settles are 0.
    """
    def answer(position, code, cal):
        return int(cal and 2 <= position < 2 + ones_at_bit[trial_bit(code)])
    return answer


class Converter:
    """Decisions fed to the logic, one conversion a clock edge.

    The conversion launched by a rising edge reaches therm before the falling edge at which
    the logic samples it. It sees cal and trim as they stood just before its edge (the
    conservative reading) or as that edge left them.
    """

    def __init__(self, dut, bank, reading):
        if reading not in READINGS:
            raise ValueError(f"reading is one of {READINGS}")
        self.dut = dut
        self.bank = bank
        self.reading = reading
        self.answers = {}
        self.launches = []
        self.seen = [None] * COMPARATORS
        self.positions = [0] * COMPARATORS

    def state(self):
        """cal and the fifteen codes, or None while any of them is unknown."""
        cal, trim = self.dut.cal.value, self.dut.trim.value
        if not (cal.is_resolvable and trim.is_resolvable):
            return None
        return int(str(cal)), unpack_codes(trim.to_unsigned())

    def decide(self, state):
        cal, codes = state
        decisions = self.bank.decide(VIN_V, codes, cal=bool(cal))

        # Count conversions at each comparator's present code
        for k in range(COMPARATORS):
            if self.seen[k] == (cal, codes[k]):
                self.positions[k] += 1
            else:
                self.seen[k], self.positions[k] = (cal, codes[k]), 0

        # Replace the directed comparators' answers
        for comparator, answer in self.answers.items():
            k = comparator - 1
            decisions[k] = answer(self.positions[k], codes[k], cal)
        return decisions

    async def run(self):
        clk, therm = self.dut.clk, self.dut.therm
        therm.value = 0
        while True:
            await FallingEdge(clk)
            await Timer(PERIOD_NS / 2 - LOOK_BEFORE_NS, "ns")
            await ReadOnly()
            before = self.state()

            await RisingEdge(clk)
            await Timer(DECISION_NS, "ns")
            after = self.state()

            # Launch one conversion, read at the coming falling edge
            state = before if self.reading == "before" else after
            if state is None:
                therm.value = "x" * COMPARATORS
            else:
                decisions = self.decide(state)
                therm.value = int(sum(int(d) << k for k, d in enumerate(decisions)))
            self.launches.append((before, after))
