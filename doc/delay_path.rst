Delay path: ck_buf, retime and delay_mux
=========================================

Each wire takes its clock from one branch of ``ck_buf``. Two ``retime`` flip-flops per stream move the ser5 bits
onto that clock and then onto the delayed clock ``ckd``, and ``delay_mux`` makes ``ckd`` and turns the even and
odd bits of both rails into the ``main`` and ``post`` streams of the pre-drivers. The trained delay code moves
``ckd`` and with it every edge that the wire sends.

Clock buffer
------------

``ck_buf`` is two inverters deep. A shared input stage (12/4.5 µm) drives three identical branches (18/7.5 µm),
one per wire, and each branch carries four retime clock pins, one ``delay_mux`` input and 20 fF of estimated wire
drawn in the schematic. The pfets are 2.7 times the nfets, so rising and falling delays differ by 3 ps. The
branches match by construction.

Retime
------

``retime`` is a transmission-gate master-slave flip-flop with clocked keepers and one local clock inverter. The
slave gate's nfet takes ``ck`` directly, so a falling slave node starts to move on the clock edge itself, and the
output inverter has equal pfet and nfet widths so that it switches early when the slave node rises through that
nfet. The output carries 4 fF of estimated wire, which is enough for a ``delay_mux`` input or another retime.

Delay line
----------

The line is three pairs of inverters in series, followed by the two-stage ``ckd`` driver. Every node of a pair
carries switched loads made of one 1 × 1 µm ``cap_mim_m3_1`` unit (2.6 fF) in series with a 1 µm nfet to
``vss`` whose gate is a code bit:

=========== ================ ===================== ====================
Pair        Nodes            Units per node        Code bits
=========== ================ ===================== ====================
fine        ``f1`` ``f2``    1, 2, 4, 8            ``c0`` .. ``c3``
middle      ``g1`` ``g2``    16                    ``c4``
coarse      ``h1`` ``h2``    32                    ``c5``
=========== ================ ===================== ====================

Both nodes of a pair carry the same load, so a rising clock edge sees one node pulled down and one pulled up, as
a falling edge does, and both edges move by the same amount. One unit moves the line by about 3.4 ps at tt. All
64 steps come from the same unit in the same kind of stage, so the fine and coarse weights keep their ratio at
every corner. The middle pair has the drive of the fine pair and the coarse pair is 2 % weaker, which sets the
steps at codes 15 to 16, 31 to 32 and 47 to 48 between one and two units at tt.

The architecture (section Blocks) and finding DR-4 of the design review plan eight NAND coarse steps of eight
or nine fine steps each, which needs a coarse step of 24 to 36 ps. Two inverting stages at fan-out one already
take 51 ps (inverters) and 70 ps (NAND2) at tt in SKY130, and a NAND chain with 16 fine steps per coarse step
lost its boundary steps at the corners, because gate delay grows faster from tt to ss than an RC step with a
MIM load. The coarse steps are therefore MIM loads as well, and the code keeps its six bits and its meaning.

A unit that is off leaves the node between its capacitor and its switch floating. That node pumps itself to
about −0.3 V within the first clock cycle, so the first rising edge after start-up is late by up to 38 ps and
later edges settle to within 0.5 ps. The sweep measures the second rising edge.

The ``ckd`` driver (4/1.5 µm and 14/6.5 µm) carries four retime clock pins and 10 fF of wire. Its falling
edge is made slightly faster than its rising edge to bring the ``ckd`` duty cycle toward 50 %.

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
2.7/0.9 µm then 8.5/2.8 µm for ``post``) use ``nfet_01v8_lvt`` and drive 250 fF and 80 fF.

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

Figures are from the schematics. The sweep is bench ``delay`` (``python3 -m ratetrio.delay``) in the sign-off
run of ``.ci/run`` on a clean clone of commit 744103a, at the sign-off corners: ss is ss devices with the high
resistor and capacitor corners at 1.71 V and 85 °C, ff is ff devices with the low ones at 1.89 V and −20 °C.
It runs one transient per code in one ngspice run, with ``ck_buf`` driving ``delay_mux`` as in the lane, and
measures ``ckd`` against the ``ck_buf`` input at vdd/2. Retime clock pins are lumped into capacitors there
(45.5 fF on ``ckd``), which matches four transistor retimes within 0.7 ps on either edge at every code. The
smallest step and the code-0 delays were read from the same run's delay table. ``benches/delay_mux_order.sp``
sends a single one on each data input through both retimes at codes 0, 32 and 63, and
``benches/retime_margin.sp`` runs a toggling pattern through the same chain and measures the time from each
data change to the clock edge that captures or closes on it. Both decks run from the project root on the
netlists in ``build/xschem``.

.. table:: Delay line

   ========================================= ======== ======== ======== ===========================
   Figure                                    tt       ss       ff       Run
   ========================================= ======== ======== ======== ===========================
   range, code 63 minus code 0 (ps)          218.4    356.5    122.6    bench ``delay``, sign-off
   largest step, either edge (ps)            5.22     7.81     3.99     bench ``delay``, sign-off
   smallest step, either edge (ps)           2.52     −2.54    1.20     bench ``delay``, sign-off
   steps that are not positive               0        1        0        bench ``delay``, sign-off
   ``ckd`` duty cycle, worst code (%)        49.6     48.4     49.3     bench ``delay``, sign-off
   code 0 delay, rising edge (ps)            467.3    596.3    354.4    bench ``delay``, sign-off
   ========================================= ======== ======== ======== ===========================

The range misses the specification's 150 ps at ff and the falling-edge step from code 31 to 32 is negative at
ss (``doc/failures/delay-line-cap-corner.rst`` and ``doc/failures/delay-line-off-units.rst``). Both rows are in
``signoff/pending``.

.. table:: Bit order and timing at tt

   ================================================== ======================= ========================
   Figure                                             codes 0 / 32 / 63       Run
   ================================================== ======================= ========================
   pulses on each output for a lone one per input     2 / 2 / 2               ``delay_mux_order.sp``
   main pulse width, E (ps)                           362 / 362 / 365         ``delay_mux_order.sp``
   main pulse width, O (ps)                           396 / 394 / 391         ``delay_mux_order.sp``
   post after main, four edges, least (ps)            378 / 378 / 381         ``delay_mux_order.sp``
   post after main, four edges, most (ps)             419 / 420 / 417         ``delay_mux_order.sp``
   O after E on main, less two ser5 bits (ps)         387 / 390 / 393         ``delay_mux_order.sp``
   hand-over ck to ``ckd``, data before edge (ps)     253 / 371 / 486         ``retime_margin.sp``
   hand-over ck to ``ckd``, data after edge (ps)      555 / 413 / 301         ``retime_margin.sp``
   ``E_lo`` input, change after close (ps)            134 / 129 / 129         ``retime_margin.sp``
   ``O_lo`` input, change after close (ps)            95 / 90 / 90            ``retime_margin.sp``
   ``O_lohi`` input, change after close (ps)          135 / 134 / 134         ``retime_margin.sp``
   E at main mux, change after deselect (ps)          161 / 156 / 156         ``retime_margin.sp``
   E at main mux, settled before select (ps)          257 / 258 / 255         ``retime_margin.sp``
   ================================================== ======================= ========================

The same deck moves the data edge of twelve extra retimes on wire B's clock. They capture a rising ``d`` 61 ps
before the clock and fail at 41 ps (51 ps is marginal), and they keep a one whose ``d`` falls 1 ps before the
clock, so the hand-over keeps at least 190 ps of setup and 300 ps of hold over the code range. A post lag other
than 400 ps comes from the ``main`` and ``post`` edges, which follow the data polarity by up to 20 ps.

The time from the previous data change to each latch closing is about 600 ps and is left out. Retime
clock-to-output at tt is 77 ps to a rising and 87 ps to a falling ``q`` into another retime, with its
``ck_buf`` branch loaded by four retimes and a ``delay_mux`` input (``ck_buf`` delay 125 ps, 63 ps edges).

Hand-over at ss and ff
----------------------

The hand-over budget is at least 100 ps of setup and hold from ``ck`` to ``ckd`` over codes 0 to 63, and
the latches need 100 ps of setup at ss and 40 ps of hold at ff (findings DR-1 and DR-10). We ran
``retime_margin.sp`` and ``dr1_chain.sp`` once each at the sign-off ss and ff corners, outside CI, on copies
whose ``.lib``, ``vdd``, ``.temp`` and cell lines were replaced by the ss and ff headers of the same sign-off
run (``ratetrio.corners.plain_deck``). The copies still drive the code pins at 1.8 V and time at 0.9 V, as the
decks do at tt.

.. table:: Hand-over and latches of the line in the lane, codes 0 / 32 / 63

   ================================================== ======================= =======================
   Figure                                             ss                      ff
   ================================================== ======================= =======================
   hand-over, data before ``ckd`` (ps)                333 / 522 / 705         180 / 254 / 318
   hand-over, data after ``ckd`` (ps)                 450 / 262 / 85          611 / 555 / 486
   ``E_lo`` input, change after close (ps)            168 / 160 / 160         99 / 104 / 104
   ``O_lo`` input, change after close (ps)            121 / 113 / 112         79 / 71 / 71
   ``O_lohi`` input, change after close (ps)          175 / 173 / 173         139 / 103 / 103
   E at main mux, change after deselect (ps)          202 / 194 / 194         117 / 126 / 126
   E at main mux, settled before select (ps)          206 / 209 / 205         308 / 295 / 292
   retime setup needed, rising ``d`` (ps)             77                      46
   PRBS7 rail bits through ``dr1_chain.sp``, errors   0 of 60 at each code    0 of 60 at each code
   first retime, smallest setup / hold (ps)           249 / 409               305 / 396
   hand-over hold in ``dr1_chain.sp`` (ps)            461 / 267 / 90          610 / 545 / 480
   ================================================== ======================= =======================

Every latch keeps its margin, so DR-10 holds at both corners. The hand-over keeps 180 ps of setup at ff, but
at ss code 63 the first retime's output changes only 85 ps after ``ckd`` rises (90 ps on the PRBS pattern),
15 ps short of the 100 ps budget, although no bit was lost. The hold that the retime needs at ss is not
resolved by the deck, because its search edges all fall before the slower clock edge there, as at the ss
crossings (``doc/crossed_corners.rst``).
