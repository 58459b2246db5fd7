#!/usr/bin/env python3
"""Sizing tables for sg13_lv devices."""

import concurrent.futures
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing"
OUT = ROOT / "build" / "tables"

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot": ("ff", 1.32, 125),
}
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1, 2, 4]
BODY_BIAS = {"0": 0.0, "02": 0.2, "04": 0.4}
SWEEP_WIDTH_UM = 2.0
SWITCH_LENGTHS = [0.13, 0.5, 1]

# The kit's .spiceinit loads the PSP models through $PDK, which may name another kit here.
SPICEINIT = """set num_threads=1
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""

COLUMNS = ["L_um", "VSB", "VDS", "VGS", "ID_W_uA_um", "gm_ID", "gds_ID",
           "fT_GHz", "Cgg_W_fF_um", "VTH"]


def write_deck(template, corner, folder):
    process, vdd, temp = CORNERS[corner]
    text = (SIZING / template).read_text()
    text = text.replace("@PROCESS@", process).replace("@TEMP@", str(temp))
    text = text.replace("@VDD@", f"{vdd:g}").replace("@HALF@", f"{vdd / 2:g}")
    text = text.replace("@OUT@", f"gmid_{corner}")
    deck = folder / f"{Path(template).stem}_{corner}.sp"
    deck.write_text(text)
    return deck


def run_deck(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    (deck.parent / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"{deck.name} failed, see {deck.stem}.log")
    print(f"  {deck.name} done", flush=True)
    return result.stdout


def device_rows(data, names, kind, index, length, vsb):
    device = f"@n.x{kind[0]}{index}.nsg13_lv_{kind}"
    column = {name: data[:, names.index(name)] for name in names}
    ids = np.abs(column[device + "[ids]"])
    gm = np.abs(column[device + "[gm]"])
    gds = np.abs(column[device + "[gds]"])
    cgg = (column[device + "[cgg]"] + column[device + "[cgsol]"]
           + column[device + "[cgdol]"])
    with np.errstate(divide="ignore", invalid="ignore"):
        rows = np.column_stack([
            np.full(len(ids), length), np.full(len(ids), vsb),
            column["d"], column["g"],
            ids / SWEEP_WIDTH_UM * 1e6, gm / ids, gds / ids,
            gm / (2 * math.pi * cgg) * 1e-9, cgg / SWEEP_WIDTH_UM * 1e15,
            np.abs(column[device + "[vth]"]),
        ])
    return rows


def gmid_tables(corner, folder):
    tables = {}
    for kind in ("nmos", "pmos"):
        blocks = []
        for tag, vsb in BODY_BIAS.items():
            path = folder / f"gmid_{corner}_vsb{tag}.txt"
            names = path.open().readline().split()
            data = np.loadtxt(path, skiprows=1, ndmin=2)
            if data.shape[1] != len(names) or len(data) == 0:
                raise RuntimeError(f"{path.name} is incomplete")
            for index, length in enumerate(LENGTHS, 1):
                blocks.append(device_rows(data, names, kind, index, length, vsb))
        table = np.vstack(blocks)
        tables[kind] = table
        with (OUT / f"{kind}_{corner}.csv").open("w", newline="") as handle:
            handle.write(",".join(COLUMNS) + "\n")
            np.savetxt(handle, table, delimiter=",", fmt="%.6g")
    return tables


def parse_delay(corner, stdout):
    fo4 = None
    switch = []
    for line in stdout.splitlines():
        words = line.split()
        if words[:2] == ["fo4", "="]:
            fo4 = [float(value) * 1e12 for value in words[2:4]]
        elif words[:1] == ["switch"]:
            vs = float(words[1])
            for length, current in zip(SWITCH_LENGTHS, words[2:5]):
                switch.append((corner, vs, length, 0.01 / float(current)))
    if fo4 is None or len(switch) != 3 * len(SWITCH_LENGTHS):
        raise RuntimeError(f"delay deck at {corner} printed no complete result")
    return fo4, switch


def lookup(table, length, vds, vsb, current_density, column):
    """Interpolate a column at a drain current density, VGS swept."""
    pick = ((table[:, 0] == length) & np.isclose(table[:, 2], vds)
            & (table[:, 1] == vsb) & (table[:, 4] > 0))
    rows = table[pick]
    rows = rows[np.argsort(rows[:, 4])]
    return float(np.interp(math.log(current_density), np.log(rows[:, 4]),
                           rows[:, COLUMNS.index(column)]))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    folder = OUT / "decks"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Write one gm/ID and one delay deck per corner
    decks = []
    for corner in CORNERS:
        decks.append(write_deck("gmid.sp", corner, folder))
        decks.append(write_deck("delay.sp", corner, folder))

    # Run them two at a time
    print(f"running {len(decks)} decks in {folder.relative_to(ROOT)}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        outputs = dict(zip(decks, pool.map(run_deck, decks)))

    # Collect tables
    delay_rows = []
    switch_rows = []
    summary = []
    for corner, (process, vdd, temp) in CORNERS.items():
        tables = gmid_tables(corner, folder)
        fo4, switch = parse_delay(corner, outputs[folder / f"delay_{corner}.sp"])
        delay_rows.append((corner, process, vdd, temp, fo4[0], fo4[1], sum(fo4) / 2))
        switch_rows += switch
        for kind, table in tables.items():
            summary.append((corner, kind,
                            lookup(table, 0.5, 0.6, 0.0, 10.0, "gm_ID"),
                            lookup(table, 0.5, 0.6, 0.0, 10.0, "VGS"),
                            lookup(table, 0.5, 0.6, 0.0, 10.0, "fT_GHz")))
        print(f"  {corner} tables written", flush=True)

    with (OUT / "delay.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "process", "vdd", "temp", "fo4_fall_ps",
                         "fo4_rise_ps", "fo4_ps"])
        for row in delay_rows:
            writer.writerow([f"{value:.4g}" if isinstance(value, float) else value
                             for value in row])
    with (OUT / "switch.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "VS", "L_um", "Ron_W_ohm_um"])
        for corner, vs, length, resistance in switch_rows:
            writer.writerow([corner, vs, length, f"{resistance:.4g}"])

    # Print the summary
    print("\nL = 0.5 um, VDS = 0.6 V, VSB = 0, ID/W = 10 uA/um")
    print(f"{'corner':10} {'device':6} {'gm/ID':>7} {'VGS':>7} {'fT':>8}")
    for corner, kind, gmid, vgs, ft in summary:
        print(f"{corner:10} {kind:6} {gmid:7.2f} {vgs:7.3f} {ft:6.2f} GHz")
    print(f"\n{'corner':10} {'FO4':>8} {'Ron x W (L 0.13 / 0.5 / 1 um, VS 0.42 V)':>44}")
    for corner, process, vdd, temp, fall, rise, fo4 in delay_rows:
        ron = [r for c, vs, length, r in switch_rows if c == corner and vs == 0.42]
        print(f"{corner:10} {fo4:5.1f} ps   " + " / ".join(f"{r:.0f}" for r in ron)
              + " ohm um")
    print(f"\ntables in {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
