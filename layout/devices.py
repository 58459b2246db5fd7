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

    # trim bit complements
    ("xtrim.xi0p", "pmos", 0.3, 0.13, 1, "trim_b0", "trim0", "vdda"),
    ("xtrim.xi0n", "nmos", 0.15, 0.13, 1, "trim_b0", "trim0", "vss"),
    ("xtrim.xi1p", "pmos", 0.3, 0.13, 1, "trim_b1", "trim1", "vdda"),
    ("xtrim.xi1n", "nmos", 0.15, 0.13, 1, "trim_b1", "trim1", "vss"),
    ("xtrim.xi2p", "pmos", 0.3, 0.13, 1, "trim_b2", "trim2", "vdda"),
    ("xtrim.xi2n", "nmos", 0.15, 0.13, 1, "trim_b2", "trim2", "vss"),
    ("xtrim.xi3p", "pmos", 0.3, 0.13, 1, "trim_b3", "trim3", "vdda"),
    ("xtrim.xi3n", "nmos", 0.15, 0.13, 1, "trim_b3", "trim3", "vss"),
    ("xtrim.xicp", "pmos", 0.3, 0.13, 1, "trim_calb", "half", "vdda"),
    ("xtrim.xicn", "nmos", 0.15, 0.13, 1, "trim_calb", "half", "vss"),

    # trim capacitors, outp side
    ("xtrim.xcp0", "nmos", 0.3, 0.13, 1, "outp", "trim0", "outp"),
    ("xtrim.xcp1", "nmos", 0.6, 0.13, 2, "outp", "trim1", "outp"),
    ("xtrim.xcp2", "nmos", 1.2, 0.13, 4, "outp", "trim2", "outp"),
    ("xtrim.xcp3", "nmos", 2.4, 0.13, 8, "outp", "trim3", "outp"),
    ("xtrim.xcph", "nmos", 0.15, 0.13, 1, "outp", "trim_calb", "outp"),

    # trim capacitors, outn side
    ("xtrim.xcn0", "nmos", 0.3, 0.13, 1, "outn", "trim_b0", "outn"),
    ("xtrim.xcn1", "nmos", 0.6, 0.13, 2, "outn", "trim_b1", "outn"),
    ("xtrim.xcn2", "nmos", 1.2, 0.13, 4, "outn", "trim_b2", "outn"),
    ("xtrim.xcn3", "nmos", 2.4, 0.13, 8, "outn", "trim_b3", "outn"),
    ("xtrim.xcnh", "nmos", 0.15, 0.13, 1, "outn", "half", "outn"),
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


def trim_half(side, half_unit):
    """One half of a trim side in 0.15 um fingers, bit 3 spread evenly, the half unit in the middle."""
    if side == "outp":
        bits = {3: ("xtrim.xcp3", "trim3"), 2: ("xtrim.xcp2", "trim2"),
                1: ("xtrim.xcp1", "trim1"), 0: ("xtrim.xcp0", "trim0")}
        half = ("xtrim.xcph", "trim_calb")
    else:
        bits = {3: ("xtrim.xcn3", "trim_b3"), 2: ("xtrim.xcn2", "trim_b2"),
                1: ("xtrim.xcn1", "trim_b1"), 0: ("xtrim.xcn0", "trim_b0")}
        half = ("xtrim.xcnh", "half")
    order = [3, 2, 3, 1, 3, 2, 3, 0, None, 3, 2, 3, 1, 3, 2, 3]
    gates = [bits[bit] if bit is not None else (half if half_unit else ("dummy", side))
             for bit in order]
    return dict(type="nmos", finger_w=0.15, l=0.13, strips=[side] * 17, gates=gates)


# Trim sides split in halves, stacked outn, outp, outp, outn under the latch
ARRAYS.update({
    "trim_outp_left": trim_half("outp", True),
    "trim_outn_left": trim_half("outn", False),
    "trim_outn_right": trim_half("outn", True),
    "trim_outp_right": trim_half("outp", False),
})

# Devices drawn with more fingers than the schematic gives, to keep rows low
FOLDS = {"xmuxv": 4, "xmuxt": 4, "xmuxr": 4, "xs1": 2, "xs2": 2, "xe": 2, "xnsn": 2}

# Rows from the bottom up: well type, columns, the column centred on the block's axis,
# and the row edge the columns are pushed to. A column stacks its units upward, each one
# after the first mirrored. The trim halves and the NMOS latch form one column on the
# axis, and the PMOS latch and the input pair another straight above it, so each output
# is a vertical Metal3 drop per column joined by a short channel stub. Devices on x, ns
# and the release sit in the columns next to the axis. A row of kind "mim" lies over
# the row below its channel.
ROWS = [
    ("pmos", [["xtrim.xi0p"], ["xtrim.xi1p"], ["xtrim.xicp"], ["xcalp"],
              ["xtrim.xi2p"], ["xtrim.xi3p"]], 3, "top"),
    ("nmos", [["xmuxv"], ["xmuxt"], ["xtrim.xi0n"], ["xtrim.xi1n"], ["xtrim.xicn"], ["xcaln"],
              ["xtrim.xi2n"], ["xtrim.xi3n"], ["xmuxr"]], 5, "bottom"),
    ("nmos", [["xcb"], ["xs1"], ["xz1"], ["xevbn", "xevdn"], ["xd1", "xd2"],
              ["trim_outn_left", "trim_outp_left", "trim_outp_right", "trim_outn_right",
               "latch_low", "latch_high"], ["xnsn", "xreln"], ["xz2"], ["xs2"]], 5, "top"),
    ("pmos", [["xmt"], ["xevbp", "xevdp"], ["xe"], ["xh1", "xh2"],
              ["pmos_latch_left", "pair_low", "pair_high", "pmos_latch_right"],
              ["xqs"], ["xrelp", "xnsp"]], 4, "bottom"),
]
