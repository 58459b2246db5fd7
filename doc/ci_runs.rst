CI runs
=======

This page records each whole CI run (``bash .ci/run`` on a clean clone with the shared lock
beside it and an empty HOME), its verdict, its wall time and its five longest runs.

