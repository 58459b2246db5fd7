# Gumtik comparator device table and floorplan
import re
import sys

# Schematic devices: name, type, w (um, all fingers), l (um), fingers, drain, gate, source
DEVICES = [
    # cal mux
    ("xcalp", "pmos", 0.3, 0.13, 1, "calb", "cal", "vdda"),
    ("xcaln", "nmos", 0.15, 0.13, 1, "calb", "cal", "vss"),
    ("xmuxv", "nmos", 8, 0.5, 1, "vsel", "calb", "vin"),
    ("xmuxt", "nmos", 8, 0.5, 1, "vsel", "cal", "tap"),
    ("xmuxr", "nmos", 8, 0.5, 1, "vref", "vdda", "tap"),

    # input switches and gate clamps
    ("xs1", "nmos", 2, 0.13, 1, "g1", "trk", "vsel"),
    ("xs2", "nmos", 2, 0.13, 1, "g2", "trk", "vref"),
    ("xz1", "nmos", 0.3, 0.13, 1, "g1", "az", "vss"),
    ("xz2", "nmos", 0.3, 0.13, 1, "g2", "az", "vss"),

    # input pair, headers, pre-discharge
    ("xmp1", "pmos", 8, 0.2, 4, "outn", "g1", "x"),
    ("xmp2", "pmos", 8, 0.2, 4, "outp", "g2", "x"),
    ("xh1", "pmos", 1, 0.13, 1, "x", "hdr_b", "vdda"),
    ("xh2", "pmos", 1, 0.13, 1, "x", "hdr_b", "vdda"),
    ("xd1", "nmos", 0.5, 0.13, 1, "x", "pd", "vss"),
    ("xd2", "nmos", 0.5, 0.13, 1, "x", "pd", "vss"),

    # tail, boost capacitor, cut and evaluate switches
    ("xmt", "pmos", 67.2, 0.35, 24, "t", "vbp", "vdda"),
    ("xcb", "nmos", 2, 2, 1, "vss", "t", "vss"),
    ("xcut", "pmos", 8, 0.13, 1, "tc", "cut", "t"),
    ("xe", "pmos", 8, 0.13, 1, "x", "evb", "tc"),

    # evaluate drivers
    ("xevbp", "pmos", 1.2, 0.13, 1, "evb", "ev", "vdda"),
    ("xevbn", "nmos", 0.6, 0.13, 1, "evb", "ev", "vss"),
    ("xevdp", "pmos", 1.2, 0.13, 1, "evd", "evb", "vdda"),
    ("xevdn", "nmos", 0.6, 0.13, 1, "evd", "evb", "vss"),
    ("xnsp", "pmos", 0.5, 0.13, 1, "ns", "evd", "vdda"),
    ("xnsn", "nmos", 8, 0.13, 1, "ns", "evd", "vss"),

    # PMOS latch release
    ("xrelp", "pmos", 0.3, 0.13, 1, "rel_b", "evd", "vdda"),
    ("xreln", "nmos", 0.3, 0.5, 1, "rel_b", "evd", "vss"),
    ("xqs", "pmos", 2, 0.13, 1, "xq", "rel_b", "x"),
    ("xmq1", "pmos", 2, 0.13, 1, "outn", "outp", "xq"),
    ("xmq2", "pmos", 2, 0.13, 1, "outp", "outn", "xq"),

    # NMOS latch
    ("xmn1", "nmos", 6, 0.5, 2, "outn", "outp", "ns"),
    ("xmn2", "nmos", 6, 0.5, 2, "outp", "outn", "ns"),

    # split detector and cut drive
    ("xsplp", "pmos", 0.3, 0.13, 1, "split_b", "evd", "vdda"),
    ("xspl1", "nmos", 0.15, 0.26, 1, "split_b", "outp", "outn"),
    ("xspl2", "nmos", 0.15, 0.26, 1, "split_b", "outn", "outp"),
    ("xcutp", "pmos", 0.3, 0.13, 1, "cut", "split_b", "vdda"),
    ("xcutn", "nmos", 0.15, 0.13, 1, "cut", "split_b", "vss"),
]

# Trim, local copy of ns and the middle node reset
DEVICES += [
    ("xtrim.xevb_p", "pmos", 1.2, 0.13, 1, "trim_evb", "ev", "vdda"),
    ("xtrim.xevb_n", "nmos", 0.6, 0.13, 1, "trim_evb", "ev", "vss"),
    ("xtrim.xevd_p", "pmos", 1.2, 0.13, 1, "trim_evd", "trim_evb", "vdda"),
    ("xtrim.xevd_n", "nmos", 0.6, 0.13, 1, "trim_evd", "trim_evb", "vss"),
    ("xtrim.xevd_load_p", "pmos", 0.3, 0.13, 1, "vdda", "trim_evd", "vdda"),
    ("xtrim.xevd_load_n", "nmos", 0.15, 1, 1, "vss", "trim_evd", "vss"),
    ("xtrim.xns_p", "pmos", 0.5, 0.13, 1, "ns_copy", "trim_evd", "vdda"),
    ("xtrim.xns_n", "nmos", 8, 0.13, 1, "ns_copy", "trim_evd", "vss"),
    ("xtrim.xazb_p", "pmos", 0.3, 0.13, 1, "az_b", "az", "vdda"),
    ("xtrim.xazb_n", "nmos", 0.15, 0.13, 1, "az_b", "az", "vss"),
]

# Bit complements, each as wide as the select gates it drives
INVERTER_W = {"0": 0.3, "1": 0.6, "2": 1.2, "3": 2.4, "h": 0.3}
for bit, width in INVERTER_W.items():
    control = "half" if bit == "h" else f"trim{bit}"
    DEVICES += [
        (f"xtrim.xinv{bit}_p", "pmos", width, 0.13, 1, f"{control}_b", control, "vdda"),
        (f"xtrim.xinv{bit}_n", "nmos", width / 2, 0.13, 1, f"{control}_b", control, "vss"),
    ]

# Step selects, one a bit and side. A step node on the outp side follows ns_copy while
# its control is high, one on the outn side while it is low, and the half unit the reverse.
SELECT_W = {"0": 0.3, "1": 0.6, "2": 1.2, "3": 2.4, "h": 0.15}
for bit, width in SELECT_W.items():
    control = "half" if bit == "h" else f"trim{bit}"
    for side, on, off in [("p", control, f"{control}_b"), ("n", f"{control}_b", control)]:
        if bit == "h":
            on, off = off, on
        group = bit + side
        DEVICES += [
            (f"xtrim.xsel{group}_n", "nmos", width, 0.13, 1, f"step_{group}", on, "ns_copy"),
            (f"xtrim.xsel{group}_p", "pmos", width, 0.13, 1, f"step_{group}", off, "ns_copy"),
            (f"xtrim.xoff{group}", "pmos", 0.15, 0.13, 1, f"step_{group}", on, "vdda"),
        ]

# Coupling devices on one middle node a side: the output device, the reset, the half
# unit, bit 3 in four wider fingers, and bits 0 to 2 drawn as binary counts of one unit
UNIT_W, UNIT_L = 0.44, 0.13
STEP_FINGERS = {"0": 1, "1": 2, "2": 4}
for side in "pn":
    middle = f"mid_{side}"
    DEVICES += [
        (f"xtrim.xout_{side}", "nmos", 9.9, 0.13, 1, middle, f"out{side}", middle),
        (f"xtrim.xreset_{side}", "pmos", 0.15, 0.13, 1, middle, "az_b", "vdda"),
        (f"xtrim.xsteph_{side}", "nmos", 0.26, 0.13, 1, middle, f"step_h{side}", middle),
        (f"xtrim.xstep3_{side}", "nmos", 3.86, 0.13, 1, middle, f"step_3{side}", middle),
    ]
    DEVICES += [(f"xtrim.xstep{bit}_{side}", "nmos", UNIT_W * count, UNIT_L, 1, middle, f"step_{bit}{side}", middle)
                for bit, count in STEP_FINGERS.items()]

# MIM capacitors: name, w, l (um), top plate, bottom plate
CAPACITORS = []

PORTS = ("vdda vss vin tap vbp cal half az hdr_b pd trk ev "
         "trim0 trim1 trim2 trim3 outp outn").split()


# Matched arrays drawn from fingers of several devices.
# Each finger is (owner device, gate net), and strips hold the source and drain nets.
# A dummy finger has its gate, source and drain on one net, so the match drops it.
def pair_row(first, second):
    """One row of the input pair's quad, first device then second, with a dummy finger at
    each end. The two rows cross, so the quad is common-centroid in two dimensions."""
    table = {row[0]: row for row in DEVICES}
    _, kind, w, length, fingers, *_ = table[first]
    each = fingers // 2
    owners = [table[first]] * each + [table[second]] * each
    source = owners[0][7]
    strips = [source]
    for index, owner in enumerate(owners):
        strips.append(owner[5] if index % 2 == 0 else source)
    gates = [(owner[0], owner[6]) for owner in owners]

    # Each dummy stands on its own diffusion with every terminal on vdda. Magic puts a
    # net's whole diffusion a second time on any device whose source and drain are that
    # net, so a dummy sharing the end strip would load x with a false junction.
    return dict(type=kind, finger_w=w / fingers, l=length, end_dummies="vdda",
                sd_order=[source, "vdda", owners[0][5], owners[-1][5]],
                strips=["vdda", "vdda"] + strips + ["vdda", "vdda"],
                gates=[("dummy", "vdda")] + gates + [("dummy", "vdda")])


def finger_ends(array):
    """Strip indices on either side of each gate, with end dummies on their own diffusion."""
    count = len(array["gates"])
    if not array.get("end_dummies"):
        return [(index, index + 1) for index in range(count)]
    return [(0, 1)] + [(index + 1, index + 2) for index in range(1, count - 1)] + [(count + 1, count + 2)]


def latch(first, second, source, kind, fingers):
    """A cross-coupled pair in one row, sources on the outer strips and each drain strip
    shared by two fingers of one device. Both outputs get the same drain diffusion."""
    table = {row[0]: row for row in DEVICES}
    _, _, w, length, *_ = table[first]
    owner = {"A": table[first], "B": table[second]}
    drains = (["A", "B", "B", "A"] * fingers)[:fingers]
    strips = [source]
    gates = []
    for key in drains:
        strips += [owner[key][5], source]
        gates += [(owner[key][0], owner[key][6])] * 2
    return dict(type=kind, finger_w=w / fingers, l=length, strips=strips, gates=gates)


def step_array(side):
    """Bits 0 to 2 of one side as one array of unit fingers on its middle node, bit 2 at
    the end that faces the axis once the outp side is mirrored."""
    order = ["0"] + ["1"] * 2 + ["2"] * 4
    return dict(type="nmos", finger_w=UNIT_W, l=UNIT_L, strips=[f"mid_{side}"] * (len(order) + 1),
                gates=[(f"xtrim.xstep{bit}_{side}", f"step_{bit}{side}") for bit in order])


ARRAYS = {
    "pair_low": pair_row("xmp1", "xmp2"),
    "pair_high": pair_row("xmp2", "xmp1"),
    "latch": latch("xmn1", "xmn2", "ns", "nmos", 2),
    "pmos_latch": latch("xmq1", "xmq2", "xq", "pmos", 2),
    "split": dict(type="nmos", finger_w=0.15, l=0.26, strips=["outn", "split_b", "outp"],
                  gates=[("xspl1", "outp"), ("xspl2", "outn")]),
    "steps_p": step_array("p"),
    "steps_n": step_array("n"),
}

# Track orders, None for an empty track. Each order was chosen so that outp and outn meet
# the same moving nets over the same length. An empty track keeps ns off the NMOS latch's
# output tracks, split_b's own track off the split detector's, and the PMOS latch's upper
# gate track off g2, the lowest gate track of the pair above.
ARRAYS["latch"].update(sd_order=["ns", None, "outn", "outp"])
ARRAYS["split"].update(sd_order=["outn", "outp", None, "split_b"])
ARRAYS["pmos_latch"].update(sd_order=["xq", "outn", "outp"], gate_order=["outp", "outn", None])

# Devices drawn with more fingers than the schematic gives, to keep rows low
FOLDS = {"xmuxv": 4, "xmuxt": 4, "xmuxr": 4, "xs1": 2, "xs2": 2, "xe": 4, "xcut": 4, "xnsn": 4,
         "xtrim.xout_p": 3, "xtrim.xout_n": 3, "xtrim.xns_n": 4, "xtrim.xstep3_p": 4, "xtrim.xstep3_n": 4, "xtrim.xsel3p_n": 2, "xtrim.xsel3p_p": 2,
         "xtrim.xsel3n_n": 2, "xtrim.xsel3n_p": 2}


def select(group, kind):
    return f"xtrim.xsel{group}_{kind}"


# Rows from the bottom up: well type, columns, the column centred on the block's axis,
# and the row edge the columns are pushed to. A column stacks its units upward, each one
# after the first mirrored. The NMOS latch and the split detector are the core column on
# the axis, with the PMOS latch and the input pair straight above, so each output is one
# straight Metal3 line. The evaluate drivers sit with the devices on evd at the right.
# Each output device stands beside the core on its own output's side. Its middle node
# drops to the step array under it, and that array's gates face the selects and resets
# in the two lower rows, so no step node comes near the outputs. The local ns copy sits
# on the axis between the two step arrays, with the middle-node reset inverter, so that
# az_b reaches both resets on a short track.
ROWS = [
    ("pmos", [["xtrim.xinv0_p", "xtrim.xinv1_p"],
              [select("hn", "p"), "xtrim.xoffhn", select("0n", "p"), "xtrim.xoff0n", select("1n", "p"), "xtrim.xoff1n"],
              [select("2n", "p"), "xtrim.xoff2n", select("3n", "p"), "xtrim.xoff3n"], ["xtrim.xreset_n"],
              ["xtrim.xevb_p", "xtrim.xevd_p", "xtrim.xevd_load_p", "xtrim.xns_p", "xtrim.xazb_p"],
              ["xtrim.xreset_p"], [select("2p", "p"), "xtrim.xoff2p", select("3p", "p"), "xtrim.xoff3p"],
              [select("hp", "p"), "xtrim.xoffhp", select("0p", "p"), "xtrim.xoff0p", select("1p", "p"), "xtrim.xoff1p"],
              ["xtrim.xinv2_p", "xtrim.xinv3_p"], ["xcalp", "xtrim.xinvh_p"]], 4, "top"),
    ("nmos", [["xmuxv"], ["xmuxt"], ["xtrim.xinv0_n", "xtrim.xinv1_n"],
              [select("hn", "n"), select("0n", "n"), select("1n", "n")], [select("2n", "n"), select("3n", "n")],
              ["xtrim.xsteph_n", "steps_n", "xtrim.xstep3_n"],
              ["xtrim.xevb_n", "xtrim.xevd_n", "xtrim.xevd_load_n", "xtrim.xns_n", "xtrim.xazb_n"],
              ["xtrim.xsteph_p", "steps_p", "xtrim.xstep3_p"],
              [select("2p", "n"), select("3p", "n")], [select("hp", "n"), select("0p", "n"), select("1p", "n")],
              ["xtrim.xinv2_n", "xtrim.xinv3_n"], ["xcaln", "xtrim.xinvh_n"], ["xmuxr"]],
     6, "bottom"),
    ("nmos", [["xcb"], ["xcutn"], ["xd1", "xd2"], ["xs1", "xz1"],
              ["xtrim.xout_n"], ["latch", "split"], ["xtrim.xout_p"], ["xs2", "xz2"], ["xnsn"], ["xreln"],
              ["xevbn", "xevdn"]], 5, "top"),
    ("pmos", [["xmt"], ["xcutp"], ["xcut", "xe"], ["xh1", "xh2"],
              ["pmos_latch", "pair_low", "pair_high"],
              ["xqs"], ["xrelp", "xnsp", "xsplp"], ["xevbp", "xevdp"]], 4, "bottom"),
]

# PMOS rows whose tap rail runs along the top, so that the channel below meets the units
TOP_RAIL = {3}

# Units drawn the other way up from the column's rule. The half units, and so the step
# devices stacked over them, get their gates below and strips above, and the upper pair row keeps
# its strips below, so that both pair rows meet the outputs and x in the middle of the pair.
FLIPPED = {"xtrim.xsteph_p", "xtrim.xsteph_n", "pair_high"}

# Units on the outp side drawn as mirror images of their outn twins, and units on the axis
HMIRROR = {"xs2", "xz2", "xtrim.xout_p", "xtrim.xreset_p", "xtrim.xsteph_p", "steps_p", "xtrim.xstep3_p"}
HMIRROR |= {f"xtrim.x{kind}{bit}p{end}" for bit in "0123h" for kind, end in [("sel", "_n"), ("sel", "_p"), ("off", "")]}
AXIS = {"latch", "split", "pmos_latch", "pair_low", "pair_high"}

# Columns whose drops take the even grid, so that each output runs as one straight Metal3
# line from the NMOS latch to the input pair, and ns_copy drops on the axis
ALIGNED = {"pair_low", "xtrim.xns_n"}

# Tracks drawn as far to one side of the axis as to the other. In each pair row one
# output track runs beside the vdda track, the short one in the lower row and the long
# one in the upper, so both are drawn full width.
BALANCED = {"pair_low": {"outn"}, "pair_high": {"outp"}}


def twin(name):
    """The unit mirrored about the axis from a unit of one side."""
    swap = {"p": "n", "n": "p"}
    core = {"xs1": "xs2", "xs2": "xs1", "xz1": "xz2", "xz2": "xz1"}
    if name in core:
        return core[name]
    if name in AXIS:
        return name
    for pattern in (r"^(steps_)([pn])$", r"^(xtrim\.x(?:out|reset|steph|step3)_)([pn])$", r"^(xtrim\.x(?:sel|off)[0-3h])([pn])"):
        match = re.match(pattern, name)
        if match:
            return name[:match.start(2)] + swap[match.group(2)] + name[match.end(2):]
    sys.exit(f"{name} has no twin")
