Worst of two figures read as zero
=================================

The first version of the levels bench took the worst of two skews with ``vecmax(vector(a, b))``.
In ngspice ``vector`` builds an index vector from its first argument and is not a list constructor,
so the bench printed ``predrv_main_post_skew_ps = 0`` and ``disabled_gate_swing_mv = 0`` while the
individual measurements showed 0.92 ps and 61 mV. The bench now fills a vector of the right length
element by element, as its other worst-case figures already did, and the two figures read 0.92 ps
and 61.3 mV.
