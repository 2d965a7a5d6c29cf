Delay path: ck_buf, retime and delay_mux
=========================================

Each wire takes its clock from one branch of ``ck_buf``. Two ``retime`` flip-flops per stream move the ser5 bits
onto the replica clock ``ckr`` and then onto the delayed clock ``ckd``, and ``delay_mux`` makes ``ckd`` and turns the even and
odd bits of both rails into the ``main`` and ``post`` streams of the pre-drivers. The trained delay code moves
``ckd`` and with it every edge that the wire sends.

Clock buffer
------------

``ck_buf`` is two inverters deep. A shared input stage (12/4.5 µm) drives three identical branches (18/7.5 µm),
one per wire, and each branch carries one ``delay_mux`` input, 20 fF of estimated wire drawn in the schematic and
15 fF more in the lane. Wire B's branch also drives the line replica. The pfets are 2.7 times the nfets, so
rising and falling delays differ by 3 ps.

Retime
------

``retime`` is a transmission-gate master-slave flip-flop with clocked keepers and one local clock inverter. The
slave gate's nfet takes ``ck`` directly, so a falling slave node starts to move on the clock edge itself, and the
output inverter has equal pfet and nfet widths so that it switches early when the slave node rises through that
nfet. The output carries 4 fF of estimated wire, which is enough for a ``delay_mux`` input or another retime.

Delay line
----------

The line is a fine stage and seven coarse segments in series, followed by the two-stage
``ckd`` driver. All of its loads are made of one unit cell, a 1 × 1 µm ``cap_mim_m3_1`` (2.65 fF at tt) in
series with a 0.42 µm nfet to ``vss``. A unit is on when the nfet's gate is high.

=================== ============================================ ======================================== =================
Stage               Gates                                        Units                                    Select
=================== ============================================ ======================================== =================
fine stage          path NAND with its select tied high, merge   1, 2 and 4 switched on ``pf``            ``c0`` .. ``c2``
coarse segment k    two path NANDs and a merge NAND              8 held on at ``pak``, 8 held off at      ``tk``
                                                                 ``pbk``
``ckd`` driver      two inverters (4/1.5 µm, 14/6.5 µm)          none                                     none
=================== ============================================ ======================================== =================

A coarse segment is a choice between two paths of one NAND gate each. The gate of path A drives ``pak`` with
eight units held on, the gate of path B drives ``pbk`` with eight units held off, and the merge NAND takes
both. The select ``tk`` is high when the coarse code ``c5 c4 c3`` is k or more, so coarse code 3 sends the
clock through path A of segments 1 to 3 and path B of segments 4 to 7. The path that is not selected sits
high, which the merge gate ignores. The fine stage is a segment with only one path, whose node carries the
switched units. Every path gate is the same (nfets 2.6 µm in series, pfets 4.15 µm), so a coarse step is eight
times a fine step at every corner, and each boundary step is the eighth unit on a node against the seventh
on the fine node. The merge gates have two nfet stacks in opposite orders (2.1 µm each) and 7 µm pfets, so
both paths see the same gate.

Each segment is two inverting stages, so every clock edge crosses its loaded node once, falling for a
rising clock edge and rising for a falling one. The rising edge of ``ckd`` therefore sees only the series
nfets pull loaded nodes down, and the falling edge only the pfets pull them up. Their ratio moves with
temperature more than with the device corner. With 4 µm pfets at ss devices, the loaded node of segment 7
rose 1.07 times slower than it fell at 85 °C and 1.68 times slower at −20 °C. Each loaded segment adds the
difference of its two edges to the width of the clock pulse, so a line that is balanced at tt drifts by
about 15 % of duty cycle over the codes in the cold. The pfets are 4.15 µm, a little wider than equal
steps at tt would need, so that the cold pull-up and the hot pull-down at ss devices move the duty cycle
of ``ckd`` about equally far from 50 % (61.9 % at ``ss_cold`` and 42.1 % at ss, both at code 63). The
failure note on the cold duty cycle has the runs and the other attempts.

A unit that is off leaves its plate floating, and each falling edge of its node pulls the plate below
ground, where it clamps. An off unit therefore loads its node with a fraction of an on unit, about 0.3 at ss
in the first lane, where it made the 32-unit step short (see the failure note on switched-off units). Here the
held-off units on ``pbk`` make a coarse step eight on units against eight off units, as each fine step is one
on unit against one off unit.

The coarse decode is static. ``t4`` is ``c5`` itself, and the other six selects and all seven complements come
from one gate and one inverter each (an inverter, two NAND2, two NOR2, an AOI21 and an OAI21 with their
inverters, 42 devices).

The ``ckd`` driver and the local clocks of the latches are those of the first lane. They hang on ``h2``, the
output of segment 7, whose load of about 12 µm of gate matches what a merge gate drives inside the line.

``delay_mux`` holds 302 device instances, against 154 in the first line of MIM loads alone, so the three
delay lines of a lane add 444 instances.

Line replica
------------

The 16 gates of the line put about 1 ns between ``ck_buf`` and ``ckd`` at code 0, and that delay moves by
about 500 ps from ff to ss. With the first retime on ``ck`` the hand-over to ``ckd`` would have to hold that
spread and the 433 ps code range at ss inside one 800 ps bit, which it cannot (``doc/failures/delay_mux-handover-spread.rst``
and ``doc/failures/delay_mux-replica-retime.rst``). So the lane has one ``ck_rep``, a copy of the line at code
0, on wire B's ``ck_buf`` branch. Its fine stage, ``d0`` and seven segments are the line's own gates with every
select on the short path, and the static long paths keep their gates as loads but not their units (136 devices).
Its output is the ``ckd`` driver of the line and one more inverter (24/11 µm) for the twelve first retimes of the
lane and 45 fF of wire, so ``ckr`` rises half a period after a code-0 ``ckd`` would, and the retime onto ``ckd``
sees half a period plus the code's own delay at every corner.

The phases and ``ck_in`` come from outside the IP, and the IP has no ``ckr`` output, so nothing outside can
follow the replica's delay, which moves by about 490 ps from ff to ss. The first retime therefore takes the
ser5 bit wherever ``ckr`` falls in it at the corner, and the phases and ``ck_in`` keep one fixed relation at
every corner (next section). Only the hand-over from ``ckr`` to ``ckd`` is shielded from the code-0 spread.

Clock relation
--------------

``ck_in`` rises 689 ps after every ``ph0`` rise, at every corner. Both edges are taken at the sources, at half
supply, and every clock and phase reaches the IP through 100 Ω with 40 ps edges, as in the lane. The relation
is ``CK_IN_DELAY_PS`` in ``ratetrio/clock.py``, which the lane bench uses, and ``benches/dr1_chain.sp`` and
``benches/retime_margin.sp`` carry it as the parameter ``ck_in_delay``. A test fails when a deck's value
differs from the Python constant.

We chose it at the centre of the window in which every corner samples the ser5 bit. A corner samples the
bit when each first retime on ``ckr`` takes every ser5 bit, on the ``ckr`` edge that took it well inside the
window, with a clock-to-output no more than 20 ps above its value there. The window's edges at each corner
come from a bisection of the ``ck_in`` delay to 2.5 ps (``python3 -m ratetrio.clock``, started from 673 ps,
the first guess from the chain figures), and the setup and hold at 689 ps from one run a corner at that
delay (``python3 -m ratetrio.clock --no-search``). Both are on the schematics of commit 7a191bd, on this
branch before merge.

.. table:: Window of the ``ck_in`` delay after ``ph0``

   ============== ========== ========== ======== ============ ============ ============ ============
   Corner         early (ps) late (ps)  width    earlier at   later at     setup at     hold at
                                        (ps)     689 ps       689 ps       689 ps       689 ps
   ============== ========== ========== ======== ============ ============ ============ ============
   tt             416.0      1077.1     661.1    273.0        388.1        317.7        355.9
   ss             206.5      822.7      616.2    482.5        133.7        568.0        107.8
   ff             594.2      1287.6     693.4    94.8         598.6        124.3        591.8
   ``ss_cold``    227.7      783.3      555.6    461.3        94.3         543.4        106.3
   ``ff_hot``     445.1      1136.8     691.7    243.9        447.8        283.1        397.7
   ``ss_rc_low``  210.8      827.0      616.2    478.2        138.0        563.5        111.4
   ``ff_rc_high`` 592.4      1285.6     693.2    96.6         596.6        126.3        589.8
   ============== ========== ========== ======== ============ ============ ============ ============

The edges are delays of ``ck_in`` after a ``ph0`` rise, and a late edge beyond 800 ps lies in the next
period. "Earlier" and "later" are how far ``ck_in`` can move from 689 ps before the corner stops sampling.
Setup is the time from the last ser5 output change to the ``ckr`` rise that samples the new bit, and hold the
time from that rise to the next change, both at half supply and the smallest over every change. No run at
689 ps lost a bit.

The common window runs from 594.2 ps, where ``ckr`` comes too soon after the slowest ser5 change at ff, to
783.2 ps, where it comes too late before the next change at ``ss_cold``. Its centre is 688.7 ps, so the
datasheet can state the relation as 689 ps ± 94 ps between the sources that drive ``ph0`` and ``ck_in``
through 100 Ω, from the schematics, without jitter or mismatch. ff and ``ff_rc_high`` bind one side and
``ss_cold`` the other. Their spread in the delay from ``ck_in`` to ``ckr`` against the ser5 outputs can
therefore grow by 189 ps before the window closes.

The window deck (``make clock-window``) holds ``ck_buf`` with a 25 fF load on each branch, ``ck_rep`` with the
twelve first retimes of a lane and 45 fF of wire on ``ckr``, and two ``ser5`` with their first retimes. The
other ten retimes take toggling data, and the phase inputs of the other ten ``ser5`` are lumped by their
charge at tt (4 fF on ``ph0``, ``ph1``, ``ph2`` and ``ph4``, 8 fF on ``ph3``, each). It has 600 device
instances and runs 14.8 ns with a 5 ps step limit, in 55 to 76 CPU s a run on the shared machine. Three rail
words of alternate bits give every ser5 window a rising and a falling change. The search took 14 or 15 runs
a corner and 104 CPU minutes for the seven corners. In an earlier version of the deck, with its first load at
2.4 ns, the tt setup moved by 0.5 ps from a 2 ps step limit to 5 ps, by 2.1 ps to 10 ps and by 8.1 ps to
20 ps.

The edges cannot be read off one run by shifting the clock. A ser5 output also drives the master node of its
retime while that retime's clock is low, so its edges move with the clock relation. In two runs of the
earlier deck at tt, with ``ck_in`` at 673 ps and at 275 ps, the same ser5 change came up to 28 ps apart. The
search therefore simulates each relation.

The lane prints the same setup and hold (``ser5_setup_ps`` and ``ser5_hold_ps``, the smallest over all twelve
``ser5`` outputs and its whole run), from the saved ``ser5`` outputs and ``ckr``, and the stream that gave each.
It has not been run with the fixed relation yet.

Latches and multiplexers
------------------------

The retime flip-flops on ``ckd`` launch the even bit E and the odd bit O of a rail together on each ``ckd``
rise. Per rail, ``delay_mux`` holds three static latches and two multiplexers:

- ``E_lo`` and ``O_lo`` are open while ``ckd`` is low and close on its rise.
- ``O_lohi`` follows ``O_lo``, open while ``ckd`` is high.
- ``main = ckd ? O_lo : E`` and ``post = ckd ? E_lo : O_lohi``.

E goes out while ``ckd`` is low and ``O_lo`` while it is high, so the wire carries E and then O in rail-bit
order, and ``post`` always carries the bit that ``main`` sent one UI before (finding DR-2). Every output edge
follows a ``ckd`` edge through the multiplexer, because each multiplexer input is stable while it is selected.

The latches and multiplexers run on local clocks ``ckdb`` and ``ckdl`` that are taken from the last line node
``h2``, beside the ``ckd`` driver, so they switch with ``ckd`` rather than after it. Data launched on ``ckd``
reaches the latches about 90 ps after the latches have closed. A skew between ``ckdb`` and ``ckdl`` lets both
gates of a multiplexer conduct at once and moves its output edges, so the one-stage ``ckdb`` is weak and a
cross-coupled inverter pair holds it back until the two-stage ``ckdl`` switches. The latch outputs that feed a
multiplexer have their own inverters (6/2.4 µm for ``main``), because a weak latch inverter dipped by half the
supply when the multiplexer node was connected to it. The output buffers (8/2.7 µm then 25/8 µm for ``main``,
2.7/0.9 µm then 8.5/2.8 µm for ``post``) use ``nfet_01v8_lvt`` and drive 250 fF and 80 fF. The next stage
is only about 47 fF on ``main`` and 17 fF on ``post``, so the buffers and the benches' loads are to be sized
again before the block is drawn (finding R5-11, not fixed yet).

Ports
-----

=============================== ====== ============================================================
Port                            Dir    Use
=============================== ====== ============================================================
``ck_in``                       in     wire clock from one ``ck_buf`` branch
``c0`` .. ``c5``                in     static delay code, ``c0`` is the LSB
``up_e`` ``up_o``               in     up rail even and odd bits from the retimes on ``ckd``
``dn_e`` ``dn_o``               in     down rail even and odd bits
``up_main`` ``dn_main``         out    main array inputs, up to 112 pre-drivers and wire
``up_post`` ``dn_post``         out    post array inputs, up to 31 pre-drivers and wire
``ckd``                         out    delayed clock for the four retimes on ``ckd``
``vdd`` ``vss``                 inout  1.8 V supply
=============================== ====== ============================================================

``retime`` has ``d ck q vdd vss`` and ``ck_buf`` has ``ck_in ck_a ck_b ck_c vdd vss``.

Results
-------

Figures are from the schematics. The sweep is bench ``delay`` (``python3 -m ratetrio.delay``), run with
``signoff sim signoff/ratetrio.toml delay --corner`` at tt, ss and ff: ss is ss devices with the high resistor
and capacitor corners at 1.71 V and 85 °C, ff is ff devices with the low ones at 1.89 V and −20 °C. It runs one
transient per code, codes 0 to 31 and 32 to 63 in two ngspice runs side by side, with ``ck_buf`` driving
``delay_mux`` as in the lane, and measures ``ckd`` against the ``ck_buf`` input at vdd/2. Retime clock pins are lumped into capacitors there (50 fF on
``ckd``). The smallest step and the code-0 delays were read from the same runs' delay tables.

.. table:: Delay line

   ========================================= ======== ======== ======== ===========================
   Figure                                    tt       ss       ff       Run
   ========================================= ======== ======== ======== ===========================
   range, code 63 minus code 0 (ps)          266.96   418.30   157.38   bench ``delay``
   largest step, either edge (ps)            4.74     7.89     3.10     bench ``delay``
   smallest step, either edge (ps)           3.94     6.28     2.22     bench ``delay``
   steps that are not positive               0        0        0        bench ``delay``
   ``ckd`` duty cycle, worst code (%)        48.40    42.12    49.61    bench ``delay``
   code 0 delay, rising edge (ps)            1009     1304     783      bench ``delay``
   CPU time (s)                              105      128      152      bench ``delay``
   ========================================= ======== ======== ======== ===========================

The range is the shorter of the two edges. The rising and falling edges move by 277.0 and 267.0 ps over the
codes at tt, by 468.0 and 418.3 ps at ss and by 157.4 and 162.6 ps at ff, so the range at ff is 7.4 ps
above its limit. The worst duty cycle is at code 63 at tt and ss, and 49.6 % at code 0 at ff. The two edges
drift apart by about 0.8 ps a code at ss, which training cannot remove and the skew budget cannot hold. Half
of each step's units are to move onto a node that rises for the same clock edge (finding R5-16, not fixed
yet).

The table is from bench ``delay`` through ``signoff sim`` on the schematics of commit 7a191bd, which are
today's, as recorded in commit 04f3360. The CPU row is from a later run of the bench as two processes (commit
9b4b2a2), which gave the same delays. The clean-clone run of commit ad88fb6 gave the same range, largest step,
reversals and duty cycle to the README's digits, in 164, 182 and 198 CPU seconds with up to 18 processes
sharing the 8 cores.

The bit order through ``delay_mux`` has been shown on the first line of MIM loads only, at tt and with the first
retime on ``ck`` (``benches/delay_mux_order.sp``, commit aed1eff). There a single one on each data input left one
pulse on each output at codes 0, 32 and 63, with E before O on ``main`` and ``post`` following ``main`` by 378 to
420 ps. The deck has not been run on the NAND line and the replica clock. That run, and the lane's pulse
response (``make pulse``), come with the work on ``delay_mux`` before the block is drawn (finding R5-8).

``benches/retime_margin.sp`` on the first line (commit aed1eff) gave the retime's clock-to-output at tt, 77 ps to a rising and
87 ps to a falling ``q`` into another retime, with its ``ck_buf`` branch loaded by four retimes and a
``delay_mux`` input (``ck_buf`` delay 125 ps, 63 ps edges). ``retime`` and ``ck_buf`` are unchanged since, but
their loads in today's lane differ.

Hand-over
---------

The hand-over budget is at least 100 ps of setup and hold onto ``ckd`` over codes 0 to 63 (finding DR-1).
``benches/dr1_chain.sp`` sends 60 PRBS7 rail bits through ``ser5``, the first retime on ``ckr``, the retime on
``ckd`` and ``delay_mux``, and times every data change against the clock edges on either side of it. We ran
it once at each sign-off corner, outside CI, on copies whose ``.lib``, ``vdd``, ``.temp`` and cell lines were
replaced by the corner's header (``ratetrio.corners.plain_deck``) and whose clock source was moved by the
replica's delay at that corner, as the lane bench did before the fixed clock relation (225.6, 750.9 and
440.7 ps at tt, ss and ff, finding R5-5). The deck starts its phases and data 1.6 ns
late, so that the replica's clock runs before the first word. The runs are on the schematics of commit
7a191bd with the deck of commit 04f3360, and were recorded in commit 664c681.

.. table:: Hand-over, codes 0 / 32 / 63

   ================================================== ===================== ===================== =====================
   Figure                                             tt                    ss                    ff
   ================================================== ===================== ===================== =====================
   rail bits in error, of 60                          0 / 0 / 0             0 / 0 / 0             0 / 0 / 0
   first retime, data change before ``ckr`` (ps)      260                   220                   282
   first retime, data change after ``ckr`` (ps)       420                   437                   418
   onto ``ckd``, data change before (ps)              218 / 374 / 515       184 / 442 / 675       255 / 348 / 431
   onto ``ckd``, data change after (ps)               571 / 409 / 271       602 / 344 / 112       534 / 448 / 356
   CPU time (s)                                       770                   736                   863
   ================================================== ===================== ===================== =====================

The first retime does not depend on the code. The smallest margin is the hold at code 63 at ss, 112 ps,
so DR-1 holds at every corner. It was 136 ps with 4 µm path gate pfets, and the setup at code 0 at ss was
125 ps then and is 184 ps now, because the wider pfets make the line's code-0 falling edge, and with it
``ckr``, earlier against ``ckd`` at ss. At ``ss_cold`` the same deck lost no bit, with 126.5 ps of setup at
code 0 and 203.5 ps of hold at code 63 (see the crossed-corner notes).

With the fixed relation (``ck_in`` 689 ps after ``ph0``) the deck ran once more at tt, on a copy made the same
way from the schematics of commit 7a191bd (this branch before merge). No rail bit was in error at codes 0, 32
and 63, and the first retime had 326.8 ps of setup and 356.8 ps of hold. The hand-over onto ``ckd`` kept
217.5, 374.3 and 514.9 ps before and 570.7, 409.1 and 271.0 ps after, which is the tt column above to the
ps, because ``ckr`` and ``ckd`` both follow ``ck_in`` and the relation moves neither against the other. The run
took 1148 CPU s. ss and ff were not run again with the fixed relation.

The latches need 100 ps of setup at ss and 40 ps of hold at ff (finding DR-10). ``benches/retime_margin.sp``
ran on copies made the same way (deck of commit 4c1294f, schematics of commit 7a191bd, recorded in commit
b9e62ce), with its twelve characterising retimes on wire C's branch so that wire B's
branch carries only its line and the replica as in the lane. It times the ``ckd`` edges after 5.6 ns. With
the 4.15 µm path gate pfets, the first retimes at ss did not capture before about 4.5 ns, and the window
after 4 ns that the deck used before found no data change there.

.. table:: Latches and the retime on ``ckd``, smallest over codes 0, 32 and 63

   ================================================== ========= ========= =========
   Figure                                             tt        ss        ff
   ================================================== ========= ========= =========
   retime setup needed, rising ``d`` (ps)             62        80        35
   hand-over, data before ``ckd`` (ps)                232       203       268
   hand-over, data after ``ckd`` (ps)                 264       102       350
   ``E_lo`` input, change after close (ps)            133       168       107
   ``O_lo`` input, change after close (ps)            95        120       74
   ``O_lohi`` input, change after close (ps)          135       175       104
   E at main mux, change after deselect (ps)          161       202       129
   E at main mux, settled before select (ps)          245       133       295
   ``E_lo`` and E inputs, settled before close (ps)   648       602       683
   ``O_lo`` and ``O_lohi`` inputs, settled (ps)       612       551       661
   CPU time (s)                                       211       212       208
   ================================================== ========= ========= =========

DR-10 holds, with 133 ps of setup at ss and 74 ps of hold at ff. The setup at ss is E settling at the main
multiplexer before ``ckd`` falls at code 63, which was 182 ps in the run with 4 µm pfets. The wider pfets
shorten the high phase of ``ckd`` at ss (42.1 % duty at code 63), and that phase is what E has. The hand-over hold at
code 63 at ss is 102 ps here against 112 ps in the chain deck, which has other clock loads. The retime's
hold at tt and ss is not resolved (the deck prints its starting value of 1 ps), and at ff it keeps a one
whose ``d`` falls 7 ps after the clock and loses one whose ``d`` falls 13 ps before it. Both decks drive
the code pins at 1.8 V and time at 0.9 V, as at tt.

For the fixed relation the deck's first retimes now take their data from two ``ser5`` on the phases, with
rail words of alternate bits, instead of from sources that toggled at fixed times, because a source cannot
follow the ``ser5`` delay from one corner to another. The down rail's retimes take the up rail's ``ser5``
outputs crossed. It ran once at tt on the schematics of commit 7a191bd (this branch before merge), in
516 CPU s. Over codes 0, 32 and 63 the retime needed 62 ps of setup and the hand-over kept 226.8 ps before
and 280.3 ps after ``ckd``. The latch figures were 123.9 ps (``E_lo``), 102.1 ps (``O_lo``), 187.5 ps
(``O_lohi``), 151.3 ps after deselect and 254.7 ps before select at the main multiplexer, and 638.8 and
665.2 ps settled before close. They moved by up to 52 ps against the tt column above, although the relation
does not reach them. The deck times one ``ckd`` edge of each latch, whose data polarity now comes from the
``ser5`` pattern, and we have not checked them edge by edge. The retime's hold is still not resolved at tt.
The deck's setup and hold flops sit on ``ck_c`` with twelve retime clock pins, which put ``ck_c`` 52 ps later
than the deck's ``dbuf`` of 118 ps assumes, so every hold edge fell before the clock.
