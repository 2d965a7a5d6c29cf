Crossed corners
===============

The sign-off corners move devices, supply, temperature and passives together: ss is slow devices at 1.71 V and
85 °C with the kit's high resistor and capacitor corner, ff is fast devices at 1.89 V and −20 °C with the low
ones. The specification allows 1.71 to 1.89 V and −20 to 85 °C on their own, and the resistor and capacitor
corners of SKY130 do not follow the device corner, so we ran each block's shortest bench once at four crossings
that the sign-off corners do not reach. These runs are outside CI and gate nothing. They show which block holds
its rows only because the corners move together.

=============== ======== ======== ======= ====== ====== ==========
Crossing        Devices  vdd (V)  T (°C)  res    cap    rext_scale
=============== ======== ======== ======= ====== ====== ==========
``ss_cold``     ss       1.71     −20     high   high   1.01
``ff_hot``      ff       1.71     85      low    low    0.99
``ss_rc_low``   ss       1.71     85      low    low    1.01
``ff_rc_high``  ff       1.89     −20     high   high   0.99
=============== ======== ======== ======= ====== ====== ==========

The off-chip resistor keeps the value of the device corner at every crossing, because it moves with neither.

How the runs were made
----------------------

Every figure on this page is from the schematics, netlisted by ``make netlists``. The headers are written by
``python3 -m ratetrio.corners headers tests/cases/corners`` in the form that ``signoff`` writes for its own
corners: the kit's combined library, ``parameters_fet_<devices>``, ``parameters_res_<res>`` and
``parameters_cap_<cap>``, the legacy ``corners/<devices>.spice`` and ``rescap/res_<res>__cap_<cap>`` files, then
``.temp``, ``vdd`` and ``rext_scale``. Apart from those lines they match the ss header that
``signoff sim signoff/ratetrio.toml delay --corner ss`` writes.

The runs of ``ser5``, ``retime``, the driver and the de-emphasis levels were recorded in commits 24086b4 and
53b241c, on schematics of those blocks that are unchanged since. The first delay line's runs were recorded in
commit 53b241c, the NAND line's with 4 µm path gate pfets in commit fa61601, and today's line, with 4.15 µm
pfets, in commits 04f3360 and c5ad9f5 on the schematics of commit 7a191bd.

``python3 -m ratetrio.corners prepare CROSSING FOLDER CELLS...`` makes one run folder with the header, the cells'
netlists in one file and the start-up lines that ``signoff`` gives ngspice, and prints the environment that
``signoff`` sets for a command bench (``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD``,
``SIGNOFF_TEMP``, ``SIGNOFF_CORNER``, ``SIGNOFF_REXT_SCALE`` and the rest). The command benches then ran
unchanged from the project root. With ``--deck`` it also copies a plain deck with its ``.lib``, ``vdd``,
``.temp`` and cell lines replaced by the header and the cells, as ``signoff`` drops a deck's own copies. The
``retime_margin.sp`` copied for the runs below drove the code pins to 1.8 V and timed at 0.9 V at every
crossing. The deck now takes the corner's supply for both.

============================ ================================== ========================== ========= ===========
Bench                        Run                                Cells                      Instances CPU (s)
============================ ================================== ========================== ========= ===========
``delay``                    ``python3 -m ratetrio.delay``      ``ck_buf`` ``delay_mux``   162       111 to 168
``driver``                   ``python3 -m ratetrio.driver``     ``zcal`` ``predrv``        1257      42 to 57
                                                                ``sst_seg`` ``tx_pad``
``deemph``                   ``python3 -m ratetrio.deemph``     ``predrv`` ``sst_seg``     1254      176 to 703
                                                                ``tx_pad``
``ser5_order.sp``            ``ngspice -b`` on the copy         ``ser5`` ``retime``        384       472 to 616
``retime_margin.sp``         ``ngspice -b`` on the copy         ``ck_buf`` ``retime``      562       167 to 182
                                                                ``delay_mux``
``clock``                    ``make clock-crossed``             ``ck_buf`` ``ck_rep``      600       822 to 884
                                                                ``ser5`` ``retime``                  a crossing
============================ ================================== ========================== ========= ===========

Instances are kit devices in the circuit simulated. For ``driver`` it is the bench's ``driver_instances``, and
its ``zcal`` runs hold another 161. For ``deemph`` it is three times the 418 devices of one wire. CPU times are for one run each, on a machine shared with other simulations, and the two
longer runs described below took 189 s (``delay`` at ``ss_cold``) and 45 s (``driver`` at ``ff_hot``).

At ``ff_rc_high`` ngspice needed dynamic gmin stepping for the initial operating point of every transient of
the delay sweep (64 of 64), of every ``deemph`` point and of the ``ser5`` and ``retime`` decks. Every one
converged, and it is the only crossing where this happens more than a few times.

Delay line (``ck_buf`` and ``delay_mux``)
-----------------------------------------

This section covers the first line, of MIM loads alone, on which the crossings were first run. The lane now
has the line of NAND segments and its replica, which follow in the next section.

Bench ``delay`` sweeps all 64 codes with ``ck_buf`` driving ``delay_mux`` and times the second rising and the
first falling edge of ``ckd`` against the ``ck_buf`` input. The specification asks for a range of at least
150 ps, steps of at most 12 ps and no step that is not positive, at every corner.

================================ =========== ========== ============= ============== =============
Figure                           ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high`` ss (sign-off)
================================ =========== ========== ============= ============== =============
bench result                     failed      ran        ran           ran            ran
range, code 63 minus code 0 (ps) 376.15      146.45     180.43        240.62         356.54
largest step, either edge (ps)   6.96        3.86       3.72          7.21           7.81
steps that are not positive      0           0          0             0              1
duty cycle of ``ckd``, worst (%) 51.23       48.92      48.77         49.23          48.40
code-0 delay, mean of edges (ps) 591.34      442.69     579.94        359.22         592.30
code-63 delay, rising edge (ps)  964.20      595.28     766.55        605.27         956.12
================================ =========== ========== ============= ============== =============

The last column is the sign-off ss corner from ``signoff sim signoff/ratetrio.toml delay --corner ss`` on the
same netlists, for comparison. Its one reversal is the falling-edge step from code 31 to 32 (−2.5 ps), which
the pending list carried until the NAND line replaced the first line. None of the crossings shows it.

At ``ss_cold`` the bench stopped with ``no rise edge found for code 62``. Its transients end at 1.8 ns, and the
second rising edge of ``ckd`` came after that at codes 62 and 63, because the line there is 958 ps and 964 ps from
the ``ck_buf`` input. A check that cannot run fails, so the bench has no figures at this crossing. To see the
line itself, the same deck was run once more with the transients stopped at 2.4 ns instead of 1.8 ns (nothing
else changed) and its table read with the bench's own functions. Those figures are in the ``ss_cold`` column and
are from that longer run, not from the bench as it stands. Every edge that the bench's own run found agrees with
it to the last printed digit. Note that at the sign-off ss corner the code-63 edge comes within 4 ps of the same
stop time, so the bench is that close to failing there as well.

NAND delay line and replica (``ck_buf``, ``delay_mux``, ``ck_rep``)
-------------------------------------------------------------------

The line of seven NAND-selected segments ran once at each crossing with bench ``delay`` as it stands, and
``dr1_chain.sp`` ran at ``ss_cold``, the crossing with the longest line, on a copy made as in the section on
retime below, with the clock source moved by the replica's delay there, as the lane bench did before the fixed
clock relation (next section).

With the path gate pfets at 4 µm, as the line was first drawn, it missed at ``ss_cold``:

================================ =========== ========== ============= ============== ========
Figure, 4 µm path gate pfets     ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high`` limit
================================ =========== ========== ============= ============== ========
range, code 63 minus code 0 (ps) 396.78      189.10     240.00        277.05         at least 150
largest step, either edge (ps)   8.44        3.31       4.40          5.06           at most 12
steps that are not positive      1           0          0             0              0
duty cycle of ``ckd``, worst (%) 70.47       48.69      48.10         54.29
================================ =========== ========== ============= ============== ========

At ``ss_cold`` the falling edge moved by 513 ps over the codes and the rising edge by 397 ps, so the duty
cycle of ``ckd`` drifted from 56 % at code 0 to 70 % at code 63, and the rising edge stepped back by 0.2 ps
from code 55 to 56. The chain deck lost 14 and 12 of 60 rail bits at codes 0 and 63 (with its data started
1.6 ns late, 17 and 12 without). The path gates pull their loaded node up through one pfet and down through
two nfets in series, and at ss devices and −20 °C the pfet is 1.68 times slower than the nfets on that node,
against 1.07 times at 85 °C. Every loaded segment then narrows the low phase of the clock, a rising edge
that follows a short low phase comes early, and at code 0 the replica's late falling edge left 103 ps of
setup onto ``ckd`` against about 95 ps that the retime needs. The failure note on the cold
duty cycle of ``delay_mux`` takes these apart one at a time and lists three attempts.

The mend is wider path gate pfets, 4.15 µm instead of 4 µm, in the line and the replica alike, with no
device added. They give up part of the balance at the hot ss corners to win it back in the cold:

================================ =========== ========== ============= ============== ========
Figure, 4.15 µm pfets            ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high`` limit
================================ =========== ========== ============= ============== ========
range, code 63 minus code 0 (ps) 427.97      182.21     231.95        278.05         at least 150
largest step, either edge (ps)   8.19        3.27       4.35          4.92           at most 12
steps that are not positive      0           0          0             0              0
duty cycle of ``ckd``, worst (%) 61.87       45.68      44.40         51.02
CPU time (s)                     183         163        193           221
================================ =========== ========== ============= ============== ========

These four runs used bench ``delay`` in one ngspice process, before it was split over two. At tt, ss and
ff the split bench gave the same figures to the last digit.

The chain deck now starts its phases and data two periods late at every corner (``t0`` = 1.6 ns), because
the line drops its first clock pulse at ``ss_cold``. It ran on the 4.15 µm line and replica at three
crossings, with the clock shift that the lane bench's replica run found on the same netlists:

================================================== ===================== ===================== =====================
Figure, codes 0 / 32 / 63                          ``ss_cold``           ``ff_hot``            ``ss_rc_low``
================================================== ===================== ===================== =====================
clock shift (ps)                                   752.7                 275.3                 755.0
rail bits in error, of 60                          0 / 0 / 0             0 / 0 / 0             0 / 0 / 0
first retime, data change before ``ckr`` (ps)      203                   284                   220
first retime, data change after ``ckr`` (ps)       456                   413                   438
onto ``ckd``, data change before (ps)              127 / 377 / 584       245 / 353 / 463       184 / 327 / 472
onto ``ckd``, data change after (ps)               648 / 410 / 204       539 / 439 / 325       601 / 466 / 313
CPU time (s)                                       756                   744                   684
================================================== ===================== ===================== =====================

The smallest margin at the crossings is the setup onto ``ckd`` at code 0 at ``ss_cold``, 127 ps against
about 95 ps that the retime needs there. The duty cycle now drifts downward at the hot corners (ss at
85 °C reaches 42.1 %), where the chain lost no bit either (delay path notes, section Hand-over). The
sign-off figures of the mended line are in the same notes. The lane was not run at the crossings, and
``dr1_chain.sp`` was not run at ``ff_rc_high`` with the clock moved.

With the fixed clock relation (``ck_in`` 662 ps after ``ph0``) the chain deck ran at the two crossings that
bound the clock window, ``ss_cold`` and ``ff_rc_high``, on the balanced line (schematics of commit 63c4951,
deck of this branch before merge), with codes and timing at the crossing's own supply:

================================================== ===================== =====================
Figure, codes 0 / 32 / 63                          ``ss_cold``           ``ff_rc_high``
================================================== ===================== =====================
rail bits in error, of 60                          0 / 0 / 0             0 / 0 / 0
first retime, data change before ``ckr`` (ps)      563.6                 125.8
first retime, data change after ``ckr`` (ps)       97.7                  601.3
onto ``ckd``, data change before (ps)              160.7 / 426.7 / 664.1 261.7 / 427.6 / 571.8
onto ``ckd``, data change after (ps)               620.7 / 356.8 / 121.6 524.0 / 362.7 / 218.2
CPU time (s)                                       1221                  1292
================================================== ===================== =====================

No bit was lost. The first retime's margins lie within 2 ps of those of the window deck at 662 ps on the
late side at ``ss_cold`` (99.5 ps of hold there) and within 8 ps on the early side at ``ff_rc_high``
(118.4 ps of setup), and the hand-over onto ``ckd`` keeps at least 121.6 ps (``ss_cold``, code 63). The
chain was not run at ``ff_hot`` and ``ss_rc_low`` with the relation.

Clock relation (``ck_buf``, ``ck_rep``, ``ser5``, ``retime``)
----------------------------------------------------------------

The phases and ``ck_in`` keep one fixed relation at every corner, at the centre of the window in which every
corner samples the ser5 bit with the first retimes on ``ckr`` (delay path notes, section Clock relation).
Since the replica got its two output stages for the drawn line, the relation is 294 ps and the window runs
202.7 to 386.3 ps, bound by ff and ``ss_cold``; at 294 ps every sign-off corner and crossing sampled every
bit, with setup and hold of 551.1 and 100.2 ps at ``ss_cold``, 288.4 and 392.7 ps at ``ff_hot``, 587.9 and
91.8 ps at ``ss_rc_low`` and 126.7 and 590.8 ps at ``ff_rc_high`` (``python3 -m ratetrio.clock --no-search``,
26 to 36 CPU s a run). The rest of this section is from before that change, when the relation was 662 ps.
On the balanced line (schematics of commit a26ad21) the
window was searched again at ff, ``ff_rc_high``, ss, ``ss_cold`` and ``ss_rc_low``, and runs 574.9 to 749.4 ps,
bound by ff and ``ss_cold`` as before. At 662 ps every crossing sampled every bit, with setup and hold of
552.9 and 99.5 ps at ``ss_cold``, 289.3 and 390.9 ps at ``ff_hot``, 601.2 and 82.1 ps at ``ss_rc_low`` and
118.4 and 598.4 ps at ``ff_rc_high`` (``python3 -m ratetrio.clock --no-search``, 39 to 49 CPU s a run).

The table below is from the line before the balanced one, where the relation was 689 ps. ``make clock-crossed`` runs the window search of
``python3 -m ratetrio.clock`` at the four crossings: one run at 689 ps for the setup and hold, then a bisection
of the ``ck_in`` delay to 2.5 ps on either side. A crossing samples the bit while each first retime takes every
ser5 bit on the same ``ckr`` edge as inside the window, with a clock-to-output no more than 20 ps above its
value there. It ran on the schematics of commit 7a191bd, on this branch before merge:

==================================== =========== ========== ============= ==============
Figure                               ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high``
==================================== =========== ========== ============= ==============
setup at 689 ps (ps)                 543.4       283.1      563.5         126.3
hold at 689 ps (ps)                  106.3       397.7      111.4         589.8
window, early edge (ps)              227.6       445.6      210.3         592.5
window, late edge (ps)               783.2       1136.7     827.0         1285.6
window width (ps)                    555.7       691.1      616.8         693.1
``ck_in`` can come earlier by (ps)   461.4       243.4      478.7         96.5
``ck_in`` can come later by (ps)     94.2        447.7      138.0         596.6
runs                                 15          14         15            15
CPU time (s)                         832         822        863           884
==================================== =========== ========== ============= ==============

Setup is the time from the last ser5 output change to the ``ckr`` rise that samples the new bit, and hold the
time from that rise to the next change, the smallest over every change of two ``ser5`` outputs. No run at
689 ps lost a bit. The edges agree within 0.6 ps with the same search in the run of all seven corners, which
set the relation. ``ss_cold`` has the smallest margin of any corner, 94.2 ps on the late side, and
``ff_rc_high`` is within 2 ps of ff on the early side. Over the four crossings alone the common window runs
from 592.6 to 783.2 ps, so the crossings do not move the relation.

Driver and impedance calibration (``zcal``, ``predrv``, ``sst_seg``, ``tx_pad``)
---------------------------------------------------------------------------------

Bench ``driver`` closes the impedance loop on the ``zcal`` transistors with the twin of the logic's sequence,
then measures three calibrated wires into the far-end load. The specification asks for 45 to 55 Ohm on each
side and a mid level within 6 % of swing, at every corner.

==================================== =========== ========== ============= ============== =============
Figure                               ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high`` limit
==================================== =========== ========== ============= ============== =============
bench result                         ran         failed     ran           ran
pull-up code                         89          75         76            87
pull-down code                       87          77         82            86
pull-up output impedance (Ohm)       51.64       50.01      51.46         49.80          45 to 55
pull-down output impedance (Ohm)     51.60       49.72      51.67         48.98          45 to 55
mid level error, share of swing (%)  0.10        0.09       0.26          0.31           at most 6
high level (V)                       1.278       1.285      1.280         1.417
mid level (V)                        0.853       0.852      0.855         0.937
low level (V)                        0.429       0.421      0.425         0.463
pull-down step settling (ns)         26.5        7.7        10.8          5.4
==================================== =========== ========== ============= ============== =============

At ``ff_hot`` the bench stopped after its third ``zcal`` search with ``divider taps (1.28255, 0.855092) differ
from the first run (1.28251, 0.855008): runs drew different mismatch``. The bench takes any change of more than
10 uV in the divider taps between its searches as a sign of different mismatch draws. There is no mismatch in
these runs. At ff and 85 °C the taps move by 40 uV and 84 uV between the pull-up search and the pull-down
search, most likely from leakage that depends on which replica is selected (at ``ss_rc_low`` the move is
4 uV, and elsewhere none shows in the printed digits). So the bench cannot run at this crossing, and the guard needs a threshold that holds at a hot
fast corner. To see the loop itself, a copy of the bench with that threshold at 1 mV and nothing else changed
was run once. Its figures are in the ``ff_hot`` column and come from that copy, not from the bench.

Bench ``deemph`` solves the wire levels at every post setting for codes 56 and 80. Its rows are held at tt
only, where the specification states de-emphasis, so the crossings are compared with the tt limits for
information.

==================================== =========== ========== ============= ============== =============
Figure, code 56 (code 80)            ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high`` tt limit
==================================== =========== ========== ============= ============== =============
bench result                         ran         ran        ran           failed
tap off (dB)                         0.000       0.000      0.000         0.000          at most 0.5
                                     (0.000)     (0.000)    (0.000)       (0.000)
largest setting (dB)                 13.26       13.26      13.08         13.30          at least 6
                                     (12.79)     (12.79)    (12.56)       (12.85)
largest step (dB)                    1.340       1.339      1.343         1.341          at most 1.5
                                     (0.915)     (0.915)    (0.918)       (0.916)
CPU time (s)                         193         176        189           703
==================================== =========== ========== ============= ============== =============

At ``ff_rc_high`` every one of the 110 operating points needed ngspice's dynamic gmin stepping, the run took
703 CPU seconds against about 190 s elsewhere, and the notes on the error stream landed inside a printed level (``v(pa``, the notes,
then ``d_a) = 1.3108...``). The bench reads the merged output, so it stopped with ``point (56, 8,
'transition') has pad levels ['b', 'c'], not a, b and c``, and has no figures at this crossing. Every point had
converged. The ``ff_rc_high`` column is read from that run's own log with the gmin notes taken out and the
bench's own parser and figures. The same reading gives exactly the bench's figures on the ``ss_cold`` log.

ser5
----

``ser5_order.sp`` sends a word of zeros, each one-hot and one-cold word and a word of ones through a ``ser5``
into a transistor ``retime``, then moves the launch of a second word toward the ph3 rise by bisection. The block
has no row of its own. It stops working if a bit lands in the wrong window, if the retime takes a wrong bit, or if
a word launched at the budget's edge (400 ps before the ph3 rise, finding DR-9 of the design review) is not
loaded.

==================================== =========== ========== ============= ==============
Figure                               ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high``
==================================== =========== ========== ============= ==============
window of d0, d1, d2, d3, d4         3 4 0 1 2   3 4 0 1 2  3 4 0 1 2     3 4 0 1 2
order errors, 10 lone bits           0           0          0             0
retime errors, 50 bits               0           0          0             0
valid time, lone high bit (ps)       913         866        892           859
valid time, lone low bit (ps)        656         711        674           723
delay, phase edge to q rise (ps)     198         153        210           126
delay, phase edge to q fall (ps)     331         231        320           195
highest q in a run of zeros (mV)     48          38         61            39
deepest dip in a run of ones (mV)    69          70         80            67
word at the budget's edge loaded     yes         yes        yes           yes
latest launch before ph3 rise (ps)   16          2          67            2
left for route of 400 ps (ps)        384         398        333           398
power, order pattern (µW)            74          83         82            96
==================================== =========== ========== ============= ==============

The bisection resolves the latest launch to 4.7 ps. The low capacitor corner costs ``ser5`` setup time at ss
devices: the latest launch moves from 16 ps (``ss_cold``, high capacitors) to 67 ps before the ph3 rise
(``ss_rc_low``), against 44 ps at ss devices with nominal passives (ser5, section Results).

retime
------

``retime_margin.sp`` moves the data edge of twelve retimes on wire B's clock to find their setup and hold, and
runs a toggling pattern through both retimes into ``delay_mux`` at codes 0, 32 and 63. It times the hand-over
from ``ck`` to ``ckd`` and each latch of ``delay_mux`` against its own clock. The block stops working where a
hand-over setup or hold falls below what the retime needs, or a latch margin below zero.
These runs were made on the first line, with the first retime on ``ck``, so the hand-over and latch rows
below belong to that line. Today's chain at the crossings is in the section on the NAND line above, and the
latch deck has not been run at the crossings on today's line. The deck now takes its first retimes' data
from two ``ser5`` on the phases, with the fixed clock relation, so a copy of it needs the cells ``ser5``,
``ck_buf``, ``retime``, ``delay_mux`` and ``ck_rep``.

============================================ =========== ========== ============= ==============
Figure                                       ``ss_cold`` ``ff_hot`` ``ss_rc_low`` ``ff_rc_high``
============================================ =========== ========== ============= ==============
retime setup needed, rising ``d`` (ps)       95          54         77            46
retime hold needed, falling ``d`` (ps)       see below   −6         see below     −4
hand-over, data before ``ckd``, code 0 (ps)  330         239        320           185
hand-over, data before ``ckd``, code 32 (ps) 524         317        423           320
hand-over, data before ``ckd``, code 63 (ps) 716         400        515           449
hand-over, data after ``ckd``, code 0 (ps)   450         573        478           606
hand-over, data after ``ckd``, code 32 (ps)  261         488        362           483
hand-over, data after ``ckd``, code 63 (ps)  78          388        270           339
``E_lo`` input, change after close (ps)      177         129        165           99
``O_lo`` input, change after close (ps)      125         88         117           68
``O_lohi`` input, change after close (ps)    170         120        174           103
E at main mux, change after deselect (ps)    209         153        199           117
E at main mux, settled before select (ps)    229         260        204           293
============================================ =========== ========== ============= ==============

The latch rows give the smallest figure over the three codes. The hold search places its data edges from 40 ps
before to 40 ps after the clock edge that the deck expects from the ``ck_buf`` delay at tt (118 ps). At
``ss_cold`` and ``ss_rc_low`` the buffer is slower, so every edge of the search falls at least 36 ps before the
real clock edge. None of them kept the old one, which is the right answer for a data change that early, and the
deck then prints its starting value of 1 ps as ``retime_hold_req_ps``. That figure is not a measurement. The
hold that the retime needs is therefore not resolved at those two crossings. At tt it keeps a one whose ``d``
falls 1 ps before the clock, at ``ff_hot`` 6 ps before and at ``ff_rc_high`` 4 ps before.

The hand-over hold at code 63 is the smallest margin on this page. At ``ss_cold`` the first retime's output
changes only 78 ps after ``ckd`` rises, against 301 ps at tt, because the line is at its longest there. Where
the retime's hold was resolved (tt, ``ff_hot`` and ``ff_rc_high``) it keeps its bit when ``d`` falls a few ps
before the clock, so 78 ps is still a positive margin if the retime behaves alike at ss, which this deck did not show. It is the
crossing where the line comes closest to wrapping the hand-over. The setup search steps by 10 to 20 ps, so the
setup figures are the first offset that captured.

What fails
----------

The first delay line missed its range at ``ff_hot``. The NAND line that replaced it met the range there, but with
4 µm path gate pfets it had one reversal at ``ss_cold``, where the chain with the replica also lost bits. Both
were mended with 4.15 µm pfets. Three benches could not run at one crossing each until they were mended.

==================== ============== ================================================== =========================
Block or bench       Crossing       What happens                                        By how much
==================== ============== ================================================== =========================
``delay_mux``        ``ff_hot``     first line: delay range 146.45 ps, limit at least   3.55 ps short (2.4 %),
                                    150 ps                                              met by the NAND line
``delay_mux``        ``ss_cold``    NAND line, 4 µm pfets: one rising-edge step of      one reversal, none with
                                    −0.2 ps, ``ckd`` duty cycle 70 %                    4.15 µm pfets (61.9 %)
``ck_rep`` and       ``ss_cold``    ``dr1_chain.sp``, 4 µm pfets: loses 14 and 12 of    no bit lost with
``delay_mux``                       60 rail bits at codes 0 and 63                      4.15 µm pfets
bench ``delay``      ``ss_cold``    codes 62 and 63 end after the 1.8 ns transient,     no figures, the line
                                    the bench fails                                     itself meets every row
bench ``driver``     ``ff_hot``     divider-tap guard trips on 84 uV of leakage,        no figures, the loop
                                    the bench fails                                     itself meets every row
bench ``deemph``     ``ff_rc_high`` gmin notes split a printed level, the bench fails   no figures, the levels
                                                                                        meet the tt limits
==================== ============== ================================================== =========================

The three benches were mended after these runs. Bench ``delay`` now runs each code for 2.4 ns instead of
1.8 ns, bench ``driver`` allows 1 mV of divider-tap movement between searches instead of 10 uV, and bench
``deemph`` reads the printed levels from ngspice's standard output alone. Each mended bench then ran once more,
unchanged, at the crossing where it had stopped, from run folders made by ``python3 -m ratetrio.corners
prepare`` on the netlists of the current schematics:

=============================== ============== ============================================== ==========
Bench                           Crossing       Figures                                        CPU (s)
=============================== ============== ============================================== ==========
``python3 -m ratetrio.delay``   ``ss_cold``    range 376.15 ps, largest step 6.96 ps,         181
                                               no reversal, duty cycle 51.23 %
``python3 -m ratetrio.driver``  ``ff_hot``     codes 75 / 77, 50.01 / 49.72 Ohm,               44
                                               mid level error 0.09 %
``python3 -m ratetrio.deemph``  ``ff_rc_high`` off 0 dB, largest 13.30 dB, step 1.34 dB        781
                                               (N = 80: 12.85 dB, 0.92 dB)
=============================== ============== ============================================== ==========

All three ran to the end and printed the figures that the copies had given, to the digits shown in the tables
above, so each case is closed by the bench itself. The ``deemph`` run again needed gmin stepping at every
point.

The delay range follows the capacitor corner far more than the devices or the temperature. It is 146 ps with
low capacitors at ``ff_hot`` and 241 ps with high ones at ``ff_rc_high``, and 180 ps against 376 ps for the two
ss crossings. That was also the cause of the first line's miss at the sign-off ff corner. The NAND line that
replaced it keeps at least 182 ps at every crossing.

``ser5`` and ``retime`` keep every bit in order at every crossing. Their smallest margins are the ``ser5`` setup
at ``ss_rc_low`` (67 ps before the ph3 rise, so 333 ps of the 400 ps budget left for the route) and, on
today's line, the hand-over setup at code 0 at ``ss_cold`` (127 ps in the chain deck). On the first line the
hand-over hold at code 63 at ``ss_cold`` was 78 ps. The ``zcal`` loop lands both sides within 1.7 Ohm of 50 Ohm
and the mid level within 0.31 % of swing at every crossing, and the largest de-emphasis moves by at most 0.3 dB
from one crossing to another.

Not run
-------

Each bench ran once at each crossing, with no mismatch samples, and nothing was run on an extracted layout.
The lane, ``ser5_prbs.sp``, ``delay_mux_order.sp`` and ``driver_levels.sp`` were not run at the crossings.
``dr1_chain.sp`` was run at three of them with the clock source moved by the replica's delay, and at
``ss_cold`` and ``ff_rc_high`` with the fixed clock relation. The retime hold at ``ss_cold`` and ``ss_rc_low`` is not resolved by its deck, as described above.
