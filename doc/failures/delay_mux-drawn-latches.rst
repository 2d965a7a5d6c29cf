The drawn latches took the next bit
===================================

With the replica moved so that the hand-over onto ``ckd`` held at every corner (failure note on the drawn
delay line, section Fix), ``benches/dr1_chain.sp`` on the extracted ``delay_mux`` still sent wrong rail bits:
6 and 4 of 60 at tt (codes 0 and 63), 7 and 7 at ss, none at ff, while its setup and hold onto ``ckd`` were at
least 89 ps (ff, code 0). The same deck on the schematic of ``delay_mux`` sent every bit.

Cause
-----

Two things that the schematic did not have, both from the wiring of the latches and muxes, which run along
both rails stage by stage (``doc/layout.rst``).

- **Late local clocks.** ``ckdl`` and ``ckdb`` carry 42 and 38 fF of extracted wiring. With their schematic
  drivers (``ka`` 2/0.8 µm, ``ckdl`` 5/2.4 µm, ``ckdb`` 2.5/1 µm, aligner 2/0.65 and 2/0.8 µm) they switched
  36 to 103 ps after ``ckd`` at tt, ss and ff, where the schematic had them within 9 ps. The latches that close
  on a rising ``ckd`` then stayed open while the retimes on ``ckd`` launched the next bit, 62 to 102 ps after
  ``ckd``.
- **Slow latch nodes.** The nodes of ``E_lo`` and ``O_lo`` carry 17 to 21 fF of wiring, because each reaches the
  inverter that feeds its mux a few stages along the row. Through a 0.84/0.6 µm pass gate from a 2/0.84 µm
  input inverter, ``uxo`` at ss rose from 0 to 0.97 V in the 300 ps that its latch was open, so the latch kept
  a level near its inverter's threshold.

Runs
----

Each was made outside CI on the working tree of this change: sizes set in the schematic and the layout script
alike, the block drawn, checked by DRC and LVS and extracted, then a deck with ``ck_buf``, the extracted block
and four retimes on ``ckd`` (alternate bits), timing the local clocks against ``ckd`` at codes 0 and 63, and
``benches/dr1_chain.sp`` at codes 0 and 63 with the extraction in place of the schematic and ``ck_in`` 290 ps
after ``ph0``.

.. list-table:: Local clocks against ``ckd`` and rail bits in error (of 60, codes 0 / 63)
   :header-rows: 1

   * - Sizes
     - ``ckdl``, ``ckdb`` after ``ckd``, tt / ss / ff (ps)
     - Bits in error, tt / ss / ff
   * - schematic sizes
     - +36 to +69, +73 to +98 / +41 to +77, +62 to +103 / +35 to +63, +55 to +97
     - 6, 4 / 7, 7 / 0, 0
   * - local clock drivers ``ka`` 4/1.6, ``ckdl`` 12/5.8, ``ckdb`` 6/2.4 µm, aligner 4/1.3 and 4/1.6 µm
     - −6 to +3, −10 to +22 at every corner
     - 2, 2 / 4, 4 / 0, 0
   * - and input inverters 4/1.7 µm, pass gates of ``E_lo`` and ``O_lo`` 1.68/1.2 µm
     - −3 to +5, −8 to +23 at every corner
     - 0, 0 / 0, 0 / 0, 0

With both changes the ``uxo`` node at ss reaches 1.39 V of 1.71 V when its latch closes and crosses its
inverter's threshold about 180 ps before. The latch inverters stay weak, since a slow ``uyo`` holds the old
bit in ``O_lohi`` for longer, and the pass gate of ``O_lohi`` keeps its size.

The outputs and the parity of E and O
-------------------------------------

With those sizes the lane on the extraction sent every symbol at ss (working tree of this change, bench
``lane``), but its eye was 261 mV against 308 on the schematic, and the model's eye height missed the lane's
by 22.7 % on the AB pair, against at most 20. Wire timing showed why: symbols that start on a falling ``ckd``
(E) came 5 to 13 ps late and those on a rising ``ckd`` (O) 6 to 10 ps early, where the schematic lane had them
within 4 ps. A deck outside CI with ``ck_buf`` and the extraction, E and O held at opposite levels on the two
rails, timed ``up_main``, ``dn_main``, ``up_post`` and ``dn_post`` after each ``ckd`` edge:

- ``main`` rose 23 to 29 ps later than it fell (11 ps on the schematic), and left after a falling ``ckd`` 9 to
  14 ps later than after a rising one;
- ``post`` rose 15 to 51 ps later than it fell and left ``ckd`` up to 71, 99 and 57 ps after ``main`` at tt,
  ss and ff, where the schematic keeps it within 5 ps (its buffers, 1.5/0.5 and 1.8/0.6 µm, see their mux node's 7 fF of wire).

.. list-table:: Output timing of the extraction (deck outside CI, code 0)
   :header-rows: 1

   * - Sizes
     - E leaving late against O, tt / ss / ff (ps)
     - ``post`` after ``main``, tt / ss / ff (ps)
   * - as above
     - +3.4 / +12.4 / +1.9
     - up to +71 / +99 / +57
   * - ``main`` buffer 3/1.25 then 5.9/1.5 µm
     - +3.5 / +12.2 / +2.0
     - not timed
   * - ``main`` buffer 3/1.2 then 5.4/1.5 µm, ``ckdb`` driver 8/2.4 µm
     - −19.0 / −15.8 / −19.5
     - not timed
   * - the same with ``ckdb`` driver 6.6/2.4 µm
     - −3.3 / +3.7 / −4.8
     - up to +66 / +92 / +54
   * - and ``post`` buffer 2.5/1.2 then 4.2/1.0 µm
     - −3.3 / +3.7 / −4.8
     - up to +13 / +21 / +6

The schematic gives +0.5, +4.3 and −5.1 ps for the first column. In the lane on the extraction (clean-clone run
of 5126b64) the symbols that start on a falling ``ckd`` still come 5.6 and 5.5 ps early on A and C at tt, 3.8 to
3.9 ps early at ff and up to 7.3 ps late on B at ss, against their mean timing, where the schematic lane kept
every wire within 1.6 ps at tt and 3.7 ps at ss (run of d4fdafb); the offset moves with the corner more than one ``ckdb`` size can follow, and
it feeds the rising-minus-falling half of ``skew_lane`` (22.4, 15.1 and 17.8 ps in that run). With the last sizes ``main`` rises and falls
within 10 ps of each other at every corner, and ``post`` leaves within 21 ps of ``main``.

Fix
---

The sizes of the last row of each table, in ``xschem/delay_mux.sch`` and ``layout/delay_mux.py`` alike:
local clock drivers ``ka`` 4/1.6, ``ckdl`` 12/5.8 and ``ckdb`` 6.6/2.4 µm, aligner 4/1.3 and 4/1.6 µm, input
inverters 4/1.7 µm, pass gates of ``E_lo`` and ``O_lo`` 1.68/1.2 µm, ``main`` buffer 3/1.2 and 5.4/1.5 µm,
``post`` buffer 2.5/1.2 and 4.2/1.0 µm. The lanes on the extraction with these sizes are in the README's
results.

The larger local clock gates load ``h2`` with 20.1 µm of gate instead of 11.8, so the line's code-0 delay grew by
about 20 ps; the replica's output gate puts 16.5 µm on its own ``h2``.
