Transistor lane
===============

Bench ``lane`` (``python3 -m ratetrio.lane``) repeats the model bench's steps at the run's corner and
then simulates the whole lane on transistors. The logic calibrates the driver on the replica model of
the corner (``zcal`` loop, long-flex preset) and trains the delay codes on the lane model with B 100 ps
late. The logic's encoder, recorded in Icarus, gives the rails: one 20-symbol word of toggle pattern and
seven words of PRBS7. ngspice then carries those rails from ``ser5`` through the channel to the far-end
bench model, and the bench compares the decoded symbols with those that the logic sent. The same
symbols go through the model, so its eye can be compared with the transistor eye.

Skew and wire timing
--------------------

The skew row is read over the toggle word after the warm-up. For every rising crossing of BC the bench takes
the time to the nearest rising crossing of CA, and likewise for the falling crossings. The two means are
``skew_rise_ps`` and ``skew_fall_ps``, positive when B is late. The row's figure ``skew_ps`` is the larger
magnitude of the two (finding R5-9), and ``skew_worse_edge`` names the edge it came from.
``skew_bc_minus_ca_ps`` is their mean, which is what the far-end phase detector and training null, so it is
small after training while the worse edge need not be. An error of C's mid level, or wires whose rising and
falling transitions arrive at different times, move the two in opposite directions.

The toggle holds C at mid, so it says nothing about C's own delay (finding R5-6). The bench therefore also
times every wire from the PRBS symbols of the eye window. A transition into symbol *n* is timed where the
wire's far-end pad crosses halfway between its far-end levels of the two symbols, nearest to the nominal edge,
which is the first symbol's time from the AB correlation plus *n* UI. Each level is the wire's median voltage at
the eye's best sampling phase over the symbols that sent it. The crossing times are averaged over four groups
of transitions (X is a, b or c):

======================== ========================================================================
Figure                   Transitions averaged
======================== ========================================================================
``wire_X_rise_ps``       wire X to a higher level (low to mid, mid to high, low to high)
``wire_X_fall_ps``       wire X to a lower level
``wire_X_even_ps``       wire X into an even symbol, launched on the falling ``ckd`` edge
``wire_X_odd_ps``        wire X into an odd symbol, launched on the rising ``ckd`` edge
``wire_a_minus_c_ps``    A's mean of rise and fall less C's, positive when A is later
``wire_b_minus_c_ps``    B's mean of rise and fall less C's
======================== ========================================================================

The first four are taken against a common reference, the mean of the six rising and falling figures, so that
the rising and falling figures of the three wires add up to zero. The difference between a wire's rising and
falling figures is its rise-to-fall split, which a driver with unequal pull-up and pull-down gives, and the
difference between its even and odd figures is its split between the two ``ckd`` edges, which the delay line
and the multiplexers give. Symbols are counted from the first rail bit, and even rail bits leave while ``ckd``
is low (delay path notes, section Latches and multiplexers). A transition that does not cross within half a UI
of its edge, as happens around a wrong symbol, is left out, and a wire that misses more than 5 % of its
transitions, or whose far-end levels are not in the order of the sent ones, is not timed. The measurement is
``ratetrio.measure.wire_timing``.

The figures below are from the lane waveforms of the clean-clone run of commit 0aa20bb (transistors, trained
codes 25, 16 and 43 for A and C and 0 for B), read again with today's ``analyse``. The rails were taken from
the PWL sources of each recorded deck, and the eye, symbol count and average skew came out as the run printed
them. The lane was not simulated again.

============================ ============= ============= ============= ==========
Figure (ps)                  tt            ss            ff            Limit
============================ ============= ============= ============= ==========
``skew_rise_ps``             19.1          24.0          9.2
``skew_fall_ps``             −10.7         −19.2         −3.4
``skew_bc_minus_ca_ps``      4.2           2.4           2.9
``skew_ps``, worse edge      19.1          24.0          9.2           at most 15
A rise / fall                17.8 / −14.0  25.8 / −20.7  9.4 / −4.9
B rise / fall                9.8 / −17.5   16.9 / −25.5  1.5 / −11.0
C rise / fall                17.4 / −13.5  25.7 / −22.2  8.1 / −3.1
A even / odd                 8.2 / −6.0    −8.2 / 11.4   16.1 / −12.6
B even / odd                 6.0 / −12.6   2.1 / −10.0   8.4 / −16.2
C even / odd                 6.2 / −1.0    −12.6 / 16.8  17.1 / −10.5
``wire_a_minus_c_ps``        0.0           0.8           −0.3
``wire_b_minus_c_ps``        −5.7          −6.0          −7.2
============================ ============= ============= ============= ==========

Every wire rises later than it falls, by 27 to 32 ps at tt, 42 to 48 ps at ss and 11 to 14 ps at ff, whatever its
code, so most of the gap between the toggle's two edges is not the delay line's. The same function on the near-end
pads of the same runs gives 10 to 16 ps at tt, 16 to 29 ps at ss and 1 to 8 ps at ff, so the split is already
there at the pads and grows in the channel. The worse edge is over the limit at tt and ss (failure note on wires
that rise later than they fall). A and C arrive together within 1 ps, and B arrives 6 to 7 ps before them, because
the averaged detector's zero is not at equal arrival on the coupled channel (model notes, section Phase detector
and residual skew).

The model does not place B as the lane does. Its waveform of the same symbols at the same codes, built from the
block runs of the same run, puts B 13.2, 19.9 and 15.0 ps before C at the far end. At the near-end pads of the
lane A is 103.8, 103.8 and 105.2 ps after B, while the delay table that the model trains on gives 107.9, 111.8
and 108.9 ps between the trained codes and code 0 (mean of both edges). The lane's line therefore moves A and C
4 to 8 ps less against B than the table says, which is more than the skew budget's 2 ps for the model against
the transistor delay. The model takes every wire's delays from one table, a line on the ``ck_a`` branch of
``ck_buf``, while in the lane wire B's line hangs on the ``ck_b`` branch, which also drives the line replica.
A difference between the branches would account for part of it, but that has not been run apart.

The phases and ``ck_in`` keep one fixed relation at every corner, ``ck_in`` rising 294 ps after each ``ph0``
rise (delay path notes, section Clock relation); it was 662 ps before the replica got its two output stages
for the drawn line, and the lane figures of these notes from before that change were taken at 662 ps. Before that relation the bench moved its clock source by
the replica's delay at each corner, and every lane figure in these notes was taken so. The bench also saves
the twelve ``ser5`` outputs and ``ckr``, and prints the smallest setup and hold of any ``ser5`` output against
the ``ckr`` rise that samples it (``ser5_setup_ps`` and ``ser5_hold_ps``), with the stream that gave each.

Numerical error
---------------

ngspice's default tolerances leave a few picoseconds of numerical error in the lane's timing, because the edges
that the skew compares are a few picoseconds apart and each is placed by the time steps around it.
``make lane-trtol`` runs the lane as sign-off runs it at tt, ss and ff, with ``trtol`` at 1 instead of ngspice's
7 and everything else the same (the header and cells are written by ``ratetrio.corners`` as signoff writes them).
Its decks differ from those of sign-off only in the option line and in the text of the header and cells. That
text does not move the result: the tt lane deck of sign-off and the same deck with the cells as
``ratetrio.corners`` writes them gave byte-equal waveforms over their first 10 ns. The runs of commit b7437a0
(its clean-clone run and ``make lane-trtol`` on the same schematics) trained to the same codes and gave:

=================================== ======================= ======================= =======================
Figure, CI / ``trtol=1``            tt                      ss                      ff
=================================== ======================= ======================= =======================
``skew_ps``, worse edge (ps)        13.01 / 11.23           8.93 / 7.85             20.37 / 14.85
``skew_rise_ps`` (ps)               5.10 / 3.63             8.93 / 7.85             −2.40 / −3.77
``skew_fall_ps`` (ps)               13.01 / 11.23           0.73 / −0.04            20.37 / 14.85
``skew_bc_minus_ca_ps`` (ps)        9.06 / 7.43             4.83 / 3.91             8.98 / 5.54
``wire_a_minus_c_ps`` (ps)          −0.58 / −0.89           −1.08 / −1.29           −0.75 / −0.92
``wire_b_minus_c_ps`` (ps)          1.74 / −0.22            −4.75 / −5.87           1.71 / −3.53
``ser5_setup_ps`` (ps)              342.5 / 335.1           615.1 / 610.7           129.4 / 121.8
``ser5_hold_ps`` (ps)               335.8 / 344.3           73.7 / 77.1             591.2 / 600.6
``eye_height_mv`` (mV)              326.8 / 326.4           307.0 / 307.1           346.4 / 348.0
``eye_width_ui`` (UI)               0.75 / 0.75             0.75 / 0.75             0.75 / 0.75
``power_mw`` (mW)                   77.60 / 77.54           71.64 / 71.59           84.68 / 84.57
symbol errors / compared            0 / 132 both            0 / 131 both            0 / 133 both
transistor lane CPU (s)             1127 / 2190             1003 / 1876             1204 / 2581
=================================== ======================= ======================= =======================

We take the difference as each timing figure's numerical error at CI's settings: 1.8, 1.1 and 5.5 ps on the
worse edge at tt, ss and ff, up to 5.2 ps on a wire's timing against C, and 3 to 9 ps on the ``ser5`` margins.
The eye moves by at most 1.6 mV and the power by 0.1 mW. A channel netlist that differed from today's in its fifth digit moved the worse edge at tt by 3.8 ps
at the same settings (failure note on lane figures that did not repeat), so other disturbances of the time
steps move it by as much. At ``trtol=1`` the ff lane's worse edge is 14.85 ps, within the limit, so the miss at
ff (5.4 ps) is no larger than its numerical error. The row is still judged on CI's figure and stands in the
pending list.
``reltol=1e-4`` and ``reltol=3e-4`` are not run here, because they stopped on a pad diode's time step at tt and at
ff in earlier runs. The three runs of ``make lane-trtol`` took 44.7 minutes and 7296 CPU s together, 1.9, 1.9 and
2.1 times the transistor lane's CPU of the clean-clone run, which is why CI keeps the defaults.

Skew budget
~~~~~~~~~~~

The residual skew at the worse edge is budgeted at each corner as one step of the line, half the sum of the two
toggling wires' rise-fall splits (in the toggle A rises while B falls, so a split that both share adds in full),
3 ps for the toggle against the PRBS edges, 3 ps for the model against the transistors, and the lane's numerical
error, against 15 ps. The terms of the run of b7437a0:

====================================================== ========= ========= =========
Term (ps)                                              tt        ss        ff
====================================================== ========= ========= =========
largest step of the line (bench ``delay``)             4.6       8.0       2.7
half the difference of the rising and falling skews    4.0       4.1       11.4
toggle against PRBS edges                              3         3         3
model against transistors                              3         3         3
numerical error of the worse edge (table above)        1.8       1.1       5.5
sum                                                    16.4      19.2      25.6
lane's worse edge at CI's settings                     13.0      8.9       20.4
====================================================== ========= ========= =========

The half difference is taken from the lane at CI's settings, which carries its own numerical error. The budget
does not close at any corner, while the lane's own figure is met at tt and ss. What it needs is named in the
failure note on wires that rise later than they fall: a model that places B as the lane does, and edges brought
together so that the half sum falls.

Cost
----

The first lane took 52, 47 and 64 CPU minutes at tt, ss and ff and about 4 GB a process. The table gives each
step that brought it down, measured at tt on the schematic, and the run that measured it:

=================================================== ========= ============ ========== =========== ==========================
Lane deck                                           kit       read (CPU s) lane CPU s peak memory Run
                                                    instances
=================================================== ========= ============ ========== =========== ==========================
first lane, 10 ps step limit, default ngspice mode  4412      about 500    3096       about 4 GB  clean clone of 735e680
same blocks, 20 ps step, 2 ns start, kit start-up   4412      32           3374       4.41 GB     ``signoff sim``, recorded
                                                                                                  in 4c9e0bb
one pre-driver an array, 20 ps step, 2 ns start     3500      not apart    3072       3.89 GB     ``signoff sim``, recorded
                                                                                                  in 972ca28
the same with the kit start-up file                 3500      not apart    1148       3.12 GB     ``signoff sim``, recorded
                                                                                                  in 4c9e0bb
NAND delay line and its replica                     4080      not apart    1594       3.74 GB     ``signoff sim``, recorded
                                                                                                  in 2d25435
the same, saving only the vectors read              4080      not apart    1546       3.01 GB     ``signoff sim``, recorded
                                                                                                  in f770534
the same with 4.15 µm path gate pfets               4080      not apart    1540       3.02 GB     clean clone of ad88fb6
the same deck again, one core, 70 ns                4080      not apart    1647       3.01 GB     ngspice on the deck of the
                                                                                                  clean clone of 0aa20bb
far end ending in the pads, detector run after      4080      not apart    1422       3.01 GB     the same, this branch
(today)                                                                                           before merge
=================================================== ========= ============ ========== =========== ==========================

The CPU times depend strongly on what else runs. The second and third rows ran beside seven other
simulations on the 8 cores, the fourth beside about three, the sixth beside about ten and the last beside up
to 17 at the start of the run, so they cannot be compared one to one. The NAND line has 302 devices against the
first line's 154, and the replica 136, so the lane grew by 580 devices and passed the project's budget of
3.5 GB a corner. About 0.7 GB of that peak was every node's waveform, internal device nodes included, kept for
every time point. The lane deck now saves only the vectors that the bench reads, which brought the peak to
3.0 GB with the same figures (``doc/failures/lane-saved-vectors.rst``). The reading time of the netlist is
measured on its own (``doc/failures/lane-parse-time.rst``).

For a while the lane read bench ``model``'s block runs at its corner instead of making them, so its printed cost
left them out (finding R6-1). It makes them itself again (lane model notes, section Block runs). In the
clean-clone run of commit b7437a0, on a machine with nothing else running, its own block runs (the replica leg,
the delay sweep, the two pulse runs and the trainings in Icarus, ``block_runs_cpu_s``) took 295, 213 and 208 CPU
s at tt, ss and ff, and the transistor lane 1127, 1003 and 1204 CPU s with 4316 instances and a peak of 3167 MB.
Transistor lanes of the same design took 1724, 1599 and 1785 CPU s in the clean-clone run of bfbe914, which ran
beside other work. The earlier figures below are kept with their runs.

In the clean-clone run of commit ad88fb6 the transistor lane took 1540, 1185 and 1601 CPU s at tt, ss and ff
and peaked at 3015, 3014 and 3015 MB, within the project's budget of 30 CPU minutes and 3.5 GB a corner. The
block runs before it (replica leg, delay sweep and three pulse runs) took 381, 315 and 317 CPU s, so the
whole bench took 32, 25 and 32 CPU minutes. The delay sweep stops each code's transient shortly after the edge
of the code before. A stop 400 ps after it took the sweep's CPU time from 205 s to 142 s at tt with the same
table to the last digit (``signoff sim`` runs recorded in commit f770534), and the stop is now 50 ps after it
(failure note on the delay sweep's CPU time). Its 64 codes run as two processes at once. The pulse runs use
the lane's 20 ps step limit and run at once with the sweep.

The far end's receivers and phase detector are behavioural sources that draw no current from the pads, and
their slicers are 1 mV wide, so every crossing of a pair forced short steps on the whole lane. The lane deck
now ends in the pads and the star (``far_end_pads``), and bench ``lane`` runs the receivers and the detector
(``far_end_detector``) afterwards on the three recorded far-end waveforms, in a deck of its own that takes
about 2 CPU seconds. The two rows above it are the lane deck of the clean-clone run of commit 0aa20bb at tt,
run by ngspice on one core of this machine with and without the detector in it. Over the first 20 ns the
deck took 549 and 418 CPU seconds with 17520 and 13990 Newton iterations, run one after the other, and over
the whole 70 ns 1647 and 1422 CPU seconds, two hours apart. Every figure that the bench judges stayed within
the last digits: 0 errors in 131 symbols, an eye of 331.41 and 331.45 mV at 0.734 UI, 4.17 and 4.12 ps of
skew, 78.79 and 78.80 mW, and a model height error of 4.87 and 4.88 %. CAL_RES over the toggle words stays 0.
In the PRBS words, where nothing reads it, its edges move by up to 0.6 ns, since the detector's integrator
follows the slicers' edges, which now fall on other time steps.

A 40 ps step limit took 3.5 % off the same deck (1589 against 1647 CPU seconds) and moved the skew from 4.17
to 3.65 ps and the eye by 1.1 mV, because the lane's steps are set by its edges rather than by the limit, so
the lane keeps 20 ps.

The step limit does move the NAND line. In the sweep deck at tt a 20 ps limit makes every code 2.7 to
6.6 ps later than the 10 ps that the delay bench uses, less at the high codes, and the largest step grows
from 4.74 to 5.95 ps, so the sweep keeps 10 ps. At the codes trained at tt (25 for A and C, 0 for B) the
mean of both edges moves by 5.2 and 5.8 ps, so about 0.6 ps of the lane's skew can come from its step
limit. These figures are from runs of the sweep deck with 4 µm path gate pfets (recorded in commit 1b299ab),
not repeated with 4.15 µm. The skew that the lane reports is measured at its own far-end pads.

How the figures moved
---------------------

============================= ========== =============== ============== ============ ============ =============
Figure at tt                  first lane 20 ps, kit init one pre-driver trained      NAND line    4.15 µm gates
============================= ========== =============== ============== ============ ============ =============
symbol errors / compared      0 / 133    0 / 132         0 / 132        0 / 131      0 / 131      0 / 131
inner eye, worst pair (mV)    322        322.1           322.8          326.1        320.0        331.4
inner eye width (UI)          0.75       0.75            0.72           0.73         0.67         0.73
skew at the far-end pads (ps) 5.8        5.6             7.0            5.0          3.5          4.2
power (mW)                    95.5       95.5            73.6           74.1         78.7         78.8
codes A and C / B             29 / 0     29 / 0          29 / 0         32 / 0       25 / 0       25 / 0
driver codes main / post      64 / 16    64 / 16         64 / 16        64 (65) / 16 64 (65) / 16 64 (65) / 16
============================= ========== =============== ============== ============ ============ =============

The 20 ps step limit and the kit's start-up file moved the eye by 0.1 mV and the skew by 0.2 ps. The
start of the stream moved 2 ns earlier, which dropped one compared symbol. The shared pre-driver took
22 mW off the lane. The column "trained" uses the codes that the logic found on the model (32 and 0 for the
delay line, 64 main units up and 65 down with 16 post units from the impedance loop) instead of the
sweep's code nearest 100 ps. The column "NAND line" has the NAND line, whose code 25 gives B's 100 ps, and
the replica clocking the first retimes. The last column is today's lane, with the path gate pfets at 4.15 µm
and the lane decks saving only the vectors read.

Each column is one run of bench ``lane`` at tt. The first is from the clean-clone run of commit 735e680, the
second and the fourth from ``signoff sim signoff/ratetrio.toml lane --corner tt`` as recorded in commit
4c9e0bb, and the third from the same command as recorded in commit 972ca28. The column "NAND line" is from the
same command as recorded in commit 2d25435, and the clean-clone run of that commit gave the same figures to the
digits of its own summary (320 mV, 0.67 UI, 3.5 ps, 78.7 mW). The last column is from the clean-clone run of
commit ad88fb6, and the runs of commits 11d94e6 and c0c9915 gave the same figures to the last digit.

Power at tt
-----------

Each block group has its own supply source in the lane, measured over 12 words of PRBS7:

======================================= ============ ============ ===========
Group                                   first line   today        estimate
                                        (mW)         (mW)         (mW)
======================================= ============ ============ ===========
``ser5`` and retimes                    3.5          3.5          5
``delay_mux`` (and ``ck_rep``)          9.9          15.2         17 (with the retimes and clock buffer)
pre-drivers                             12.9         13.0         12
slices and pads                         45.6         45.8         33
clock buffer                            2.1          1.3          (in the 17 above)
total                                   74.1         78.8         67
======================================= ============ ============ ===========

The first column is the column "trained" above, and the second is from the clean-clone run of commit
ad88fb6. The last is the estimate that the lane was designed to, from hand calculation before any circuit
was drawn. The NAND lines and the replica draw 5.3 mW more than the first line, and the clock buffer 0.8 mW
less, because its branches no longer carry the first retimes.

The slices draw 13 mW more than the estimate's 33 mW of output DC, because the enable gates of every
enabled group switch with the data from the same supply, and the post tap pulls against the main
array after every transition. The lane stays well inside the specification's 200 mW.
