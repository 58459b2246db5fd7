"""Calibration logic around the comparator model"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from converter import (PERIOD_NS, READINGS, Converter, accepted_codes, directed, draw_offsets,
                       make_bank, unpack_codes)

SETTLE = 2
VOTES = 31

# Expect done on edge SYNC_CYCLES + CALIBRATION_CYCLES after reset release, because the
# release crosses a two-stage synchroniser before the 135 cycles begin. After recal, the
# edge that takes it is the first of the 135.
CALIBRATION_CYCLES = 4 * (SETTLE + VOTES) + 3
SYNC_CYCLES = 2
RESET_CYCLES = 4
WAIT_CYCLES = 4 * CALIBRATION_CYCLES
HOLD_CYCLES = 40
FIRST_SEED = 11
RECAL_SEED = 12
ALL_BITS = range(4)


class Checks:
    """Counted checks of one test, appended to the bench's record when it ends."""

    def __init__(self, dut, name, reading):
        self.log = dut._log
        self.name = f"{name}[{reading}]"
        self.count = 0
        self.failed = []
        self.figures = {}

    def expect(self, good, message):
        self.count += 1
        if not good:
            self.failed.append(message)
            self.log.error("check failed: %s", message)
        return good

    def finish(self):
        entry = {"test": self.name, "checks": self.count, "failed": self.failed, **self.figures}
        with open(os.environ["GUMTIK_LOGIC_RECORD"], "a") as record:
            record.write(json.dumps(entry) + "\n")
        self.log.info("%s: %d checks, %d failed", self.name, self.count, len(self.failed))
        assert not self.failed, f"{len(self.failed)} of {self.count} checks failed"


class Watch:
    """Outputs at every clock edge after the first reset release."""

    def __init__(self, dut, converter):
        self.dut = dut
        self.converter = converter
        self.unknown = None
        self.overlap = None
        self.after_done = []

    async def run(self):
        dut = self.dut
        await RisingEdge(dut.rst_n)
        done_before = False
        while True:
            await dut.clk.value_change
            await ReadOnly()
            cal, trim, done = dut.cal.value, dut.trim.value, dut.done.value
            now = get_sim_time("ns")
            if not (cal.is_resolvable and trim.is_resolvable and done.is_resolvable):
                if self.unknown is None:
                    self.unknown = (now, str(cal), str(trim), str(done))
                continue
            if str(cal) == "1" and str(done) == "1" and self.overlap is None:
                self.overlap = now

            # Keep the conversion behind the first code that the converter takes after done
            if str(dut.clk.value) == "0":
                done_now = str(done) == "1"
                if done_now and not done_before:
                    self.after_done.append(self.converter.launches[-1])
                done_before = done_now

    def report(self, checks):
        checks.expect(self.unknown is None, f"outputs unknown after reset release: {self.unknown}")
        checks.expect(self.overlap is None, f"done high while cal high at {self.overlap} ns")


async def power_up(dut, reading, bank, answers=None):
    """Start the clock, the converter and the watch, with reset held."""
    dut.rst_n.value = 0
    dut.recal.value = 0
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    converter = Converter(dut, bank, reading)
    converter.answers.update(answers or {})
    cocotb.start_soon(converter.run())
    watch = Watch(dut, converter)
    cocotb.start_soon(watch.run())
    await ClockCycles(dut.clk, RESET_CYCLES)
    return converter, watch


async def release(dut):
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    return get_sim_time("ns")


async def wait_done(dut):
    """Rising edges until done, counting the next one as 1, and the edges where cal changed."""
    edges, changes = 0, []
    last = str(dut.cal.value)
    while edges < WAIT_CYCLES:
        await RisingEdge(dut.clk)
        edges += 1
        await ReadOnly()
        cal = str(dut.cal.value)
        if cal != last:
            changes.append((edges, cal))
        last = cal
        if str(dut.done.value) == "1":
            return edges, changes
    return None, changes


def read_codes(dut):
    trim = dut.trim.value
    return unpack_codes(trim.to_unsigned()) if trim.is_resolvable else None


def check_codes(checks, dut, bank, label):
    """Each comparator's code against the code nearest its offset."""
    codes = read_codes(dut)
    if not checks.expect(codes is not None, f"{label}: trim unknown at done"):
        return None
    accepted = accepted_codes(bank)
    checks.log.info("%s: codes %s", label, " ".join(f"{code:2d}" for code in codes))
    checks.log.info("%s: nearest %s", label, " ".join(f"{nearest:2d}" for nearest, _ in accepted))
    exact = sum(code == nearest for code, (nearest, _) in zip(codes, accepted))
    checks.log.info("%s: %d of %d codes at the nearest code", label, exact, len(codes))
    for k, (code, (nearest, allowed)) in enumerate(zip(codes, accepted), start=1):
        offset_mv = bank.offsets[k - 1] * 1e3
        checks.expect(code in allowed,
                      f"{label}: comparator {k} ended at code {code}, its offset {offset_mv:+.2f} mV "
                      f"rounds to code {nearest} (accepted {sorted(allowed)})")
    return codes


def check_sequence(checks, edges, changes, expected, label):
    """done on its expected edge, and cal falling two edges before it."""
    if not checks.expect(edges is not None, f"{label}: done did not rise within {WAIT_CYCLES} cycles"):
        return False
    checks.log.info("%s: done after %d rising edges, cal changed at %s", label, edges, changes)
    checks.expect(edges == expected, f"{label}: done rose on edge {edges}, expected {expected}")
    checks.expect(changes and changes[-1] == (edges - 2, "0"),
                  f"{label}: cal changes {changes}, expected a fall two edges before done")
    return True


async def check_first_code(checks, dut, watch, label):
    """The converter's first code after done comes from a conversion with cal low."""
    seen = len(watch.after_done)
    await FallingEdge(dut.clk)
    await Timer(1, "ns")
    if not checks.expect(len(watch.after_done) == seen + 1,
                         f"{label}: no conversion taken at the first falling edge after done"):
        return
    before, after = watch.after_done[-1]
    cal_before = before[0] if before else None
    cal_after = after[0] if after else None
    checks.log.info("%s: first code after done, cal %s before its launching edge, %s after it",
                    label, cal_before, cal_after)
    checks.figures.setdefault("first_code_cal", []).append([label, cal_before, cal_after])
    checks.expect(cal_before == 0, f"{label}: first code after done launched with cal {cal_before} "
                                   "as it stood before its edge")
    checks.expect(cal_after == 0, f"{label}: first code after done launched with cal {cal_after} "
                                  "as its edge left it")


async def check_hold(checks, dut, codes, label):
    """Codes and done stay after calibration."""
    await ClockCycles(dut.clk, HOLD_CYCLES)
    await ReadOnly()
    checks.expect(read_codes(dut) == codes and str(dut.done.value) == "1" and str(dut.cal.value) == "0",
                  f"{label}: codes, cal or done moved within {HOLD_CYCLES} cycles after done")


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_start_up(dut, reading):
    """Calibration after reset release, its time and its codes."""
    checks = Checks(dut, "start_up", reading)
    bank = make_bank(draw_offsets(FIRST_SEED))
    converter, watch = await power_up(dut, reading, bank)

    # Release reset and time the calibration
    released = await release(dut)
    edges, changes = await wait_done(dut)
    if check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "start-up"):
        checks.figures["calibration_us"] = (get_sim_time("ns") - released) / 1000
        checks.log.info("start-up: reset release to done %.3f us", checks.figures["calibration_us"])
        checks.expect(changes[0] == (SYNC_CYCLES + 1, "1"),
                      f"start-up: cal changes {changes}, expected a rise on edge {SYNC_CYCLES + 1}")

    # Check the codes, the first conversion after done and the hold
    codes = check_codes(checks, dut, bank, "start-up")
    await check_first_code(checks, dut, watch, "start-up")
    await check_hold(checks, dut, codes, "start-up")
    watch.report(checks)
    checks.finish()


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_recal(dut, reading):
    """A second calibration on recal, after the offsets have moved."""
    checks = Checks(dut, "recal", reading)
    bank = make_bank(draw_offsets(FIRST_SEED))
    converter, watch = await power_up(dut, reading, bank)
    await release(dut)
    edges, changes = await wait_done(dut)
    check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "first calibration")
    first = check_codes(checks, dut, bank, "first calibration")
    await ClockCycles(dut.clk, HOLD_CYCLES)

    # Draw new offsets and pulse recal for one cycle
    bank = make_bank(draw_offsets(RECAL_SEED))
    converter.bank = bank
    await FallingEdge(dut.clk)
    dut.recal.value = 1
    await RisingEdge(dut.clk)
    await ReadOnly()
    checks.expect(str(dut.done.value) == "0" and str(dut.cal.value) == "1",
                  f"recal: edge that takes recal left done {dut.done.value} and cal {dut.cal.value}")
    await FallingEdge(dut.clk)
    dut.recal.value = 0

    # Expect done on the 135th edge, counting the one that took recal
    edges, changes = await wait_done(dut)
    check_sequence(checks, edges, changes, CALIBRATION_CYCLES - 1, "recal")
    second = check_codes(checks, dut, bank, "recal")
    checks.expect(first is not None and second is not None and first != second,
                  "recal: codes did not change with the new offsets")
    await check_first_code(checks, dut, watch, "recal")
    await check_hold(checks, dut, second, "recal")
    watch.report(checks)
    checks.finish()


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_reset_in_search(dut, reading):
    """Reset asserted in the middle of the search, then released."""
    checks = Checks(dut, "reset_in_search", reading)
    bank = make_bank(draw_offsets(FIRST_SEED))
    converter, watch = await power_up(dut, reading, bank)
    await release(dut)

    # Assert reset between clock edges, in the search of bit 1
    await ClockCycles(dut.clk, SYNC_CYCLES + 1 + 2 * (SETTLE + VOTES) + 10)
    await Timer(3, "ns")
    partial = read_codes(dut)
    dut.rst_n.value = 0
    await Timer(1, "ns")
    checks.log.info("reset in search: asserted with codes %s", partial)
    checks.expect(str(dut.cal.value) == "0" and str(dut.done.value) == "0" and read_codes(dut) == [0] * 15,
                  "reset in search: outputs not cleared 1 ns after rst_n fell")
    await ClockCycles(dut.clk, RESET_CYCLES)
    await ReadOnly()
    checks.expect(str(dut.cal.value) == "0" and str(dut.done.value) == "0" and read_codes(dut) == [0] * 15,
                  f"reset in search: outputs moved with reset held for {RESET_CYCLES} cycles")

    # Release and calibrate again from the start
    await release(dut)
    edges, changes = await wait_done(dut)
    if check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "after reset"):
        checks.expect(changes[0] == (SYNC_CYCLES + 1, "1"),
                      f"after reset: cal changes {changes}, expected a rise on edge {SYNC_CYCLES + 1}")
    check_codes(checks, dut, bank, "after reset")
    await check_first_code(checks, dut, watch, "after reset")
    watch.report(checks)
    checks.finish()


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_trim_range(dut, reading):
    """Offsets beyond the trim range end at the end codes."""
    checks = Checks(dut, "trim_range", reading)
    offsets = draw_offsets(FIRST_SEED)
    beyond = {2: 25e-3, 5: 18e-3, 10: -18e-3, 14: -25e-3}
    for comparator, offset in beyond.items():
        offsets[comparator - 1] = offset
    bank = make_bank(offsets)
    converter, watch = await power_up(dut, reading, bank)
    await release(dut)
    edges, changes = await wait_done(dut)
    check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "trim range")
    codes = check_codes(checks, dut, bank, "trim range")

    # Expect code 0 above the range and code 15 below it
    for comparator, offset in beyond.items():
        end = 0 if offset > 0 else 15
        checks.expect(codes is not None and codes[comparator - 1] == end,
                      f"trim range: comparator {comparator} at offset {offset * 1e3:+.1f} mV "
                      f"ended at code {codes and codes[comparator - 1]}, not {end}")
    watch.report(checks)
    checks.finish()


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_stuck(dut, reading):
    """A comparator stuck at 0 and one stuck at 1."""
    checks = Checks(dut, "stuck", reading)
    bank = make_bank(draw_offsets(FIRST_SEED))
    stuck = {3: 0, 12: 1}
    answers = {comparator: (lambda value: lambda position, code, cal: value)(value)
               for comparator, value in stuck.items()}
    converter, watch = await power_up(dut, reading, bank, answers)
    await release(dut)
    edges, changes = await wait_done(dut)
    check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "stuck")
    codes = read_codes(dut)
    checks.log.info("stuck: codes %s", codes)

    # Expect code 0 when stuck at 0, code 15 when stuck at 1, the others as their offsets
    accepted = accepted_codes(bank)
    for k in range(1, 16):
        code = codes[k - 1] if codes else None
        if k in stuck:
            end = 15 if stuck[k] else 0
            checks.expect(code == end, f"stuck: comparator {k} stuck at {stuck[k]} ended at code {code}, not {end}")
        else:
            checks.expect(code in accepted[k - 1][1], f"stuck: comparator {k} ended at code {code}, "
                                                      f"not in {sorted(accepted[k - 1][1])}")
    watch.report(checks)
    checks.finish()


@cocotb.test()
@cocotb.parametrize(reading=READINGS)
async def test_majority_edge(dut, reading):
    """Comparators that answer exactly 16 or 15 of the 31 votes 1."""
    checks = Checks(dut, "majority_edge", reading)
    bank = make_bank(draw_offsets(FIRST_SEED))
    ones = {
        4: {bit: 16 for bit in ALL_BITS},
        6: {bit: 15 for bit in ALL_BITS},
        9: {3: 16, 2: 15, 1: 15, 0: 15},
        11: {3: 15, 2: 16, 1: 16, 0: 16},
    }
    expected = {4: 15, 6: 0, 9: 8, 11: 7}
    answers = {comparator: directed(by_bit) for comparator, by_bit in ones.items()}
    converter, watch = await power_up(dut, reading, bank, answers)
    await release(dut)
    edges, changes = await wait_done(dut)
    check_sequence(checks, edges, changes, SYNC_CYCLES + CALIBRATION_CYCLES, "majority edge")
    codes = read_codes(dut)
    checks.log.info("majority edge: codes %s", codes)

    # Keep a bit on 16 votes of 31 and clear it on 15
    for comparator, code in expected.items():
        found = codes[comparator - 1] if codes else None
        checks.expect(found == code, f"majority edge: comparator {comparator} with ones "
                                     f"{ones[comparator]} ended at code {found}, not {code}")
    watch.report(checks)
    checks.finish()
