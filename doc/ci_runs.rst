CI runs
=======

This page records each whole CI run (``bash .ci/run`` on a clean clone with the shared lock
beside it and an empty HOME), its verdict, its wall time and its five longest runs.

A run on a clean clone of commit a650da4 was started at 10:43. By 11:50 the offset (180),
calibrate (48), trim (9), decision (2) and phase (3) runs had finished and the three ramps
were still running. Its verdict and wall time were not seen, so no result is recorded here.
