The NAND line lost its duty cycle at ss devices and −20 °C
===========================================================

At the crossing ``ss_cold`` (ss devices, 1.71 V, −20 °C, high resistor and capacitor corners) the NAND line
with 4 µm path gate pfets stepped back by 0.17 ps on the rising edge from code 55 to 56, ``ckd`` reached
70.47 % duty at code 63, and ``dr1_chain.sp`` lost 14 and 12 of 60 rail bits at codes 0 and 63 (section
"NAND delay line and replica" of the crossed-corner notes). All figures below are from the schematics.

Cause
-----

We took it apart in three short runs at ``ss_cold``, each on the netlists of the 4 µm line.

Bench ``delay`` in a run folder of ``python3 -m ratetrio.corners prepare`` (181 CPU s) gave the whole table.
The falling-edge steps stay between 7.3 and 8.4 ps over all codes, while the rising-edge steps shrink as
the code rises, from 7.48 ps (code 0 to 1) to 4.81 ps (code 62 to 63). The coarse boundaries show it most,
with rising steps of 5.87 ps at code 7 to 8 and −0.17 ps at code 55 to 56. The duty cycle of ``ckd`` is
55.97 % at code 0 and 70.47 % at code 63.

A copy of the sweep deck that also times the loaded node ``pa7`` of segment 7 at code 63 (10 CPU s) showed
the gate itself. ``pa7`` falls 71.9 ps after ``d6`` rises (95.6 ps from 80 to 20 %) and rises 120.7 ps
after ``d6`` falls (132.4 ps from 20 to 80 %). At the sign-off ss corner, which differs only in its 85 °C,
the same edges take 102.3 and 109.7 ps. The single pfet pulls the node up 1.68 times slower than the two
series nfets pull it down at −20 °C, against 1.07 times at 85 °C. The nfets get faster in the cold and
the pfet gets slower. Path A of segment 7 against path B adds 41.9 ps to the
rising clock edge and 60.7 ps to the falling one there.

Every loaded segment therefore widens the high phase of the clock and narrows its low phase. The sweep
times the rising edge that follows the first 400 ps low phase, and by code 63 that low phase is about
240 ps at ``ckd``. A rising edge that follows a short low phase comes early, the more so the shorter the
phase. The same deck with that low phase made 1.6 ns wide (17 CPU s, codes 0,
1, 7, 8, 55, 56, 62 and 63) gave rising steps of 7.43, 7.03, 7.60 and 7.10 ps at codes 0 to 1, 7 to 8, 55
to 56 and 62 to 63, and a rising range of 460.4 ps instead of 397.0 ps. The reversal comes from the short low
phase, and the short low phase from the slow pull-up. We did not trace which node keeps the memory of the
short phase. ``pa7`` itself reached the supply before each of its falling edges.

The hand-over sees the same imbalance. ``ckr`` is the replica's falling edge inverted, so the setup of
the retime onto ``ckd`` at code 0 is half a period less the line's code-0 falling delay over its rising
delay, less the inverter and the first retime. That difference was 48 ps at ``ss_cold`` (7 ps at ss), and
the chain had 103 ps of setup at code 0 against about 95 ps that the retime needs at this crossing. At
code 63 the latches had about 240 ps of low phase. These are the likely causes of the lost bits. They
were not separated in the chain runs, but with the fix below both codes lost no bit.

Attempts
--------

The rising and falling steps of one gate cannot be equal at both ends of the temperature range, so every
attempt trades ``ss_cold`` against the ss corner at 85 °C (and ``ss_rc_low``), where the pull-down is the
slower edge. The figures are from a copy of the sweep deck at codes 0, 7, 8, 55, 56 and 63, which gives
the range and boundary steps as the bench does (15 to 20 CPU s a corner).

1. Low-threshold pfets (``pfet_01v8_lvt``, L = 0.35 µm) as the clock pfet of every path gate, to take
   the threshold out of the cold pull-up. With W = 2 and 3 µm the sweep found no ``ckd`` edge at ss at
   any code, and with 3 µm none at ``ss_cold`` from code 55 on. With W = 6 µm the high pulses of ``ckd``
   shrank to about 250 ps at ss, and the sweep found no second rising edge at ss or ``ss_cold``. Dropped, without a search
   between 3 and 6 µm.

2. Path gate widths, standard devices (the sweep holds the line only):

   ============================== ============== ============== ================ ================
   Path gates                     duty, code 63  duty, code 63  step 55 to 56,   ss range (ps)
                                  ``ss_cold``    ss             rising, ss_cold
   ============================== ============== ============== ================ ================
   4 µm pfets (before)            70.42 %        47.38 %        −0.12 ps         433.5
   4.1 µm pfets                   64.39 %        43.78 %        3.41 ps          423.2
   4.15 µm pfets                  61.83 %        42.09 %        4.46 ps          418.3
   4.2 µm pfets                   59.48 %        40.46 %        5.40 ps          413.5
   4.4 µm pfets                   51.56 %        34.59 %        6.81 ps          395.7
   2.35 µm series nfets           52.28 %        32.65 %        7.56 ps          432.4
   ============================== ============== ============== ================ ================

   The bench itself gave the 4 µm and 4.15 µm rows to within 0.05 ps and 0.05 %. A wider pfet also
   shortens the falling-edge range at ff, 168.9 ps with 4 µm pfets against the
   limit of 150 ps, so only a few per cent are free there.

3. Balanced segments: four held-on units on ``pa``, four held-off units on ``pb`` and N units on the
   segment's input node, switched by its select, so that each clock edge sees half its units on a rising
   node and half on a falling one. It costs a unit and its switch in every segment, 14 more devices in the
   line and 14 in the replica. The duty cycle then hardly moves with the code (``ss_cold`` 55.0 % at code 0
   and 59.6 % at code 63, ss 51.2 % and 53.6 % with N = 7), but the units on the merge gate's node weigh
   differently from those on a path gate at each corner, so a coarse step is no longer eight fine units.
   The boundary steps were 16.5 and 11.5 ps (rising and falling) at ``ss_cold`` and 11.1 and 18.0 ps at ss
   with N = 7, and 11.2, 6.2, 6.6 and 12.7 ps with N = 6, over the 12 ps limit in both. Dropped.

Fix
---

The path gate pfets are 4.15 µm wide in ``delay_mux`` and in ``ck_rep`` (all 30 of each, the select
pfets with them), and nothing else changed, so both keep their device counts (302 and 136). This puts the
cold and the hot ss corners about equally far from 50 % duty, 61.9 % and 42.1 % at code 63, and splits
the hand-over budget between the setup at code 0 at ``ss_cold`` and the hold at code 63 at ss. The
figures of bench ``delay`` and of ``dr1_chain.sp`` after the change are in the delay path notes (section
Results and Hand-over) and in the crossed-corner notes.

The chain deck itself now starts its phases and data two periods later (``t0`` = 1.6 ns). With the
4.2 µm pfets it lost the first two rail bits at ss at every code with ``t0`` = 0, and one at ``ss_cold``
at code 0, where the first retime again saw a data change with no ``ckr`` edge in the period before it
(a hold figure of −343 ps). Both were start-up cases. The same runs had 190 ps (ss) and
134 ps (``ss_cold``) of setup onto ``ckd`` at code 0, and with the later start no bit was lost.

A line whose duty cycle does not depend on temperature needs both edges to see the same devices, which
attempt 3 did for the code range but not for the step. The fine stage would have to be split the same way
for its steps to track the coarse ones, which would add more devices again.
