# Gumtik

Gumtik is a 4-bit, 100 MS/s self-calibrating flash quantizer, delivered as hard IP on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, -40 to 125 C). It is the fast peak-current and over-current quantizer on the shunt channel of a motor-drive gate driver. Fifteen offset-cancelling dynamic latch comparators compare the input (0.10 to 0.42 V, 20 mV LSB) with the taps of an rppd ladder. Each comparator stores its input devices' thresholds on its outputs before it evaluates, and its gates stay driven through the input switches while the latch decides. A start-up calibration trims each comparator's offset with a 4-bit array of MOS coupling cells, which step one output as the NMOS latch is released.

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

Figures come from the schematic with estimated wire loads; the comparator is not drawn yet. Unless marked otherwise, each comes from the CI run of `make test` on a clean clone (commit 825f5ad, `signoff run signoff/gumtik.toml`, 45 minutes on 8 cores). Mismatch figures use 30 fixed-seed samples (offset) or 8 (calibrate) at taps 0.12 and 0.40 V.

| row (limit) | figure | source | status |
|---|---|---|---|
| ramp codes, tt (16) | 16 | schematic, ramp bench | met |
| ramp monotonic, tt (0 reversals) | 0 | schematic, ramp bench | met |
| ramp codes, every corner (16) | tt 16, fast_hot 16, slow_cold 15 | schematic, ramp bench | missed, pending |
| ramp monotonic, every corner (0) | tt 0, fast_hot 0, slow_cold 1 | schematic, ramp bench | missed, pending |
| power at tt, ladder excluded (1.2 mW) | 0.66 mW | schematic, ramp bench | met |
| offset sigma before trim (4 mV) | tt 2.94 / 2.59 mV, fast_hot 4.24 / 2.52 mV (0.12 / 0.40 V); slow_cold not a threshold | schematic, offset bench | missed, pending; not extracted |
| decision time, slow_cold (2.0 ns) | 3.53 ns at 0.12 V, no decision at 0.40 V | schematic, decision bench | missed, pending; not extracted |
| residual offset after calibration (3 mV) | up to 10.7 mV (fast_hot, 0.12 V) | schematic, calibrate bench | missed, pending |
| phase gap, every corner (100 ps, own row) | tt 214 ps, slow_cold 334 ps, fast_hot 158 ps | schematic, phase bench | met |
| sample window, slow_cold (0.5 ns, own row) | 0.58 ns | schematic, phase bench | met |
| phase generator power, tt (580 uW, own row) | 169 uW | schematic, phase bench | met |
| linearity, SNDR, model agreement | not built yet | model | pending |
| calibration time, logic checks, reset, slack, routing | not built yet | logic | pending |

At slow_cold the comparator does not decide a small overdrive before srl falls, so most offset and calibrate samples there end their bisection near zero. Those figures are printed by the run but are not thresholds. The calibrate bench builds the logic with 3 votes a bit instead of 31, because transistors are noiseless in a transient.

The transfer curve of the typical ramp is in `doc/transfer_tt.png` (schematic, ramp bench at tt, from `signoff sim` before the CI run). The trim sweep is recorded in `doc/trim_sweep.md` (schematic, `make trim-sweep`).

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
