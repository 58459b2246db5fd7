# Gumtik

Gumtik is a 4-bit, 100 MS/s self-calibrating flash quantizer, delivered as hard IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is the fast peak-current and over-current quantizer on the shunt channel of a motor-drive gate driver. Fifteen offset-cancelling dynamic latch comparators compare the input (0.10 to 0.42 V, 20 mV LSB) with the taps of an rppd ladder. Each comparator stores its input devices' thresholds on its outputs before it evaluates, and its gates stay driven through the input switches while the latch decides. A start-up calibration trims each comparator's offset with a 4-bit MOS-capacitor array on its outputs. The array landed today is the first cut, which gives no usable step; a coupling-cell trim that meets the step rule on the schematic is recorded in the design notes.

```
 vin ─────────────────────────────┬──────── ... ───┐
 vrefh ─┐                         │                │
     ┌──┴──────────┐ tap1..tap15 ┌┴─────────┐   ┌──┴───────┐ outp/outn x15 ┌──────────────┐
     │gumtik_ladder├────────────►│gumtik_cmp│x15│gumtik_cmp├──────────────►│gumtik_encoder├─► d[3:0]
     └──┬──────────┘             │ +trim    │   │  (k=15)  │               │ SR, bubble,  ├─► therm[15:1]
 vrefl ─┘     gumtik_bias ─ vbp ►│          │   └──────────┘               │ one-hot ROM  │
                                 └────▲─────┘                              └──────┬───────┘
 clk ─► gumtik_phase ─ az hdr_b pd trk ev srl ┘ (to all 15 and the SR latches)   │ therm
 rst_n, recal ─► gumtik_cal (SystemVerilog) ◄─────────────────────────────────────┘
                  └─► cal, trim[15:1][3:0], done
```

## Results

Unless marked otherwise, each figure comes from one whole `signoff run signoff/gumtik.toml` on the working tree of commit 19f025c, before its half-step guard in the trim bench (40 minutes on 8 cores shared with other runs) (the converter rows) or `signoff run signoff/gumtik_cmp.toml` (the drawn comparator). Converter figures come from the schematic: the comparator is drawn, but its extracted netlist misses the decision time, so it is not yet the comparator that the converter simulates. Mismatch figures use 30 fixed-seed samples (offset) or 8 (calibrate) at taps 0.12 and 0.40 V.

| row (limit) | figure | source | status |
|---|---|---|---|
| ramp codes and monotonicity, tt (16 codes, 0 reversals) | 16, 0 | schematic, ramp bench | met |
| ramp codes and monotonicity, every corner | 16 codes and 0 reversals at tt, slow_cold and fast_hot | schematic, ramp bench | met |
| power at tt, ladder excluded (1.2 mW) | 1.10 mW (1.71 mW at fast_hot, not held) | schematic, ramp bench | met |
| offset sigma before trim (4 mV) | tt 2.44 / 2.32 mV, slow_cold 2.49 / 2.79 mV, fast_hot 3.15 / 2.71 mV (0.12 / 0.40 V); the 2.5 mV stretch is missed at three of six points | schematic, offset bench | met on the schematic; not extracted |
| decision time, slow_cold, 3 mV (2.0 ns) | 1.81 / 1.94 ns (0.12 / 0.40 V) on the schematic; extracted 2.67 ns at 0.12 V, no decision at 0.40 V | schematic, decision bench; extracted layout, `signoff/gumtik_cmp.toml` | missed on the extracted layout, pending |
| residual offset after calibration (+-3 mV) | -5.55 to +5.18 mV over 41 of 48 runs, no threshold within 6 mV in 7 | schematic, calibrate bench | missed, pending |
| trim steps, every corner and tap (1.3 to 2.6 mV, half step 0.3 to 0.7, own rows) | mean steps of -0.56 to +0.39 mV a code with the first-cut array | schematic, trim bench | step minimum and half step missed, pending; the step maximum is met only because the steps are small |
| phase gap, every corner (100 ps, own row) | 103.9 ps at fast_hot, up to 309 ps | schematic, phase bench | met |
| phase line swing, every corner (95% of the supply, own row) | 100% at every corner | schematic, phase bench | met |
| phase generator power, tt (580 uW, own row) | 219 uW | schematic, phase bench | met |
| comparator layout: DRC, LVS, extraction, LU.b and wide-metal spacing | 0 errors, match, passes, no violation | extracted layout, `signoff/gumtik_cmp.toml` and `make layout-check` | met |
| linearity, SNDR, model agreement | not built yet | model | pending |
| calibration time, logic checks, reset, slack, routing | not built yet | logic | pending |

The trim of this release is the first-cut array, which gives no usable step, so calibration cannot remove the offset. A coupling-cell trim met the step rule at eight of nine corner and tap points on the schematic, but it made the converter too large for the ramp to finish in CI; `doc/design_notes.rst` records it. The calibrate bench builds the logic with 3 votes a bit instead of 31, because transistors are noiseless in a transient.

The transfer curve of the typical ramp is in `doc/transfer_tt.png` (schematic, ramp bench at tt, made on the first-cut comparator and not regenerated since). The layout of the comparator is in `doc/gumtik_cmp_layout.png`.

Only a `signoff run` that ends in `SIGNOFF PASS` is signed off. The run today ends in `SIGNOFF OPEN`: every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Using it

You need the tools of the chip machine: ngspice 45, Icarus Verilog, Yosys, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and netgen, and the `signoff` command, which is the project's sign-off and is required. Python 3 with the packages in `requirements.txt` (gdstk among them) runs the measurement and layout code.

| command | what it does |
|---|---|
| `make` | simulates the full-scale ramp at tt and writes `doc/transfer_tt.png` |
| `make test` | what CI runs: the pytest cases, the layout rule check, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the comparator with its trim into `build/gds/gumtik_cmp.gds` |
| `make layout-check` | measures LU.b and the wide-metal spacing rules on that GDS |
| `make tables` | gm/ID and delay tables for sg13_lv devices at tt, slow_cold and fast_hot, into `build/tables/` |
| `make trim-sweep` | thresholds at every trim code and the half step, at 0.12, 0.26 and 0.40 V, every corner, into `doc/trim_sweep.md` |
| `make crossings` | the phase, decision and trim benches at the crossings of the ranges, into `doc/crossings.md` |
| `make rtl` | compiles the calibration logic for Icarus |

`signoff sim signoff/gumtik.toml BENCH --corner tt` runs one bench at one corner while you work. The last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that everything that failed is listed as pending.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: ladder, bias, comparator, trim, phase generator, encoder (with the SR latch), and the converter `gumtik_adc` |
| `layout/` | the comparator's layout script, the kit PCells it uses, and the LU.b and wide-metal rule check |
| `rtl/` | the calibration logic `gumtik_cal` |
| `benches/` | ngspice testbenches: ramp, offset, decision, trim, calibrate, phase, with the single-comparator set-up they share |
| `gumtik/` | Python code that turns a bench record into codes, thresholds, DNL and INL |
| `sizing/` | the gm/ID and delay table generator |
| `signoff/` | the sign-off configurations (the converter, and the drawn comparator of kind analog), the locked limits and the pending list; `signoff/crossings/` holds the configuration that `make crossings` runs |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/` | datasheet notes, design review and design notes |
