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

=================== ============================================ ============================================ =================
Stage               Gates                                        Units                                        Select
=================== ============================================ ============================================ =================
fine stage          path NAND with its select tied high, merge   1, 2 and 4 switched on ``pf`` and as many    ``c0`` .. ``c2``
                    NAND, both 1.9 times a segment's gates       on ``d0``
coarse segment k    two path NANDs and a merge NAND              4 held on at ``pak``, 4 held off at          ``tk``
                                                                 ``pbk``, 4 switched on ``dk`` (segment 7's
                                                                 on ``d6``)
``ckd`` driver      two inverters (4/1.5 µm, 14/6.5 µm)          none                                         none
=================== ============================================ ============================================ =================

A coarse segment is a choice between two paths of one NAND gate each. The gate of path A drives ``pak`` with
four units held on, the gate of path B drives ``pbk`` with four units held off, and the merge NAND takes
both. The select ``tk`` is high when the coarse code ``c5 c4 c3`` is k or more, so coarse code 3 sends the
clock through path A of segments 1 to 3 and path B of segments 4 to 7. The path that is not selected sits
high, which the merge gate ignores. The same select switches four more units on the segment's output
``dk``, so a coarse step is four units on ``pak`` and four on ``dk``.

Each segment is two inverting stages. A rising clock edge pulls the path node down and the merge node up,
and a falling edge does the opposite, so either edge of ``ckd`` meets half of every step on a pull-down and
half on a pull-up. Path and merge gates are one gate, 4.55 µm pfets and two stacks of 1.45 µm nfets in
opposite orders, so both edges pass the same kinds of device and their delays move alike from corner to
corner. The merge pfets are 4.57 µm, which trims what is left of the split between the edges. In the line
before, every loaded node was crossed by one polarity for a given clock edge, so a rising ``ckd`` stepped
on nfets and a falling one on pfets, and the two edges drifted apart by 0.8 ps a code at ss (R5-16). The
failure notes on the gates, the select line kick, the fine bits and the settled edges have the attempts
on the way.

The fine stage has the path gate and the merge gate of a segment, 1.9 times as wide (8.65 µm pfets on
``pf``, 8.95 µm on ``d0``, 2.75 µm nfets). A unit on ``pf`` or ``d0`` therefore weighs about half a coarse
unit, and every fine bit switches as many units on ``d0`` as on ``pf``. The one-unit step of ``c0`` is
thus split over both edges like every other step. The factor 1.9 rather than 2 makes the step from code 7
to 8 about one fine step (6.9 ps at ss against fine steps of 6.6 to 7.4 ps). The fine path gate puts about
14 µm of gate on ``ck_in``, 7 µm more than the line before.

A unit that is off leaves its plate floating, and each falling edge of its node pulls the plate below
ground, where it clamps. An off unit therefore loads its node with a fraction of an on unit, about 0.3 at ss
in the first lane (see the failure note on switched-off units). Here every step is on units against off
units on both kinds of node: four held on at ``pak`` and four switched on at ``dk`` against four held off at
``pbk`` and four switched off at ``dk``, as each fine step is on units against off units on ``pf`` and
``d0``.

The coarse decode is static. ``t4`` is ``c5`` itself, and the other six selects and all seven complements
come from one gate and one inverter each (an inverter, two NAND2, two NOR2, an AOI21 and an OAI21 with their
inverters, 42 devices). Every select line, ``c5`` and ``c5b`` included, carries a 4 × 2 µm nfet as a
capacitor, about 70 fF of gate while the line is high. A selected path gate kicks its select line through
the gate capacitance of its select devices, and a minimum decode gate lets the line dip long enough to slow
one edge of that path. Without the capacitors the split changed by up to 3.4 ps from one segment to the
next at ss.

The ``ckd`` driver and the local clocks of the latches are those of the first lane. They hang on ``h2``,
the output of segment 7, whose load of about 12 µm of gate matches what a merge gate drives inside the
line. Segment 7's switched units sit on ``d6``, so ``h2`` carries the same load at every code.

``delay_mux`` holds 366 device instances, 64 more than the line before (the second nfet stacks of 15 path
gates, the units on the merge nodes and the 14 select line capacitors), so the three delay lines of a lane
add 192 instances.

Line replica
------------

The 16 gates of the line put about 1 ns between ``ck_buf`` and ``ckd`` at code 0, and that delay moves by
about 540 ps from ff to ss. With the first retime on ``ck`` the hand-over to ``ckd`` would have to hold that
spread and the code range (456 ps at ss) inside one 800 ps bit, which it cannot (failure notes on the
hand-over spread and on the replica retime). So the lane has one ``ck_rep``, a copy of the line at code 0,
on wire B's ``ck_buf`` branch. Its fine stage, ``d0`` and seven segments are the line's own gates with every
select on the short path. The static long paths keep their gates as loads but not their units, and the
units that are off at code 0 stay, seven on ``pf``, seven on ``d0``, four on each ``pbk`` and on ``d1`` to
``d5`` and eight on ``d6`` (180 devices), and its held-off switches on ``pbk`` are 1.26 µm as in the line.

The replica is a schematic, while the benches run the line as drawn and extracted, which is 1.3 times as slow
as its schematic (failure note on the drawn delay line). A replica that followed the drawn line would spread
``ckr`` from ff to ss by about 210 ps more than the window of the fixed clock relation allows (design review,
R7-1), so the replica does not follow it: it ends in two inverting stages (12/4.5 µm, then 30/14 µm for the
twelve first retimes of the lane and 45 fF of wire), and ``ckd`` at code 0 comes 265, 368 and 195 ps after
``ckr`` at tt, ss and ff (a deck outside CI with ``ck_buf``, the extraction on all three branches and the
replica on ``ck_b``, on the working tree of this change before the last sizes of the ``ckdb`` driver, 6 µm
then 6.6 µm, and of the output buffers; neither is on the path from ``h2`` to ``ckd``, and the ``ckdb`` pfet
adds 0.6 µm of gate to the 20 µm on ``h2``). The retime onto ``ckd`` sees that offset plus the
code's own delay, and section Hand-over gives its margins.

The phases and ``ck_in`` come from outside the IP, and the IP has no ``ckr`` output, so nothing outside can
follow the replica's delay, which moves by about 575 ps from ff to ss. The first retime therefore takes the
ser5 bit wherever ``ckr`` falls in it at the corner, and the phases and ``ck_in`` keep one fixed relation at
every corner (next section). Only the hand-over from ``ckr`` to ``ckd`` is shielded from most of the code-0
spread: of the line's 747 ps from ff to ss, 173 ps reach it.

Clock relation
--------------

``ck_in`` rises 294 ps after every ``ph0`` rise, at every corner. Both edges are taken at the sources, at half
supply, and every clock and phase reaches the IP through 100 Ω with 40 ps edges, as in the lane. The relation
is ``CK_IN_DELAY_PS`` in ``ratetrio/clock.py``, which the lane bench uses, and ``benches/dr1_chain.sp``,
``benches/retime_margin.sp`` and ``benches/delay_mux_order.sp`` carry it as the parameter ``ck_in_delay``.
A test fails when a deck's value differs from the Python constant, or when the deck's clock source, worked
out from its own parameters, does not rise that long after ``ph0``.

We chose it at the centre of the window in which every corner samples the ser5 bit. A corner samples the
bit when each first retime on ``ckr`` takes every ser5 bit, on the ``ckr`` edge that took it well inside the
window, with a clock-to-output no more than 20 ps above its value there. The window's edges at a corner come
from a bisection of the ``ck_in`` delay to 2.5 ps (``python3 -m ratetrio.clock --corners ...``), and the setup
and hold at 294 ps from one run a corner at that delay (``python3 -m ratetrio.clock --no-search``).

The replica with two output stages (section Line replica) puts ``ckr`` about 430 ps earlier than the one
before it, so the window was searched again on the schematics of this change, at the corners that bound it:
ff and ``ff_rc_high`` on the early side, ss, ``ss_cold`` and ``ss_rc_low`` on the late side, each started
from 290 ps, 316 to 421 CPU s a corner. The window deck holds no ``delay_mux``, so the drawn line does not
enter it. tt and ``ff_hot`` lay more than 240 ps inside the window before, and were run at 294 ps only.

.. table:: Window of the ``ck_in`` delay after ``ph0``, replica with two output stages

   ============== ========== ========== ======== ============ ============ ============ ============
   Corner         early (ps) late (ps)  width    earlier at   later at     setup at     hold at
                                        (ps)     290 ps       290 ps       294 ps       294 ps
   ============== ========== ========== ======== ============ ============ ============ ============
   tt             not run    not run                                        330.0        345.6
   ss             −217.0     396.7      613.7    507.0        106.7        599.8        82.8
   ff             202.7      895.7      693.0    87.3         605.7        122.1        595.7
   ``ss_cold``    −171.8     386.3      558.1    461.8        96.3         551.1        100.2
   ``ff_hot``     not run    not run                                        288.4        392.7
   ``ss_rc_low``  −206.2     408.7      614.9    496.2        118.7        587.9        91.8
   ``ff_rc_high`` 197.7      891.0      693.4    92.3         601.0        126.7        590.8
   ============== ========== ========== ======== ============ ============ ============ ============

The edges are delays of ``ck_in`` after a ``ph0`` rise; an early edge below 0 lies in the period before, and a
late edge beyond 800 ps in the next. "Earlier" and "later" are how far ``ck_in`` can move from 290 ps, where
the search started, before the corner stops sampling. Setup is the time from the last ser5 output change to
the ``ckr`` rise that samples the new bit, and hold the time from that rise to the next change, both at half
supply and the smallest over every change. No run at 294 ps lost a bit (7 runs, 209 CPU s).

The common window runs from 202.7 ps, where ``ckr`` comes too soon after the slowest ser5 change at ff, to
386.3 ps, where it comes too late before the next change at ``ss_cold``. Its centre is 294.5 ps, so the
datasheet can state the relation as 294 ps ± 91 ps between the sources that drive ``ph0`` and ``ck_in``
through 100 Ω, from the schematics, without jitter or mismatch. ff binds one side and ``ss_cold`` the other,
as before, and the window is 9 ps wider than the 174 ps of the replica before, whose ``ckr`` spread from ff
to ss by 585 ps against 575 now.

With the replica before (schematics of commit a26ad21, the balanced line) the window ran from 574.9 to
749.4 ps, with its centre at 662.2 ps, and on the line before the balanced one (commit 7a191bd) from 594.2 to
783.2 ps. Those searches and their runs are kept in the crossed-corner notes and in the history of this file.

The window deck (``make clock-window``) holds ``ck_buf`` with a 25 fF load on each branch, ``ck_rep`` with the
twelve first retimes of a lane and 45 fF of wire on ``ckr``, and two ``ser5`` with their first retimes. The
other ten retimes take toggling data, and the phase inputs of the other ten ``ser5`` are lumped by their
charge at tt (4 fF on ``ph0``, ``ph1``, ``ph2`` and ``ph4``, 8 fF on ``ph3``, each). It has 640 device
instances and runs 14.8 ns with a 5 ps step limit, in 21 to 36 CPU s a run. Three rail words of alternate
bits give every ser5 window a rising and a falling change. The search took 15 runs a corner. On the balanced
line it took 104 CPU minutes for the seven corners, on a machine then shared with other runs. In an earlier version of the deck, with its first load at
2.4 ns, the tt setup moved by 0.5 ps from a 2 ps step limit to 5 ps, by 2.1 ps to 10 ps and by 8.1 ps to
20 ps.

The edges cannot be read off one run by shifting the clock. A ser5 output also drives the master node of its
retime while that retime's clock is low, so its edges move with the clock relation. In two runs of the
earlier deck at tt, with ``ck_in`` at 673 ps and at 275 ps, the same ser5 change came up to 28 ps apart. The
search therefore simulates each relation.

The lane prints the same setup and hold (``ser5_setup_ps`` and ``ser5_hold_ps``, the smallest over all twelve
``ser5`` outputs and its whole run), from the saved ``ser5`` outputs and ``ckr``, and the stream that gave each.
The lane of ``signoff/ratetrio.toml`` runs with the relation at tt, ss and ff, and the README's results
table gives its ``ser5`` margins with their run.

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
supply when the multiplexer node was connected to it.

The pair holds ``ckdb`` back longer at a falling ``ckd`` than at a rising one, because its pull-up is a
pfet against the pair's nfet. Until ``ckdb`` rises the E gate's nfet is off and the O gate's pfet still
conducts, so the outputs used to leave a falling ``ckd`` 14 to 26 ps later than a rising one. ``ckdl``'s
pull-down nfet is now 2.4 µm and the pair's nfet 0.65 µm. Both local clocks then switch 5 to 10 ps sooner
at a falling ``ckd``, and ``ckdl`` 2 to 4 ps later at a rising one, which brings the two kinds of output
edge together as seen from ``ck_in``. ``ckdb`` still trails ``ckdl`` by 16 to 21 ps at a falling edge. The
failure note on the mux parity has the attempts.

What reaches the wire is the rails' term of bench ``edges``, the outputs' even toggle against their odd one
timed from ``ck_in``. It is the multiplexers' own term less the split of ``ckd``, whose driver makes it rise
14 ps late at ff. The outputs follow ``h2`` through the local clocks and not ``ckd``, so at ff the term
against ``ckd`` stays at 16 ps while the rails' term is 3 ps.

.. table:: Rising and falling ``ckd`` edges through the multiplexers, before / after (ps)

   ============================================================ ============= ============= =============
   Figure                                                       tt            ss            ff
   ============================================================ ============= ============= =============
   ``main`` after a falling less after a rising ``ckd``         16.7 / 4.8    13.8 / −1.8   25.8 / 16.2
   rails' term from ``ck_in`` (``rail_parity_ps``)              10.8 / −1.0   14.3 / −1.0   12.6 / 3.3
   ``ckd`` rising less falling (``ckd_split_ps``)               7.2 / 7.1     1.0 / 1.0     14.3 / 14.2
   even less odd toggle, far-end pad                            13.9 / −4.4   17.9 / −6.6   19.9 / 5.1
   wire's own split, far-end pad (``split_far_ps``)             −2.2 / −2.2   −2.0 / −2.1   −7.7 / −7.8
   worse BC-to-CA delay of the toggle (``skew_worse_ps``)       5.9 / 5.5     3.9 / 4.2     9.8 / 9.8
   CPU time of the toggle run (s)                               561 / 708     561 / 544     868 / 896
   ============================================================ ============= ============= =============

The first row is from a deck of ``ck_buf``, ``delay_mux`` and its four retimes with 47 and 17 fF on the
outputs and the clock source of bench ``edges``, run outside CI, and it is the same within 0.2 ps at code 0
as at A's trained codes (25, 16 and 43). The other rows are bench ``edges --toggle`` at those codes with B
at code 0, on the schematics of commit 3986f74 and of this branch before merge. The before and after runs
did not run side by side, so their CPU times are not comparable.

In the training toggle A and B send opposite levels from the same gates on the same ``ckd`` edges, so the
rails' terms of the two wires cancel in the BC-to-CA delays as far as they agree, and the toggle barely
moved. At ff it is set by the wire's own split, which the rising and falling delays carry with opposite
signs. The deck of the first row put the mean output delay 2.8 to 3.4 ps earlier than before, with ``main`` and ``post``
within 5.1 ps of each other on every edge (6.1 ps at ss before).

The bit order deck ran at tt beside a copy on the local clocks before (345 and 326 CPU s). Before, it gave
the figures of the bit order table below to the 0.1 ps. After, each output still carried exactly two pulses
at codes 0, 32 and 63, E before O, and ``post`` repeated ``main`` one UI later. The E pulse on ``main`` is
now 387.3 to 387.5 ps wide and the O pulse 383.6 to 383.8 ps, where they differed by 20 ps before. Their
difference is twice the rails' term. O's rising edge now follows E's by 410.8 to 411.1 ps less two periods,
and ``post`` follows ``main`` by 389.1 to 410.1 ps on rising and 390.8 to 404.1 ps on falling edges.

The latch deck (``benches/retime_margin.sp``) ran at ss and ff, on copies with the corner's header and the
fixed clock relation, once with the local clocks before and once after, on the schematics otherwise of this
branch before merge (480 to 590 CPU s a run). Each figure below is the smallest over codes 0, 32 and 63.
The E gate now opens sooner after a falling ``ckd``, which takes 7 to 10 ps from E's settling before it is
selected, and the latch holds lost up to 2 ps. DR-10 (100 ps of setup at ss, 40 ps of hold at ff) still
holds.

.. table:: Latches with the local clocks before / after (ps)

   ================================================== ============= =============
   Figure                                             ss            ff
   ================================================== ============= =============
   ``E_lo`` input, change after close                 154.5 / 152.4 98.8 / 97.7
   ``O_lo`` input, change after close                 120.5 / 118.4 73.0 / 71.9
   ``O_lohi`` input, change after close               174.1 / 172.9 103.7 / 103.1
   E at main mux, change after deselect               194.3 / 192.2 116.7 / 115.6
   E at main mux, settled before select               222.6 / 212.7 286.3 / 279.2
   hand-over, data before ``ckd``                     178.7 / 178.7 276.2 / 276.2
   hand-over, data after ``ckd``                      130.1 / 130.0 354.5 / 354.6
   ================================================== ============= =============

At ss and code 63 the deck paired the settling of the ``E_lo`` and E inputs with the wrong edge in both
runs (it printed the negatives of their hold figures), so those two figures are left out there.

The output buffers drive the pre-drivers of ``wire_drv``: four pre-driver inputs and 40 fF of wire on
``main`` (47 fF), one pre-driver input and 15 fF of wire on ``post`` (17 fF). They are 3/1 µm then 4.7/1.5 µm
for ``main`` and 1.5/0.5 µm then 1.8/0.6 µm for ``post``, with ``nfet_01v8_lvt`` nfets. The output stages
were scaled down from the buffers for 250 and 80 fF before them (25/8 and 8.5/2.8 µm), so the edges stay
as they were, and the first stages were cut so that ``main`` and ``post`` still leave ``ckd`` within 5 ps of
each other (finding R5-11). The figures below are from a deck of ``ck_buf``, ``ck_rep``, the two retimes of
the up rail and ``delay_mux`` at code 0 with alternating bits, run outside CI on the schematics of this
branch, with edges from 20 to 80 % of the supply averaged over the edges after 4 ns and delays from
``ckd`` at half the supply.

.. table:: Output buffers, rising / falling (ps)

   ================================= ================= ================= =================
   Figure                            tt                ss                ff
   ================================= ================= ================= =================
   ``main`` edge, 47 fF              91.7 / 81.2       107.7 / 105.8     77.9 / 64.4
   ``main`` edge before, 250 fF      92.4 / 79.6       108.1 / 100.8     79.1 / 64.6
   ``post`` edge, 17 fF              90.4 / 78.6       105.6 / 109.0     80.9 / 60.0
   ``post`` edge before, 80 fF       87.9 / 76.1       103.7 / 96.8      74.9 / 61.7
   ``ckd`` to ``main``, 47 fF        180.5 / 169.1     230.4 / 219.2     145.4 / 135.8
   ``ckd`` to ``post``, 17 fF        182.2 / 164.6     235.4 / 219.1     150.4 / 131.6
   ================================= ================= ================= =================

The outputs now leave ``ckd`` about 40 ps earlier at tt than with the old buffers and loads (220.9 and
204.1 ps to ``main``), by the same amount on every wire.

Ports
-----

=============================== ====== ============================================================
Port                            Dir    Use
=============================== ====== ============================================================
``ck_in``                       in     wire clock from one ``ck_buf`` branch
``c0`` .. ``c5``                in     static delay code, ``c0`` is the LSB
``up_e`` ``up_o``               in     up rail even and odd bits from the retimes on ``ckd``
``dn_e`` ``dn_o``               in     down rail even and odd bits
``up_main`` ``dn_main``         out    main array inputs, four pre-drivers and 40 fF of wire
``up_post`` ``dn_post``         out    post array inputs, one pre-driver and 15 fF of wire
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
``delay_mux`` as in the lane, and measures ``ckd`` against the ``ck_buf`` input at vdd/2. The clock starts
with a pulse a whole period wide, and the sweep times the third rising and the third falling edge, after
the line has settled, with a 5 ps step limit (failure note on the settled edges). Each transient stops
50 ps after the falling edge that the code before it gave, because one code moves an edge by at most 8 ps,
and a code that comes later than that, as after a swap of coarse bits, runs again to 4.6 ns (failure note
on the sweep's CPU time). Retime clock pins are lumped into capacitors (50 fF on ``ckd``), and the outputs
carry 47 and 17 fF. The edge split of a code is
its rising delay less its falling delay, each taken against code 0, and the bench prints the largest
magnitude over the codes (``edge_split_ps``), which the project's configuration limits to 1 ps, the edge
term of the skew budget. The smallest step, the split at code 18 and the duty cycle over the codes were
read from the same runs' delay tables (``tests/cases/delay_tables``).

.. table:: Delay line

   ========================================= ================ ================ ================
   Figure                                    tt               ss               ff
   ========================================= ================ ================ ================
   range, code 63 minus code 0 (ps)          277.05           456.10           160.49
   rising / falling range (ps)               277.05 / 277.13  456.67 / 456.10  160.49 / 161.03
   largest step, either edge (ps)            4.60             8.00             2.66
   smallest step, either edge (ps)           3.54             6.62             1.63
   steps that are not positive               0                0                0
   edge split, largest (ps)                  0.49 (code 47)   0.75 (code 21)   0.77 (code 55)
   edge split at code 18 (ps)                −0.19            0.71             −0.34
   ``ckd`` duty cycle over the codes (%)     49.50 to 49.57   50.36 to 50.46   48.56 to 48.66
   code 0 delay, rising / falling (ps)       1044.5 / 1040.5  1348.2 / 1351.9  807.0 / 795.5
   sweep instances                           374              374              374
   CPU time (s)                              484              517              497
   ========================================= ================ ================ ================

Every delay row is met at the three corners, and so is the edge split.

The table is of the schematic with its estimated wire loads (1 fF on each node of the line, 4 to 10 fF on the
clocks). Those loads went when the block was drawn, because LVS cannot match an ideal capacitor, and in the
clean-clone run of commit 234bd79 the same bench gave a range of 276.7, 455.9 and 160.3 ps, a largest step of
4.68, 8.07 and 2.66 ps, an edge split of 0.44, 0.87 and 0.72 ps and a code 0 delay of 1007, 1305 and 774 ps at
tt, ss and ff. Bench ``delay`` now times the fifth edges instead of the third, because the drawn line settles
more slowly at ss, and the drawn line's own figures are in ``doc/layout.rst``. The duty cycle of ``ckd`` now moves
by at most 0.1 % over the codes, where the line before went from 48.4 to 42.1 % at ss. At ss the coarse
boundaries from code 16 to 48 step by 7.8 to 8.0 ps, the fine steps by 6.6 to 7.4 ps, and the step from
code 7 to 8 by 6.9 ps.
The range at ff is 10.5 ps above its limit. The table is from bench ``delay`` through ``signoff sim`` on the
schematics of commit 9cc9c97, run by ``tests/cases/delay_tables/generate.py``, which stored the tables.
With its shorter stops, the sweep gave the same tables to the last digit at tt, ss and ff in 7 to 9 % fewer
time points (failure note on the sweep's CPU time). The stored tables were then made again on the local clocks
of the mux parity change, whose devices do not load ``h2``. Every delay moved by at most 0.03 ps, every row
above is met as it was, and the runs took 433, 455 and 424 CPU s at tt, ss and ff.

For the line before this change the bench gave rising and falling ranges of 277.0 and 267.0 ps at tt, 468.0
and 418.3 ps at ss and 157.4 and 162.6 ps at ff, duty cycles down to 48.40, 42.12 and 49.61 %, and 105 to
152 CPU seconds a corner, on the second rising and first falling edge with a 10 ps step limit. Timed on
settled edges, its split at code 63 at ss was 71.8 ps rather than the 49.7 ps of the bench. The sweep costs
about three times as much CPU as before, because each code runs 1.2 ns longer for the third edges, the step
limit is halved and the block has 64 more instances.

At ``ss_cold`` (ss devices at −20 °C, outside sign-off) a copy of the sweep deck at codes 0, 7, 8, 32, 56 and
63 gave duty cycles of 49.3 to 49.5 % and an edge split of up to 2.1 ps (code 32), on the line of this branch
with the old output buffers and loads. The line before reached 61.9 % duty at code 63 there.

The bit order through ``delay_mux`` is checked by ``benches/delay_mux_order.sp``. Four ``ser5`` on the
phases, with ``ck_in`` 662 ps after ``ph0``, send a single one on each stream through the first retime on
``ckr`` and the retime on ``ckd``. The ones are rail bits 0 and 5 of the up rail and 2 and 7 of the down rail,
in the second word, after a word of zeros that flushes the ``ser5`` start-up state. After the second load
each output must carry exactly two pulses, E before O, and ``post`` must repeat ``main`` one UI later. The
outputs carry the lumped pre-driver loads (47 and 17 fF), not the pre-driver itself. Because the data come
from ``ser5`` on the fixed relation, the deck runs unchanged at every corner, where the deck before had its
clock source moved by the replica's delay at tt and could not run elsewhere.

We ran it at tt, ss and ff outside CI, on the schematics of commit 63c4951 (the balanced line) with the deck
of this branch before merge, on copies made as for the hand-over deck below. At codes 0, 32 and 63 every
output carried exactly two pulses, E before O, and ``post`` followed ``main`` by one UI (findings DR-2 and
R5-8):

.. table:: Bit order, codes 0, 32 and 63, both rails

   =================================================== ================ ================ ================
   Figure                                              tt               ss               ff
   =================================================== ================ ================ ================
   pulses on every output                              2                2                2
   E pulse on ``main``, width at half the supply (ps)  375.0 to 375.2   367.8 to 369.2   375.6 to 376.2
   O pulse on ``main``, width (ps)                     395.6 to 395.9   396.1 to 397.6   400.4 to 401.1
   O after E on ``main``, less two periods (ps)        397.9 to 398.5   396.0 to 398.0   394.6 to 395.3
   ``post`` after ``main``, rising edges (ps)          397.5 to 401.9   398.1 to 406.0   397.8 to 409.6
   ``post`` after ``main``, falling edges (ps)         377.9 to 416.0   376.7 to 429.1   376.4 to 417.1
   CPU time (s)                                        890              826              845
   =================================================== ================ ================ ================

If E and O left in the wrong order, O would follow E by 1200 ps rather than 2000 ps, and the row of O after
E would read −400 ps. A ``post`` that carried the next bit rather than the previous one would lead ``main`` by one
UI. At tt the figures are within 1.3 ps of those of the deck before, which fed the first retimes from PWL
sources on the same schematics of ``delay_mux`` (304 CPU s).

The pulse response of the lane shows the same order at the pads (``make pulse``). Wire A is driven high
for one UI with B and C at mid, at tt, codes 0 and 0, the first-cut driver codes (64 main and 16 post units
on each half) and rails encoded in Python. It ran on the schematics of this branch before merge, the balanced
line with the pre-driver's 0.53 µm NAND stacks and ``ck_in`` 662 ps after ``ph0``, 4316 kit device instances
in 545 CPU s and 3173 MB. The cursors are the response one UI apart around its peak, from the mid level
before the pulse:

.. table:: Pulse response of wire A at tt, transistors (mV)

   ================ ============ ============ ============ ============
   Pad              pre          main         post 1       post 2
   ================ ============ ============ ============ ============
   near end, A      −1.3         369.7        −81.3        5.1
   far end, A       0.1          283.1        −13.1        10.6
   ================ ============ ============ ============ ============

The post tap pulls the near-end pad below mid level for the UI after the main pulse and not before it, so
``post`` carries the bit that ``main`` sent one UI earlier (finding DR-2). The pre-cursor there is 0.3 % of
the main cursor and the first post-cursor −22 %. At the far end the channel's own tail fills most of the
dip. The plot is made from that run by ``python3 -m ratetrio.plots pulse build/runs/pulse
doc/plots/pulse_tt.png``, with the four cursors of each pad marked.

.. image:: plots/pulse_tt.png

The first pulse plot was made on the first lane (commit 394b204) and is replaced. The pulse was not run at
ss or ff.

``benches/retime_margin.sp`` on the first line (commit aed1eff) gave the retime's clock-to-output at tt, 77 ps to a rising and
87 ps to a falling ``q`` into another retime, with its ``ck_buf`` branch loaded by four retimes and a
``delay_mux`` input (``ck_buf`` delay 125 ps, 63 ps edges). ``retime`` and ``ck_buf`` are unchanged since, but
their loads in today's lane differ.

Hand-over
---------

The hand-over budget is at least 100 ps of setup and hold onto ``ckd`` over codes 0 to 63 (finding DR-1).
``benches/dr1_chain.sp`` sends 60 PRBS7 rail bits through ``ser5``, the first retime on ``ckr``, the retime on
``ckd`` and ``delay_mux``, and times every data change against the clock edges on either side of it. The
deck starts its phases and data 1.6 ns late, so that the replica's clock runs before the first word, and
``ck1g25`` rises ``ck_in_delay`` after every ``ph0`` rise at every corner (the fixed clock relation, 294 ps).
It drives the code pins at the corner's own supply and times every edge at half of it.

On the drawn line we ran it at tt, ss and ff outside CI, on the working tree of this change before the last
sizes of the ``ckdb`` driver and the output buffers (section Line replica): the schematics of
``ser5``, ``retime``, ``ck_buf`` and ``ck_rep`` and the extraction of ``delay_mux``, with ``ck1g25`` 290 ps
after ``ph0`` (the centre of the window was searched from there and came out at 294.5 ps), codes 0 and 63 in
separate runs. Each copy was made by ``python3 -m ratetrio.corners prepare CORNER FOLDER ser5 retime ck_buf
ck_rep --deck benches/dr1_chain.sp`` with ``build/extracted/delay_mux.spice`` included after the cells.

.. table:: Hand-over on the extracted line, replica with two output stages, codes 0 / 63

   ================================================== ===================== ===================== =====================
   Figure                                             tt                    ss                    ff
   ================================================== ===================== ===================== =====================
   rail bits in error, of 60                          0 / 0                 0 / 0                 0 / 0
   first retime, data change before ``ckr`` (ps)      334.1                 604.5                 125.9
   first retime, data change after ``ckr`` (ps)       349.4                 84.9                  601.4
   onto ``ckd``, data change before (ps)              155.2 / 451.3         236.5 / 678.6         106.7 / 275.2
   onto ``ckd``, data change after (ps)               631.2 / 336.4         557.8 / 106.9         676.8 / 509.1
   ================================================== ===================== ===================== =====================

DR-1 holds with at least 106.7 ps of setup (ff, code 0) and 106.9 ps of hold (ss, code 63) onto ``ckd``. The
first retime's smallest margin is the hold at ss, 84.9 ps, as on the schematic line. The tables below are
from the schematic line with the replica before, and ``ck1g25`` 662 ps after ``ph0``.

We ran it at tt, ss and ff outside CI, on the schematics of commit 63c4951 (the balanced line) with the
deck of this branch before merge. Each copy was made by ``python3 -m ratetrio.corners prepare CORNER FOLDER
ser5 retime ck_buf delay_mux ck_rep --deck benches/dr1_chain.sp``, which replaces the deck's ``.lib``,
``vdd``, ``.temp`` and cell lines by the corner's header, and run with ``ngspice -b`` on one thread.

.. table:: Hand-over with the fixed clock relation, balanced line, codes 0 / 32 / 63

   ================================================== ===================== ===================== =====================
   Figure                                             tt                    ss                    ff
   ================================================== ===================== ===================== =====================
   rail bits in error, of 60                          0 / 0 / 0             0 / 0 / 0             0 / 0 / 0
   first retime, data change before ``ckr`` (ps)      337.6                 613.9                 124.3
   first retime, data change after ``ckr`` (ps)       347.1                 78.8                  602.8
   onto ``ckd``, data change before (ps)              218.6 / 375.3 / 515.2 168.2 / 416.7 / 641.9 261.8 / 352.6 / 442.7
   onto ``ckd``, data change after (ps)               569.7 / 409.3 / 271.1 622.8 / 363.2 / 137.8 523.9 / 441.0 / 347.3
   first load to its first bit at ``up_main`` (ps)    1476 / 1616 / 1751    1808 / 2040 / 2265    1182 / 1263 / 1343
   CPU time (s)                                       1375                  1380                  1321
   ================================================== ===================== ===================== =====================

No rail bit was lost at any corner or code, and every margin is positive. DR-1 holds with at least 168.2 ps
of setup (ss, code 0) and 137.8 ps of hold (ss, code 63) onto ``ckd``. The first retime does not depend on
the code, and its margins lie within 9 ps of those of the window deck at 662 ps (section Clock relation),
which loads the clocks a little differently. The hold at ss is the smallest margin of the chain, 78.8 ps,
and the setup at ff is 124.3 ps. The machine was shared with several other ngspice runs, so the CPU times
are about 1.3 to 1.7 times those of a quiet machine. Each run peaked at 646 MB.

The latches need 100 ps of setup at ss and 40 ps of hold at ff (finding DR-10). ``benches/retime_margin.sp``
feeds the first retimes from two ``ser5`` on the phases, with ``ck_in`` 662 ps after ``ph0`` and rail words
of alternate bits, so that both streams toggle every bit with E and O in opposite phase. The down rail's
retimes take the up rail's ``ser5`` outputs crossed. Sixteen more retimes on ``ck_c`` find the retime's own
setup and hold. Their data edges are placed from the second rise of ``ck_c`` at the flip-flops, which a
first 2.6 ns run at code 0 measures, so that the offsets come from the circuit at each corner (failure note
on the assumed clock delay). The deck then times one ``ckd`` edge of each latch, the first after 6.4 ns,
and checks the bits at both ``main`` outputs, one at each ``ckd`` edge after it, against the pattern
1 0 0 1 that the alternate words give. A lost or repeated bit breaks that pattern, while E and O swapped
within a period do not, which the bit-order deck covers.

We ran it at tt, ss and ff on the schematics of commit 63c4951 with the deck of this branch before merge,
on copies made as for ``dr1_chain.sp``.

.. table:: Latches and the retime on ``ckd`` with the fixed clock relation, smallest over codes 0, 32 and 63

   ================================================== ========= ========= =========
   Figure                                             tt        ss        ff
   ================================================== ========= ========= =========
   ``ck_c`` rise after the clock source (ps)          180.9     214.7     144.9
   retime setup needed, rising ``d`` (ps)             60.8      80.6      50.5
   retime hold needed, falling ``d`` (ps)             −5.8      4.4       −5.5
   hand-over, data before ``ckd`` (ps)                234.1     181.5     268.2
   hand-over, data after ``ckd`` (ps)                 262.5     149.6     341.6
   ``E_lo`` input, change after close (ps)            132.8     152.5     99.8
   ``O_lo`` input, change after close (ps)            94.3      116.7     75.0
   ``O_lohi`` input, change after close (ps)          134.5     176.6     102.4
   E at main mux, change after deselect (ps)          160.2     188.8     119.7
   E at main mux, settled before select (ps)          254.5     211.8     291.0
   ``E_lo`` and E inputs, settled before close (ps)   649.2     602.2     669.7
   ``O_lo`` and ``O_lohi`` inputs, settled (ps)       612.5     543.4     665.3
   bits at ``main`` in error                          0 of 46   0 of 44   0 of 44
   CPU time (s)                                       891       717       804
   ================================================== ========= ========= =========

No bit at ``main`` was in error, and every margin is positive. DR-10 holds with at least 181.5 ps of setup
at ss (the hand-over at code 0, and 211.8 ps for E at the main multiplexer) and 75.0 ps of hold at ff
(``O_lo``). The retime itself needs 50.5 to 80.6 ps of setup, and its ``d`` must be held from 5.8 ps before
the clock at tt to 4.4 ps after it at ss. Each requirement is the smallest offset at which the flip-flop
still took its bit, and the next offset, 10 to 15 ps smaller, failed, so both are resolved to that step at
every corner. ``ck_c`` rose 10.5 to 10.8 ps later in the full run than in the first one, because the
flip-flops' own data edges near the clock load it, so the offsets sit that far from their nominal values.
They are printed against the rise of the full run.

Over the codes the latch figures move by at most 11 ps, except those of ``O_lohi``, whose input change
moves against the close by 80 ps over the codes at ss and by 32 ps at ff. At tt every figure is within 10 ps of the
line before (table below), the main multiplexer's select the most, with 9.5 ps more. Each run peaked at
1134 MB.

Earlier runs
~~~~~~~~~~~~

Before the fixed relation the deck was run once at each sign-off corner with its clock source moved by the
replica's delay at that corner, as the lane bench then did (225.6, 750.9 and 440.7 ps at tt, ss and ff,
finding R5-5), on copies made with ``ratetrio.corners.plain_deck``. Those runs are on the schematics of
commit 7a191bd with the deck of commit 04f3360, and were recorded in commit 664c681.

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

The table above is from the line before this change. On the balanced line the deck was run again at ss
only, the corner of the smallest margin, outside CI, on the schematics of commit 9cc9c97 with the deck of
this branch (47 and 17 fF output loads) and the clock moved by 687.0 ps, the ``clock_shift_ps`` of the
lane's replica run for these netlists (188.9 and 421.4 ps at tt and ff). It took 1334 CPU s on a busy
machine.

.. table:: Hand-over at ss on the balanced line, codes 0 / 32 / 63

   ================================================== =====================
   Figure                                             ss
   ================================================== =====================
   rail bits in error, of 60                          0 / 0 / 0
   first retime, data change before ``ckr`` (ps)      219
   first retime, data change after ``ckr`` (ps)       437
   onto ``ckd``, data change before (ps)              167 / 420 / 645
   onto ``ckd``, data change after (ps)               618 / 366 / 140
   ================================================== =====================

The hold at code 63 grew from 112 to 140 ps and the setup at code 0 fell from 184 to 167 ps: the window
moved by 17 ps against ``ckr``, and the rising range at ss is 11 ps shorter.

The first retime does not depend on the code. On the line before, the smallest margin was the hold at
code 63 at ss, 112 ps, so DR-1 held at every corner. It was 136 ps with 4 µm path gate pfets, and the setup
at code 0 at ss was 125 ps then and 184 ps with 4.15 µm pfets, because the wider pfets make the line's code-0 falling edge, and with it
``ckr``, earlier against ``ckd`` at ss. At ``ss_cold`` the same deck lost no bit, with 126.5 ps of setup at
code 0 and 203.5 ps of hold at code 63 (see the crossed-corner notes).

With the relation first chosen on the line before (``ck_in`` 689 ps after ``ph0``) the deck ran once more at tt, on a copy made the same
way from the schematics of commit 7a191bd (this branch before merge). No rail bit was in error at codes 0, 32
and 63, and the first retime had 326.8 ps of setup and 356.8 ps of hold. The hand-over onto ``ckd`` kept
217.5, 374.3 and 514.9 ps before and 570.7, 409.1 and 271.0 ps after, which is the tt column above to the
ps, because ``ckr`` and ``ckd`` both follow ``ck_in`` and the relation moves neither against the other. The run
took 1148 CPU s.

Before the fixed relation, ``benches/retime_margin.sp`` ran on copies made the same way (deck of commit
4c1294f, schematics of commit 7a191bd, recorded in commit b9e62ce), with its twelve characterising retimes on wire C's branch so that wire B's
branch carries only its line and the replica as in the lane. It timed the ``ckd`` edges after 5.6 ns. With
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

On the line before, DR-10 held, with 133 ps of setup at ss and 74 ps of hold at ff. The setup at ss is E settling at the main
multiplexer before ``ckd`` falls at code 63, which was 182 ps in the run with 4 µm pfets. The wider pfets
shorten the high phase of ``ckd`` at ss (42.1 % duty at code 63), and that phase is what E has. The hand-over hold at
code 63 at ss is 102 ps here against 112 ps in the chain deck, which has other clock loads. The retime's
hold at tt and ss is not resolved (the deck prints its starting value of 1 ps), and at ff it keeps a one
whose ``d`` falls 7 ps after the clock and loses one whose ``d`` falls 13 ps before it. Both decks then drove
the code pins at 1.8 V and timed at 0.9 V at every corner.

These latch figures are from the line before the balanced one. The balanced line keeps the duty cycle of
``ckd`` at 50.4 % at ss over all codes (42.1 % at code 63 before), which gives E a longer high phase of
``ckd`` at code 63 than the line before gave it.

For the fixed relation the deck's first retimes took their data from two ``ser5`` on the phases instead
of from sources that toggled at fixed times, because a source cannot follow the ``ser5`` delay from one
corner to another. That deck ran once at tt on the schematics of commit 7a191bd, in 516 CPU s. Over codes
0, 32 and 63 the retime needed 62 ps of setup and the hand-over kept 226.8 ps before
and 280.3 ps after ``ckd``. The latch figures were 123.9 ps (``E_lo``), 102.1 ps (``O_lo``), 187.5 ps
(``O_lohi``), 151.3 ps after deselect and 254.7 ps before select at the main multiplexer, and 638.8 and
665.2 ps settled before close. They moved by up to 52 ps against the tt column above, although the relation
does not reach them. The deck timed one ``ckd`` edge of each latch, whose data polarity came from the
``ser5`` pattern, and the retime's hold was still not resolved at tt. The deck's setup and hold flops sat on ``ck_c`` with twelve retime clock pins, which put ``ck_c`` 52 ps later
than the deck's assumed buffer delay of 118 ps, so every hold edge fell before the clock. The runs above
replace that one.
