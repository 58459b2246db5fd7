"""Converter thresholds by bisection"""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, model_bench
from .spice_run import NUMBER, ROOT, SpiceError, environment, write_spiceinit

BODY = ROOT / "benches" / "agreement.sp"
CONVERTER = ROOT / "spice" / "gumtik_adc.sp"
TAPS = 15
SPREAD = [0, 11, 4, 13, 6, 9, 2, 8, 7, 14, 1, 12, 5, 3, 15]
JOBS = 3
CONVERTER_JOBS = 5
BOUND_MV = 31.8
POLL_SECONDS = 10

RESULT = re.compile(rf"^agreement: tap (\d+) threshold ({NUMBER}) V at the source, ({NUMBER}) mV from the tap")
FATAL = re.compile(r"^(Error|.*timestep too small|.*no simulations run|.*aborted)", re.IGNORECASE)
DONE = "agreement: all taps of this run bisected"


def tap_groups(taps, jobs):
    """Taps of each run, interleaved so that every run spans the range; each run needs an even stride."""
    if not 1 <= jobs <= TAPS:
        raise ValueError(f"jobs run from 1 to {TAPS}")
    groups = [taps[first::jobs] for first in range(min(jobs, len(taps)))]
    for group in groups:
        if len(set(b - a for a, b in zip(group, group[1:]))) > 1:
            raise ValueError(f"taps {group} do not have one stride")
    return groups


def set_params(text, values):
    """Give the deck's .param defaults these values; each name must be there once."""
    found = dict.fromkeys(values, 0)
    lines = []
    in_param = False
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            in_param = True
        elif not line.startswith("+"):
            in_param = False
        if in_param:
            for name, value in values.items():
                line, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", line)
                found[name] += count
        lines.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise SpiceError(f"the agreement deck does not set {', '.join(missing)} once in a .param line")
    return "\n".join(lines) + "\n"


def compose(codes, taps, header, netlist):
    """The deck of one run: its title, models and cells, the converter, then the body."""
    values = {f"code{index}": code for index, code in enumerate(codes, start=1)}
    stride = taps[1] - taps[0] if len(taps) > 1 else 1
    values.update(first_tap=taps[0], tap_stride=stride, tap_count=len(taps))
    title, body = BODY.read_text().split("\n", 1)
    includes = f".include {header}\n.include {netlist}\n.include {CONVERTER}\n"
    return f"{title}\n{includes}{set_params(body, values)}"


def check_codes(codes):
    codes = [int(code) for code in codes]
    if len(codes) != TAPS or any(not 0 <= code <= 15 for code in codes):
        raise ValueError(f"give {TAPS} trim codes from 0 to 15, comparator 1 first")
    return codes


class Run:
    """One ngspice process bisecting a group of taps, with its log read as it grows."""

    def __init__(self, folder, taps, text):
        self.taps = taps
        self.log = folder / "agreement.log"
        self.read = 0
        self.lines = []
        folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(folder)
        (folder / "agreement.sp").write_text(text)
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "agreement.sp"], cwd=folder,
                                            stdout=log, stderr=subprocess.STDOUT)

    def new_lines(self):
        """Complete lines written since the last call."""
        text = self.log.read_text(errors="replace")
        end = text.rfind("\n") + 1
        fresh = text[self.read:end].splitlines()
        self.read = max(self.read, end)
        self.lines += fresh
        return fresh

    def failure(self, ended):
        """Why the run gives no figures, or None. ended: the process had exited before the last read."""
        fatal = next((line.strip() for line in self.lines if FATAL.match(line.strip())), None)
        if fatal:
            return fatal
        refused = next((line.removeprefix("agreement:").strip() for line in self.lines
                        if line.startswith("agreement:") and "no figure" in line), None)
        if refused:
            return refused
        if not ended:
            return None
        if self.process.returncode != 0:
            return f"ngspice exited with code {self.process.returncode}"
        if DONE not in (line.strip() for line in self.lines):
            return "ngspice ended before every tap was bisected"
        return None

    def stop(self):
        if self.process.poll() is None:
            self.process.terminate()
            self.process.wait()


def measure(codes, folder, jobs=JOBS, header=None, netlist=None, taps=None):
    """Thresholds in volts at the vin source of the given taps (default all 15, comparator 1 first)."""
    codes = check_codes(codes)
    taps = list(taps) if taps is not None else list(range(1, TAPS + 1))
    if header is None or netlist is None:
        header, netlist, _ = environment()
    folder = Path(folder)

    # start one run for each group of taps
    runs = []
    for group in tap_groups(taps, jobs):
        print(f"agreement: starting ngspice on taps {', '.join(map(str, group))}", flush=True)
        runs.append(Run(folder / f"taps_from_{group[0]}", group, compose(codes, group, header, netlist)))

    # follow the logs, and stop every run once one fails
    found = {}
    started = time.monotonic()
    try:
        while True:
            ended = [run.process.poll() is not None for run in runs]
            for run, run_ended in zip(runs, ended):
                for line in run.new_lines():
                    match = RESULT.match(line.strip())
                    if match:
                        found[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
                        minutes = (time.monotonic() - started) / 60
                        print(f"{line.strip()} ({len(found)} of {len(taps)}, {minutes:.1f} min)", flush=True)
                    elif line.startswith("agreement:"):
                        print(line.strip(), flush=True)
                reason = run.failure(run_ended)
                if reason:
                    raise SpiceError(f"the run on taps {', '.join(map(str, run.taps))} failed: {reason} "
                                     f"(see {run.log})")
            if all(ended):
                break
            time.sleep(POLL_SECONDS)
    finally:
        for run in runs:
            run.stop()

    # refuse a missing tap or one on the search bound
    missing = [tap for tap in taps if tap not in found]
    if missing:
        raise SpiceError(f"no threshold for taps {', '.join(map(str, missing))}")
    bounded = [tap for tap, (_, offset_mv) in found.items() if abs(offset_mv) > BOUND_MV]
    if bounded:
        raise SpiceError(f"threshold on the 32 mV search bound at tap {', '.join(map(str, sorted(bounded)))}")
    return np.array([found[tap][0] for tap in taps])


def model_thresholds(figures, codes):
    """The model's thresholds for these codes: nominal ladder, the trim bench's code-8 offset, the kick."""
    weights, _, offset = figures.trim_at(figures.taps)
    kicks = figures.kick_at(np.arange(1, TAPS + 1))
    return model.thresholds_after(figures, np.array(codes), figures.taps, offset, weights, kicks)


def main():
    parser = argparse.ArgumentParser(description="Converter thresholds by bisection against the model, at the signoff corner")
    parser.add_argument("--jobs", type=int, default=CONVERTER_JOBS, help="parallel ngspice runs of the converter")
    arguments = parser.parse_args()

    # bisect the converter and run the model's block simulations side by side
    try:
        header, netlist, folder = environment()
        print(f"agreement: trim codes {', '.join(map(str, SPREAD))}, cal low", flush=True)
        with ThreadPoolExecutor(max_workers=2) as pool:
            converter = pool.submit(measure, SPREAD, folder / "converter", arguments.jobs, header, netlist)
            blocks = pool.submit(model_bench.block_figures, folder / "model", header, netlist, model_bench.kick_runner())
            thresholds = converter.result()
            figures = blocks.result()
    except (SpiceError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # compare in mV at the source
    predicted = model_thresholds(figures, SPREAD)
    for tap, (measured, expected) in enumerate(zip(thresholds, predicted), start=1):
        print(f"threshold_{tap}_mv = {1000 * measured:.3f}")
        print(f"model_{tap}_mv = {1000 * expected:.3f}")
    error = 1000 * np.max(np.abs(thresholds - predicted))
    print(f"threshold_error_mv = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
