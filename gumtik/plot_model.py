"""Model DNL and INL plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import model
from .model_bench import load

LIMIT_LSB = 0.35


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figures", help="figures.json of a model bench run")
    parser.add_argument("target")
    parser.add_argument("--run", default="", help="name of the run for the caption")
    arguments = parser.parse_args()

    path = Path(arguments.figures)
    if not path.is_file():
        print(f"plot_model: no model run at {path}", file=sys.stderr)
        return 1
    result = model.run(load(path))
    print(f"plot_model: {model.DRAWS} draws, 95th percentile {result.linearity_p95_lsb:.3f} LSB", flush=True)

    # Draw every draw faintly and the worst-case envelope
    figure, (dnl_axis, inl_axis) = plt.subplots(1, 2, figsize=(6, 3.2), dpi=100, sharey=True)
    codes_dnl = np.arange(1, model.COMPARATORS)
    codes_inl = np.arange(1, model.COMPARATORS + 1)
    for axis, values, codes, name in ((dnl_axis, result.dnl, codes_dnl, "DNL"), (inl_axis, result.inl, codes_inl, "INL")):
        for row in values:
            axis.plot(codes, row, color="tab:blue", alpha=0.05, linewidth=0.8)
        axis.plot(codes, np.percentile(np.abs(values), 95, axis=0), color="tab:red", label="95th pct of |value|")
        axis.axhline(LIMIT_LSB, color="black", linestyle="--", linewidth=0.8, label="limit")
        axis.axhline(-LIMIT_LSB, color="black", linestyle="--", linewidth=0.8)
        axis.set_xlabel("threshold")
        axis.set_title(name, fontsize=9)
        axis.grid(alpha=0.3)
    dnl_axis.set_ylabel("LSB")
    inl_axis.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Model after calibration, {model.DRAWS} offset draws at 4 mV, p95 {result.linearity_p95_lsb:.3f} LSB",
                    fontsize=9)
    if arguments.run:
        figure.text(0.5, 0.01, arguments.run, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 0.95))
    figure.savefig(arguments.target)
    print(f"plot_model: wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
