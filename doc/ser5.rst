ser5
====

ser5 turns one five-bit word of a rail stream into 800 ps bits. The word is loaded on the ph3 rise, and ``q``
carries bit 0 in that ph3 window, then bits 1 to 4 in the ph4, ph0, ph1 and ph2 windows. The next ph3 rise loads
the next word, so rail bit 0 is the earliest bit on the wire (finding DR-3 of the design review). Each rail has an
even and an odd ser5, and the lane has twelve.

Design
------

Bits 1 to 4 are held in static master-slave flip-flops built from transmission gates, with clocked feedback in
both stages. Their clock is ph3 through two local inverters (``ckb`` and ``ck``), because only the true phases
reach the block.

Bit 0 is held by a master latch alone. It is transparent while ph3 is low and closes on the ph3 rise, exactly as
the masters of the other four bits do, so all five bits are captured on the same edge. We can leave out its slave
because bit 0 is read only in the ph3 window, while this latch is closed, and its output already carries the new
bit when the window opens. With a full flip-flop the selector opened bit 0 before the slave had switched, and
``q`` showed the previous word's bit 0 for about 120 ps at the start of every ph3 window.

The selector is five clocked inverters onto one node ``yb``, followed by an output inverter. In each branch the
nfet side takes the phase pin directly and the pfet side a local complement of the phase. Neighbouring windows
overlap for one inverter delay only where the two bits pull ``yb`` in opposite directions, which moves that edge
but cannot make a glitch. Where they agree, both branches pull the same way. The output inverter (1.5/3 µm)
drives one retime ``d`` input and the 10 fF of estimated wire that is drawn in the schematic, so the level above
adds no wire load on ``q``.

The input words must be stable from before the ph3 rise until the ph3 fall. With the logic's output delay of
0.2 ns to 2.0 ns after the ph0 rise (finding DR-9), they are stable from 0.4 ns before the ph3 rise until 1.8 ns
after it.

Ports
-----

======================== ====== ==========================================================
Port                     Dir    Use
======================== ====== ==========================================================
``d0`` .. ``d4``         in     word, launched on ck250, ``d0`` is the earliest bit
``ph0`` .. ``ph4``       in     250 MHz phases, each high for one 800 ps window
``q``                    out    bit stream to retime, one bit each window
``vdd`` ``vss``          inout  1.8 V supply
======================== ====== ==========================================================

Results
-------

Figures are from the schematic. ``ser5_order.sp`` loads a word of zeros, then each one-hot word, each one-cold word
and a word of ones, with phases through 100 Ω, words through 500 Ω launched 0.6 ns after the ph0 rise, and the
real retime on ``q``. Valid time is the time between two crossings of vdd/2 around a lone high or lone low bit.
Runs of zeros and ones are checked from 250 ps after one edge to 100 ps before the next, across the window
boundaries inside them.
The same deck moves the launch of a second word toward the ph3 rise by bisection, in steps down to 4.7 ps. A word
counts as loaded when ``q`` is on its side of vdd/2 by 10 % of vdd at every window centre. ``ser5_prbs.sp`` runs
26 words of PRBS7 (130 bits) at tt and samples ``q`` at each window centre. Both decks run from the project root
on the netlists that ``make netlists`` writes into ``build/xschem``. The ss and ff columns come from the order
deck with its ``.lib`` corner, ``vdd`` and ``.temp`` lines changed. The runs were recorded in commit aed1eff, and the ``ser5`` and
``retime`` schematics are unchanged since.

=================================== ========= ========= ========= ===================
Figure                              tt        ss        ff        Deck
=================================== ========= ========= ========= ===================
window of d0, d1, d2, d3, d4        3 4 0 1 2 3 4 0 1 2 3 4 0 1 2 ``ser5_order.sp``
order errors, 10 lone bits          0         0         0         ``ser5_order.sp``
valid time, lone high bit (ps)      872       888       856       ``ser5_order.sp``
valid time, lone low bit (ps)       705       678       727       ``ser5_order.sp``
delay, phase edge to q rise (ps)    148       194       117       ``ser5_order.sp``
delay, phase edge to q fall (ps)    233       301       183       ``ser5_order.sp``
highest q in a run of zeros (mV)    14        18        15        ``ser5_order.sp``
deepest dip in a run of ones (mV)   33        41        29        ``ser5_order.sp``
retime errors, 50 bits              0         0         0         ``ser5_order.sp``
latest launch before ph3 rise (ps)  6         44        2         ``ser5_order.sp``
left for route of 400 ps (ps)       394       356       398       ``ser5_order.sp``
power, order pattern (µW)           86        78        93        ``ser5_order.sp``
PRBS errors, 130 bits               0                             ``ser5_prbs.sp``
retime errors, 129 bits             0                             ``ser5_prbs.sp``
shortest valid time, PRBS (ps)      705                           ``ser5_prbs.sp``
power, PRBS (µW)                    104                           ``ser5_prbs.sp``
=================================== ========= ========= ========= ===================

Windows are numbered by phase, so 3 4 0 1 2 means d0 in ph3, d1 in ph4, d2 in ph0, d3 in ph1 and d4 in ph2.
The ss corner is 1.71 V and 85 °C, the ff corner 1.89 V and −20 °C. The low bits are shorter than the high
bits because ``q`` falls one inverter later than it rises. Near the load limit at ss the failing bit is bit 0.
Its late data still passes the open latch, but it reaches ``q`` too close to the window centre.

``q`` changes 115 ps to 300 ps after the phase edge over the corners, so its valid bit is centred later than the
window centre. The retime clock comes through the clock buffer, whose delay moves the sampling point toward the
centre of the valid bit.

Not covered
-----------

The hold side of the load is not swept, because the words change at least 1.8 ns after the ph3 rise. The order
bench clocks the retime from a bench source with no clock buffer. The PRBS bench runs at tt only, and its 130 bits
show the order, not an error rate.
