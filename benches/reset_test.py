"""Reset test of the calibration logic in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "gumtik_cal_reset.sv", ROOT / "rtl" / "gumtik_cal.sv"]
OUTPUTS = 62
RESULT = re.compile(r"^reset test: checked (\d+) output bits, (\d+) unknown$")


def run(command, folder):
    """Run one tool, echo its output, and fail on a non-zero status."""
    print("reset:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} ended with status {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="work folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or arguments.folder
    if not folder:
        print("reset: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "gumtik_cal_reset.vvp"
    program.unlink(missing_ok=True)

    # Build and run the test bench
    try:
        run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], folder)
        output = run(["vvp", "-n", str(program)], folder)
    except (OSError, RuntimeError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    # Read the count from the bench's last report
    counts = [RESULT.match(line.strip()) for line in output.splitlines()]
    counts = [match for match in counts if match]
    if len(counts) != 1 or int(counts[0].group(1)) != OUTPUTS:
        print(f"reset: no report of all {OUTPUTS} output bits from the bench", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {int(counts[0].group(2))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
