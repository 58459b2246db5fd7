"""Transfer curve plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    data = np.loadtxt(source)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.step(data[:, 0] * 1e3, data[:, 1], where="post", color="tab:blue")
    axes.set_xlabel("vin (mV)")
    axes.set_ylabel("code")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(True, alpha=0.3)
    axes.set_title("Full-scale ramp, schematic, tt, 100 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
