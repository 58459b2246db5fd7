Gumtik datasheet
================

Gumtik is a 4-bit, 100 MS/s flash quantizer for the shunt channel of a motor-drive gate
driver, built as hard IP on IHP SG13G2 with sg13_lv devices. Fifteen offset-cancelling
latch comparators compare the input with the taps of a 16-segment rppd ladder between
vrefl and vrefh. Each comparator stores its own input devices' thresholds on its outputs
before it evaluates, so the input pair's threshold mismatch cancels, and its gates stay
driven through their input switches while the latch decides. The evaluate switch of each
tail opens once its outputs have split, so a comparator draws its tail current only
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
       next rising edge, from 4 ns after that edge at tt and, by estimate, about 3.8 ns
       at slow_cold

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
latches' pins on each line (phase bench, schematic, from the whole ``bash .ci/run`` on a
clean clone of commit e1fe47d).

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
     - 0.45
     - 0.68
     - 0.35
   * - ev rises
     - 0.97
     - 1.46
     - 0.75
   * - srl falls (SR latches close)
     - 5.26
     - 5.39
     - 5.20
   * - ev falls, trk falls
     - 5.57, 5.64
     - 5.87, 5.94
     - 5.43, 5.50
   * - az rises, headers on
     - 5.81, 5.93
     - 6.25, 6.44
     - 5.61, 5.69
   * - headers off, pd rises
     - 7.40, 7.66
     - 8.15, 8.56
     - 7.19, 7.37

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
cycles and then counts 31 decisions; at least 16 ones keep the bit. cal falls after bit 0,
and done rises two full cycles later, because the first conversions after cal falls still
hold the tap on the vin side. The search took 135 cycles (1.35 us at 100 MHz) in an
Icarus testbench run while the logic was written; that testbench is not in the
repository, and the logic bench that will hold the calibration time row is not built yet. You must take codes only while done is high, and you
should request recal after a large temperature change. The allowed change has not been
computed yet.

Results
-------

Converter figures come from the whole CI run on a clean clone of commit a650da4
(``signoff run signoff/gumtik.toml``), whose benches simulate the extracted comparator with
its parallel fingers merged. The layout figure comes from ``signoff run
signoff/gumtik_cmp.toml`` on the tree of commit a4bfa06 (extracted layout).

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Figure
     - Source
   * - Ramp codes and monotonicity, every corner (16 codes, 0 reversals)
     - 16 codes, 0 reversals at tt, slow_cold and fast_hot
     - extracted comparator, ramp bench
   * - Power at tt, 100 MS/s, ladder excluded (1.2 mW)
     - 1.57 mW (not met)
     - extracted comparator, ramp bench
   * - Decision time at slow_cold, 3 mV (2.0 ns)
     - 1.48 and 1.53 ns at 0.12 and 0.40 V
     - extracted comparator, decision bench
   * - Offset sigma before trim, 30 samples (4 mV)
     - 2.62 to 2.76 mV at 0.40 V at tt and slow_cold; 4.05 mV at fast_hot 0.40 V and
       5.30 to 6.82 mV at 0.12 V (not met)
     - extracted comparator, offset bench
   * - Residual offset after calibration, 8 samples (3 mV)
     - -0.66 to +2.72 mV
     - extracted comparator, calibrate bench
   * - Trim step, every corner and tap (1.3 to 2.6 mV, own row)
     - 0.95 to 1.69 mV, met at 0.12 V at tt and slow_cold only
     - extracted comparator, trim bench
   * - Half step (0.3 to 0.7 steps, own row)
     - 0.22 to 0.56 steps
     - extracted comparator, trim bench
   * - Comparator layout
     - 0 DRC errors, LVS match, 8447 um2
     - extracted layout

Known limitations
-----------------

- The trim steps on the drawn comparator lie below 1.3 mV at seven of nine corner and tap
  points, because the wiring and junction of its coupling nodes attenuate the step.
- The offset sigma of the drawn comparator exceeds 4 mV at 0.12 V at every corner and at
  fast_hot 0.40 V.
- Power at tt is 1.57 mW against 1.2 mW.
- In the converter the thresholds sat about 6 mV below their taps at tt on the earlier
  core, because the fifteen input devices kick vin through its source impedance while each
  tap has its own decoupling. Calibration cannot see this term. It was not measured again.
