Control logic
=============

``trio_tx_ctrl`` is the synthesisable SystemVerilog control of the lane (``rtl/``). It runs on ``ck125``
with 20-symbol words and hands each word to a 2:1 stage on ``ck250``, which launches one 10-bit word per
rail and ``ck250`` cycle, rail bit 0 the earliest symbol. Both clocks come from one source with coincident
rising edges. Besides the data path it holds the skew training sequencer, the impedance loop, the
de-emphasis presets and the registers. The delay and driver codes it drives change only in OFF, ZCAL and
TRAIN, apart from the few cycles after entering HS in which the driver codes catch up with what was
written before, so nothing moves under live data once a link runs.

Data path
---------

A word starts as 20 symbols of three bits. In HS_PRBS they are 60 consecutive bits of the selected PRBS
(PRBS7, 9, 15, 23 or 31), each symbol three bits with the earliest as the most significant, folded onto
0 to 4. In HS_DATA they come from ``sym_in`` (symbol ``i`` is ``sym_in[3i+2:3i]``, folded the same way),
and a word with ``sym_valid`` low is sent as twenty symbol 4s (polarity flips), so that two wires still
switch every symbol. The generators are reseeded to all ones whenever the mode is not HS_PRBS, so PRBS7
starts exactly as the project's symbol model does.

Every symbol is a rotation of the wire state (none, clockwise or counter-clockwise) and a polarity flip, so
the state after symbol ``i`` is the state before the word composed with a prefix sum of rotations (mod 3) and
of flips (mod 2). The encoder folds the symbols in its first stage, takes the prefix sums in five levels in
its second, and adds the state carried from the previous word and registers the six 20-bit rail words in
its third. TRAIN replaces the states by the toggle pattern (+x and -x alternating, A and B in opposite
phase every symbol, C at mid), and OFF and ZCAL send all rails low, which is mid level on every wire.

The 2:1 stage keeps a flag that toggles with every ``ck125`` word. The ``ck250`` side compares it with its
own copy and registers the half select one cycle ahead, so the first ``ck250`` cycle of a word launches
symbols 0 to 9 and the second launches symbols 10 to 19. A new mode reaches the rails 4.5 ``ck125`` cycles
after the CTRL write lands, one cycle each for the encoder's input register, its fold, its prefix and the
rails, and half a cycle for the 2:1 stage.

Ports
-----

============================================== ====== ==============================================================
Port                                           Dir    Use
============================================== ====== ==============================================================
``ck125`` ``ck250``                            in     logic clocks from one source, rising edges coincide
``rst_n``                                      in     asynchronous reset, released synchronously in each clock domain
``reg_addr[5:0]`` ``reg_wdata[31:0]``          in     register bus on ``ck125``, byte addresses
``reg_we``                                     in     write strobe
``reg_rdata[31:0]``                            out    read data, one ``ck125`` cycle after the address
``sym_in[59:0]`` ``sym_valid``                 in     20 symbols from the link layer, HS_DATA
``cal_res``                                    in     far-end phase detector, asynchronous, two-flop synchroniser
``zcal_out``                                   in     replica comparator, asynchronous, two-flop synchroniser
``rail_a_up[9:0]`` ... ``rail_c_dn[9:0]``      out    60 rail bits launched on ``ck250``, bit 0 first
``dly_ac[5:0]`` ``dly_b[5:0]``                 out    delay codes, A and C share ``dly_ac``
``main_pu[6:0]`` ``main_pd[6:0]``              out    main units of each half
``post_pu[4:0]`` ``post_pd[4:0]``              out    post units of each half
``zcal_en``                                    out    the impedance loop is running
``zcal_sel_pd`` ``zcal_swap``                  out    pull-down step, comparator inputs swapped
``zcal_pu[6:0]`` ``zcal_pd[6:0]``              out    trial codes of the replicas
============================================== ====== ==============================================================

Registers
---------

======= ======== ========= ============================================================ ======
Address Register Bits      Field                                                        Reset
======= ======== ========= ============================================================ ======
0x00    CTRL     2:0       ``mode``: 0 OFF, 1 ZCAL, 2 TRAIN, 3 HS_PRBS, 4 HS_DATA       0
0x00    CTRL     6:4       ``prbs_sel``: 0 PRBS7, 1 PRBS9, 2 PRBS15, 3 PRBS23, 4 PRBS31 0
0x00    CTRL     9:8       ``preset_sel``: 0 short flex, 1 long flex, 2 register        1
0x00    CTRL     12        ``start``, write 1 to start ZCAL or TRAIN, reads 0           0
0x04    STATUS   0         ``zcal_done``, read only like the rest of STATUS             0
0x04    STATUS   1         ``zcal_fail``                                                0
0x04    STATUS   2         ``train_done``                                               0
0x04    STATUS   3         ``train_fail``                                               0
0x04    STATUS   4         ``train_dir``, 1 when training stepped ``dly_b``             0
0x04    STATUS   5         ``busy``, a loop is running                                  0
0x08    ZCODE    6:0, 14:8 stored pull-up and pull-down unit counts                     80, 80
0x0c    DCODE    5:0, 13:8 ``dly_ac``, ``dly_b``                                        0, 0
0x10    PRESET   5:0       α of the short flex preset, in 1/64                          6
0x10    PRESET   13:8      α of the long flex preset                                    13
0x10    PRESET   21:16     α of the register preset                                     0
0x14    TIMING   7:0       ``ck125`` cycles per step                                    64
0x14    TIMING   11:8      samples per decision (odd)                                   5
0x14    TIMING   19:12     settle cycles before the first training decision             128
0x14    TIMING   25:20     training time-out, units of 2048 cycles                      4
0x14    TIMING   31:26     impedance loop time-out, units of 2048 cycles                20
======= ======== ========= ============================================================ ======

A CTRL value outside its field's range selects the reset value. ZCODE and DCODE take a write only in OFF,
as overrides, and a write in any other mode is refused and leaves them unchanged. PRESET and ``preset_sel``
are refused in the same way in HS_PRBS and HS_DATA. A CTRL write made in HS still sets ``mode``, ``prbs_sel``
and ``start`` but keeps the old ``preset_sel``, also when it leaves HS, while a CTRL write made in OFF, ZCAL
or TRAIN takes its ``preset_sel`` together with its mode, an HS mode included. A preset written in HS is
therefore lost and must be written again once the mode is back in OFF, ZCAL or TRAIN.

Modes
-----

========= ====================== ======================== ===================================================================================
Mode      Rails                  Codes that can change    Use
========= ====================== ======================== ===================================================================================
OFF       all low (mid)          ZCODE, DCODE by override idle, overrides, preset changes
ZCAL      all low (mid)          ZCODE by the loop        impedance calibration on ``start``, again after the supply or temperature has moved
TRAIN     toggle pattern         DCODE by training        skew training on ``start``
HS_PRBS   PRBS symbols           none                     link test
HS_DATA   ``sym_in`` symbols     none                     data
========= ====================== ======================== ===================================================================================

The driver codes come out of a pipeline of five registers: the selected α, the three de-emphasis stages
and the code register itself. In OFF, ZCAL and TRAIN the codes follow it every cycle. From the write that
enters HS_PRBS or HS_DATA they follow it for five more cycles, the pipeline's depth
(``CODE_PIPELINE_DEPTH`` in ``trio_tx_ctrl``), and then hold. Every write that could reach the pipeline is
refused in HS, so what arrives in those cycles is exactly what was written before the mode change, and
nothing moves after it (R5-3, R5-20). For example, ZCODE written as 70/90 in OFF and CTRL = HS_PRBS on the
next bus cycle give main 56 and post 14 on the pull-up and 72 and 18 on the pull-down at the long flex
preset, three cycles after the CTRL write. After training at the short preset (72 and 8 at N = 80), one
CTRL write of HS_DATA with the long flex preset gives 64 and 16 five cycles after it. Without the window
both kept the codes of the cycle before the write. Switching between HS_PRBS and HS_DATA does not start the
window again, because nothing in the pipeline can have changed.

Note that the first HS word leaves 4.5 cycles after the CTRL write, and a preset carried in that write
reaches the driver after five, so the first half of the first word can go out at the old preset. A ZCODE written on
the cycle before the CTRL write, or a preset written two cycles before it, is in place for the first word.
Where the first words matter, the preset should be written in OFF, ahead of the mode change.

Leaving ZCAL or TRAIN while its loop runs stops the loop with neither done nor fail. The codes stay where
the loop left them, because they may not change outside those modes, so a stopped training must be run
again.

Decisions
---------

Both loops decide the same way. After a code is applied the logic waits TIMING cycles per step, takes
TIMING samples consecutive ``ck125`` samples of the synchronised input and decides by majority. With the
defaults a decision takes 64 + 5 cycles and 4 more between states, 73 cycles or 0.58 µs. Training also
grades its decisions. A decision whose majority wins by a single sample is a close vote (3 to 2 of five),
and one that all but one sample agree with is firm (4 or 5 of five).

TIMING should hold an odd sample count. With three samples a 2 to 1 vote is both close and firm, and with
seven a 4 to 3 vote is close and only 6 or 7 of seven are firm. With a single sample every vote is close
and firm, so every training with six or more decisions before its crossing ends in ``train_fail``. With an
even count no majority can win by exactly one, so no vote is close, and a tie decides 0.

Training sequence
-----------------

Training runs in TRAIN on ``start``. Both delay codes go to zero, the rails send the toggle pattern, and after
the settle time the first decision picks the direction: CAL_RES high (B early) steps ``dly_b``, low steps
``dly_ac``. STATUS ``train_dir`` holds it. The chosen code is stepped by one and decided again as long as the
decision equals the direction.

The first code ``k`` whose decision differs is a flip, and stepping goes on to check it. A true crossing grows
by a step a code, so the codes past it read the new sign more and more firmly, while a wrong sample flips at
random. The flip is therefore accepted only when two codes in a row win firmly in the new sign, or three
when fewer than six decisions lie before ``k`` (see the close-vote rule below). Each code after ``k`` counts
by its vote:

* A firm vote in the new sign counts, and the second (or third) one in a row accepts the flip.
* A close vote in the new sign keeps the flip at ``k``, but the firm codes must all come after it.
* A vote in the old sign refuses the flip. One disagreement is counted, and code ``k`` is decided again, as
  a code is before a flip. It either flips again and is checked as before, or reads the old sign, and then
  stepping goes on from ``k + 1``. A single wrong sample on a code past a true crossing would otherwise move
  the stored code up by the codes already spent on the check.

Once the flip is accepted, code ``k − 1`` is decided once more. A wrong vote just past the crossing would
otherwise leave the flip one code late, because that code read the old sign. If ``k − 1`` now wins firmly in
the new sign it is stored, and otherwise ``k`` is stored, and ``train_done`` is set. Either way the stored code
is the first code past the crossing that training saw, or the code on it.

A flip at code 1 is checked once more. If the first decision was wrong, training steps the line that needs
no delay, CAL_RES takes the true sign at once, and the flip at code 1 would store a code with the whole skew
left (R5-2). After a flip at code 1 both codes therefore return to zero and code 0 is decided again, in
place of the check of ``k − 1``. A close result is decided once more. A firm result opposite to the direction
restarts training the other way from code 1 of the other line, with the disagreements cleared and the
decision counts started again at this decision. Any other result keeps code 1 and ends training. Training restarts at most once, so a board matched to within the detector's noise, whose
code 0 can read either way, stores code 1 of the second line instead of going round again.

Training ends in ``train_fail``, with both codes back at zero, when the chosen code reaches 63 without an
accepted flip (a flip at 62 or 63 leaves no room for the two codes after it), after more than four
disagreements, when the training time-out runs out, or when too many of the decisions before the crossing
were close votes.

The close-vote rule is judged when a flip is accepted. It counts the decisions taken before the flip's code
since the start or the restart (the direction, every step, and every refused flip with the codes after it),
and only once there are at least six of them. More than three in eight close then ends training in
``train_fail``. A flip with fewer decisions before it cannot be judged so, and it needs the third firm code
instead. A dead CAL_RES gives two firm codes in a row to (6/32)² = 3.5 % of its flips and three to 0.7 %. The votes at the crossing are left out, because they lie next to it and are close by nature,
and a matched board normally has fewer than six decisions before its crossing, so it is not judged. With
independent sample errors a vote is close with a probability of 62 % at a 50 % error rate (a dead or floating
CAL_RES), 26 % at 20 %, 8.1 % at 10 % and 2.3 % at 5 %. Three in eight lies between the 26 % and the 62 %,
and a clean 100 ps skew has 15 to 40 decisions before its crossing with hardly a close vote.

For example, with B 100 ps late at tt the first decision reads 0 and ``dly_ac`` steps from 1 to 24 with a 0
at every code up to 23. Code 24 reads 1, codes 25 and 26 read 1 with all five samples, code 23 decided
again reads 0, and ``dly_ac`` returns to 24. None of the 28 votes is close, and training takes the 28
decisions and the settle time, 2170 cycles or 17.4 µs. If the first decision is read wrong instead, ``dly_b`` flips
at code 1 and codes 2 to 4 confirm it. Code 0 then reads 0 with all five samples, training restarts on
``dly_ac`` and stores 24 after 33 decisions and 2531 cycles. The longest training, to
code 63 after a restart, takes about 5300 cycles, within the default time-out of 8192.

Impedance loop
--------------

The loop runs in ZCAL on ``start`` with ``zcal_en`` high. It searches the pull-up (``zcal_sel_pd`` = 0,
``zcal_pd`` = 0) and then the pull-down (``zcal_sel_pd`` = 1, ``zcal_pu`` at the stored pull-up result).
Each search runs twice, with ``zcal_swap`` at 0 and then 1:

#. The code starts at 0 and is decided. Reading "reached" already at code 0 ends in ``zcal_fail`` (start
   check).
#. The code steps by one and is decided until it reads "reached" at some code ``k``. Passing 127 ends in
   ``zcal_fail``.
#. The code steps to ``k+1`` (128 ends in ``zcal_fail``) and is decided. "Reached" again gives the result
   ``k``. Otherwise one disagreement is counted (more than four in a search end in ``zcal_fail``) and
   stepping goes on from ``k+1``.

The stored count is ``(result_swap0 + result_swap1 + 1) >> 1`` and must lie in 40 to 127, or the loop ends in
``zcal_fail``. After both steps ZCODE holds the two counts and ``zcal_done`` is set. A failed loop leaves ZCODE
as it was. The impedance time-out ends the loop in ``zcal_fail`` as well. The disagreement count starts
again at zero for each of the four searches.

De-emphasis presets
-------------------

For each half, with ``N`` the ZCODE count and α the selected preset in 1/64, the post units are
``P = floor((α·N + 32) / 64)``, clamped so that ``N - 2P >= 11`` and ``P <= 31`` (and ``P >= 0``). The main units
are ``N - P``. The selected preset is registered, and the product, the clamp and the subtraction take three
registered steps, so the driver codes follow a new ZCODE four ``ck125`` cycles later and a new preset five
cycles later. The register stages were added after the flow missed ``ck125`` at the slow Liberty. With the defaults and ``N`` = 80, short flex gives 72 and 8 and long flex
64 and 16. At α = 63/64 the clamps give 49 and 31 at ``N`` = 80 and 31 and 19 at ``N`` = 50.

Verification
------------

Bench ``logic`` (``python3 -m ratetrio.logic``) compiles the RTL once in Icarus 13 and runs every case under
cocotb 2.1.0 in one simulation. The bench closes each loop around a plant (``ratetrio.plant``) and checks
every result itself. The skew plants take the per-code delays of ``delay_mux`` from
``tests/cases/delay_tables``, which the delay bench wrote from the schematic at tt, ss and ff
(``tests/cases/delay_tables/generate.py`` runs it again). CAL_RES is the sign of the BC-to-CA delay averaged
over the toggle's rising and falling crossings. C's mid level error moves the rising crossings by ``+e`` and
the falling ones by ``-e`` times a 200 ps edge. The impedance plants have ideal unit legs against R_ext and a
comparator offset that changes sign with ``zcal_swap``.

The impedance plants answer ``zcal_out`` once every ``ck125`` cycle. Training asks its plant once a decision
instead, because the bench runs about 2300 trainings and a Python call every cycle would cost most of its
time. As ``go`` starts a decision, the cocotb job reads the codes and fills a queue in the testbench
(``tests/logic/tb_trio.sv``) with a fresh answer for every cycle of the wait and the samples, which the
testbench plays onto ``cal_res`` one a cycle. Each sample still gets its own error or noise. The testbench
also records the samples that ``trio_decide`` took, which the twin replays.

Besides the sample errors (one wrong sample in every N, a seeded error rate, or stuck), a skew plant can add
Gaussian noise of a given rms to the BC-to-CA delay of every sample (``noise_ps``, seeded), or invert the
samples of the first decision, which are those taken before either code has moved.

A training case passes when it ends within one code of the crossing that the clean plant gives without a mid
level error, or when it is meant to fail and ends in ``train_fail`` with both codes at zero. Where the plant
has no sample errors, the Python twins of the sequences (``ratetrio.logic.train_twin`` and
``ratetrio.calibration.calibrate``) must reach the same result. Elsewhere the training twin is run on exactly
the samples that each RTL decision took, and must make the same decisions at the same codes in the same order
and end the same way. An impedance case passes within one code of the plant's trip count, or, for the
comparator offset case, within our impedance budget for quantisation and the comparator after swapping
(1.8 % + 0.5 % of the trip count).

The impedance loop has one Python copy, ``calibration.calibrate``, which the driver bench also closes its
loop with (R5-12). In every impedance case the bench records the trial codes (``zcal_sel_pd``,
``zcal_swap``, ``zcal_pu``, ``zcal_pd``) and the samples of each RTL decision, and ``calibrate`` run on
those samples, decided by the same majority, must ask for the same trial codes in the same order and end
with the same ZCODE or the same failure. The time-out case stops in the middle of a decision and is not
replayed. The samples are read on the ``ck125`` rising edge, where they still hold the value that the edge
takes.

The mode cases write CTRL and read the driver codes on each of the 40 ``ck125`` edges that follow. The codes
must reach the expected value within 8 cycles and hold it to the end. Each case also fails when its expected
codes equal the ones it starts from, since it could then not tell a stale code from a new one.

The detector noise cases train a board whose B is 0, ±2 or ±5 ps from A, at each corner's delay table and
with 2 ps rms of noise, 20 times each on seeds of their own (1 to 300). Where B lies within the noise (0 and
±2 ps) the first decision can go either way, so the crossing may be found on either side of code 0. There a
training also passes when the clean residual skew at its codes is at most one step of the trained line into
its code. At ±5 ps it must end within one code of the crossing. Every one of these trainings is replayed
through the twin as well.

The error-rate runs train B 100 ps late at tt 1000 times at a 10 % and 1000 times at a 20 % sample error rate
(seeds 1 to 1000), on 2 cycles a step and 4 of settle, which the decisions do not depend on. They give figures,
not cases. A false success is a ``train_done`` that leaves more than one step of the trained line at its
code, and the bench prints ``false_successes_10pct``, ``false_successes_20pct``, their sum
``false_successes``, and ``error_rate_trainings``. Case ``error_rate_runs`` passes when every one of these
trainings ends in ``train_done`` or a clean ``train_fail`` and the twin agrees with each.

The results below come from bench logic on commit 8eaece7 (``signoff sim signoff/ratetrio.toml logic``, RTL
in Icarus, no transistor corner; the tt, ss and ff in a case name is the corner of the schematic delay table).

============================= ======= ========================================================================
Case                          Result  Outcome
============================= ======= ========================================================================
B 100 ps late, tt             pass    ``dly_ac`` 24, crossing 24
B 100 ps late, ss             pass    ``dly_ac`` 15, crossing 15
B 100 ps late, ff             pass    ``dly_ac`` 40, crossing 40
B 100 ps early, tt            pass    ``dly_b`` 24, crossing 24
B 100 ps early, ss            pass    ``dly_b`` 15, crossing 15
B 100 ps early, ff            pass    ``dly_b`` 40, crossing 40
one wrong sample in five      pass    ``dly_ac`` 24, every vote 4 to 1, none close
5 % sample error rate         pass    ``dly_ac`` 24, 1 of 27 votes close
50 % sample error rate        pass    ``train_fail``, codes 0, after 1212 cycles, 10 of 15 votes close
CAL_RES stuck high            pass    ``train_fail``, codes 0
CAL_RES stuck low             pass    ``train_fail``, codes 0
B 400 ps late (beyond range)  pass    ``train_fail``, codes 0
first decision inverted       pass    ``dly_b`` flips at code 1, code 0 reads 0 firmly, restart on ``dly_ac``,
                                      ``dly_ac`` 24 after 33 decisions
training time-out             pass    ``train_fail`` after 2050 cycles (one unit, 255 cycles a step)
impedance nominal             pass    ZCODE 81/77 against a trip at 80.13/76.83, ``calibrate`` agrees on
                                      all 324 decisions
trip at 0.3 of a step         pass    ZCODE 81/79 against 80.30/78.30
trip at 0.7 of a step         pass    ZCODE 81/80 against 80.70/79.71
comparator offset 30 mV       pass    ZCODE 82/82 against 80.45/80.52, 1.9 % and 1.8 % high
5 % comparator error rate     pass    ZCODE 81/80 against 80.45/79.54
R_ext open                    pass    ``zcal_fail``, ZCODE kept
R_ext shorted                 pass    ``zcal_fail``, ZCODE kept
comparator stuck high         pass    ``zcal_fail`` at the start check, ZCODE kept
comparator stuck low          pass    ``zcal_fail`` past code 127, ZCODE kept
impedance loop time-out       pass    ``zcal_fail`` after one unit (2048 cycles), ZCODE kept
α at its maximum              pass    49/31 at N = 80 and 31/19 at N = 50
α at its maximum, N = 11, 10  pass    no post units
short and long flex presets   pass    72/8 and 64/16 at N = 80
registers                     pass    overrides in OFF taken, refused in the four other modes, driver codes
                                      held in HS_PRBS while a preset is written, updated when it is written
                                      again in OFF, codes kept when TRAIN is left halfway
ZCODE, then HS_PRBS           pass    ZCODE 70/90 and CTRL on the next bus cycle: 56/14 and 72/18 three
                                      cycles after the CTRL write
HS_DATA with long flex        pass    after training at short flex, one CTRL write: 72/8 to 64/16 five
                                      cycles after it
HS_PRBS after ``zcal_done``   pass    CTRL on the cycle after ``zcal_done`` rises: ZCODE 81/77 gives 65/16
                                      and 61/16 three cycles after the write
preset writes in HS           pass    PRESET, and ``preset_sel`` in CTRL writes to HS_PRBS, HS_DATA and OFF,
                                      refused in HS with the codes held at 64/16, then taken in OFF and on
                                      the write that enters HS_PRBS (49/31)
encoder against PRBS7         pass    4 TRAIN words and 32 HS_PRBS words, every rail bit as in the symbol
                                      model
encoder against PRBS9 to 31   pass    1 TRAIN word and 16 HS_PRBS words of each, every rail bit as in a
                                      Python generator of the same polynomial
encoder in HS_DATA            pass    2 TRAIN words and 12 ``sym_in`` words with values 0 to 7 and one
                                      word with ``sym_valid`` low, every rail bit as in the symbol model
reset held                    pass    0 of 145 output bits unknown or off their reset value
reset released                pass    0 output bits unknown after the release, in every mode
reset during training         pass    0 bits unknown or off their reset value while held, 0 unknown after
                                      the release, training stopped with both codes at 0
============================= ======= ========================================================================

In every other impedance case ``calibrate`` on the RTL's samples agreed as well, over 328 to 335 decisions
where the loop ended in ``zcal_done`` and 1 to 128 where it failed.

On the RTL before the follow window and the refused writes, the four mode cases failed and every other case
passed. The driver codes stayed at 64/16 with ZCODE 70/90 and at 64/16 after ``zcal_done``, stayed at the
short preset's 72/8 after the CTRL write with the long one, and PRESET and ``preset_sel`` were taken in HS.

The mode cases, the reset phases and the recorded impedance decisions took no more CPU than the run-to-run
spread of the bench before them (29 and 30 CPU seconds in two runs, against 31 and 33 without them, in runs
made alternately).

Each detector noise case passed 20 of its 20 trainings, and the twin agreed with every one. The table gives
the largest clean residual of each case in steps of the trained line. A residual above one step at ±2 and
±5 ps is a training stored one code past the crossing, which the one-code rule allows.

====== ======= ======= ======= ======= =======
Corner B 0 ps  +2 ps   -2 ps   +5 ps   -5 ps
====== ======= ======= ======= ======= =======
tt     1.00    0.52    0.52    0.81    0.81
ss     1.00    0.71    0.71    0.28    0.28
ff     1.00    1.22    1.22    1.04    1.04
====== ======= ======= ======= ======= =======

The error-rate runs gave these figures, and case ``error_rate_runs`` passed with the twin agreeing on all
2000 trainings.

========== =============== ================== ========== =============== ============== ================
Error rate Trainings       At most one step   More       On the wrong    Largest        ``train_fail``
                           left               (false)    line            residual
========== =============== ================== ========== =============== ============== ================
10 %       1000            999                1          0               7.8 ps         0
20 %       1000            870                24         5               104.2 ps       106
========== =============== ================== ========== =============== ============== ================

The bench prints ``failures = 0``, ``cases = 58``, ``reset_unknown_outputs = 0``, ``false_successes = 25``
and ``error_rate_trainings = 2000``. It took 97 CPU seconds on that commit while other simulations ran, most
of it in the error-rate runs. Before this training sequence, the RTL of commit f665936 gave 19 and 59 false
successes on the same seeds, with 14 and 554 trainings in ``train_fail``, so the new sequence both ends more
trainings correctly and leaves fewer codes wrong. Yosys maps the RTL onto generic cells without error or
latch (``synth -top trio_tx_ctrl``, not mapped onto the kit's cells and not timed).

The twin was also run over seeds 0 to 1999 of the same plants (``python3 -m ratetrio.logic --noise-trials
2000``, Python only, no simulation, on commit 8eaece7). With random sample errors on B 100 ps late at tt it
gave:

========== ================== ============== ================== ============
Error rate At most one step   ``train_fail`` More than one step On the wrong
           left                              left               line
========== ================== ============== ================== ============
5 %        2000               0              0                  0
10 %       1998               0              2                  0
20 %       1739               220            41                 14
50 %       0                  1956           44                 21
========== ================== ============== ================== ============

The three refinements of this sequence were each judged on the twin over these seeds. Deciding the flip's
code again after a refused flip, instead of stepping on, took the false successes from 57 to 21 at 10 % and
from 375 to 117 at 20 %. Deciding the code below an accepted flip once more took them to 2 and 41, and a
second decision of code 0 on a close recheck halved the trainings stored on the wrong line at 20 %. The third
firm code for an early flip took the dead CAL_RES (50 %) from 171 runs in ``train_done`` to 44
(``doc/failures/logic-flip-moved-up.rst``). The false successes left at 20 % are mostly runs whose first
decision was wrong and whose code 0 did not read firmly the other way in two decisions, or whose crossing
code and the code below it both read wrong. At 50 % the 44 runs (2.2 %) that end in ``train_done`` flipped
before six decisions could be judged and then drew three firm codes by chance, so a dead CAL_RES is caught
in about 98 % of trainings, not in all. The bench's 50 % case, one fixed seed, ends in ``train_fail``.

On the detector noise plants the twin ended every training in ``train_done``. Judged as the bench judges them,
it missed none at tt and ss for B 0 and ±5 ps, 5 to 9 of 2000 at ±2 ps at every corner, and 1 to 3 of 2000
at ff for B 0 and ±5 ps. The misses at ±2 ps are trainings whose code 0 read firmly the wrong way, so they
stored code 1 of the line that needs no delay, 4 to 6 ps from zero. The bench's 20 seeds of each case all
pass. At these rates 300 new seeds would give a miss about a third of the time, which is why the seeds are
fixed and the rates are given here.

The mid level cases (C's mid level 6 % high and low) left the bench, because the table plant averages the
crossings in Python and gives the RTL exactly the CAL_RES of the plain case, so they could not fail on any
RTL (R5-13). ``tests/test_logic.py`` checks the averaged detector on their plants directly: both keep the
crossing of B 100 ps late (code 24 at tt), while a rising-only detector moves it by more than a code.

The 30 mV offset case misses the one-code rule by about half a code. Each search keeps the first code that
reads "reached", which is on average half a code above the trip, the mean rounds up, and the replica's
curvature moves the straight and swapped trips by unequal amounts (-6.7 and +7.7 codes here). The result
stays within our impedance budget for these terms.

The reset test (``tests/logic/tb_reset.sv``) drives every input and holds ``rst_n`` low while the clocks
run. After four ``ck125`` cycles it checks every output bit at the next eight ``ck250`` falling edges, and
each must be known and at its reset value, which is 0 for every output (``reg_addr`` rests on STATUS). It
then releases reset and runs OFF, TRAIN with a start, HS_PRBS, HS_DATA and ZCAL with a start, noting every
output bit that is X or Z. Last, it starts a training with CAL_RES high and, once ``dly_b`` has reached 4,
asserts reset 1 ns after a ``ck125`` edge. While it is held for eight ``ck125`` cycles, every output must
again be known and 0 from the first ``ck250`` falling edge on. After the release the outputs must stay
known, both delay codes at 0 and STATUS clear for 300 cycles, and CTRL and DCODE must read back 0.
``reset_unknown_outputs`` counts the output bits that were unknown in any of these phases. The RTL needed no
change for it.

``tests/test_logic.py`` checks that the reset test reports a flop without reset, a driver code register
without reset (seen only while reset is held) and a reset synchroniser that asserts on the clock instead of
at once (seen only in the reset during training). It also synthesises the RTL with Yosys (``read_slang``,
``synth -top trio_tx_ctrl``) and fails on any error, latch or logic loop (which is what yosys-slang makes of
an incomplete ``always_comb``), checks that a follow window one cycle short fails the two cases that carry a
new preset, and checks the plants, the twins and the runner. With the follow window and the refused writes,
the same Yosys script gives 5408 generic cells, against 5418 without them in a run made just before.

The planted fault ``tests/faults/logic_first_sample.patch`` makes training take one sample a code and stop
at the first sample that differs, without majority or confirmation. On a copy of commit 8eaece7 with the
patch the bench prints ``failures = 20``. The 5 % case stops at ``dly_ac`` 21, the 50 % case ends in
``train_done`` at 5, and the inverted first decision stores ``dly_b`` 1. Every detector noise case fails,
10 of them on their endings (one to six of 20 trainings stored off the crossing) and all on the twin, and
the twin differs on all 2000 error-rate trainings, of which 920 and 991 end as false successes. One wrong
sample in five still ends at ``dly_ac`` 24 but fails on the twin.

Runner
------

``ratetrio.logic`` gives the other parts the logic's own decisions. Each call compiles once (about 1.3 CPU
seconds) and runs one simulation.

=================== =========================================== =================================================
Call                Arguments                                   Returns
=================== =========================================== =================================================
``train``           ``plant_paths``, ``workdir``                a dict for each plant with ``dly_ac``, ``dly_b``,
                                                                ``train_done``, ``train_fail``, ``train_dir``
``calibrate``       ``plant_path``, ``workdir``, ``preset``     ``zcode_pu``, ``zcode_pd``, ``main_pu``,
                    (``short``, ``long`` or ``register``)       ``post_pu``, ``main_pd``, ``post_pd``,
                                                                ``zcal_done``, ``zcal_fail``
``record_rails``    ``workdir``, ``toggle_words``,              rail name to a 0/1 array, TRAIN words then
                    ``prbs_words``                              HS_PRBS PRBS7 words, symbol by symbol
=================== =========================================== =================================================

Measured on this machine: ``train`` 2.7 CPU seconds for one plant and 3.3 for six (commit 01585a5).
``calibrate`` took 5.6 and ``record_rails`` 2.4 for 4 and 32 words in an earlier run, while other
simulations ran, and training's way of asking its plant does not touch them.

A plant file is JSON with a ``skew`` part, an ``impedance`` part or both. The ``table`` kinds are read by
``ratetrio.plant``. The ``model`` skew kind calls ``ratetrio.model.SkewModel.from_spec`` and then its
``cal_res(dly_ac, dly_b)``, and the ``replica`` impedance kind calls
``ratetrio.calibration.ReplicaModel.from_spec`` and then its ``zcal_out(sel_pd, swap, code_pu, code_pd)``.
The sample error keys work with every kind, and ``noise_ps`` with the ``table`` kind, which gives the delay.
A cocotb job may put keys over the skew part of its plant file, which is how the bench sets B's offset and
the seed of each detector noise training.

=========================== ============================================================================
Key                         Meaning
=========================== ============================================================================
``delays``                  delay table of both lines (``code rise_s fall_s``), or ``delays_ac`` and
                            ``delays_b``, relative to the plant file
``b_offset_ps``             wire B's lateness, negative when early
``mid_offset``              C's mid level error as a fraction of swing
``edge_ps``                 far-end edge, full swing (200)
``detector``                ``averaged`` or ``rising``
``rext_ohm``                R_ext in ohms, ``open`` or ``short`` (300)
``unit_pu_ohm``             unit leg of each replica (8000), ``unit_pd_ohm`` likewise
``mid_ohm``                 poly resistor of the pull-down stack (200)
``offset_v``                comparator offset, sign changes with ``zcal_swap``
``every``                   one wrong sample in every N
``error_rate``              probability of a wrong sample, with ``seed``
``stuck``                   0 or 1
``noise_ps``                rms of Gaussian noise on the BC-to-CA delay of every sample, needs ``seed``
``invert_first_decision``   ``true`` inverts every sample taken before either code has moved
``seed``                    seed of the sample errors and, in a stream of its own, of the noise (1)
=========================== ============================================================================
