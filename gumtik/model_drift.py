"""Linearity after a temperature change with frozen codes"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import model
from .model_bench import load

LIMIT_LSB = 0.35


def find_runs(folder):
    """figures.json of each model run under folder, keyed by (corner, temperature)."""
    runs = {}
    for path in sorted(Path(folder).rglob("figures.json")):
        match = re.search(r"(tt|slow_cold|fast_hot)_temp_(-?[\d.]+)", path.parent.name)
        if not match:
            raise SystemExit(f"model_drift: cannot read the corner and temperature of {path.parent}")
        runs[(match.group(1), float(match.group(2)))] = load(path)
    if not runs:
        raise SystemExit(f"model_drift: no model runs under {folder}")
    return runs


def matrix(runs, corner):
    temperatures = sorted(temp for name, temp in runs if name == corner)
    table = np.empty((len(temperatures), len(temperatures)))
    for row, calibrated in enumerate(temperatures):
        for column, converted in enumerate(temperatures):
            result = model.run(runs[(corner, calibrated)], runs[(corner, converted)])
            table[row, column] = result.linearity_p95_lsb
    return temperatures, table


def allowed_change(temperatures, table):
    """Largest temperature change below which every pair meets the limit."""
    changes = sorted({abs(a - b) for a in temperatures for b in temperatures if a != b})
    allowed = 0.0
    for change in changes:
        pairs = [table[i, j] for i, a in enumerate(temperatures) for j, b in enumerate(temperatures)
                 if abs(a - b) <= change]
        if max(pairs) > LIMIT_LSB:
            break
        allowed = change
    return allowed


def report(runs, run_name):
    lines = ["Temperature change with frozen codes",
             "====================================", "",
             f"Made by ``make model-drift`` ({run_name}): the model bench at each temperature, then the",
             "model calibrated with one temperature's block figures and converting with another's, on",
             f"the same {model.DRAWS} offset draws. Each cell is the 95th percentile of the worst |DNL| or",
             f"|INL| in LSB, against the specification's {LIMIT_LSB} LSB. Source: model, on block",
             "simulations of the extracted comparator.", ""]
    summary = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        if not any(name == corner for name, _ in runs):
            continue
        temperatures, table = matrix(runs, corner)
        header = "   * - calibrated at \\ converted at\n" + "".join(f"     - {temp:g} C\n" for temp in temperatures)
        body = ""
        for row, temp in enumerate(temperatures):
            body += f"   * - {temp:g} C\n" + "".join(f"     - {value:.3f}\n" for value in table[row])
        allowed = allowed_change(temperatures, table)
        summary.append((corner, allowed))
        lines += [corner, "-" * len(corner), "", ".. list-table::", "   :header-rows: 1", "",
                  header + body, f"Largest change that keeps every pair within the limit: {allowed:g} C.", ""]
        print(f"model_drift: {corner}: allowed change {allowed:g} C", flush=True)
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--report", required=True)
    parser.add_argument("--run", default="this run", help="name of the run for the report")
    arguments = parser.parse_args()
    text, _ = report(find_runs(arguments.folder), arguments.run)
    Path(arguments.report).write_text(text)
    print(f"model_drift: wrote {arguments.report}")


if __name__ == "__main__":
    sys.exit(main())
