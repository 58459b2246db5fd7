Design review
=============

The plan of Gumtik was reviewed before any circuit was drawn, from the specification and
the plan alone. Each case was worked by hand calculation (EKV, the process specification
and the kit's mismatch files), and nothing was simulated in the review. A second review
of the plan added cases S1 to S5. The table gives each failing case, how severe it
is, what was changed, and the run that covers it now. A run that is not built yet is named
as such, and its row stands in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The trim step follows the input pair's ID/gm and so vdda - vin. A 1.9 mV step at tt
       mid-scale grows to about 3.6 mV at fast_hot, tap 0.12 V, and shrinks to about
       0.5 mV at slow_cold, tap 0.40 V, which breaks both the residual and the range.
     - high
     - One current-limited tail biased from vbp feeds both input devices in evaluation,
       so ID/gm stays within about 2x. A half-unit capacitor switched by cal makes the
       search round to the nearest code. The step must stay within 1.3 to 2.6 mV.
     - ``make trim-sweep`` (codes 0, 7, 8, 15 at 0.12, 0.26 and 0.40 V, every corner),
       recorded in doc/trim_sweep.md, where every entry misses the rule today; calibrate
       bench at fast_hot 0.12 V and slow_cold 0.40 V.
   * - R2
     - The trim capacitance also slows the pre-discharge and stores a higher level, which
       acts against its effect in evaluation. At slow_cold, tap 0.40 V, the net step can
       reach zero or change sign.
     - high
     - The sign and size of the step are measured at every tap and corner, and the trim
       is sized so that the step is positive everywhere.
     - ``make trim-sweep`` prints the sign of each step.
   * - R3
     - The offset budget left out the input pair's current-factor mismatch and used one
       gmn/gmp for both taps, giving 3.5 to 4.7 mV at fast_hot 0.12 V and slow_cold.
     - high
     - The tail makes gmp independent of the tap. The budget is kept per corner and tap,
       with the current-factor term, and the input pair's area is sized for it.
     - offset bench, 30 samples, tt, slow_cold and fast_hot at 0.12 and 0.40 V.
   * - R4
     - A short input switch has about 30 mV of overdrive at slow_cold, 0.40 V, so the
       gates still settle while the latch decides. Calibration and conversion used
       different switches, so the switch mismatch was never calibrated.
     - high
     - Long-channel switches with at least 0.2 V of overdrive at slow_cold. A sample window
       ahead of evaluation with the pair off. One clocked switch for both modes, with a
       static cal mux ahead of it.
     - offset and calibrate benches at slow_cold, 0.40 V.
   * - R5
     - Codes found cold are wrong hot, because the trim step grows 1.3 to 1.9 times from
       -40 to 125 C while the offsets do not.
     - high
     - gumtik_cal has a recal input. The datasheet gives the temperature change allowed
       before recal, from the model.
     - Model run with codes frozen across temperature: not built yet (pending).
   * - R6
     - At fast_hot the cross-coupled NMOS leaks into the outputs during pre-discharge and
       keeps only 36 to 52% of the stored threshold difference.
     - high
     - The NMOS pair's source node is held high in pre-charge and pre-discharge.
     - offset bench prints the stored output difference at the end of pre-discharge.
   * - R7
     - The SR latch reads outputs that start evaluation near 0.65 to 0.7 V at slow_cold,
       so set and reset are both asserted. At fast_hot the loser recovers 55 ps after the
       tail turns off.
     - high
     - Difference-gated SR inputs (set = outp and not outn). The latches close on their
       own strobe srl at least 100 ps before ev falls.
     - decision bench at slow_cold; phase bench (min_gap_ps); ramp at fast_hot.
   * - R8
     - Decision time and power could not both hold with the losing side's full static
       current, and the decision was counted to vdd/2, below the starting level.
     - high
     - The tail bounds the static current. Decision time is measured to the SR latch
       output.
     - decision bench at slow_cold, both signs; ramp bench power at tt.
   * - R9
     - All reference gates pull charge from their taps at once, so the ladder recovers in
       its slowest mode and the taps sit 1 to 2 mV low at the decision.
     - medium
     - Sample window before evaluation; each tap's cmim (4.5 pF) sized from the charge;
       the model carries the systematic tap term.
     - ramp bench; agreement bench not built yet (pending).
   * - R10
     - The first bench lengths imply about 300 CPU-minutes in CI.
     - medium
     - Bisection at 2 cycles a step; calibrate bisects at the found code; faults on short
       rows; the agreement bench starts first.
     - Wall time of the whole CI run, recorded in the design notes.
   * - R11
     - The model agreement limit (2 mV) is smaller than three errors the model left out:
       the reference source drops, the trim step's dependence on tap, and a 1 mV ramp
       resolution.
     - medium
     - The model takes the ladder with its source resistances and the trim step per tap;
       thresholds are measured to 0.25 mV.
     - agreement bench: not built yet (pending).
   * - S1
     - The power table budgets one phase line of 1.5 pF. Six lines of 1.5 pF switch
       1.3 mW at tt, more than the whole 1.2 mW.
     - high
     - All six lines and their drivers are budgeted together at about 4 pF (0.58 mW).
       Switch widths are chosen from that budget.
     - phase bench (phase_power row, 169 uW at tt on the schematic, with the 15 comparators' own phase pins
       on each line, CI run); ramp bench power at tt (0.66 mW, schematic, CI run).
   * - S2
     - If cal raises the threshold by half a step, the search keeps the code below the
       nearest one, and residuals span -1.5 to -0.5 step.
     - medium
     - cal = 1 lowers the threshold by half a step against cal = 0.
     - Not measured yet: with cal high both gates sample the tap, so the offset bench
       cannot move the input. The calibrate bench residuals will show it once the trim
       has a step (pending).
   * - S3
     - Codes found at one temperature are never checked at another, and you are given no
       figure for when to recalibrate.
     - medium
     - A model run keeps the codes of one temperature and evaluates linearity at others;
       the datasheet states the allowed change.
     - not built yet (pending, with the model).
   * - S4
     - done rises on the edge where cal falls, so the first code you take after done can
       come from a comparator still comparing its tap with itself.
     - high
     - done rises two full cycles after cal falls, and d is valid only while done is high.
     - An Icarus testbench run while the logic was written (kept outside the repository)
       showed done rising 20 ns after cal falls. The check of the first code after done
       waits for the logic bench (pending).
   * - S5
     - Single-comparator benches load the phase lines and vbp with one comparator, so the
       ev edge is faster and the vbp kick smaller than in the converter.
     - medium
     - The offset, decision and calibrate benches load each phase line with the other 14
       comparators and vbp with 15 tails.
     - offset, decision and calibrate benches.

Review of the first cut
-----------------------

The landed first cut was then read as netlists and run: the decision bench at slow_cold
with the inner nodes saved, the pending list and the design notes. A further review worked
cases by hand against the revised plan. The plan was changed for each case below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - Floating gates. At slow_cold, tap 0.12 V, the gates swung 0.045 to 0.128 V during
       evaluation on their hold capacitors, kicked by the outputs and by x. A 3 mV
       overdrive was lost, so the decision took 3.53 ns at 0.12 V and never came at
       0.40 V.
     - high
     - The input switches stay closed through evaluation (phase trk), so the gates are
       driven while the latch decides.
     - decision bench at slow_cold, both end taps, gate minus source printed at ev and at
       the decision; decision_time.
   * - R13
     - Runt sample pulse. At slow_cold the short sample pulse peaked at 0.78 V of 1.08 V,
       so the gates held about half of a 0.12 V tap when ev rose, while its width at half
       swing still passed the sample_window row.
     - high
     - trk runs from az's fall to ev's fall, so its driver reaches the rail. The
       sample_window row is replaced by a row on the closest approach of every phase line
       to each rail.
     - phase bench, phase_swing row at every corner; gate settling printed by the offset
       and decision benches.
   * - R14
     - Tail headroom. x reached only 0.76 to 0.92 V at slow_cold, the winner climbed
       toward it at about 0.1 V/ns, and the tail current fell from 20 uA at tt to 14 uA.
     - high
     - A PMOS latch released after the NMOS pair pulls the winner up; the bias is sized
       for the slow_cold current.
     - decision bench at slow_cold; tail current printed by the decision bench at every
       corner.
   * - R15
     - Self-cancelling trim. Static MOS capacitors on the outputs raise the level stored in
       pre-discharge and slow the output in evaluation, and the two nearly cancel: codes 0
       to 15 moved the threshold under 1 mV, with a sign that changed with corner.
     - high
     - The trim acts in one phase only, chosen by a scratch run with ideal switches at
       three corners and both end taps, then built from MOS devices.
     - trim bench: trim_step_min, trim_step_max and trim_half_step at codes 0, 7, 8, 15,
       taps 0.12, 0.26, 0.40 V, every corner; the half step measured on its own pin.
   * - R16
     - Undecided steps. A bisection step that did not write the SR latch read its old
       state, so most slow_cold samples closed at +-0.04 mV and were printed as offsets.
     - high
     - The offset, decision, trim and calibrate benches read the SR latch's sense nodes in
       each step and print no figure when neither side or both were written.
     - every comparator bench; the planted tail fault (the tail enabled by the wrong
       phase) must fail decision_time.
   * - R17
     - CI time. The first whole run took 45 minutes against 30, before the drawn
       comparator, the model, agreement, logic and flow benches.
     - medium
     - One cycle a bisection step, a shared bench set-up, longest runs first.
     - wall time of the whole CI run, recorded in doc/ci_runs.rst with its longest runs.
   * - R18
     - PMOS latch to vdda. A winner held at vdda lets the reference-side input device feed
       x backward, so the tail limits nothing and about 100 uA flows until ev falls,
       which puts the converter near 1.33 mW.
     - high
     - The PMOS latch's sources go on x, so the static current stays the tail's, and a cut
       switch in series with the tail opens once the outputs have split, which leaves a few
       uA.
     - decision bench prints the comparator's own supply current between its decision and
       ev's fall; power row on the ramp at tt.
   * - R19
     - PMOS latch during sensing. Released with the NMOS pair, it would see the stored
       threshold difference and add its own mismatch unscaled, about 8.5 mV of sigma.
     - high
     - It is released only once the NMOS pair has split the outputs.
     - offset_sigma, 30 samples at every corner and both end taps.
   * - R20
     - Phase-line budget. The power table still carried about 1.5 pF a line.
     - medium
     - The table takes the measured figure of the phase bench with the real pins.
     - phase_power row at tt.
   * - R21
     - Bias at slow_cold. A resistor-fed diode leg gives about 0.64 of its tt current at
       slow_cold for any resistor.
     - medium
     - The leg is sized for the slow_cold current, and tt and fast_hot carry 1.5 and 2.2
       times that in power and trim.
     - tail current printed by the decision bench; power row at tt.
   * - R22
     - CI time. The plan's own targets add to about 230 CPU-minutes, and a fault on a ramp
       row would rerun the longest bench at every corner.
     - medium
     - The calibrate bench bisects only within 6 mV of the tap after calibration; faults
       go on short rows only.
     - wall time of the whole CI run.
   * - R23
     - Timing at slow_cold. For an input near a threshold the code settles after 4 ns and
       therm after its constrained 3.0 ns.
     - medium
     - The datasheet says to take the code at the next rising edge.
     - code_valid_by_4ns, pending.
