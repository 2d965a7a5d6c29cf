Design review
=============

The plan was reviewed before design work by reading and arithmetic, with concrete cases worked
through the data path, the logic's sequences and the budgets. Every finding below is a fault that
could be shown with a failing case. The second table holds the cases of a later review of the plan,
each checked here with the shortest simulation that shows it where the part exists.

Severity is S (serious: a row or the data can fail) or M (moderate: a budget is spent).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR-1
     - Even and odd streams retimed 400 ps apart inside one 560 ps ser5 bit leave 100 to 160 ps for
       the whole delay range, and B 100 ps late uses it up. Only PRBS shows it.
     - S
     - Both streams are retimed on the undelayed wire clock at the bit centre, then on the delayed
       clock. The half-cycle offsets are latches inside ``delay_mux``.
     - ``benches/dr1_chain.sp`` (ser5, both retimes, ``ck_rep`` and ``delay_mux`` with PRBS7 at codes 0, 32
       and 63) and the lane's PRBS rows. On copies at the sign-off tt, ss and ff corners, with the clock source
       moved as the lane bench moves it, no bit was lost and the hand-over kept at least 184 ps of setup and
       112 ps of hold, the hold at ss and code 63 (``doc/delay_path.rst``, section Hand-over). The same chain
       lost no bit at the crossed corners ``ss_cold``, ``ff_hot`` and ``ss_rc_low``. Codes 16 and 48 were not
       run.
   * - DR-2
     - With only the retimed bits into the post mux, ``post`` carried bit n+1, a pre-cursor that the
       de-emphasis bench cannot tell from a post-cursor.
     - S
     - ``post`` is the previous bit through latches on ``ckd`` (equations in the second table, R2-3).
     - ``benches/delay_mux_order.sp`` (a single 1 on each input at codes 0, 32 and 63) and
       ``make pulse`` (lane pulse response with the post tap on).
   * - DR-3
     - Loading on ph3 while d[0] is selected in ph0 sends each word as d3, d4, d0, d1, d2.
     - S
     - d[0] is selected in the ph3 window after the load, then ph4, ph0, ph1, ph2.
     - ``benches/ser5_order.sp`` (one-hot words) and the lane's PRBS comparison.
   * - DR-4
     - A 5-bit line cannot give 150 ps at ff with 12 ps steps at ss, and rise and fall steps differ.
     - S
     - 6-bit code, stages in inverting pairs. The coarse steps were built as MIM loads too (R3-1).
     - Bench ``delay`` (all 64 codes on both edges: range, largest step, reversals, duty cycle) at
       every corner. It fails at the capacitor corners (R3-3).
   * - DR-5
     - Stopping at the first flip leaves a whole step, and the pull-down inherits every pull-up
       error (10.6 % and 16.2 % at ff).
     - S
     - 8 kOhm unit legs, each search run twice with swapped comparator inputs, R_ext = 300 Ohm at
       0.75 vdd, pull-down compared in a stack at the midpoint.
     - Bench ``driver`` at tt, ss and ff with R_ext at +-1 % (``rext_scale``) and its 20-sample
       mismatch run, and the logic bench's impedance cases (comparator tripping at 0.3 and 0.7 of a step).
   * - DR-6
     - At N = 40 the top de-emphasis step is 1.58 dB.
     - S
     - The logic clamps P so that N - 2P >= 11.
     - Bench ``deemph`` at tt over every P up to the clamp at N = 56 and N = 80, and the logic
       bench's preset cases.
   * - DR-7
     - One wrong CAL_RES sample ends training as a success, and an open R_ext passes calibration.
     - S
     - Majority of five samples, confirmation on the next code, a disagreement limit, and a ZCAL
       result window of 40 to 127 units with a start check.
     - The logic bench: one glitch in five samples, 5 % and 50 % error rates, CAL_RES stuck high and
       low, skew beyond the range, R_ext open and shorted, and the training and calibration time-outs.
   * - DR-8
     - One comparator cannot work at 0.75 vdd and 0.5 vdd common mode.
     - M
     - Complementary input stage on the bench's 20 uA, offset cancelled by swapping.
     - Bench ``driver`` at tt, ss and ff, both steps with swapped inputs, and its mismatch run. The
       swapped searches differ by at most 1 code on the pull-up and 6 codes on the pull-down.
   * - DR-9
     - An RTL output delay of 1.6 ns leaves no room for the analog side before the ph3 load.
     - M
     - Output delay 2.0 ns max and 0.2 ns min.
     - ``benches/ser5_order.sp`` reports the setup margin of the ph3 load at tt. The flow is not
       built yet.
   * - DR-10
     - Retime-to-mux setup plus hold is 400 ps, which needs a corner spread of 1.67.
     - M
     - Setup at least 100 ps at ss and hold at least 40 ps at ff.
     - ``benches/retime_margin.sp`` on copies at the sign-off tt, ss and ff corners: at least 133 ps of setup
       at ss and 74 ps of hold at ff (``doc/delay_path.rst``, section Hand-over).
   * - DR-11
     - The skew budget was spent to 15.0 ps with no term for A-to-C matching or model error.
     - M
     - 6 ps steps, 13 ps total, per-code delays from ``delay_mux`` driven by ``ck_buf``.
     - The lane's skew figure (toggle words before the PRBS), and bench ``model``, which takes every
       code's delay from ``delay_mux`` driven by ``ck_buf`` and sweeps B from 100 to 112 ps late.
   * - DR-12
     - The CPU budget left out the planted faults.
     - M
     - A CPU table with every bench and fault.
     - The sign-off log's time for each bench. The faults are not planted yet.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix or status
     - Covered by
   * - R2-1
     - With C's mid level off by e, toggle training leaves a skew of 2e over the slew, because BC's
       rising crossing and CA's rising crossing move in opposite directions. A 6 % mid error adds
       about 60 ps.
     - S
     - CAL_RES and every skew figure are taken as the BC-to-CA delay averaged over rising and
       falling crossings, which cancels the offset, in the far-end bench model, the lane's skew
       measurement and the model's phase detector alike.
     - ``tests/test_measure.py`` (a 60 mV mid offset cancels), ``benches/far_end_pd.sp`` (the rising-only
       detector is wrong in two of six cases, the averaged one in none), the logic bench's cases with C
       6 % high and low, and bench ``model`` (``skew_mid_high_ps``, ``skew_mid_low_ps``).
   * - R2-2
     - The polarity of ``zcal_out`` under ``swap`` and ``sel_pd`` is not defined, so the circuit
       and the RTL can each pass with their own convention and every part ends in ``zcal_fail``.
     - S
     - ``zcal_out`` = 1 means "target reached" for all four ``sel_pd``/``swap`` combinations,
       corrected inside ``zcal``. The driver bench, the replica model and the logic share it.
     - Bench ``driver`` closes the loop on transistors at tt, ss and ff through all four settings,
       and ``doc/zcal.rst`` tables ``zcal_out`` for each of them.
   * - R2-3
     - ``main = ckd ? E_lo : O`` sends each pair of symbols in reverse order (b1, b0, b3, b2).
       Toggle training and the delay bench cannot see it.
     - S
     - ``main = ckd ? O_lo : E`` and ``post = ckd ? E_lo : O_lohi``, so E leaves while ``ckd`` is
       low and O while it is high.
     - ``benches/delay_mux_order.sp`` and the lane's PRBS comparison on rails recorded from the
       logic's encoder.

Changes found in design
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Case
     - Failing case
     - Sev.
     - Fix or status
     - Covered by
   * - R3-1
     - A NAND coarse step of eight or nine fine steps must be 24 to 36 ps, but two inverting stages
       at fan-out one take 51 ps (inverters) and 70 ps (NAND2) at tt. A chain with 16 fine steps per
       NAND tap lost its boundary steps at the corners (15 ps at ss, negative at ff), because gate
       delay grows faster from tt to ss than an RC step with a MIM load.
     - S
     - All 64 steps are switched ``cap_mim_m3_1`` units on three inverter pairs (weights 1 to 8,
       16 and 32), so coarse and fine steps track at every corner. The code keeps its six bits and
       its meaning. The NAND coarse steps of the specification are not used, and the pending list
       says so.
     - Bench ``delay`` at tt, ss and ff.
   * - R3-2
     - With ``ckd`` less than a flip-flop's clock-to-output delay plus setup after ``ck``, the second
       retime takes the first one's previous bit on some wires and the lane loses two UI on them.
     - S
     - The delay line's code-0 delay (467 ps at tt from the ``ck_buf`` input) puts the hand-over near
       the middle of the first retime's 800 ps output bit over all 64 codes.
     - ``benches/retime_margin.sp`` and ``benches/dr1_chain.sp``.
   * - R3-3
     - At the sign-off corners the MIM units move with the capacitor corner. The range falls to
       122.6 ps at ff, and at ss the falling-edge step from code 31 to 32 is -2.5 ps.
     - S
     - Not fixed yet. About 25 % more load per unit, and the coarse pair's drive tuned at ss. Both
       rows stay in the pending list.
     - Bench ``delay`` at tt, ss and ff.

Findings of the review of the first lane
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R4-1
     - Each of the 24 binary groups of a wire had its own pre-driver, and all of them switched with
       the rail whether the group was enabled or not. They cost power and about 1900 of the lane's
       4400 device instances.
     - M
     - One data pre-driver per array, and the enable gates inside the unit slice ``sst_seg``, so a
       disabled group is quiet.
     - The lane's instance count (4412 before, 3500 after, printed as ``lane_instances``) and its power split by supply group (``power_pre_mw``). ``benches/driver_levels.sp`` checks that a disabled group does not switch.
   * - R4-2
     - The delay line had no NAND coarse steps, and a gate-delay coarse step does not track an RC
       fine step from ss to ff.
     - S
     - Seven equal coarse segments, each a NAND-selected choice between two paths of equal gate count
       that differ only by eight fine units, and three fine bits of one, two and four units.
     - Bench ``delay`` at tt, ss and ff, and at the four crossed corners. The line needs the replica clock of
       finding H-1 to keep the hand-over.
   * - R4-3, R4-8
     - The lane took 47 to 64 CPU minutes and about 4 GB a corner.
     - M
     - A budget of 30 CPU minutes and 3.5 GB a corner, reached with the step limit, the instance count
       and a shorter start-up span.
     - The CPU time, peak memory and instance count that bench ``lane`` prints, in the README and ``doc/lane.rst``. With the first delay line the bench took 28, 30 and 33 CPU minutes at tt, ss and ff with its block runs and peaked at 3.1 to 3.2 GB. The NAND lines and their replica (finding H-1) added 580 devices, and the lane peaked at about 3.7 GB until its deck saved only the vectors that the bench reads. In the clean-clone sign-off run of commit ad88fb6 the transistor lane took 26, 20 and 27 CPU minutes at tt, ss and ff and peaked at 3.0 GB, within the budget, and the bench with its block runs took 32, 25 and 32 CPU minutes.
   * - R4-4
     - With RC steps the line cannot give 150 ps at ff and 6 ps steps at ss, so a 9 ps boundary step
       near the trained code passes the delay rows and fails the lane's skew.
     - S
     - The line aims at a largest step of 8 ps at ss, equal coarse segments keep boundary steps near
       one unit, and the model bench sweeps B from 100 to 112 ps late.
     - Bench ``delay`` (largest step) and bench ``model``, which sweeps B from 100 to 112 ps late (``skew_sweep_worst_ps``).
   * - R4-5
     - A binary count of MIM units fell 4.5 % short at ss where the 32-unit pair took over.
     - S
     - Coarse loads built from the fine unit cell with its switch held on, in seven equal segments.
     - The cause was found with the first line at ss: the switched-off units load their node with about 0.3 of an on unit (``doc/failures/delay-line-off-units.rst``).
   * - R4-6
     - Low-threshold devices were allowed in the slice's enable gates.
     - M
     - The slice uses ``nfet_01v8`` and ``pfet_01v8`` only.
     - The ``sst_seg`` netlist holds only ``nfet_01v8`` and ``pfet_01v8`` (read in ``build/xschem/sst_seg.spice``).
   * - R4-7
     - The clamp N - 2P >= 11 allows more post units than the post array's 31.
     - M
     - P is also clamped at 31.
     - The logic bench's preset cases (alpha at its maximum gives 49/31 at N = 80), and bench ``deemph`` up to P = 31 at N = 80.
   * - R4-9
     - A planted fault in the schematic of ``delay_mux`` stops moving the model row once the block is
       drawn, and crossing the two lowest code bits is absorbed by training.
     - S
     - The fault crosses two coarse select lines. Once the block is drawn its patch changes the layout
       script and the schematic together.
     - The ``[[fault]]`` entry with ``tests/faults/delay_mux_coarse_swap.patch`` (the 16- and 32-unit selects crossed), aimed at the model's skew row. On a patched copy bench ``model`` gave 72.4 and 85.6 ps at ss (B late and early) against 1.6 and 2.5 ps at ff, where training ends above code 32 and never sees the crossing. tt was not run on it. The layout does not exist yet, so the patch changes the schematic only.

Found during the design
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - H-1
     - A line of seven NAND-selected segments has 16 gates at code 0, so its code-0 delay moves by about
       500 ps from ff to ss. Added to the 433 ps range at ss it no longer fits the one 800 ps bit that
       the hand-over from ``ck`` to ``ckd`` has, and a replica of the code-0 path on the first retime alone
       moves the same spread into the step from ``ser5``.
     - S
     - A replica of the line at code 0 (``ck_rep``) clocks the first retimes, and the five phase windows
       and the ser5 load come from its clock too, so only the 4 ns word into ``ser5`` sees the code-0
       delay. The replica and the larger line cost 580 devices in the lane.
     - ``benches/dr1_chain.sp`` at tt, ss and ff (section Hand-over of the delay path notes) and the lane's
       PRBS rows at every corner. The cases that failed are in ``doc/failures/delay_mux-handover-spread.rst``
       and ``doc/failures/delay_mux-replica-retime.rst``.
