CI runs
=======

This page records each whole CI run (``bash .ci/run`` on a clean clone with the shared lock
beside it and an empty HOME), its verdict, its wall time and its five longest runs.

Commit a650da4
--------------

The run took 2740 s (45 minutes 40 s) of wall time and 277 CPU-minutes on 8 cores.
``signoff run signoff/gumtik.toml`` ended SIGNOFF FAIL on one item only: the pending row
for residual_offset, under which nothing failed, because every one of the 48 calibrate
runs came within -0.66 to +2.72 mV. Every other failing row was on the pending list. The
row was removed in the next commit. The comparator's own configuration was not reached,
because the converter's failure stopped ``make test``; it had ended SIGNOFF PASS in a
separate ``signoff run signoff/gumtik_cmp.toml`` on the same drawing.

.. list-table:: Five longest runs
   :header-rows: 1

   * - Run
     - Wall time
   * - ramp, slow_cold
     - 2712 s
   * - ramp, tt
     - 1774 s
   * - ramp, fast_hot
     - 1736 s
   * - trim, tt, 0.12 V
     - 182 s
   * - trim, slow_cold, 0.12 V
     - 178 s

The slow_cold ramp alone sets the wall time, against the 15 minutes the runtime table
aims at, so the 30-minute aim is missed. The ramp bench's time limit was raised from 40 to
90 minutes for it.

Commit 3f57f98
--------------

CI passed on this commit in 2591 s (43 minutes 11 s) of wall time. The run's log was not
kept, so its five longest runs are not recorded here. A separate clean-clone run of the
same commit was started but stopped before its verdict, and its figures are not used.

Commit 63d1512
--------------

``bash .ci/run`` on a clean clone of this commit, with the shared lock beside it and an
empty HOME, passed in 2496 s (41 minutes 36 s) of wall time on 8 cores. ``signoff run
signoff/gumtik.toml`` ended SIGNOFF OPEN, every failing row being on the pending list
(power and the rows of the model, logic and flow benches not built yet), and ``signoff run
signoff/gumtik_cmp.toml`` ended SIGNOFF PASS. The run times below are the time from each
run's deck being written to its log's last write.

.. list-table:: Five longest runs
   :header-rows: 1

   * - Run
     - Wall time
   * - ramp, slow_cold
     - 2388 s
   * - ramp, tt
     - 1461 s
   * - ramp, fast_hot
     - 1431 s
   * - trim, tt, 0.26 V
     - 230 s
   * - trim, slow_cold, 0.12 V
     - 217 s

The slow_cold ramp still sets the wall time, so the 30-minute aim is missed by about 12
minutes.

Commit d17fe91
--------------

``bash .ci/run`` was started on a clean clone of this commit and stopped after 22 minutes,
before its verdict, to move the agreement and model benches ahead in the configuration.
Its figures are not used.

Commit b6364ea
--------------

``bash .ci/run`` was started at 03:41 on a clean clone of this commit, with the shared lock
beside it and an empty HOME, on 8 cores that nothing else used after its first 20 minutes.
It had not ended when this record was written, at 05:52 (131 minutes in), so it has no
verdict and no wall time here. Its spec group had ended OPEN after 7208 s, 21 of 22 items
passed and the one failing, power, on the pending list (the stretch rows offset_sigma_stretch
and sndr missed at fast_hot, printed only), and the faults and the comparator's own
configuration were still running. The new benches set the run time: the
agreement bench runs 5 converter bisections of 29 cycles and 3 of 13 beside them, and each
model bench 3 converter bisections of 13 cycles, all started about 60 minutes in, after the
offset and calibrate runs. The 30-minute aim is missed by a wide margin, and the 120-minute
limit is likely to be passed.

Commit 42aab7d
--------------

The project's CI ran this commit on landing and failed after 6754 s (exit 2). The part of
its output on record shows the spec group with the same notes as the run on commit b6364ea
(the stretch rows offset_sigma_stretch and sndr missed at fast_hot) and the faults group
failed: trim_bit3_half_weight's build stopped in the kit's PyCell library on a temporary
file that the other fault's build had deleted (design notes, Comparator layout, Two layout
builds at once). The comparator's own configuration did not run. The build now gives each
tree a temporary folder of its own.

Commit 00d2462
--------------

``bash .ci/run`` was started at 10:23 on a clean clone of this commit, with the shared lock
beside it and an empty HOME, on 8 cores that nothing else used. It was stopped after 85
minutes, before its verdict, because its offset bench had already missed a limit: with the
faster tail cut of that commit the offset sigma at fast_hot, 0.12 V was 4.74 mV against
4 mV (design notes, Tail cut at the latch's write), and the cut was taken back out. Its
figures are not used elsewhere. What it showed of the run time:

.. list-table:: Runs of the stopped CI run
   :header-rows: 1

   * - Runs
     - Wall time
   * - ramp at tt, slow_cold and fast_hot (gear with KLU)
     - 2779, 2738 and 2725 s
   * - 180 offset samples (trapezoidal)
     - about 60 s each, all started within 45 minutes
   * - 48 calibrate runs
     - 263 s each on average, the last started 61 minutes in
   * - model and agreement benches
     - started 63 minutes in; at 85 minutes none of their converter bisections had ended

Each offset sample took about 60 s under full load against 26 to 35 s on an idle machine,
so the cores deliver about half their idle speed when all eight run. At the stop, the
model and agreement benches ran about 40 processes at once (load average 22 to 25). The
run would have taken well over 120 minutes: the converter bisections of the model and
agreement benches, about 330 conversions at one to two minutes each under load, are about
half of the whole run's work.

Commit 14525c6
--------------

``bash .ci/run`` was run on a clean clone of this commit, with the shared lock beside it
and an empty HOME, on 8 cores that nothing else used. It exited 0, and ``make test`` took
7254 s of wall time, 54 s over the 120-minute limit. Its circuits and benches are those of
commit 6b654f5. ``signoff run signoff/gumtik.toml`` ended SIGNOFF OPEN (not signed off):
its spec group ended OPEN after 5914 s, 22 of 25 items passed, the three failing (power
1.415 mW, cut_after_latch 0.45 ns, comparator_charge 679 fC, all at tt on the extracted
comparator) all on the pending list, and the stretch rows offset_sigma_stretch (extracted
comparator, 3.78 mV) and sndr (model, 23.7 dB) missed at fast_hot, printed only; its
faults group passed 3 of 3 in 1219 s. ``signoff run signoff/gumtik_cmp.toml`` ended
SIGNOFF PASS.
