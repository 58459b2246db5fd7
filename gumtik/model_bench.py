"""Gumtik model bench"""

import json
import os
import re
import sys

import numpy as np

from . import model
from .spice_run import SpiceError, NUMBER, deck, environment, inline, run_all, value

TRIM_TAPS = (0.12, 0.26, 0.40)
KICK_TAPS = (1, 8, 15)
JOBS = 3

# Noise bandwidth 1 / (2 T) of an integration over T = 0.2 ns, shorter than the
# pair's integration before the latch regenerates, so the estimate errs high.
NOISE_BANDWIDTH_HZ = 2.5e9


def ladder_deck(header, netlist):
    body = """
vvss vss 0 0
vrefh_source refh_source 0 {vrefh}
rrefh refh_source vrefh 10
vrefl_source refl_source 0 {vrefl}
rrefl refl_source vrefl 10
xladder vrefh vrefl vss tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 gumtik_ladder

.control
set num_threads=1
op
print v(vrefl) v(vrefh)
print v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)
print v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15)
.endc
.end"""
    return deck("Gumtik ladder taps", header, netlist, body)


def trim_deck(header, netlist, vcm):
    """The trim bench's set-up, searching each bit's code, at one tap voltage."""
    text = inline("benches/trim_bits.sp").split("\n", 1)[1]
    text = text.replace(".include benches/comparator_setup.inc", inline("benches/comparator_setup.inc"))
    text = text.replace(".include benches/static_trim.inc", inline("benches/static_trim.inc"))
    if ".include" in text:
        raise SpiceError("the trim bench includes a file the model bench does not inline")
    return deck(f"Gumtik trim steps at {vcm} V", header, netlist, f".param vcm={vcm}\n{text}")


def noise_deck(header, netlist):
    """The comparator held in evaluation at mid-scale, its latch balanced."""
    body = f"""
.param vcm=0.26
vvdda vdda 0 {{vdd}}
vvss vss 0 0
vinput input_source 0 dc {{vcm}} ac 1
rinput input_source vin 50
vtap tap_source 0 {{vcm}}
rtap tap_source tap 200
xctap tap vss cap_cmim w=55u l=55u
xbias vdda vss vbp gumtik_bias
vcal cal 0 0
vhalf half 0 0
vaz az 0 0
vhdr hdr_b 0 {{vdd}}
vpd pd 0 0
vtrk trk 0 {{vdd}}
vev ev 0 {{vdd}}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 {{vdd}}
xcmp vdda vss vin tap vbp cal half az hdr_b pd trk ev trim0 trim1 trim2 trim3 outp outn gumtik_cmp

* Start split_b high and cut low, as they are before the outputs part. Left
* alone, the operating point finds split_b leaked low and the tail cut.
.nodeset v(xcmp.split_b)={{vdd}} v(xcmp.cut)=0

.control
set num_threads=1
op
let tail_on = v(xcmp.cut) lt v(vdda) / 2
let balance = abs(v(outp) - v(outn))
echo "tail_on = $&tail_on"
echo "balance = $&balance"
noise v(outp,outn) vinput dec 20 1e3 {NOISE_BANDWIDTH_HZ:g}
setplot noise2
let noise_v = inoise_total
echo "noise_v = $&noise_v"
.endc
.end"""
    return deck("Gumtik comparator noise estimate", header, netlist, body)


def ladder_figures(log, vrefl, vrefh):
    def node(name):
        match = re.search(rf"^\s*v\({name}\)\s*=\s*({NUMBER})", log, re.MULTILINE)
        if not match:
            raise SpiceError(f"no operating point for {name} in the ladder run")
        return float(match.group(1))

    taps = np.array([node(f"tap{k}") for k in range(1, 16)])
    return (node("vrefl"), node("vrefh")), taps


def trim_point(log, vcm):
    match = re.search(r"thresholds at codes 8, 0, 1, 2, 4, 15 and at 8 with the half step \(mV\):(.*)$", log, re.MULTILINE)
    if not match:
        line = re.search(r"^trim: .*$", log, re.MULTILINE)
        raise SpiceError(f"trim at {vcm} V gave no thresholds: {line.group(0) if line else 'no message'}")
    values = [float(text) / 1000 for text in re.findall(NUMBER, match.group(1))]
    if len(values) != 7:
        raise SpiceError(f"trim at {vcm} V printed {len(values)} thresholds, expected 7")
    code8, code0, code1, code2, code4, code15, code8_half = values
    return model.TrimPoint(vcm, code0, code1, code2, code4, code8, code15, code8_half)


def noise_figure(log):
    if value(log, "tail_on") != 1:
        raise SpiceError("noise operating point has the tail cut")
    if value(log, "balance") > 1e-3:
        raise SpiceError("noise operating point is not balanced")
    return value(log, "noise_v")


def block_figures(directory, header, netlist, kick_thresholds):
    vrefl = float(os.environ.get("SIGNOFF_VREFL", "nan"))
    vrefh = float(os.environ.get("SIGNOFF_VREFH", "nan"))
    if not np.isfinite(vrefl) or not np.isfinite(vrefh):
        raise SpiceError("SIGNOFF_VREFL and SIGNOFF_VREFH are not set")

    decks = {"ladder": ladder_deck(header, netlist), "noise": noise_deck(header, netlist)}
    for vcm in TRIM_TAPS:
        decks[f"trim_{vcm:.2f}"] = trim_deck(header, netlist, vcm)
    logs = run_all(directory, decks, JOBS)

    ends, taps = ladder_figures(logs["ladder"], vrefl, vrefh)
    trim = [trim_point(logs[f"trim_{vcm:.2f}"], vcm) for vcm in TRIM_TAPS]
    noise_v = noise_figure(logs["noise"])

    kick_taps = np.array(KICK_TAPS)
    measured = kick_thresholds(directory / "kick", kick_taps)
    figures = model.BlockFigures(vrefl, vrefh, ends, taps, trim, noise_v, kick_taps, np.zeros(len(kick_taps)))
    _, _, offset = figures.trim_at(taps[kick_taps - 1])
    figures.kick_v = measured - (taps[kick_taps - 1] + offset)
    return figures


def save(figures, path):
    record = {
        "vrefl": figures.vrefl, "vrefh": figures.vrefh, "ladder_ends": list(figures.ladder_ends),
        "taps": figures.taps.tolist(), "noise_v": figures.noise_v,
        "trim": [point.__dict__ for point in figures.trim],
        "kick_taps": figures.kick_taps.tolist(), "kick_v": figures.kick_v.tolist(),
    }
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(path):
    record = json.loads(path.read_text())
    return model.BlockFigures(
        record["vrefl"], record["vrefh"], tuple(record["ladder_ends"]), np.array(record["taps"]),
        [model.TrimPoint(**point) for point in record["trim"]], record["noise_v"],
        np.array(record["kick_taps"]), np.array(record["kick_v"]))


def report(figures, result, sndr):
    print(f"taps_first_last_mv = {1000 * figures.taps[0]:.3f} {1000 * figures.taps[-1]:.3f}")
    for point in figures.trim:
        weights = " ".join(f"{1000 * weight:.3f}" for weight in point.weights)
        print(f"trim at {point.vcm} V: bit weights {weights} mV, half step {1000 * point.half_step:.3f} mV, "
              f"code 8 at {1000 * point.code8:+.3f} mV")
    kicks = " ".join(f"{1000 * kick:+.3f}" for kick in figures.kick_v)
    print(f"converter kick at taps {list(figures.kick_taps)}: {kicks} mV")
    print(f"noise_uv = {1e6 * figures.noise_v:.1f}")
    print(f"codes_at_ends = {int(np.sum((result.codes == 0) | (result.codes == 15)))}")
    print(f"linearity_median_lsb = {np.median(result.worst_lsb):.4f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"linearity_p95_lsb = {result.linearity_p95_lsb:.4f}")
    print(f"sndr_db = {np.percentile(sndr, 5):.3f}")


def kick_runner():
    """Converter thresholds at code 8 on the kick taps, one after another in one run."""
    from .agreement import measure

    # One run shares its five settling cycles among the three taps: 29 conversions
    # against 39 for a run a tap, whose extra processes only queued on a full machine.
    def thresholds(folder, tap_numbers):
        return measure([8] * 15, folder, 1, taps=list(tap_numbers))
    return thresholds


def main():
    header, netlist, directory = environment()
    print(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: ladder, trim, noise and kick runs", flush=True)
    figures = block_figures(directory, header, netlist, kick_runner())
    save(figures, directory / "figures.json")
    print(f"model: {model.DRAWS} offset draws at {1000 * model.OFFSET_SIGMA_V} mV, seed {model.SEED}", flush=True)
    result = model.run(figures)
    sndr = model.sndr_draws(figures, result)
    report(figures, result, sndr)


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
