# Gumtik

Gumtik is a 4-bit, 100 MS/s self-calibrating flash quantizer, delivered as hard IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is the fast peak-current and over-current quantizer on the shunt channel of a motor-drive gate driver. Fifteen offset-cancelling dynamic latch comparators compare the input (0.10 to 0.42 V, 20 mV LSB) with the taps of an rppd ladder. Each comparator stores its input devices' thresholds on its outputs before it evaluates, its gates stay driven through the input switches while the latch decides, and its tail is cut once its outputs have split. A start-up calibration trims each comparator's offset with a 4-bit coupling trim, which steps each output through overlap capacitance as the latch starts to regenerate. The comparator is drawn, and the converter's benches simulate its extracted netlist.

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

Each figure comes from the runs that had finished in the CI run on commit b6364ea (`bash .ci/run` on a clean clone, recorded in `doc/ci_runs.rst`), unless marked otherwise. That CI run had not ended when the figures were taken, so it gives no verdict here. The converter's benches simulate the extracted comparator with its parallel fingers merged (`make extracted`); signoff's own table labels these rows "on the schematic", although every run's netlist holds the merged extraction. Mismatch figures use 30 fixed-seed samples (offset) or 8 (calibrate) at taps 0.12 and 0.40 V. `doc/datasheet.rst` gives the same table with more detail.

| row (limit) | figure | source | status |
|---|---|---|---|
| ramp codes and monotonicity, every corner (16 codes, 0 reversals) | 16 codes, 0 reversals at tt, slow_cold and fast_hot | extracted comparator, ramp bench | met |
| power at tt, ladder excluded (1.2 mW) | 1.42 mW (1.96 mW at fast_hot, not held) | extracted comparator, ramp bench | missed after three attempts, pending |
| decision time, slow_cold, 3 mV (2.0 ns) | 1.50 / 1.78 ns (0.12 / 0.40 V) | extracted comparator, decision bench | met |
| offset sigma before trim (4 mV) | 2.65 / 2.38 mV tt, 2.39 / 3.10 mV slow_cold, 3.78 / 3.08 mV fast_hot (0.12 / 0.40 V) | extracted comparator, offset bench | met |
| residual offset after calibration (+-3 mV) | -1.22 to +1.03 mV over 48 runs | extracted comparator, calibrate bench | met |
| linearity after calibration, 200 draws, p95 (0.35 LSB) | 0.147 LSB at tt, 0.147 LSB at slow_cold, 0.132 LSB at fast_hot | model, on block simulations of the extracted comparator | met |
| SNDR near Nyquist, 5th percentile (24 dB, stretch) | 24.5 dB at tt, 25.0 dB at slow_cold, 23.7 dB at fast_hot | model | stretch goal missed at fast_hot, printed only |
| model against transistor thresholds at tt (2.0 mV) | 0.85 mV, the largest of the fifteen taps | extracted comparator in the converter, against the model | met |
| calibration time from reset release (20 us) | 1.365 us (137 cycles at 100 MHz) | logic bench (cocotb, Icarus) around the comparator model | met |
| logic bench checks, reset test (0, 0) | 0 of 306 checks failed, 0 of 62 outputs unknown after reset | logic bench, reset test (Icarus) | met |
| setup / hold slack, slow / fast corner, 5% derate; route violations (0 ns, 0) | 1.42 / 0.127 ns; 0 violations; cells 16,883 um2 | stock OpenROAD flow, extracted parasitics | met |
| trim steps, every corner and tap (1.3 to 2.6 mV, own rows) | 1.75 to 2.49 mV over every corner and tap (mean steps and steps from 7 to 8) | extracted comparator, trim bench | met |
| trim half step (0.3 to 0.7 steps, own row) | 0.39 to 0.64 steps | extracted comparator, trim bench | met |
| phase gap, swing and power (100 ps, 95%, 580 uW, own rows) | 157 ps at fast_hot, 100%, 184 uW at tt | schematic, phase bench | met |
| temperature change before recal | the model stays within 0.26 LSB for codes found at any of -40, 27 and 125 C used at any other, at tt (`make model-drift`, `doc/model_drift.rst`); slow_cold not run | model | recorded |
| crossings (phase, decision and trim benches) | every row met at the four crossing corners on commit 5f9d2d6, not run again on this core | schematic, `make crossings`, `doc/crossings.md` | recorded |
| comparator layout: DRC, LVS, extraction, LU.b and wide-metal spacing | 0 errors, match, passes, no violation; 8050 um2 | extracted layout, `signoff/gumtik_cmp.toml` and `make layout-check` | met |
| tail cut after the SR latch output, tt (0.15 ns, own row) | 0.45 ns | extracted comparator, charge bench, `signoff sim` on the tree of commit a0efa3f | missed, pending |
| one comparator's vdda charge a cycle, tt (400 fC, own row) | 679 fC | as above | missed, pending |

The calibrate bench builds the logic with 3 votes a bit instead of 31, because transistors are noiseless in a transient; the logic bench runs the 31-vote search around the comparator model with noise. The comparator's noise is an estimate from .noise (0.64 mV at tt), because ngspice has no periodic noise analysis. The curves are in `doc/`: the comparator's offset with and without pre-discharge on the same seeds (`offset_histogram.png`), decision time against overdrive (`decision_overdrive.png`), the model's DNL and INL (`model_linearity.png`), and the layout (`gumtik_cmp_layout.png`). The transfer curve in `doc/transfer_tt.png` was made on the first-cut comparator and is not regenerated.

Only a `signoff run` that ends in `SIGNOFF PASS` is signed off. Every row that is not met yet, and every part that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Using it

You need the tools of the chip machine: ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and netgen, and the `signoff` command, which is the project's sign-off and is required. Python 3 with the packages in `requirements.txt` (gdstk and cocotb among them) runs the measurement, model, layout and logic bench code.

| command | what it does |
|---|---|
| `make` | simulates the full-scale ramp at tt and writes `doc/transfer_tt.png` |
| `make test` | what CI runs: the pytest cases, the layout rule check, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the comparator with its trim into `build/gds/gumtik_cmp.gds` |
| `make layout-check` | measures LU.b and the wide-metal spacing rules on that GDS |
| `make extracted` | extracts the drawn comparator with Magic (`signoff extract`) and merges its parallel fingers into the netlist the converter simulates |
| `make tables` | gm/ID and delay tables for sg13_lv devices at tt, slow_cold and fast_hot, into `build/tables/` |
| `make trim-sweep` | thresholds at every trim code and the half step, at 0.12, 0.26 and 0.40 V, every corner, into `doc/trim_sweep.md` |
| `make crossings` | the phase, decision and trim benches at the crossings of the ranges, into `doc/crossings.md` |
| `make rtl` | compiles the calibration logic for Icarus |
| `make model-plot` | draws the model's DNL and INL over its 200 draws at tt into `doc/model_linearity.png`, from the model run that the last `signoff run` left |
| `make flow` | runs the calibration logic through the stock OpenROAD flow (ihp-sg13g2, sg13g2_stdcell) into `build/flow` and prints slack, violations and area |
| `make plots` | runs the offset benches with and without pre-discharge and the decision time against overdrive, and draws `doc/offset_histogram.png` and `doc/decision_overdrive.png` |
| `make model-drift` | runs the model bench at -40, 27 and 125 C (tt) and at -40 and 125 C (slow_cold), then calibrates the model at one temperature and converts at another, into `doc/model_drift.rst` |

`signoff sim signoff/gumtik.toml BENCH --corner tt` runs one bench at one corner while you work. The last line of `signoff run` is the verdict: only `SIGNOFF PASS` is signed off, `SIGNOFF OPEN` means that everything that failed is listed as pending.

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one subcircuit a file: ladder, bias, comparator, trim, phase generator, encoder (with the SR latch), and the converter `gumtik_adc` |
| `layout/` | the comparator's layout script, the kit PCells it uses, and the LU.b and wide-metal rule check |
| `rtl/` | the calibration logic `gumtik_cal` |
| `benches/` | ngspice testbenches: ramp, offset, decision, trim, calibrate, phase, charge, the converter's bisection for the agreement bench, and the curve benches, with the single-comparator set-up they share; the logic bench (cocotb) and the reset test of the calibration logic |
| `gumtik/` | Python code that turns a bench record into codes, thresholds, DNL and INL; the model of the converter (`model.py`) with its bench, the agreement bench and the temperature-change run; the finger merge of the extracted netlist; the datasheet plots |
| `flow/` | the OpenROAD flow configuration and script for the calibration logic |
| `sizing/` | the gm/ID and delay table generator |
| `signoff/` | the sign-off configurations (the converter, and the drawn comparator of kind analog), the locked limits and the pending list; `signoff/crossings/` holds the configuration that `make crossings` runs |
| `tests/` | pytest cases; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `doc/` | datasheet notes, design review and design notes |
