CI over its CPU budget
======================

The clean-clone run of commit 0aa20bb took 211 CPU minutes. CI may get a machine with 2 cores and 120 minutes,
and our budget is 150 CPU minutes for everything before the layout, with about 5 of them for a clock-path
mismatch run that is still to come (R5-19). The budget is split as follows: the lane bench 80, bench ``model``
15, the planted faults 15, the flow 15, the benches ``driver``, ``delay``, ``deemph`` and ``logic`` together
20, pytest 5 and the clock-path mismatch run 5.

Where the time went
-------------------

================================================== ============ ==========================================
Part of the clean-clone run of 0aa20bb             CPU (min)    What runs
================================================== ============ ==========================================
bench ``lane``, tt, ss and ff                      92           3 transistor lanes (76) and their block runs
bench ``model``, tt, ss and ff                     25           block runs, training, statistical eyes
planted faults                                     about 29     ``model`` at 3 corners again, ``logic``,
                                                                ``driver`` at 3 corners
bench ``flow``                                     29           OpenROAD on 4 threads
benches ``driver``, ``delay``, ``deemph``,         about 31     ``driver`` 17 with its 20 mismatch samples,
``logic``                                                       ``delay`` 9
pytest                                             about 1.5
================================================== ============ ==========================================

We took each part apart at tt on this machine, mostly with ``signoff sim`` on two or three cores beside other
people's runs, so a CPU time moves by 10 to 15 % from one run to the next. The block runs of bench ``model``
(commit 53b9d77) are the delay sweep, 104 CPU s in two processes, six pulse runs of 1254 instances of 40 to 80
s each, three on the 8 dB channel and three on the 12 dB flex, the replica leg (0.4 s), three Icarus runs of
the logic (2 to 7 s each) and the model itself, 35 s, most of it in the two statistical eyes. A pulse run
takes 868 time points with 5.6 Newton iterations each, and three quarters of its time is the evaluation of the
devices. On one thread the flow's detailed routing takes 552 CPU s, a second routing pass for one antenna net
386 s and global routing 247 s. The transistor lane takes about 1650 s at tt.

What we changed
---------------

=========================================== ================ ============================================
Cut                                         Where            Effect on the figures
=========================================== ================ ============================================
wire C's pulse runs taken from wire A's     ``model``,       skew rows unchanged to the last digit, eye
with pads A and C swapped                   ``lane``, fault  estimates within 0.2 mV, flex eye 0.6 mV
statistical eye: one shift a state row      ``model``, fault the same distributions to the bit
on one array
the lane deck ends in the far-end pads,     ``lane``         eye 331.41 to 331.45 mV, skew 4.17 to
and the detector runs afterwards                             4.12 ps, power 78.79 to 78.80 mW at tt
the flow on one thread                      ``flow``         the same layout and slack to the last digit
=========================================== ================ ============================================

The pulse deck is one circuit seen alike from wire A and wire C, so wire C's run only repeats wire A's with
the pads swapped. Where it still ran, the two agreed within 0.08 mV on the 8 dB channel and 0.57 mV on the
flex (Lane model, section Block runs). Wire B's run now checks that the deck is symmetric before its mirror is
used. The far end's phase detector has slicers 1 mV wide, and every crossing of a pair forced short steps on
the whole transistor lane. It draws no current from the pads, so it now runs on the recorded pads after the
lane (Transistor lane, section Cost). The router gives the same result on one thread as on four, and the extra
threads only cost CPU time (Control logic layout, section Results).

Measured before and after, CPU seconds at each corner:

=================================== ==================== ==================== ============================
Bench                               before               after                runs
=================================== ==================== ==================== ============================
``model`` tt / ss / ff              597 / 464 / 550      473 / 393 / 435,     ``signoff sim``, 2 cores,
                                                         476 / 348 / 340      53b9d77 and this branch
                                                                              (two runs after)
``model``, its ngspice part         532 / 401 / 478      418 / 338 / 380,     the same runs
                                                         418 / 293 / 280
``model``, the model itself         35 / 34 / 36         25 / 25 / 23         the same runs
``lane``, transistor lane at tt     1647                 1422                 ngspice on the lane deck of
                                                                              0aa20bb, one core
``lane``, block runs at tt          376                  295                  clean clone of 0aa20bb, and
                                                                              ``signoff sim`` here
``flow``                            1742                 1400                 clean clone of 0aa20bb, and
                                                                              ``signoff``'s script here
=================================== ==================== ==================== ============================

What we tried and left
----------------------

* A 40 ps step limit on the lane took 3.5 % off and moved its skew by 0.5 ps. The lane's steps are set by
  its edges.
* A 50 or 100 ps step limit on the pulse runs took a third to four fifths off them, but moved the responses
  by up to 15 mV and the model's residual skew at the codes trained at tt from 0.23 to 2.7 and 3.6 ps.
* The driver's levels from operating points instead of 1.2 ns holds would take about a fifth of each pulse
  run's points. The operating points give a high level of 1285 mV and a low one of 508 mV at tt against
  1173 and 628 mV after the hold, because 1.2 ns after a step the pad sees the line's impedance, and at DC
  the far-end star and the other two drivers. The model's gain for a low level would move from 0.957 to
  0.991 and its eye by 7 mV, which is a change of the model, not of its cost.
* The pulse runs without the far end's detector, ``abstol`` of 1 nA or ``vntol`` of 10 µV took as many
  iterations as before. KLU made the operating points of bench ``deemph`` twice as slow.
* The flow on two or four threads with ``OMP_WAIT_POLICY=PASSIVE`` took 1635 and 1503 CPU s against 1400
  on one thread.

Second round
------------

The clean-clone run of commit ab4d6eb took 217 CPU minutes, with the balanced line, the settled-edge delay bench
and the clock-path mismatch run added. Four more cuts were made, each measured beside the code before it under
the same load.

=========================================== ================ ============================================
Cut                                         Where            Measured
=========================================== ================ ============================================
block runs kept under the SHA-256 of what   ``lane``,        the lane at tt read both parts from the
they read, so the lane reads the model      ``model``, the   model bench's runs (322 CPU s before) and
bench's runs at its corner                  fault            gave every figure to the last digit
zcal searches as DC sweeps over blocks of   ``driver``       a run from 37.0 to 20.4 CPU s at tt, 55.0
96 codes, settling read in a 50 ns window                    to 30.5 s at ff, 18 mismatch samples from
                                                             771 to 322 s, every figure the same
each code's transient stops 50 ps after     ``delay``,       7 to 9 % fewer time points, the same
the edge of the code before                 ``model``        tables to the last digit
a guard after global routing puts diodes    ``flow``         1529 to 1131 CPU s, 0 violations, slow
on gates behind short hops that the                          setup slack 0.1347 to 0.1320 ns
detailed router drops
=========================================== ================ ============================================

The store is described in the lane model notes (section Block runs). A planted fault in ``delay_mux`` changes
only the sweep's key, so the fault's model bench makes its own sweep and reads the pulse runs when the copy
that sign-off makes of the project holds them. The driver bench falls back to 100 and then 250 ns when the
settling is not four times shorter than the window (impedance calibration notes, section Run time). The flow's
guard is in the control logic layout notes, and the routing pass after detailed routing stays as the safety
net.

The sweep itself could not be cut further without moving its table. Nearly every time point sits on the step
limit, so its cost follows the simulated time, and the third edges are still drifting by 0.1 to 0.2 ps a period
at ss, so one long transient over all codes would move the low codes (failure note on the sweep's CPU time).

What is left
------------

The clean-clone run of commit bfbe914, with every cut of both rounds, took 206 CPU minutes (GNU time, 47.3
minutes on 8 cores), and a second one of commit cbce044 with the same design 199 CPU minutes (46.0 minutes).
From the CPU that each bench prints in the first:

=================================== ============ ============ ============
Part                                ab4d6eb      bfbe914      share (min)
                                    (min)        (min)
=================================== ============ ============ ============
bench ``lane``                      about 82     85.2         80
bench ``model``                     24.0         28.0         15
planted faults                      about 27     18.9         15
bench ``flow``                      20.6         21.6         15
``driver``, ``delay``, ``deemph``,  48.1         38.1         20
``logic``
bench ``clockpath``                 5.0          5.9          5
pytest, netlists and installs       about 10     about 8      5
=================================== ============ ============ ============

The work fell by about 40 CPU minutes (the lane's block runs 18, the fault's pulse runs 8, the driver 8 and the
flow 7 as measured side by side), but the sum fell by 11. The transistor lanes no longer wait for their own
block runs, so all three run from the first minutes beside bench ``model``, bench ``delay``, the driver's and
the clock path's samples and the flow. They took 1724, 1599 and 1785 CPU s against 1146 and 1422 s at ss and
ff in the run of ab4d6eb, with the same netlist. Bench ``model``'s block runs, which no longer run at the
lowest priority, went the same way. On this machine the same run costs 1.3 to 1.7 times more CPU when every
core is busy, which a two-core machine would not show to the same degree, but no run on two cores has been made.

So the budget of 150 CPU minutes is not met. The costs left are the three transistor lanes (about 65 CPU
minutes even alone), the delay sweep at a 5 ps step in bench ``delay`` (24.5), the model's block runs at three
corners and again in the fault (sweep and pulses), and the flow. The pre-driver's edges and the mux's clocks
did not change the lane's instance count (4316).

A quiet machine
---------------

The clean-clone run of commit 0121eb7 took 123 CPU minutes when nothing else ran on the machine, as the review of
the delay line's repairs records, against 199 to 217 for the runs above with the same work. Those runs shared
the machine with other simulations, and this machine then takes 1.3 to 1.7 times the CPU for the same work. So
the cuts of both rounds had met the budget, and the measured sums above say more about the load than about CI.
A budget figure is now taken only from a clean-clone run with nothing else running.

The store of block runs was then removed (finding R6-1), because a result read across benches can be another
bench's partial, stale or patched run. The lane makes its own sweep, pulse runs, calibration and training, and
the planted fault in ``delay_mux`` its own pulse runs. In the clean-clone run of commit b7437a0, on a quiet
machine, that cost the lane 295, 213 and 208 CPU s at tt, ss and ff, and the whole run took 142.8 CPU minutes
(8398 s user and 171 s system) and 32.6 minutes on 8 cores, within 150 and 45. The split by bench is in the
README. The transistor lane at tt took 1127 CPU s there, against 1724 s in the busy run of bfbe914. A second
quiet clean-clone run, of commit 61c80d6 with the same code, took 133.4 CPU minutes and 30.9 minutes, so the sum
moves by about 7 % between two quiet runs of the same work.

The benches on the drawn line
-----------------------------

Once every bench of ``signoff/ratetrio.toml`` simulated the extraction of ``delay_mux`` (commit 5126b64), the
quiet clean-clone run took 181.1 CPU minutes (10718 s user and 145 s system) and 41.1 minutes on 8 cores,
against 99.2 and 22.6 for d4fdafb on its schematic: 1.1 minutes over the 180 of the budget with the layout. The
benches that hold the extracted block took 1.5 to 2.5 times their CPU (lane 59.1 against 36.0 minutes, its own
block runs 21.4 against 8.9, bench ``model`` 28.5 against 12.5, bench ``delay`` 28.1 against 11.2, the planted
faults 18.6 against 11.6), where the design review's table gave the drawn block 30 minutes. The extraction adds
about 1500 capacitors to each instance, 1203 of them between two signal nets, and 160 transistor fingers.
Bench ``driver``, which holds no ``delay_mux``, took the same CPU as before, and bench ``flow`` 1.4 times.

Two more quiet clean-clone runs with the same sources, of commits 11bb61f and efae0f2, took 175.6 and 166.4 CPU
minutes (41.5 and 38.1 minutes) and gave the same figures, so the sum sits near the edge of the budget.

Cause: four full 64-code sweeps of the extracted line at each corner (bench ``delay``, the lane's, bench
``model``'s and the planted fault's), about 70 minutes of the run, and the lanes on the extraction. Not fixed
yet: the step that would cut most is a sweep that steps the code within one transient instead of starting each
code from rest, which changes the sweep's figures and needs its own tests.
