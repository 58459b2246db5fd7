"""Datasheet curves"""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import MaxNLocator, NullLocator

OFFSET_ROWS = {
    "offset_sigma": ("offset", "with pre-discharge", "tab:blue"),
    "offset_sigma_no_predischarge": ("offset_no_predischarge", "pd held low", "tab:orange"),
}
OFFSET_CORNER = "tt"
OFFSET_TAPS = (0.12, 0.40)
DECISION_ROW = "decision_overdrive"
DECISION_LIMIT_NS = 2.0
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SIZE_INCHES = (6, 4)
DPI = 100
MAX_BYTES = 60_000


class InputError(ValueError):
    """A run folder, table or log that is missing or cannot be read."""


def read_values(folder):
    """Rows of a run's spec/values.csv, each with its corner and parameters."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise InputError(f"no table at {path}")

    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise InputError(f"{path}: header {header}, expected {COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise InputError(f"{path}:{number}: value {row['value']!r} is not a number") from None
            if not math.isfinite(row["value"]):
                raise InputError(f"{path}:{number}: value is not finite")
            row.update(parse_where(row["where"], f"{path}:{number}"))
            row["folder"] = folder
            rows.append(row)
    return rows


def parse_where(text, place):
    """Corner, parameters and sample count of a 'where' field such as 'tt vcm=0.12, sigma of 30 samples'."""
    match = re.fullmatch(r"(\w+)((?: \w+=[-+.\deE]+)*)(?:, sigma of (\d+) samples)?", text)
    if not match:
        raise InputError(f"{place}: where {text!r} cannot be read")
    params = {}
    for item in match.group(2).split():
        name, value = item.split("=")
        params[name] = float(value)
    samples = int(match.group(3)) if match.group(3) else None
    return {"corner": match.group(1), "params": params, "samples": samples}


def comparator_source(folder):
    """Whether a run simulated the comparator's extracted layout or its schematic."""
    netlists = folder / "netlists"
    extracted = netlists / "gumtik_cmp.spice"
    schematic = netlists / "gumtik_cmp.schematic.spice"
    if extracted.is_file() and "extracted" in extracted.read_text()[:200]:
        return "extracted layout"
    if schematic.is_file():
        return "schematic"
    raise InputError(f"{netlists}: no comparator netlist, so its source is unknown")


def sample_offsets(folder, bench, corner, tap):
    """Offset of each sample of one bench at one corner and tap, by seed."""
    runs = folder / "spec" / bench
    if not runs.is_dir():
        raise InputError(f"no runs of {bench} under {runs}")

    offsets = {}
    pattern = re.compile(rf"{re.escape(corner)}_vcm_[\d.]+_sample_\d+")
    for run in sorted(runs.iterdir()):
        if not pattern.fullmatch(run.name):
            continue
        deck = (run / "run.sp").read_text() if (run / "run.sp").is_file() else ""
        seed = re.search(r"^\.option seed=(\d+)", deck, re.M)
        vcm = re.search(r"^\.param vcm=([\d.]+)$", deck, re.M)
        if not seed or not vcm:
            raise InputError(f"{run}: no seed or vcm in run.sp")
        if not math.isclose(float(vcm.group(1)), tap):
            continue

        log = run / "run.log"
        text = log.read_text() if log.is_file() else ""
        found = re.findall(r"^offset_mv = (\S+)$", text, re.M)
        if len(found) != 1:
            reason = re.findall(r"^offset: .*$", text, re.M)
            detail = reason[-1] if reason else f"{len(found)} offset_mv lines"
            raise InputError(f"{log}: no offset ({detail})")
        try:
            offsets[int(seed.group(1))] = float(found[0])
        except ValueError:
            raise InputError(f"{log}: offset_mv {found[0]!r} is not a number") from None
    return offsets


def run_label(folders):
    """Run folders and the commit they were made on."""
    names = ", ".join(str(folder) for folder in folders)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff-index", "--quiet", "HEAD", "--"]).returncode != 0
        untracked = subprocess.run(["git", "ls-files", "--others", "--exclude-standard", "--",
                                    "benches", "gumtik", "signoff", "spice"],
                                   capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"run {names}, commit unknown"
    if changed or untracked:
        return f"run {names}, tree of commit {commit} with local changes"
    return f"run {names}, tree of commit {commit}"


def find_row(rows, name, corner, **params):
    """The one row of that name at that corner and those parameters."""
    found = [row for row in rows if row["row"] == name and row["corner"] == corner
             and all(math.isclose(row["params"].get(key, math.nan), value)
                     for key, value in params.items())]
    if len(found) != 1:
        where = " ".join([corner] + [f"{key}={value}" for key, value in params.items()])
        raise InputError(f"{len(found)} rows {name} at {where}, expected one")
    return found[0]


def one_source(rows):
    """The comparator source shared by the folders of these rows."""
    sources = {comparator_source(row["folder"]) for row in rows}
    if len(sources) != 1:
        raise InputError(f"rows mix comparator sources: {', '.join(sorted(sources))}")
    return sources.pop()


def save(figure, target):
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    size = target.stat().st_size
    if size > MAX_BYTES:
        raise InputError(f"{target} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {target} ({size} bytes)")


def offset_histogram(rows, label, target):
    """Offset with and without pre-discharge, same seeds, at each tap."""
    figure, axes = plt.subplots(1, len(OFFSET_TAPS), figsize=SIZE_INCHES, sharey=True)
    used = []
    for axis, tap in zip(axes, OFFSET_TAPS):

        # gather both benches' samples at this tap
        series = []
        for name, (bench, title, colour) in OFFSET_ROWS.items():
            row = find_row(rows, name, OFFSET_CORNER, vcm=tap)
            offsets = sample_offsets(row["folder"], bench, OFFSET_CORNER, tap)
            if len(offsets) != row["samples"]:
                raise InputError(f"{row['folder']}: {len(offsets)} {bench} logs at vcm={tap}, "
                                 f"the table counts {row['samples']}")
            series.append((offsets, row, title, colour))
            used.append(row)
            print(f"read {len(offsets)} {bench} samples at vcm={tap}")

        # pair the samples by seed
        seeds = [set(offsets) for offsets, *_ in series]
        if seeds[0] != seeds[1]:
            raise InputError(f"the offset benches ran on different seeds at vcm={tap}")

        # draw both on shared 1 mV bins
        values = [value for offsets, *_ in series for value in offsets.values()]
        low, high = math.floor(min(values)), math.ceil(max(values))
        bins = range(low, max(high, low + 1) + 1)
        for offsets, row, title, colour in series:
            axis.hist(list(offsets.values()), bins=bins, histtype="stepfilled", alpha=0.45,
                      color=colour, edgecolor=colour,
                      label=f"{title}, sigma {row['value']:.2f} {row['unit']}")
        axis.set_title(f"tap {tap:.2f} V", fontsize=9)
        axis.set_xlabel("offset (mV)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_ylabel("samples", fontsize=9)
    axes[0].yaxis.set_major_locator(MaxNLocator(integer=True))

    count = len(seeds[0])
    figure.suptitle(f"Comparator offset, {one_source(used)}, {OFFSET_CORNER}, "
                    f"same {count} seeds, mid trim code", fontsize=9)
    figure.text(0.5, 0.01, label, ha="center", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)


def decision_overdrive(rows, label, target):
    """Decision time against overdrive at each corner."""
    found = [row for row in rows if row["row"] == DECISION_ROW]
    if not found:
        raise InputError(f"no {DECISION_ROW} rows in the tables")

    # group by corner and tap
    curves = {}
    for row in found:
        if "overdrive_mv" not in row["params"] or "vcm" not in row["params"]:
            raise InputError(f"{row['folder']}: {DECISION_ROW} at {row['where']} has no overdrive or vcm")
        if row["value"] <= 0:
            raise InputError(f"{row['folder']}: {DECISION_ROW} at {row['where']} is {row['value']}")
        key = (row["corner"], row["params"]["vcm"])
        curves.setdefault(key, []).append((row["params"]["overdrive_mv"], row["value"]))

    figure, axis = plt.subplots(figsize=SIZE_INCHES)
    for (corner, tap), points in sorted(curves.items()):
        points.sort()
        overdrives = [point[0] for point in points]
        if len(set(overdrives)) != len(overdrives) or len(points) < 2:
            raise InputError(f"{DECISION_ROW} at {corner} vcm={tap}: overdrives {overdrives}")
        print(f"read {len(points)} overdrives at {corner} vcm={tap}")
        axis.plot(overdrives, [point[1] for point in points], marker="o", markersize=4,
                  label=f"{corner}, tap {tap:.2f} V")
    axis.axhline(DECISION_LIMIT_NS, color="tab:red", linestyle="--", linewidth=1,
                 label=f"limit {DECISION_LIMIT_NS:.1f} ns (3 mV, slow_cold)")
    axis.set_xscale("log")
    ticks = sorted({row["params"]["overdrive_mv"] for row in found})
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_locator(NullLocator())
    axis.set_xlabel("overdrive of either sign (mV)", fontsize=9)
    axis.set_ylabel("evaluate edge to q (ns)", fontsize=9)
    axis.set_ylim(bottom=0)
    axis.tick_params(labelsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Comparator decision time against overdrive, {one_source(found)}, "
                   "nominal devices", fontsize=9)
    figure.text(0.5, 0.01, label, ha="center", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff sim runs.")
    parser.add_argument("runs", nargs="+", type=Path, help="run folders (signoff sim --out)")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="folder for the PNGs")
    arguments = parser.parse_args()

    try:
        # read every run's table
        rows = []
        for folder in arguments.runs:
            if not folder.is_dir():
                raise InputError(f"no run folder at {folder}")
            table = read_values(folder)
            print(f"read {len(table)} rows from {folder / 'spec' / 'values.csv'}")
            rows.extend(table)

        # refuse a row that two runs hold
        keys = [(row["row"], row["where"]) for row in rows]
        repeated = sorted({key for key in keys if keys.count(key) > 1})
        if repeated:
            raise InputError(f"row {repeated[0][0]} at {repeated[0][1]} is in more than one run")

        # draw both figures
        if not arguments.doc.is_dir():
            raise InputError(f"no folder {arguments.doc} for the PNGs")
        label = run_label(arguments.runs)
        offset_histogram(rows, label, arguments.doc / "offset_histogram.png")
        decision_overdrive(rows, label, arguments.doc / "decision_overdrive.png")
    except (InputError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
