The driver bench took 45 CPU seconds a run
==========================================

Each of the four ``zcal`` searches took an ``op`` at every code from 0 to 127, 512 operating points a
run, while the counter stops near code 80 (near 100 at ss). Every ``op`` made its own analysis and
output plot, and a code cost about 30 ms at tt, where a point of one DC sweep costs about 15 ms with
the same 25 or so Newton iterations. The two settling transients ran 520 ns at a 100 ps step for delays
of 2 to 10 ns. With the mismatch row's 20 samples the bench runs about 25 times in CI, so these made up
most of its CPU.

The bench now sweeps each search as one DC sweep over a block of 96 codes and runs a second block only
when the counter asks beyond the first. The straight and swapped searches of a step share the run of
their first block. The settling transient steps back after 50 ns and is kept only when that window
holds four times the delay, with windows of 100 and 250 ns after it. A 400 ps step limit would have
halved the transient again, but it moved a settling time by 85 ps, from 6.4 to 6.3 ns in the printed
digit, so the 100 ps step stays. Under the same load a run at tt now takes 14 to 23 CPU seconds against
36 to 48 before, with every figure printed as before (impedance calibration notes, section Run time).

With both swap settings in one run, the second sweep starts cold and ngspice writes a gmin stepping
note while its output buffer holds half a result line. The bench read the log with the messages in it,
and two of 20 mismatch samples stopped on a garbled ``zcal`` line. The messages now go to a file of
their own, which the bench searches for errors as well.

At ff the levels deck alone still took 21 CPU seconds, most of a run there. Each of its three ``op``
fails the direct Newton solve and converges only through dynamic gmin stepping, about 430 iterations an
``op`` against 31 at tt. A single ``predrv`` or a single 64-unit ``sst_seg`` does the same at ff
(-20 °C, 1.89 V), and a ``predrv`` given node sets at its logic levels converges in 8 iterations.
Starting the two test points from the levels solution, as a DC sweep of the test current, did not help,
because every point fell back to gmin stepping, and a gmin factor of 100 or 1000 took more iterations.
A shunt of 10 pS on every node (``rshunt``) let a pre-driver's NAND and output stages converge directly
but not the whole deck, and 100 pS moved printed digits. The levels deck is unchanged.
