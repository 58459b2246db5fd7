"""Ramp bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

from .edges import conversions
from .linearity import codes_from_bits, distinct_codes, reversals
from .record import RecordError, read_wrdata, sample

NAMES = ["vin", "clk", "ev", "d0", "d1", "d2", "d3"]
SETTLING_CYCLES = 2


def figures(path, supply):
    """Sampled inputs, codes, and the bench figures of one ramp record."""
    record = read_wrdata(path, NAMES)
    instants, reads = conversions(record, supply)

    # drop the start-up cycles
    instants, reads = instants[SETTLING_CYCLES:], reads[SETTLING_CYCLES:]
    if instants.size < 2:
        raise RecordError("too few conversions after start-up")

    inputs = sample(record, "vin", instants)
    codes = codes_from_bits(record, reads, NAMES[3:], supply)
    return inputs, codes, {"codes_seen": distinct_codes(codes), "code_reversals": reversals(codes)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("ramp: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1

    try:
        inputs, codes, values = figures(folder / "ramp.txt", supply)
    except RecordError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1

    # keep the transfer curve beside the run
    np.savetxt(folder / "transfer.csv", np.column_stack([inputs, codes]), fmt="%.6f %d",
               header="vin_v code")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
