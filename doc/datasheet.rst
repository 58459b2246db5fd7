Gumtik datasheet
================

Gumtik is a 4-bit, 100 MS/s flash quantizer for the shunt channel of a motor-drive gate
driver, built as hard IP on IHP SG13G2 with sg13_lv devices. Fifteen offset-cancelling
latch comparators compare the input with the taps of a 16-segment rppd ladder between
vrefl and vrefh. Each comparator stores its own input devices' thresholds on its outputs
before it evaluates, so the input pair's threshold mismatch cancels, and its gates stay
driven through their input switches while the latch decides. A cut switch in series with
each tail opens once its outputs have split, so a comparator draws its tail current only
through the decision. The offset that remains is trimmed at start-up by a 4-bit coupling
trim on each comparator's outputs, which steps each output through overlap capacitance as
the latch starts to regenerate, set by the calibration logic ``gumtik_cal``.

The comparator with its trim is drawn, passes DRC and LVS, and the converter's benches
simulate its extracted netlist. Each figure names its run and source.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Supply (vdda, vddd, one level)
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - Input window
     - vrefl = 0.10 V to vrefh = 0.42 V, 20 mV LSB
   * - Thresholds
     - tap k = vrefl + k x 20 mV, k = 1 to 15
   * - Sample rate
     - 100 MS/s, one clock
   * - Latency
     - the code of the conversion sampled after a rising clock edge is valid until the
       next rising edge, from 4 ns after that edge at tt. At slow_cold the code of an
       input near a threshold settles later than 4 ns after the edge, so take it at the
       next rising edge

Ports of gumtik_adc
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - vdda, vddd, vss
     - supply
     - comparators, bias and ladder decoupling on vdda; phase generator, SR latches and
       encoder on vddd
   * - vin
     - in
     - input, 0.10 to 0.42 V; outside the window the code saturates at 0 or 15
   * - vrefh, vrefl
     - in
     - ladder ends, driven from outside (the benches use 10 ohm sources)
   * - clk
     - in
     - 100 MHz CMOS clock; the input is sampled as the latch starts to regenerate, about
       1.0 ns after the rising edge at tt
   * - cal
     - in
     - 1 puts each comparator's own tap on both inputs and adds the half-step trim, which
       lowers the threshold by half a step so that the search rounds to the nearest code
   * - trim1_0 to trim15_3
     - in
     - trim bits, comparator k bit b; a higher code raises that comparator's threshold
   * - d0 to d3
     - out
     - binary code, d3 the MSB
   * - therm1 to therm15
     - out
     - latched decisions, 1 when vin is above tap k

Timing
------

The phase generator derives six lines from the clock. Edges are given in ns after the
rising clock edge, at the farthest comparator's pin with the 15 comparators' and SR
latches' pins on each line (phase bench, schematic, ``signoff run`` on the tree of commit
030c86d). With the shorter input switches trk is lighter than ev and now falls 10 to 20 ps
before it, 0.3 to 0.5 ns after the SR latches have closed.

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - slow_cold
     - fast_hot
   * - az falls, pd falls
     - 0.21, 0.19
     - 0.31, 0.29
     - 0.16, 0.15
   * - trk rises (gates track vin and tap)
     - 0.43
     - 0.66
     - 0.32
   * - ev rises
     - 0.98
     - 1.46
     - 0.76
   * - srl falls (SR latches close)
     - 5.29
     - 5.43
     - 5.22
   * - trk falls, ev falls
     - 5.59, 5.61
     - 5.91, 5.93
     - 5.45, 5.46
   * - az rises, headers on
     - 5.86, 5.97
     - 6.32, 6.50
     - 5.65, 5.73
   * - headers off, pd rises
     - 7.45, 7.71
     - 8.23, 8.64
     - 7.22, 7.41

Ports of gumtik_cal
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - in
     - 1
     - converter clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low, released through a two-stage synchroniser
   * - recal
     - in
     - 1
     - one-cycle request for a new calibration
   * - therm
     - in
     - 15
     - comparator decisions, sampled on the falling clock edge
   * - cal
     - out
     - 1
     - calibration mode
   * - trim
     - out
     - 60
     - codes, comparator k bit b at trim[4(k-1)+b]
   * - done
     - out
     - 1
     - calibration finished; d is valid only while done is high

Calibration
-----------

After reset release, or a recal pulse, the logic sets cal and runs a successive-approximation
search on all fifteen codes at once, from bit 3 to bit 0. For each trial bit it waits two
cycles and then counts 31 decisions, and at least 16 ones keep the bit. The half-step trim
that cal adds makes the search round to the nearest code. cal falls after bit 0, and done
rises two cycles later, because the first conversions after cal falls still hold the tap on
the vin side.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles at 100 MHz
   * - reset synchroniser, after rst_n rises
     - 2
   * - four trial bits, 2 settling and 31 counted cycles each
     - 132
   * - cal low to done high
     - 3
   * - total from reset release (logic bench)
     - 137 (1.365 us)

The logic bench (cocotb on Icarus, ``signoff sim signoff/gumtik.toml logic``, logic with a
behavioural model of the 15 comparators) checks the codes against round-to-nearest, recal,
reset during calibration, a comparator stuck at 0 or 1 (the code ends at 0 or 15 and done
still rises) and that the first code taken after done comes from a conversion with cal low.
A recal takes 135 cycles, counted from the edge that takes it. You must take codes only while
done is high, and you should request recal after a temperature change larger than the one
given under Temperature.

Results
-------

Figures come from the runs of ``signoff run signoff/gumtik.toml`` that had finished in the CI
run on commit b6364ea (``bash .ci/run`` on a clean clone, doc/ci_runs.rst), whose benches
simulate the extracted comparator with its parallel fingers merged, unless the row names
another run. That CI run had not ended when these figures were taken, so it gives no verdict
here. The layout figure comes from ``signoff run signoff/gumtik_cmp.toml`` on commit 63d1512
(extracted layout), whose drawing is unchanged. signoff's own table labels the
converter rows "on the schematic", although every run's netlist holds the merged extraction.
Mismatch figures use 30 fixed-seed samples (offset) or 8 (calibrate) at taps 0.12 and 0.40 V.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Figure
     - Source
   * - Ramp codes and monotonicity, every corner (16 codes, 0 reversals)
     - 16 codes, 0 reversals at tt, slow_cold and fast_hot
     - extracted comparator, ramp bench
   * - Power at tt, 100 MS/s, ladder excluded (1.2 mW)
     - 1.42 mW (not met; 1.96 mW at fast_hot, not held)
     - extracted comparator, ramp bench
   * - Decision time at slow_cold, 3 mV (2.0 ns)
     - 1.50 and 1.78 ns at 0.12 and 0.40 V
     - extracted comparator, decision bench
   * - Offset sigma before trim, 30 samples (4 mV; stretch 2.5 mV)
     - 2.65 / 2.38 mV at tt, 2.39 / 3.10 mV at slow_cold, 3.78 / 3.08 mV at fast_hot
       (0.12 / 0.40 V)
     - extracted comparator, offset bench
   * - Residual offset after calibration, 8 samples (3 mV)
     - -1.22 to +1.03 mV over 48 runs
     - extracted comparator, calibrate bench
   * - Linearity after calibration, 200 draws, 95th percentile (0.35 LSB)
     - 0.147 LSB at tt, 0.147 LSB at slow_cold and 0.132 LSB at fast_hot
     - model, on block simulations of the extracted comparator
   * - SNDR near Nyquist, 5th percentile over the draws (24 dB, stretch)
     - 24.5 dB at tt, 25.0 dB at slow_cold and 23.7 dB at fast_hot (below the stretch goal)
     - model, as above
   * - Model against transistor thresholds at tt (2.0 mV)
     - 0.85 mV, the largest of the fifteen taps
     - extracted comparator in the converter, agreement bench, against the model
   * - Calibration time from reset release, 100 MHz (20 us)
     - 1.365 us (137 cycles)
     - logic bench, RTL in Icarus around the comparator model
   * - Logic bench checks (0 failures)
     - 0 of 306 checks failed
     - logic bench
   * - Outputs at X or Z after reset (0)
     - 0 of 62
     - reset test, RTL in Icarus
   * - Setup slack at the slow corner, hold slack at the fast corner, 5% derate (0 ns)
     - 1.42 ns setup, 0.127 ns hold
     - stock OpenROAD flow, routed with extracted parasitics
   * - Detailed-route violations (0)
     - 0; cells 16,883 um2
     - stock OpenROAD flow
   * - Trim step, every corner and tap (1.3 to 2.6 mV, own row)
     - 1.75 to 2.49 mV over every corner and tap (at tt, mean steps 2.00, 2.14 and 2.49 mV
       and steps from code 7 to 8 1.94, 2.06 and 2.38 mV at 0.12, 0.26 and 0.40 V)
     - extracted comparator, trim bench
   * - Half step (0.3 to 0.7 steps, own row)
     - 0.39 to 0.64 steps (0.52, 0.55 and 0.58 at tt)
     - extracted comparator, trim bench
   * - Phase gap, swing and power (100 ps, 95%, 580 uW, own rows)
     - 157 ps at fast_hot, 100% at every corner, 184 uW at tt
     - schematic, phase bench
   * - Comparator layout
     - 0 DRC errors, LVS match, 8050 um2
     - extracted layout
   * - Tail cut after the SR latch output, tt, 0.26 V (0.15 ns, own row)
     - 0.45 ns (not met); the cut never comes before the output (0.44 ns at the earliest)
     - extracted comparator, charge bench (``signoff sim`` on the tree of commit a0efa3f)
   * - Comparator vdda charge a cycle, tt, 0.26 V (400 fC, own row)
     - 679 fC (not met): 379 fC from ev to the cut, 150 fC in pre-charge
     - extracted comparator, charge bench (as above)

Temperature
-----------

The trim step follows the comparator's ID/gm and so moves with temperature, while the codes
stay as calibration left them. The model was calibrated with one temperature's block figures
and run with another's, codes frozen, on the same 200 offset draws (doc/model_drift.rst,
``make model-drift``, model). At tt the 95th percentile of the worst DNL or INL stays within
0.26 LSB for every pair of -40, 27 and 125 C, the worst being codes found at 125 C used at
-40 C, against the 0.35 LSB limit. By that run, a change across the whole range of 165 C is
allowed at tt without recal. The slow corner at 1.08 V, where the step changes most, is part
of the target but was not run for that record, so at slow supply you should request recal
after a large temperature change until it is.

Model
-----

Linearity and SNDR come from the Python model (gumtik/model.py), which the model bench
feeds at each corner with its own block simulations: the ladder's taps with the 10 ohm
sources, each trim bit's weight, the half step and the code-8 offset from the trim bench's
set-up at 0.12, 0.26 and 0.40 V, the comparator's noise from .noise, and the converter's
input kick from bisections of the whole converter at taps 1, 8 and 15. It draws 200
comparator offsets at the 4 mV offset limit with a fixed seed, adds the ladder's rppd
mismatch from the kit's matching data (0.19% a segment), runs the 31-vote search under
noise, and takes DNL and INL against the end-point line. Its linearity therefore holds for
any comparator that meets the offset row. SNDR is the 5th percentile over the draws, for a
full-scale sine of 511 cycles in 1024 conversions (49.9 MHz at 100 MS/s).

The comparator noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in a transient. The .noise run holds the comparator in evaluation with
its latch balanced and integrates the input-referred noise from 1 kHz to 2.5 GHz, the
bandwidth of a 0.2 ns integration, which is shorter than the pair's integration before the
latch regenerates, so the estimate errs high. It gave 0.64 mV at tt, 0.73 mV at fast_hot
(CI run) and 0.65 mV at slow_cold (scratch run), on the extracted comparator.

The agreement bench bisects all fifteen thresholds of the converter at tt with a fixed
spread of trim codes (0 on tap 1, 15 on tap 15) to 0.25 mV and compares them with the
model's thresholds for the same codes.

The model's figures in the results table come from the CI run. Before it, a scratch
``signoff sim`` of the model bench at slow_cold gave 0.148 LSB and 25.5 dB with the trim
search still reading code 0 first, against 0.147 LSB and 25.0 dB in the CI run, and a
stopped scratch run of the agreement bench, whose converter settled one cycle instead of
five, gave 1.51 mV at tap 1 (code 0) against 0.85 mV in the CI run.

Implementation of gumtik_cal
----------------------------

The stock OpenROAD flow with sg13g2_stdcell (``make flow``, flow/run_flow.py) places and
routes gumtik_cal at 100 MHz and times it with the routed design's extracted parasitics at
the slow library corner for setup and the fast one for hold, with a 5% derate. therm's
constrained arrival is 3.0 ns after the rising edge, with a hold until 0.5 ns after the
falling edge, and cal, trim and done are constrained to settle 4 ns after the rising edge.
At slow_cold therm settles later than 3.0 ns after the edge for an input near a threshold.
In the run made while the script was written (``signoff sim`` of the flow bench on commit
2264c19's RTL), the worst setup slack was 1.42 ns (therm into the falling-edge registers),
the worst hold slack 0.127 ns, the detailed router left no violation, and the cells took
16,883 um2 (1,092 cells, core 36,469 um2). That setup slack holds for the constrained
arrival of therm only. Area is reported, not held.

Curves
------

The curves are drawn by committed scripts from the runs they name.

.. list-table::
   :header-rows: 1

   * - File
     - Curve
     - Source
   * - doc/transfer_tt.png
     - transfer curve of the full-scale ramp at tt (``make``)
     - first-cut comparator, schematic; not regenerated since
   * - doc/offset_histogram.png
     - offset of 30 samples at tt with and without pre-discharge, same seeds, at 0.12 and
       0.40 V (``make plots``): sigma 2.65 and 2.38 mV with it, 6.47 and 6.24 mV with pd
       held low
     - extracted comparator
   * - doc/decision_overdrive.png
     - decision time against overdrive, 0.5 to 20 mV, at tt and slow_cold, 0.26 V
       (``make plots``): 1.77 ns at 0.5 mV, slow_cold
     - extracted comparator
   * - doc/model_linearity.png
     - the model's DNL and INL over the 200 draws at tt, from the 27 C run of ``make
       model-drift`` (``python3 -m gumtik.plot_model``; ``make model-plot`` draws it from the
       last ``signoff run``)
     - model
   * - doc/gumtik_cmp_layout.png
     - layout of the comparator with its trim
     - drawn layout

Known limitations
-----------------

- Power at tt is 1.42 mW against 1.2 mW.
- In the converter the thresholds sit below what one comparator's trim bench gives at the
  same code, by 3.7 to 9.5 mV at tt and more at the low taps, because the fifteen input
  devices kick vin through its 50 ohm source while each tap has its own decoupling.
  Calibration cannot see this term, since with cal high both inputs sit on the tap. It
  moves the thresholds together and so acts mostly as an offset and gain error, which the
  model carries and the end-point linearity removes. The figures hold for a 50 ohm source
  on vin, the one every bench uses; other source resistances were not simulated.
