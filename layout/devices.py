# Gumtik comparator device table and floorplan

# Schematic devices: name, type, w (um, all fingers), l (um), fingers, drain, gate, source
DEVICES = [
    # cal mux
    ("xcalp", "pmos", 0.3, 0.13, 1, "calb", "cal", "vdda"),
    ("xcaln", "nmos", 0.15, 0.13, 1, "calb", "cal", "vss"),
    ("xmuxv", "nmos", 8, 0.5, 1, "vsel", "calb", "vin"),
    ("xmuxt", "nmos", 8, 0.5, 1, "vsel", "cal", "tap"),
    ("xmuxr", "nmos", 8, 0.5, 1, "vref", "vdda", "tap"),

    # input switches and gate clamps
    ("xs1", "nmos", 4, 0.5, 1, "g1", "trk", "vsel"),
    ("xs2", "nmos", 4, 0.5, 1, "g2", "trk", "vref"),
    ("xz1", "nmos", 0.3, 0.13, 1, "g1", "az", "vss"),
    ("xz2", "nmos", 0.3, 0.13, 1, "g2", "az", "vss"),

    # input pair, headers, pre-discharge
    ("xmp1", "pmos", 8, 0.2, 4, "outn", "g1", "x"),
    ("xmp2", "pmos", 8, 0.2, 4, "outp", "g2", "x"),
    ("xh1", "pmos", 1, 0.13, 1, "x", "hdr_b", "vdda"),
    ("xh2", "pmos", 1, 0.13, 1, "x", "hdr_b", "vdda"),
    ("xd1", "nmos", 0.5, 0.13, 1, "x", "pd", "vss"),
    ("xd2", "nmos", 0.5, 0.13, 1, "x", "pd", "vss"),

    # tail, boost capacitor, evaluate switch
    ("xmt", "pmos", 32, 0.5, 16, "t", "vbp", "vdda"),
    ("xcb", "nmos", 2, 2, 1, "vss", "t", "vss"),
    ("xe", "pmos", 4, 0.13, 1, "x", "evb", "t"),

    # evaluate drivers
    ("xevbp", "pmos", 1.2, 0.13, 1, "evb", "ev", "vdda"),
    ("xevbn", "nmos", 0.6, 0.13, 1, "evb", "ev", "vss"),
    ("xevdp", "pmos", 0.6, 0.13, 1, "evd", "evb", "vdda"),
    ("xevdn", "nmos", 0.3, 0.13, 1, "evd", "evb", "vss"),
    ("xnsp", "pmos", 0.5, 0.13, 1, "ns", "evd", "vdda"),
    ("xnsn", "nmos", 2, 0.13, 1, "ns", "evd", "vss"),

    # PMOS latch release
    ("xrelp", "pmos", 0.3, 0.13, 1, "rel_b", "evd", "vdda"),
    ("xreln", "nmos", 0.3, 0.5, 1, "rel_b", "evd", "vss"),
    ("xqs", "pmos", 2, 0.13, 1, "xq", "rel_b", "x"),
    ("xmq1", "pmos", 1, 0.3, 1, "outn", "outp", "xq"),
    ("xmq2", "pmos", 1, 0.3, 1, "outp", "outn", "xq"),

    # NMOS latch
    ("xmn1", "nmos", 6, 0.5, 2, "outn", "outp", "ns"),
    ("xmn2", "nmos", 6, 0.5, 2, "outp", "outn", "ns"),

]

# MIM capacitors: name, w, l (um), top plate, bottom plate
CAPACITORS = []

PORTS = ("vdda vss vin tap vbp cal half az hdr_b pd trk ev "
         "trim0 trim1 trim2 trim3 outp outn").split()


# Matched arrays drawn from fingers of several devices.
# Each finger is (owner device, gate net), and strips hold the source and drain nets.
# A dummy finger has its gate, source and drain on one net, so the match drops it.
ARRAYS = {
    "pair_low": dict(
        type="pmos", finger_w=2, l=0.2,
        strips=["outn", "outn", "x", "outp", "x", "outn", "outn"],
        gates=[("dummy", "outn"), ("xmp1", "g1"), ("xmp2", "g2"),
               ("xmp2", "g2"), ("xmp1", "g1"), ("dummy", "outn")]),
    "pair_high": dict(
        type="pmos", finger_w=2, l=0.2,
        strips=["outp", "outp", "x", "outn", "x", "outp", "outp"],
        gates=[("dummy", "outp"), ("xmp2", "g2"), ("xmp1", "g1"),
               ("xmp1", "g1"), ("xmp2", "g2"), ("dummy", "outp")]),
    "latch_low": dict(
        type="nmos", finger_w=1.5, l=0.5,
        strips=["outn", "ns", "outp", "ns", "outn"],
        gates=[("xmn1", "outp"), ("xmn2", "outn"), ("xmn2", "outn"), ("xmn1", "outp")]),
    "latch_high": dict(
        type="nmos", finger_w=1.5, l=0.5,
        strips=["outp", "ns", "outn", "ns", "outp"],
        gates=[("xmn2", "outn"), ("xmn1", "outp"), ("xmn1", "outp"), ("xmn2", "outn")]),
    "pmos_latch_left": dict(
        type="pmos", finger_w=0.25, l=0.3,
        strips=["outn", "xq", "outp", "xq", "outn"],
        gates=[("xmq1", "outp"), ("xmq2", "outn"), ("xmq2", "outn"), ("xmq1", "outp")]),
    "pmos_latch_right": dict(
        type="pmos", finger_w=0.25, l=0.3,
        strips=["outp", "xq", "outn", "xq", "outp"],
        gates=[("xmq2", "outn"), ("xmq1", "outp"), ("xmq1", "outp"), ("xmq2", "outn")]),
}



# Trim, local copy of ns and the coupling node reset
DEVICES += [
    ("xtrim.xevb_p", "pmos", 1.2, 0.13, 1, "trim_evb", "ev", "vdda"),
    ("xtrim.xevb_n", "nmos", 0.6, 0.13, 1, "trim_evb", "ev", "vss"),
    ("xtrim.xevb_load", "pmos", 4, 0.13, 1, "vdda", "trim_evb", "vdda"),
    ("xtrim.xevd_p", "pmos", 0.6, 0.13, 1, "trim_evd", "trim_evb", "vdda"),
    ("xtrim.xevd_n", "nmos", 0.3, 0.13, 1, "trim_evd", "trim_evb", "vss"),
    ("xtrim.xevd_load_p", "pmos", 0.3, 0.13, 1, "vdda", "trim_evd", "vdda"),
    ("xtrim.xevd_load_n", "nmos", 0.15, 1, 1, "vss", "trim_evd", "vss"),
    ("xtrim.xns_p", "pmos", 0.5, 0.13, 1, "ns_copy", "trim_evd", "vdda"),
    ("xtrim.xns_n", "nmos", 2, 0.13, 1, "ns_copy", "trim_evd", "vss"),
    ("xtrim.xazb_p", "pmos", 0.3, 0.13, 1, "az_b", "az", "vdda"),
    ("xtrim.xazb_n", "nmos", 0.15, 0.13, 1, "az_b", "az", "vss"),
]

# Bit complements
for bit in ["0", "1", "2", "3", "h"]:
    control = "half" if bit == "h" else f"trim{bit}"
    DEVICES += [
        (f"xtrim.xinv{bit}_p", "pmos", 0.3, 0.13, 1, f"{control}_b", control, "vdda"),
        (f"xtrim.xinv{bit}_n", "nmos", 0.15, 0.13, 1, f"{control}_b", control, "vss"),
    ]

# Select switches and coupling cells, one group per bit and side. A group on the outp
# side steps while its control is high, one on the outn side while it is low.
TRIM_GROUPS = {}
for bit, width, cells in [("0", 0.3, 2), ("1", 0.6, 4), ("2", 1.2, 8), ("3", 2.4, 16), ("h", 0.15, 1)]:
    control = "half" if bit == "h" else f"trim{bit}"
    for side, on, off in [("p", control, f"{control}_b"), ("n", f"{control}_b", control)]:
        if bit == "h":
            on, off = off, on
        group = bit + side
        step = f"step_{group}"
        DEVICES += [
            (f"xtrim.xsel{group}_n", "nmos", width, 0.13, 1, step, on, "ns_copy"),
            (f"xtrim.xsel{group}_p", "pmos", width, 0.13, 1, step, off, "ns_copy"),
            (f"xtrim.xoff{group}", "pmos", 0.3, 0.13, 1, step, on, "vdda"),
        ]
        names = []
        for index in range(cells):
            cell = f"xtrim.xcell{group}{index}"
            middle = f"middle_{group}{index}"
            DEVICES += [
                (f"{cell}.xout", "nmos", 0.15, 0.13, 1, middle, f"out{side}", middle),
                (f"{cell}.xstep", "nmos", 0.15, 0.13, 1, middle, step, middle),
                (f"{cell}.xreset", "pmos", 0.15, 0.13, 1, middle, "az_b", "vdda"),
            ]
            ARRAYS[cell] = dict(type="nmos", finger_w=0.15, l=0.13, strips=[middle] * 3,
                                gates=[(f"{cell}.xout", f"out{side}"), (f"{cell}.xstep", step)])
            names.append(cell)
        TRIM_GROUPS[group] = names


def trim_columns(side):
    """Cells of one side in four columns of at most eight: bit 3 twice, bit 2, then bits 1, 0 and the half unit."""
    group = TRIM_GROUPS
    small = group["1" + side] + group["0" + side] + group["h" + side]
    return [group["3" + side][:8], group["3" + side][8:], group["2" + side], small]


def reset_of(cell):
    return cell + ".xreset"

# Devices drawn with more fingers than the schematic gives, to keep rows low
FOLDS = {"xmuxv": 4, "xmuxt": 4, "xmuxr": 4, "xs1": 2, "xs2": 2, "xe": 2, "xnsn": 2,
         "xtrim.xevb_load": 2, "xtrim.xns_n": 2, "xtrim.xsel3p_n": 2, "xtrim.xsel3p_p": 2,
         "xtrim.xsel3n_n": 2, "xtrim.xsel3n_p": 2}

# Coupling cell columns beside the core, outp and outn alternating and mirrored about
# the axis. The reset devices stand in the same order straight above their cells, so
# that each middle node crosses only the channel between the two rows.
CELLS_P, CELLS_N = trim_columns("p"), trim_columns("n")
CELLS_LEFT = [CELLS_N[2], CELLS_P[2], CELLS_N[0], CELLS_P[0]]
CELLS_RIGHT = [CELLS_N[1], CELLS_P[1], CELLS_N[3], CELLS_P[3]]
RESETS_LEFT = [[reset_of(cell) for cell in column] for column in CELLS_LEFT]
RESETS_RIGHT = [[reset_of(cell) for cell in column] for column in CELLS_RIGHT]


def select(group, kind):
    return f"xtrim.xsel{group}_{kind}"


# Rows from the bottom up: well type, columns, the column centred on the block's axis,
# and the row edge the columns are pushed to. A column stacks its units upward, each one
# after the first mirrored. The NMOS latch and the PMOS latch with the input pair form
# the core column on the axis, and the trim cells and their resets stand in columns on
# either side of it. The trim controls and the local ns copy fill the two lower rows.
ROWS = [
    ("pmos", [["xtrim.xevb_p", "xtrim.xevb_load"], ["xtrim.xevd_p", "xtrim.xevd_load_p", "xtrim.xns_p"]]
     + [[select(group, "p"), f"xtrim.xoff{group}"] for group in ["3p", "2p", "1p", "0p", "hp"]]
     + [["xtrim.xinv0_p", "xtrim.xinv1_p"], ["xcalp", "xtrim.xinvh_p"], ["xtrim.xinv2_p", "xtrim.xinv3_p"]]
     + [[select(group, "p"), f"xtrim.xoff{group}"] for group in ["hn", "0n", "1n", "2n", "3n"]],
     8, "top"),
    ("nmos", [["xmuxv"], ["xmuxt"], ["xtrim.xevb_n", "xtrim.xevd_n"], ["xtrim.xevd_load_n", "xtrim.xns_n"],
              [select("3p", "n")], [select("2p", "n")], [select("1p", "n"), select("0p", "n"), select("hp", "n")],
              ["xtrim.xinv0_n", "xtrim.xinv1_n"], ["xcaln", "xtrim.xinvh_n"], ["xtrim.xinv2_n", "xtrim.xinv3_n"],
              [select("hn", "n"), select("0n", "n"), select("1n", "n")], [select("2n", "n")], [select("3n", "n")],
              ["xmuxr"]], 8, "bottom"),
    ("nmos", [["xcb"], ["xs1"], ["xz1"], ["xevbn", "xevdn"], ["xd1", "xd2"], ["xtrim.xazb_n"]]
     + CELLS_LEFT + [["latch_low", "latch_high"]] + CELLS_RIGHT
     + [["xnsn", "xreln"], ["xz2"], ["xs2"]], 10, "top"),
    ("pmos", [["xmt"], ["xevbp", "xevdp"], ["xe"], ["xh1", "xh2"], ["xtrim.xazb_p"]]
     + RESETS_LEFT + [["pmos_latch_left", "pair_low", "pair_high", "pmos_latch_right"]] + RESETS_RIGHT
     + [["xqs"], ["xrelp", "xnsp"]], 9, "bottom"),
]
