Design review
=============

The design was reviewed before any circuit was drawn, by reading and arithmetic, with concrete cases
worked through the data path, the logic's sequences and the budgets. Every finding below is a fault that
could be shown with a failing case. Later reviews read the built lane, then its logic, model and corners,
and ran the doubtful points on short cases.

Severity is S (serious: a row or the data can fail) or M (moderate: a budget is spent).

A run is named by the commit it ran on. The clean-clone run of a commit is the whole sign-off
(``signoff run signoff/ratetrio.toml`` through ``.ci/run``) on a fresh clone of it. The clean-clone run
of commit b7437a0 gave the figures of the README. Deck runs outside CI are named by the commit whose
schematics they simulated. Today's schematics are those of commit b7437a0, with the balanced line, the
pre-driver's 0.53 µm NAND stacks with its weight on its devices, and the mux's local clocks. The schematics
of commit bfbe914 differ only in that weight, with which the lane at tt gave the same figures to every
printed digit. Every figure here is from the schematic, or from the model where it says so.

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
       and 63), outside CI on copies at tt, ss and ff with the clock source moved as the lane bench moves it,
       on the schematics of commit 7a191bd: no bit lost, and the hand-over kept at least 184 ps of setup and
       112 ps of hold, the hold at ss and code 63 (delay path notes, section Hand-over). The same chain lost
       no bit at the crossed corners ``ss_cold``, ``ff_hot`` and ``ss_rc_low``. Codes 16 and 48 and the
       crossing ``ff_rc_high`` were not run. The lane's PRBS rows had no symbol error at tt, ss and ff in the
       clean-clone run of ad88fb6, with B late. B early is not run on the lane. Every one of these runs moves
       the clock source at each corner, which R5-5 finds hides the replica's drift. With the fixed relation
       of R5-5 the chain ran at tt, ss and ff on the balanced line (schematics of commit 63c4951, deck of
       this branch before merge): no bit lost at codes 0, 32 and 63, and the hand-over onto ``ckd`` kept at
       least 168.2 ps of setup (ss, code 0) and 137.8 ps of hold (ss, code 63). At the crossings ``ss_cold``
       and ``ff_rc_high`` it lost no bit either, with at least 121.6 ps (``ss_cold``, code 63, crossed-corner
       notes). ``ff_hot`` and ``ss_rc_low`` were not run with the relation.
   * - DR-2
     - With only the retimed bits into the post mux, ``post`` carried bit n+1, a pre-cursor that the
       de-emphasis bench cannot tell from a post-cursor.
     - S
     - ``post`` is the previous bit through latches on ``ckd`` (equations in the second table, R2-3).
     - ``benches/delay_mux_order.sp`` (a single 1 on each stream from ``ser5`` on the fixed clock relation,
       codes 0, 32 and 63) at tt, ss and ff, and ``make pulse`` (lane pulse response of wire A with 16 post
       units, codes 0 and 0) at tt, both on the balanced line and the pre-driver with 0.53 µm NAND stacks
       (schematics of commit 63c4951, this branch before merge). Every ``delay_mux`` output carried exactly
       two pulses, E before O, and ``post`` followed ``main`` by 376 to 429 ps. At the near-end pad the
       pulse has a main cursor of 369.7 mV, a first post-cursor of −81.3 mV and a pre-cursor of −1.3 mV
       (delay path notes, section Latches and multiplexers). The runs on the first line (commits aed1eff
       and 394b204) are superseded.
   * - DR-3
     - Loading on ph3 while d[0] is selected in ph0 sends each word as d3, d4, d0, d1, d2.
     - S
     - d[0] is selected in the ph3 window after the load, then ph4, ph0, ph1, ph2.
     - ``benches/ser5_order.sp`` (one-hot and one-cold words) at tt, ss and ff on the ``ser5`` and ``retime``
       schematics of commit aed1eff, which are unchanged since (ser5 notes, section Results), and the lane's
       PRBS comparison, with no error on 131, 131 and 132 symbols in the clean-clone run of ad88fb6.
   * - DR-4
     - A 5-bit line cannot give 150 ps at ff with 12 ps steps at ss, and rise and fall steps differ.
     - S
     - 6-bit code, stages in inverting pairs. The coarse steps are NAND-selected segments of eight MIM units
       (R4-2). This replaced a line of MIM loads alone (R3-1), which failed at the capacitor corners (R3-3).
     - Bench ``delay`` (all 64 codes on both edges) in the clean-clone run of ad88fb6: range 267.0, 418.3 and
       157.4 ps, largest step 4.74, 7.89 and 3.10 ps, no reversal, worst ``ckd`` duty cycle 48.4, 42.1 and
       49.6 % at tt, ss and ff. The bench does not print the coarse-boundary steps apart, and its largest step
       includes them.
   * - DR-5
     - Stopping at the first flip leaves a whole step, and the pull-down inherits every pull-up
       error (10.6 % and 16.2 % at ff).
     - S
     - 8 kOhm unit legs, each search run twice with swapped comparator inputs, R_ext = 300 Ohm at
       0.75 vdd, pull-down compared in a stack at the midpoint.
     - Bench ``driver`` at tt, ss and ff with R_ext at +-1 % (``rext_scale``) and its 20-sample mismatch run
       at tt, in the clean-clone run of ad88fb6: 49.4 to 51.7 Ohm at the corners and 48.5 to 54.4 Ohm over
       the samples. The logic bench's impedance cases (comparator tripping at 0.3 and 0.7 of a step) passed
       in the same run. With the driver's mismatch weights fixed (R5-10), the 20 samples of this branch
       before merge gave 49.9 to 51.9 Ohm pulling up and 48.3 to 54.2 Ohm pulling down.
   * - DR-6
     - At N = 40 the top de-emphasis step is 1.58 dB.
     - S
     - The logic clamps P so that N - 2P >= 11.
     - Bench ``deemph`` at tt over every P up to the clamp: largest step 1.34 dB at N = 56 in the clean-clone
       run of ad88fb6, and 0.91 dB at N = 80 in the run recorded in commit 972ca28 (output driver notes,
       section De-emphasis settings). The logic bench's preset cases passed in the clean-clone run.
   * - DR-7
     - One wrong CAL_RES sample ends training as a success, and an open R_ext passes calibration.
     - S
     - Majority of five samples, confirmation on the next code, a disagreement limit, and a ZCAL
       result window of 40 to 127 units with a start check.
     - The logic bench, with no failure of its 37 cases in the clean-clone run of ad88fb6: one glitch in five
       samples, 5 % and 50 % error rates, CAL_RES stuck high and low, skew beyond the range, R_ext open and
       shorted, and the training and calibration time-outs. R5-1, R5-2 and R5-18 show cases that these miss.
   * - DR-8
     - One comparator cannot work at 0.75 vdd and 0.5 vdd common mode.
     - M
     - Complementary input stage on the bench's 20 uA, offset cancelled by swapping.
     - Bench ``driver`` at tt, ss and ff, both steps with swapped inputs, and its mismatch run. In the run
       recorded in commit 876995c, on today's ``zcal``, the swapped searches differ by at most 1 code on the
       pull-up and 6 codes on the pull-down (impedance calibration notes, section Measured on transistors).
   * - DR-9
     - An RTL output delay of 1.6 ns leaves no room for the analog side before the ph3 load.
     - M
     - Output delay 2.0 ns max and 0.2 ns min.
     - Superseded the note that the flow was not built. Bench ``flow`` constrains the rail outputs at 2.0 ns
       max and 0.2 ns min and, in the clean-clone run of ad88fb6, routed the logic with no violation and
       0.138 and 0.256 ns of setup and hold slack at the slow Liberty, 1.489 and 0.085 ns at the fast one.
       ``benches/ser5_order.sp`` (commit aed1eff) loads a word launched 6, 44 and 2 ps before the ph3 rise at
       tt, ss and ff, so 394, 356 and 398 ps of the 400 ps stay for the route.
   * - DR-10
     - Retime-to-mux setup plus hold is 400 ps, which needs a corner spread of 1.67.
     - M
     - Setup at least 100 ps at ss and hold at least 40 ps at ff.
     - ``benches/retime_margin.sp`` outside CI on copies at tt, ss and ff, with ``ser5`` on the fixed clock
       relation and its characterising flip-flops placed from the measured ``ck_c``, on the schematics of
       commit 63c4951 with the deck of this branch before merge: at least 181.5 ps of setup at ss (211.8 ps
       for E at the main multiplexer) and 75.0 ps of hold at ff, and no bit in error at ``main`` (delay path
       notes, section Hand-over). On the line before (schematics of commit 7a191bd, deck of commit 4c1294f)
       it gave 133 and 74 ps.
   * - DR-11
     - The skew budget was spent to 15.0 ps with no term for A-to-C matching or model error.
     - M
     - 6 ps steps, 13 ps total, per-code delays from ``delay_mux`` driven by ``ck_buf``.
     - The lane's skew figure (toggle words before the PRBS), 4.2, 2.4 and 2.9 ps, and bench ``model``, which
       takes every code's delay from ``delay_mux`` driven by ``ck_buf`` and sweeps B from 100 to 112 ps late,
       worst 3.5, 6.8 and 2.6 ps (model), both in the clean-clone run of ad88fb6. The A-to-C term measures
       21.3 and 16.1 ps at 3 sigma against its 2 ps in the clean-clone run of b7437a0 (R5-6), and the skew
       figure averages the rising and falling crossings (R5-9).
   * - DR-12
     - The CPU budget left out the planted faults.
     - M
     - A CPU table with every bench and fault.
     - Superseded the note that the faults were not planted. Every bench prints its CPU time, and the CI log
       gives each part's time. In the clean-clone run of ad88fb6 the three planted faults took 5.8 of the
       40.5 minutes, and the run took 196 CPU minutes in all. The layout fault is not planted because there
       is no layout yet. The budget that the run overruns is R5-19.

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
     - ``tests/test_measure.py`` (a 60 mV mid offset cancels) and the check of ``benches/far_end_pd.sp``
       (the rising-only detector is wrong in two of six cases, the averaged one in none), both in the pytest
       run of the clean-clone run of ad88fb6, the logic bench's cases with C 6 % high and low, and bench
       ``model`` in the same run (``skew_mid_high_ps`` and ``skew_mid_low_ps``: 0.1 and 0.2, 4.4 and 4.4,
       1.5 and 1.6 ps at tt, ss and ff, model).
   * - R2-2
     - The polarity of ``zcal_out`` under ``swap`` and ``sel_pd`` is not defined, so the circuit
       and the RTL can each pass with their own convention and every part ends in ``zcal_fail``.
     - S
     - ``zcal_out`` = 1 means "target reached" for all four ``sel_pd``/``swap`` combinations,
       corrected inside ``zcal``. The driver bench, the replica model and the logic share it.
     - Bench ``driver`` closes the loop on transistors at tt, ss and ff through all four settings, in the
       clean-clone run of ad88fb6. The impedance calibration notes table ``zcal_out`` for each setting from
       the run recorded in commit 876995c.
   * - R2-3
     - ``main = ckd ? E_lo : O`` sends each pair of symbols in reverse order (b1, b0, b3, b2).
       Toggle training and the delay bench cannot see it.
     - S
     - ``main = ckd ? O_lo : E`` and ``post = ckd ? E_lo : O_lohi``, so E leaves while ``ckd`` is
       low and O while it is high.
     - The lane's PRBS comparison on rails recorded from the logic's encoder, with no error at tt, ss and ff
       in the clean-clone run of ad88fb6. ``benches/delay_mux_order.sp`` ran only on the first line and
       waits for the work on ``delay_mux`` (R5-8).

Changes found in design, superseded
-----------------------------------

These changes were made to the first line of MIM loads. That line is gone, and each row says what
replaced it.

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
     - Superseded by R4-2. The change made every step a switched ``cap_mim_m3_1`` unit on three inverter
       pairs, without the NAND coarse steps of the specification. Today's line has NAND-selected segments
       that differ only by eight identical MIM units, so coarse and fine steps still track.
     - Superseded. Today's line is covered under R4-2.
   * - R3-2
     - With ``ckd`` less than a flip-flop's clock-to-output delay plus setup after ``ck``, the second
       retime takes the first one's previous bit on some wires and the lane loses two UI on them.
     - S
     - Superseded by H-1. The first line's code-0 delay (467 ps at tt) placed the hand-over. Today the first
       retimes run on ``ckr`` from the code-0 replica ``ck_rep``.
     - Superseded. Today's hand-over is covered under DR-1 and H-1.
   * - R3-3
     - At the sign-off corners the MIM units move with the capacitor corner. The range falls to
       122.6 ps at ff, and at ss the falling-edge step from code 31 to 32 is -2.5 ps.
     - S
     - Superseded by R4-2 and R4-5. The NAND line meets the three delay rows at tt, ss and ff, and they left
       the pending list.
     - Superseded. Bench ``delay`` in the clean-clone run of ad88fb6 (see DR-4).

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
     - The lane's instance count (``lane_instances``), 4412 before and 3500 after with the first line, and
       4080 with the NAND lines and their replica in the clean-clone run of ad88fb6, where the pre-drivers
       drew 13.0 mW at tt (``power_pre_mw``). ``benches/driver_levels.sp`` at tt (commit 972ca28) shows
       that a disabled group's gates move by at most 61 mV and its legs carry at most 13 uA.
   * - R4-2
     - The delay line had no NAND coarse steps, and a gate-delay coarse step does not track an RC
       fine step from ss to ff.
     - S
     - Seven equal coarse segments, each a NAND-selected choice between two paths of equal gate count
       that differ only by eight fine units, and three fine bits of one, two and four units.
     - Bench ``delay`` at tt, ss and ff in the clean-clone run of ad88fb6 (see DR-4), and outside CI at the
       four crossed corners on the schematics of commit 7a191bd: range at least 182.2 ps, largest step at
       most 8.19 ps, no reversal (crossed-corner notes). The line needs the replica clock of H-1 to keep
       the hand-over.
   * - R4-3, R4-8
     - The lane took 47 to 64 CPU minutes and about 4 GB a corner.
     - M
     - A budget of 30 CPU minutes and 3.5 GB a corner, reached with the step limit, the instance count
       and a shorter start-up span.
     - The CPU time, peak memory and instance count that bench ``lane`` prints. In the clean-clone run of
       ad88fb6 the transistor lane took 26, 20 and 27 CPU minutes at tt, ss and ff and peaked at 3.0 GB,
       within the budget, and the bench with its block runs took 32, 25 and 32 CPU minutes. The steps that
       brought it there are in the lane notes, section Cost.
   * - R4-4
     - With RC steps the line cannot give 150 ps at ff and 6 ps steps at ss, so a 9 ps boundary step
       near the trained code passes the delay rows and fails the lane's skew.
     - S
     - The line aims at a largest step of 8 ps at ss, equal coarse segments keep boundary steps near
       one unit, and the model bench sweeps B from 100 to 112 ps late.
     - Bench ``delay``, largest step 7.89 ps at ss, and bench ``model``, worst residual 6.8 ps at ss over B
       from 100 to 112 ps late (``skew_sweep_worst_ps``, model), both in the clean-clone run of ad88fb6.
       The ck to ``ckd`` hand-over at codes 0 and 63 at ss and ff is under DR-1. The split between the
       rising and the falling edge adds to this budget (R5-16).
   * - R4-5
     - A binary count of MIM units fell 4.5 % short at ss where the 32-unit pair took over.
     - S
     - Coarse loads built from the fine unit cell with its switch held on, in seven equal segments.
     - The cause was found on the first line at ss: a switched-off unit loads its node with about 0.3 of an
       on unit (failure note on switched-off units). Today's line has no reversal at ss and a smallest step
       of 6.28 ps there (bench ``delay``, run recorded in commit 04f3360 on the schematics of commit 7a191bd).
   * - R4-6
     - Low-threshold devices were allowed in the slice's enable gates.
     - M
     - The slice uses ``nfet_01v8`` and ``pfet_01v8`` only.
     - The ``sst_seg`` netlist holds only ``nfet_01v8`` and ``pfet_01v8`` (read in
       ``build/xschem/sst_seg.spice``, netlisted from the schematic of commit 9c66e29, unchanged since).
   * - R4-7
     - The clamp N - 2P >= 11 allows more post units than the post array's 31.
     - M
     - P is also clamped at 31.
     - The logic bench's preset cases (alpha at its maximum gives 49/31 at N = 80), which passed in the
       clean-clone run of ad88fb6, and bench ``deemph`` up to P = 31 at N = 80 in the run recorded in
       commit 972ca28.
   * - R4-9
     - A planted fault in the schematic of ``delay_mux`` stops moving the model row once the block is
       drawn, and crossing the two lowest code bits is absorbed by training.
     - S
     - The fault crosses two coarse code bits. Once the block is drawn its patch must change the layout
       script and the schematic together.
     - The ``[[fault]]`` entry ``delay-mux-coarse-swap`` (``tests/faults/delay_mux_coarse_swap.patch``, c3
       and c5 crossed where they enter the coarse decode), aimed at ``skew_model_b_late``. In the
       clean-clone run of ad88fb6 it moved that row to 123 ps at ss against the limit of 15 ps, and the
       sign-off caught it. Since ``delay_mux`` is drawn the patch crosses the bits in the layout script as
       well, and in the clean-clone run of d4fdafb it moved the row to 38.6, 130.7 and 19.7 ps at tt, ss and
       ff. The benches of the models configuration still simulate the schematic (failure note on the drawn
       delay line), so the extracted block's part of the slip is not yet simulated there. The drawn block
       has a layout fault of its own, ``layout-fine-bits-reversed``, which LVS caught in the same run.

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
     - A replica of the line at code 0 (``ck_rep``) clocks the first retimes, so the hand-over onto ``ckd``
       sees only the code's delay. The phases keep one fixed relation to ``ck_in``, and the first retime
       takes the code-0 spread inside the ser5 bit (R5-5). The replica and the larger line cost 580 devices
       in the lane.
     - ``benches/dr1_chain.sp`` at tt, ss and ff (see DR-1) and the lane's PRBS rows at every corner in the
       clean-clone run of ad88fb6. The cases that failed are in the failure notes on the hand-over spread and
       the replica retime. These runs moved the clock source by the replica's delay at each corner. The
       fixed relation of R5-5 holds at every corner and crossing with a window of 189 ps.
   * - H-2
     - A ZCODE taken at one supply and temperature extreme can leave 45 to 55 Ohm at the other.
     - S
     - ZCAL must run again after either moves (impedance calibration notes, Sequence).
     - Nothing. Bench ``driver`` calibrates where it measures.

Findings of the review of the logic, the model and the corners
--------------------------------------------------------------

The landed design was read again (every leaf netlist, the RTL, the model, the benches and the documents),
and the doubtful points were run on short cases: one Icarus bench, 30 cocotb trainings, the Python twin of
training over thousands of seeded runs, six ``delay_mux`` lines with mismatch, and the project's own
measurement functions on crafted inputs. R5-16 to R5-20 come from a reading of the fixes proposed for R5-1
to R5-15.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R5-1
     - With B within a few ps of A the crossing is near code 0, so training makes only three or four
       decisions, and the votes at the crossing are close by nature. More than a quarter of close votes
       ends in ``train_fail``. B 2 ps late with 2 ps rms of detector noise failed 13 of 30 RTL trainings
       under cocotb, and 38 % of 2000 seeded runs of the twin (11 % at 5 ps, none at 100 ps).
     - S
     - The close-vote limit leaves out the flip and its confirmation, and applies only after enough
       decisions to judge. A matched board must train.
     - Bench ``logic`` on commit 8eaece7: cases ``train_noise_{tt,ss,ff}_b{+0,+2,-2,+5,-5}ps``, 20
       trainings each with 2 ps rms of detector noise at each corner's delay table, all 300 pass and the
       twin agrees with each. On the RTL of f665936 all 15 cases failed (85 of 300 trainings in
       ``train_fail``). Over 2000 seeds of the twin 0 to 9 trainings a case end off by more than the
       bench allows (``doc/logic.rst``).
   * - R5-2
     - The first decision sets the direction and is never confirmed. After a wrong first vote the line that
       needs no delay is stepped, the true sign shows at code 1 and is confirmed at code 2, and
       ``train_done`` stores a code with the whole skew left. With B 100 ps late at tt, 20000 seeded runs of
       the twin gave 9 such false successes (103 to 110 ps left) at a 10 % sample error rate and 90 at 20 %.
     - S
     - The direction is confirmed before stepping, or a flip at code 1 is checked again at code 0.
     - Bench ``logic`` on commit 8eaece7: case ``train_first_decision_inverted`` restarts on ``dly_ac`` and
       stores 24, the crossing (on the RTL of f665936 it stored ``dly_b`` 1 with 104 ps left). Of 1000 RTL
       trainings at 10 % and at 20 % sample errors, none and 5 end on the wrong line, when code 0 decided
       again is not firm twice (``doc/logic.rst``).
   * - R5-3
     - The path from ZCODE or the preset to the driver outputs is four to five registers deep, and the
       outputs follow it only in OFF, ZCAL and TRAIN. In Icarus, ZCODE written as 70/90 in OFF and CTRL set
       to HS_PRBS on the next bus cycle left the outputs at main 64 and post 16, while ZCODE read back the
       new codes.
     - S
     - The driver codes keep following until the pipeline has drained, or the mode change waits for it.
     - Bench ``logic`` on commit 8eaece7: cases ``mode_zcode_then_hs`` (70/90 reaches the driver 3 cycles
       after the CTRL write) and ``mode_hs_after_zcal``, both failed on the RTL of f665936. A follow window
       one cycle short fails the preset cases in ``tests/test_logic.py``.
   * - R5-4
     - ``worst_pair_eye`` took the smallest (height, width) pair, so the width was that of the lowest pair,
       not the narrowest, and the model and the lane could be compared on different pairs. AB at 0.70 V and
       0.875 UI with BC at 1.0 V and 0.719 UI reports 0.875 UI, and a lane with one pair at 60 mV and
       0.40 UI and another at 80 mV and 0.25 UI passes the 0.30 UI row.
     - S
     - Height and width are each the worst over the three pairs, and the model and the lane are compared
       pair by pair.
     - ``tests/test_measure.py``, ``tests/test_model.py`` and ``tests/test_lane.py`` put the lowest and the
       narrowest eye on different pairs, in every order. Rerun offline on the lane waveforms at tt of
       commit ee3e94e (transistors, 131 symbols), the model's width error moved from 0 % to 6.4 % (AB). In the
       clean-clone run of commit 0aa20bb the narrowest pair at ss is CA at 0.72 UI, while BC is the lowest
       at 298 mV, and the worst model width error is 6.5 % at ss (CA) and 8.9 % at ff (AB).
   * - R5-5
     - The lane bench moves the 1.25 GHz source by the code-0 replica's delay at each corner (225.6, 750.9
       and 440.7 ps at tt, ss and ff), which hides about 490 ps of drift between the phases and ``ckr``. The
       IP has no ``ckr`` output and no divider, so no clock generator outside it could follow. With the tt
       alignment kept, ``ckr`` comes 215 ps early at ff, leaving about 67 ps from the ser5 data change to
       the clock, and 275 ps late at ss.
     - S
     - The benches give the phases and the 1.25 GHz clock one fixed relation at every corner and crossing,
       at the centre of the window in which every corner samples the ser5 bit, and the datasheet states it
       with its tolerance. If no such window holds at every corner, the design changes, not the bench.
       ``ck_in`` rises 662 ps after every ``ph0`` rise (``ratetrio.clock.CK_IN_DELAY_PS``), which the lane
       bench, ``dr1_chain.sp`` and ``retime_margin.sp`` use, and the lane prints the ser5 setup and hold
       against ``ckr``.
     - The search of ``make clock-window``, from a first guess of 673 ps, on the schematics of commit
       7a191bd (this branch before merge, 104 CPU minutes): the common window over tt, ss, ff and the four crossings runs from 594.2 to 783.2 ps,
       bound by ff and ``ss_cold``, so the relation holds ± 94 ps. At 689 ps no corner lost a bit, with
       at least 124.3 ps of setup (ff) and 106.3 ps of hold (``ss_cold``) (delay path notes, section Clock
       relation). ``make clock-crossed`` repeated the four crossings (crossed-corner notes).
       ``dr1_chain.sp`` at tt with the relation lost no bit at codes 0, 32 and 63. On the balanced line
       (schematics of commit a26ad21) the bounding corners were searched again: the window runs from 574.9
       (ff) to 749.4 ps (``ss_cold``), so the relation moved to 662 ps ± 87 ps, and at 662 ps all seven
       corners sampled every bit with at least 116.9 ps of setup (ff) and 79.4 ps of hold (ss).
       ``tests/test_clock.py`` fails when a deck's ``ck_in_delay`` differs from the constant, or when its
       clock source does not rise that long after ``ph0``. On the schematics of commit 63c4951 (this branch
       before merge) ``dr1_chain.sp`` lost no bit at tt, ss and ff, with 337.6 and 347.1, 613.9 and 78.8,
       and 124.3 and 602.8 ps of setup and hold at its first retime, and ``retime_margin.sp`` and
       ``delay_mux_order.sp`` ran on the relation at the same corners (DR-1, DR-2, DR-10). ``make pulse``
       ran the lane with the relation at tt, whose one pulse gives only two ser5 changes (371.3 ps of setup,
       346.5 ps of hold). ``dr1_chain.sp`` at ``ss_cold`` and ``ff_rc_high`` kept 97.7 ps of hold and
       125.8 ps of setup at its first retime. A PRBS lane with the relation, and ``dr1_chain.sp`` at
       ``ff_hot`` and ``ss_rc_low``, were not run on this branch.
   * - R5-6
     - A and C share ``dly_ac``, and the toggle pattern holds C at mid, so C's own delay enters neither
       CAL_RES nor the lane's skew figure. Six ``delay_mux`` lines at code 25 with mismatch at tt gave a
       ``ckd`` delay sigma of 3.8 ps rising and 2.2 ps falling, about 5.4 ps sigma between A and C from the
       line alone, against a budget term of 2 ps (six samples, so +-35 %).
     - S
     - The lane prints each wire's far-end timing from PRBS edges, C's included, and a 20-sample mismatch
       run of the clock path (``ck_buf``, ``delay_mux``, ``predrv``) gives the A-to-C spread, which the
       skew budget takes at 3 sigma.
     - Bench ``clockpath``, rows ``ac_path_rise`` and ``ac_path_fall``: the sigma of one wire's delay from
       ``ck_in`` to the slice output over 20 mismatch samples at tt, at most 0.471 ps. On the schematics of
       commit 7a191bd (this branch before merge) the sigma is 4.71 ps for the rising and 4.98 ps for the
       falling output, and 2.31 and 2.57 ps at ``ckd``, so A against C at 3 sigma is 20.0 and 21.1 ps
       against 2 ps (clock path notes). In the clean-clone run of bfbe914 the sigma is 7.47 and 4.60 ps,
       and with the pre-driver's weight on its devices (R6-5) 5.01 and 3.79 ps in the clean-clone run of
       b7437a0, 21.3 and 16.1 ps at 3 sigma. Both rows are pending under R5-17. The lane prints each wire's
       timing from PRBS edges, and A against C, without mismatch, is −0.6, −1.1 and −0.7 ps at tt, ss and
       ff in the run of b7437a0.
   * - R5-7
     - ``tests/cases/delay_tables`` were generated from the first line (code 0 at 467 ps), so the logic
       cases ran against a line that no longer exists.
     - S
     - The tables are regenerated, each records a digest of the netlists it came from, and a test fails
       when they differ from today's.
     - The tables were regenerated from bench ``delay`` at tt, ss and ff on commit 45f1162 (range 267.0,
       418.3 and 157.4 ps, as in the clean-clone run of ad88fb6), each with the SHA-256 of the ``ck_buf`` and
       ``delay_mux`` netlists, and ``tests/test_delay.py`` fails when they differ from today's netlists.
   * - R5-8
     - The post tap following main (DR-2) is shown only by the first lane's pulse plot and a
       ``delay_mux_order.sp`` run on the first line, and the PRBS rows cannot tell a pre-tap from a
       post-tap. The model notes held the first line's figures, this table called the flow and the faults
       unbuilt and described a fault patch that no longer exists, and the README called the eye rows met
       although the specification states them on the extracted block.
     - S
     - Every figure is brought to a named run of today's design, and the pulse and mux-order benches are
       run again on today's line.
     - The documents name the run of each figure, most of them the clean-clone run of ad88fb6, and say what
       was superseded (DR-4, DR-9, DR-12, R3-1 to R3-3, R4-9) and what is not yet run.
       On the balanced line, the pre-driver with 0.53 µm NAND stacks and the fixed clock relation
       (schematics of commit 63c4951, this branch before merge), ``delay_mux_order.sp`` now takes its ones
       from ``ser5`` on the phases and ran at tt, ss and ff: at codes 0, 32 and 63 every output carried
       exactly two pulses, E before O, and post followed main by 397.5 to 409.6 ps on rising edges and
       376.4 to 429.1 ps on falling ones (890, 826 and 845 CPU s). ``make pulse`` ran at tt in
       545 CPU s (4316 instances, 3173 MB): the near-end pad of wire A has cursors of −1.3 (pre), 369.7
       (main), −81.3 and 5.1 mV (post), the far-end pad 0.1, 283.1, −13.1 and 10.6 mV, so the post tap
       pulls against the UI after the main pulse and not the one before it. ``doc/plots/pulse_tt.png`` was
       made from that run by ``python3 -m ratetrio.plots``. The pulse was not run at ss or ff.
   * - R5-9
     - The skew figure averages the rising-only and the falling-only BC-to-CA delays. Read apart from the
       lane waveforms of a clean-clone run over the toggle words, they are +19.2 and -10.9 ps at tt (4.2 on
       average, the bench's figure), +24.2 and -19.2 ps at ss and +9.5 and -3.3 ps at ff. Each wire's rising
       edge lags its falling edge by an amount that depends on its code, because every MIM-loaded node is
       crossed by one polarity for a given clock edge, and C at mid moves about 30 mV peak to peak with A
       and B through the coupled channel.
     - M
     - The row's figure is the larger of the two, CAL_RES keeps the average (R2-1), the lane prints each
       wire's rising and falling timing from PRBS edges, and the line's edges are balanced so that the split
       does not depend on the code (R5-16).
     - The skew rows of bench ``lane`` and bench ``model`` are now the worse edge, and both benches print
       the rising-only and falling-only skews with it. The model takes them from its own waveform, in which
       each transition carries the delay of its own ``ckd`` edge (failure note on model symbols on the
       wrong clock edge). The lane also prints each wire's rising, falling, even and odd timing from the
       PRBS edges, and A and B against C (lane notes, section Skew and wire timing). Three attempts are
       recorded (failure note on wires that rise later than they fall): the balanced line (R5-16), 36.8 ps
       at ss in the clean-clone run of ab4d6eb; the pre-driver's NAND stacks at 0.53 µm, which bring each
       wire's own rise-fall split at the far end within 2 ps on the line of their branch, 19.1 ps at ff
       with tt and ss met (``signoff sim`` on 63c4951); and the mux's local clocks, 9.5, 9.2 and 20.9 ps
       at tt, ss and ff in the clean-clone run of bfbe914, whose channel netlist differed in its fifth
       digit (R6-2). The same design gives 13.0, 8.9 and 20.4 ps in the clean-clone run of b7437a0. The
       model rows are met at every corner (6.8, 8.0 and 6.9 ps with B late in that run). ``skew_lane``
       stays in the pending list with its best figure. At ff the lane trains to a mean of 9.0 ps where the
       model puts −1.8 ps, so a model that places B as the lane does is the next step (R6-3).
   * - R5-10
     - The driver's groups are weighted by ``m`` on the ``sst_seg`` instance, while the kit devices inside
       keep ``mult`` = 1, so each group is one mismatch draw at unit-leg sigma, about eight times too wide
       for the 64-unit group.
     - M
     - The weight reaches the kit devices' ``mult``.
     - Fixed on this branch before merge. The slice's parameter ``units`` is every kit device's ``mult``
       inside ``sst_seg``, enable gates included, and ``wire_drv`` and the benches pass ``units`` where they
       passed ``m``. Bench ``driver`` at tt, ss and ff and bench ``deemph`` at tt gave the earlier nominal
       figures to every printed digit, with 418 devices a wire as before. Bench ``driver`` over 20 samples at
       tt gave 49.91 to 51.89 Ohm pulling up, 48.30 to 54.16 Ohm pulling down and a worst mid-level error of
       0.85 %, against 49.74 to 52.12 Ohm, 48.51 to 54.41 Ohm and 0.95 % before. What remains is the spread
       of the stored codes (impedance calibration notes, section Measured on transistors).
   * - R5-11
     - The ``delay_mux`` output buffers are sized for 250 and 80 fF, and the benches load them so, while
       the next stage is about 47 fF on main and 17 fF on post.
     - M
     - The buffers are sized for the pre-driver and its wire, and the benches loaded the same way, before
       the block is drawn.
     - The output stages are 4.7/1.5 µm on ``main`` and 1.8/0.6 µm on ``post``, scaled from the 250 and
       80 fF buffers, with first stages of 3/1 and 1.5/0.5 µm, and bench ``delay``, ``dr1_chain.sp``,
       ``retime_margin.sp`` and ``delay_mux_order.sp`` load them with 47 and 17 fF. At 47 fF ``main``
       rises in 91.7 ps and falls in 81.2 ps at tt (92.4 and 79.6 ps before at 250 fF), and ``main`` and
       ``post`` leave ``ckd`` within 5 ps of each other at tt, ss and ff (delay path notes, section
       Latches and multiplexers, a run outside CI on this branch's schematics).
   * - R5-12
     - The driver bench closes the impedance loop with ``calibration.calibrate``, while the logic bench
       checks ``logic.zcal_twin`` against the RTL, so two Python copies of the loop can drift apart.
     - M
     - One copy, checked against the RTL decision by decision.
     - ``zcal_twin`` is gone. In every impedance case of bench ``logic`` on commit 8eaece7 the RTL's
       samples are replayed through ``calibration.calibrate``, which asks for the same trial codes in the
       same order and ends the same way (324 to 335 decisions where the loop succeeds).
   * - R5-13
     - The table plant averages the crossings in Python, so the mid-level cases give the RTL the same
       CAL_RES as the plain case and cannot fail, yet count as logic cases.
     - M
     - They move to the model's tests, and the logic count holds only cases that the RTL can fail.
     - The mid level cases are a plant test in ``tests/test_logic.py``. Every case of bench ``logic`` on
       commit 8eaece7 that is new in this round failed on the RTL of f665936 or, for the reset phases, on
       RTL copies with a planted reset fault in ``tests/test_logic.py``.
   * - R5-14
     - The reset test looks at the outputs only after reset is released.
     - M
     - Outputs are checked while reset is held and after a reset in the middle of training.
     - Bench ``logic`` on commit 8eaece7: cases ``reset_held``, ``reset_release`` and
       ``reset_mid_training``, 0 of 145 output bits unknown or off their reset value. In
       ``tests/test_logic.py`` a flop without reset is caught while reset is held, and a reset synchroniser
       that asserts on the clock only by the reset during training.
   * - R5-15
     - Every bench has ideal supplies. About 1.4 ns of CMOS lies between ``ck_in`` and the legs, and the
       drivers switch about 9 mA a wire in about 80 ps, with no package, grid or decoupling.
     - M
     - A supply network in the lane at ss, and the clock path's sensitivity in ps/mV in the datasheet.
     - Not fixed in this round. It comes with the work on ``delay_mux`` and its clock timing before the
       block is drawn.
   * - R5-16
     - At ss the line's rising and falling edges move 468 and 418 ps over the codes, 0.79 ps a code apart,
       so at code 18 (B 112 ps late) each edge is 7.1 ps from the mean, which training cannot remove. The
       skew budget becomes 6.9 + 7.1 + 2 + 3 + 2 = 21 ps against 15 ps.
     - S
     - Half of every step's MIM units on a node that falls and half on one that rises for the same clock
       edge, in the line and in ``ck_rep``, so that the split stays within about 1 ps at code 18 at ss. The
       split is its own budget term, and the delay bench prints the largest split of any code against
       code 0.
     - Each coarse segment has four units held on at ``pak``, four held off at ``pbk`` and four on its
       output switched by its select, the fine stage switches as many units on ``d0`` as on ``pf`` at 1.9
       times a segment's drive, path and merge gates are one dual-stack gate, and every select line carries
       a capacitor, in ``delay_mux`` and ``ck_rep``. Bench ``delay`` now times settled edges and prints
       ``edge_split_ps``, a row of the project's configuration at 1 ps: 0.49, 0.75 and 0.77 ps at tt, ss
       and ff, 0.71 ps at code 18 at ss, with every delay row met (range 277.05, 456.10 and 160.49 ps,
       largest step 4.60, 8.00 and 2.66 ps), in the runs on the schematics of commit 9cc9c97 that stored
       the delay tables (delay path notes, section Results). The split reached 2.1 ps at ``ss_cold``.
   * - R5-17
     - Three times 5.4 ps alone exceeds 15 ps, and even the six-sample low bound gives 22.4 ps in the sum.
       A and C share ``dly_ac``, so no code can train C, and training C against A puts two residuals
       between B and C.
     - S
     - The A-to-C spread is measured first (20 samples of the clock path). If it exceeds its term,
       ``dly_ac`` splits into ``dly_a`` and ``dly_c`` (ports, DCODE, model and lane), A and C are trained
       together against B, and then C alone against B with A at mid, ending on the same side of B as A.
     - Not fixed. The A-to-C run (R5-6) gives 21.3 and 16.1 ps at 3 sigma in the clean-clone run of
       b7437a0, eight to ten times the 2 ps term, and ``ckd`` alone 10.3 and 14.0 ps, so ``dly_ac`` is to
       split and C to be trained against B with A at mid. That is the step after the specification is
       built.
   * - R5-18
     - Leaving the crossing's votes out of the close-vote limit (R5-1) lets pure noise pass. With CAL_RES
       at 50 % errors, or floating, and B 100 ps late at tt, after two agreeing direction decisions codes 1
       and 2 both read "flipped" with a probability of 1/4, so training ends in ``train_done`` at code 1
       with about 95 ps left in at least a quarter of the runs.
     - S
     - A flip is accepted only when each of the next two codes wins at least four of five samples in the
       new sign (noise passes about 3.5 % of candidates, a matched board with 2 ps of detector noise over
       99 % of the time). After a flip at code 1, code 0 is decided again, and a firm opposite result
       restarts training the other way.
     - Bench ``logic`` on commit 8eaece7: case ``train_error_rate_50`` (one seed) ends in ``train_fail``,
       and ``false_successes`` is 1 and 24 of 1000 RTL trainings at 10 % and 20 % sample errors (19 and 59
       on the RTL of f665936, which failed 554 at 20 %). A flip among the first six decisions needs a third
       firm code. Over 2000 seeds of the twin a dead CAL_RES still ends in ``train_done`` in 44 runs
       (2.2 %), so it is caught in about 98 % of trainings, not in all.
   * - R5-19
     - The clean-clone run of ad88fb6 took 196 CPU minutes, at least 98 minutes on two cores, and the
       analog configuration, the extracted line in the lane and the model, the layout fault and a mismatch
       run of the clock path are still to come, at least 260 CPU minutes in all.
     - S
     - A CPU table rebuilt from the measured run: 150 CPU minutes for everything before the layout and 180
       with it, the crossed corners kept as recorded make targets, and the clock-path mismatch run as one
       short transient a sample at the trained codes.
     - Met. Since the clean-clone run of ab4d6eb (217 CPU minutes) the driver's searches run as DC sweeps,
       the delay sweep stops each code sooner, and the flow routes once. The clean-clone run of bfbe914 took
       206 CPU minutes (47.3 minutes on 8 cores) beside other work, which costs this machine 1.3 to 1.7 times
       the CPU, and the run of 0121eb7 took 123 CPU minutes on a quiet machine (R6-10). With every bench
       making its own block runs (R6-1) the clean-clone run of b7437a0 took 142.8 CPU minutes and 32.6
       minutes on 8 cores with nothing else running, 15.7 GB at most. The split by bench is in the README
       and in the failure note on CI's CPU budget.
   * - R5-20
     - ``preset_sel`` sits in CTRL beside ``mode``, and the preset's path to the driver is five cycles, so
       CTRL = {HS_DATA, long preset} after training at the short preset leaves main 72 and post 8 (1.9 dB)
       on the driver while CTRL reads back the long preset. A PRESET write in HS is dropped silently too.
     - M
     - After every entry to an HS mode the driver codes follow the pipeline for its depth, whatever
       changed, and PRESET and ``preset_sel`` writes in HS are refused, as ZCODE writes are.
     - Bench ``logic`` on commit 8eaece7: cases ``mode_preset_with_mode`` (the long-flex codes 64/16 reach
       the driver 5 cycles after one CTRL write) and ``mode_refused_in_hs``, both failed on the RTL of
       f665936.

Findings of the review of the delay line's repairs, before drawing
------------------------------------------------------------------

A clean-clone run of commit 0121eb7 on a machine with nothing else running, its lane decks and waveforms, the
block-run code, the clock-path notes and the failure notes were read. R6-1 to R6-6 come from that reading, and
R6-7 to R6-12 from a reading of the plan revised for them. R6-1, R6-2, R6-5 and the cost of R6-10 are repaired
before the layout. R6-3, R6-4, R6-8 and R6-12 go with the work on the worse-edge skew, and R6-6, R6-7, R6-9,
R6-11 and the twin of R6-10 with the second training phase (R5-17), both after the layout and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R6-1
     - The lane and the planted ``delay_mux`` fault read the delay sweep and the pulse runs that bench
       ``model`` kept in ``build/blockruns`` (``sweep_stored`` and ``pulses_stored`` 1 and
       ``block_runs_cpu_s`` 0 at every corner of the run of 0121eb7). A bench stopped while it writes, or an
       input that the key leaves out, hands another bench a partial or stale run as its own, and the lane's
       cost leaves out work that it needs.
     - S
     - No store. Each bench makes every block run that it needs in its own folder and reads nothing that
       another bench or an earlier run wrote. The lane prints the CPU of its own runs.
     - The clean-clone run of commit b7437a0: the lane made its own replica leg, sweep, pulse runs and
       trainings at every corner and printed ``block_runs_cpu_s`` of 295, 213 and 208 CPU s at tt, ss and ff.
       It trained to the codes that bench ``model`` found (25, 16 and 43 for A and C, 0 for B), and at tt
       every figure equalled to the last printed digit that of a clone of bfbe914 whose lane made its own
       runs. The planted fault in ``delay_mux`` made its own pulse runs and was caught (131.0 ps at ss).
       The clean-clone run of commit 61c80d6 gave every printed figure again, CPU and memory aside.
   * - R6-2
     - The README's lane figures at tt (9.5 ps, 77.7 mW, run of bfbe914) came back as 13.0 ps and 77.60 mW
       from a clone of the same commit whose deck was byte-equal, and the same deck gave 11.2 ps at
       ``trtol=1`` and 11.0 ps at ``reltol=3e-4``, so the timing figures carry about 2 ps of numerical error.
     - S
     - The channel fit, which followed the caller's BLAS threads in its fifth digit, is held to one thread,
       and the lane deck carries the SHA-256 of the header and channel that it includes (failure note on lane
       figures that did not repeat). ``make lane-trtol`` runs the lane at ``trtol=1`` at tt, ss and ff beside
       CI's defaults, and the difference is the timing figures' numerical error, a term of the skew budget.
     - Failure note on lane figures that did not repeat: two clones of bfbe914 with the channel fitted on
       one and on two BLAS threads wrote byte-equal lane decks and gave 13.01 and 9.24 ps at tt.
       ``tests/test_channel.py`` builds the fit with four threads set and compares it byte for byte, and
       ``tests/test_decks.py`` writes the lane, pulse and sweep decks of two copies of the project and
       compares them. ``make lane-trtol`` on the schematics of b7437a0 gave 11.2, 7.9 and 14.9 ps against CI's
       13.0, 8.9 and 20.4 ps at tt, ss and ff, so the worse edge carries 1.8, 1.1 and 5.5 ps of numerical
       error (lane notes, sections Numerical error and Skew budget; the README gives each timing figure's).
       Clean-clone runs of commits b7437a0 and 61c80d6 wrote byte-equal lane decks at tt, ss and ff, folder
       names aside, and the same figures.
   * - R6-3
     - The model puts the mean of the toggle's two edges at −1.2, −6.8 and −1.8 ps at the trained codes and
       the lane at 8.9, 4.8 and 8.8 ps (tt, ss, ff, run of 0121eb7), so training on the model leaves about
       9 ps in the lane.
     - M
     - The model takes each wire's clock from its own branch of ``ck_buf`` and each wire's rising and
       falling edges from its own runs, and a row of the project holds its mean toggle skew within 3 ps of
       the lane's at every corner.
     - Waits for the work on the worse-edge skew.
   * - R6-4
     - Wire B's branch of ``ck_buf`` also drives the line replica, and rose 1.6 and 4.2 ps after branches A
       and C in the delay deck at tt.
     - M
     - The replica gets a branch of its own, loaded as the wires' branches are.
     - Waits for the work on the worse-edge skew.
   * - R6-5
     - ``spice/wire_drv.spice`` placed the main pre-drivers with ``m=4`` on the instance, so bench
       ``clockpath`` drew one pre-driver where four in parallel would average, and the pre-driver, the largest
       share of the path's sigma (6.2 ps rising), was overstated by about two.
     - M
     - ``predrv`` takes the parameter ``units``, passed to every kit device's ``mult`` and to its wire
       capacitors, and the main arrays place it at ``units=4``.
     - Bench ``clockpath`` in the clean-clone run of commit b7437a0: the pre-driver's sigma fell from 6.20
       and 4.19 ps to 3.10 and 2.11 ps, the path's from 7.47 and 4.60 to 5.01 and 3.79 ps, so A against C at
       3 sigma is 21.3 and 16.1 ps (rows ``ac_path_rise`` and ``ac_path_fall``, pending under R5-17). The
       driver's mismatch row gave 0.85 % at worst, as before, and the lane at tt the same figures to every
       printed digit as before the change (clock path notes).
   * - R6-6
     - Bench ``clockpath`` multiplies one path's sigma by √2, while the input stage of ``ck_buf`` is common
       to A and C.
     - M
     - The A and C paths in one deck, and the sigma of their difference.
     - Waits for the second training phase (R5-17).
   * - R6-7
     - With B and C toggling and A at mid, a code of ``dly_c`` moves the detector by about 2.0 ps at tt and
       1.2 ps at ff, so under 2 ps rms of detector noise about 4 % and 20 % of runs refuse a true crossing by
       the first phase's votes.
     - S
     - The second phase takes its samples per decision from its smallest reading per code, scales its
       time-out and decides its start code again.
     - Waits for the second training phase.
   * - R6-8
     - In the toggle A rises while B falls, so a rise-fall split that both wires share adds in full. The run
       of 0121eb7 has half sums of 4.0, 4.1 and 11.4 ps at tt, ss and ff.
     - S
     - The skew budget carries the half sum at each corner, the benches print each wire's split at code 0
       and at the trained code, and the path's edges are brought together until the budget closes.
     - Waits for the work on the worse-edge skew. Meanwhile ``skew_lane`` stands in the pending list.
   * - R6-9
     - Training removes path mismatch only as the mean of the two edges, so each wire keeps the split that
       mismatch gives it, 3.4 to 9.3 ps at 3 sigma for a pair from the line alone.
     - S
     - Bench ``clockpath`` gives each path's split and the A-to-C difference from one deck, and the model's
       mismatch run draws rising and falling offsets as pairs.
     - Waits for the second training phase.
   * - R6-10
     - With every bench making its own runs the lane's block runs and the fault's pulse runs add about 26
       CPU minutes to the 123 of the run of 0121eb7.
     - M
     - The clean-clone run is costed with R6-1 in place before drawing, and the model's mismatch trainings
       run in the Python twin of the training logic.
     - The clean-clone run of commit b7437a0 with R6-1 in place, on a machine with nothing else running:
       142.8 CPU minutes and 32.6 minutes on 8 cores, 15.7 GB at most, split by bench in the README. The
       twin for the model's mismatch trainings waits for the second training phase.
   * - R6-11
     - When C is late with ``dly_c`` at 0, stepping A and B together can move A against B by up to 2.5 ps at
       ss where B's step crosses a coarse boundary and A's does not.
     - M
     - B steps alone until it passes C, then A is trained alone against B with the first phase's pattern.
     - Waits for the second training phase.
   * - R6-12
     - ``skew_lane`` and the model agreement row read the A-and-B toggle with C at mid, so a model that
       misplaced C would leave about 21 ps between B and C at ss with every row met.
     - M
     - Both take the worst of the three pairs from the per-wire timing of the PRBS edges.
     - Waits for the work on the worse-edge skew.

Found while drawing the delay line
----------------------------------

These came up while ``delay_mux`` was drawn and its extraction simulated. They were not put to reviewers, and
the failure note on the drawn delay line holds the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 4 30 30

   * - Finding
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R7-1
     - The replica ``ck_rep`` is a schematic without the drawn wiring, so with the extracted line ``ckd`` came
       318, 440 and 229 ps later against ``ckr`` at tt, ss and ff than the design assumes, and the lane lost 44
       symbols at tt and 109 at ss (CI run of 2990e51, stopped after the lane). A replica with the same
       wiring would add 214 ps to the ff-to-ss spread of ``ckr``, more than the 174 ps window of the fixed
       clock relation.
     - S
     - The replica need not follow the drawn line, only keep the hand-over inside its window. ``ck_rep`` ends
       in two inverting stages (12/4.5 and 30/14 µm), so ``ckd`` at code 0 comes 265, 368 and 195 ps after
       ``ckr`` at tt, ss and ff, ``ckr`` spreads by 575 ps from ff to ss, and ``ck_in`` rises 294 ps after
       ``ph0``, the centre of the window searched again (202.7 to 386.3 ps). ``ck_rep`` is not drawn; when it
       is, its output stages must keep these offsets against its own wiring.
     - The benches of ``signoff/ratetrio.toml`` on the extraction: the lane's PRBS rows at tt, ss and ff;
       ``benches/dr1_chain.sp`` on the extraction outside CI (delay path notes, section Hand-over).
   * - R7-2
     - The schematic's estimated wire loads were 1 fF a node of the line; the drawn nodes carry 9 to 25 fF,
       which slowed the line by 1.3 to 2 times and parted its fine and coarse weights and its edges.
     - S
     - A denser layout (9 to 17 fF), and held-off switches of 1.26 µm, which the drawn wiring needs and the
       schematic does not.
     - Bench ``delay``, which runs on the extraction: range, step and reversals met at tt, ss and ff, the edge
       split at ss not (R7-3).
   * - R7-3
     - On the drawn line at ss the third edges, which bench ``delay`` timed, had not settled: the fifth rising
       edge of code 63 came 4.1 ps after the third, worth about 1 ps of the edge split. On the schematic at ss
       the split of code 61 against code 0 is 0.86, 1.10 and 1.18 ps on the third, fifth and seventh edges of
       one 8 ns run, because code 0 still moves by 0.2 ps every two periods, so the 0.87 ps that met
       ``delay_edge_split`` came from edges that had not settled.
     - S
     - Bench ``delay`` times the fifth edges, with transients to 6.8 ns. The schematic's split at ss then
       misses 1 ps, 1.22 ps, and the extraction's, which the benches now run, 1.21 ps; one trim of the held-off
       switches did not close it.
     - ``delay_edge_split`` at ss in the pending list with that figure; the sweep deck's tests
       (``tests/test_delay.py``) and the delay tables in ``tests/cases/delay_tables``.
   * - R7-4
     - As drawn, ``ckdl`` and ``ckdb`` carry about 40 fF of wire along both rails and switched 36 to 103 ps
       after ``ckd``, so ``E_lo`` and ``O_lo`` were still open when the retimes on ``ckd`` launched the next
       bit, and the latch nodes, with 17 to 21 fF of wire, had not settled when their latches closed at ss.
       ``benches/dr1_chain.sp`` on the extraction lost 2 to 7 of 60 rail bits at tt and ss.
     - S
     - Local clock drivers ``ka`` 4/1.6, ``ckdl`` 12/5.8, ``ckdb`` 6/2.4 µm and the aligner 4/1.3 and 4/1.6 µm
       bring both within about 20 ps of ``ckd``; input inverters 4/1.7 µm and pass gates of 1.68/1.2 µm into
       ``E_lo`` and ``O_lo`` settle the latch nodes.
     - ``benches/dr1_chain.sp`` on the extraction, codes 0 and 63, no bit lost at tt, ss and ff (outside CI);
       the lane's PRBS rows; failure note on the drawn latches.
