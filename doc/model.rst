Lane model
==========

The lane model is a NumPy description of the far end of the trio link that keeps skew, coupling and the three
receiver pairs (AB, BC, CA) explicit. It is built at each corner from ngspice runs of the lane's own blocks, and it
serves three purposes: it trains the delay codes through the real logic, it gives the statistical eye over every
transition sequence, and it is compared with the transistor lane on the same symbols.

Block runs
----------

Bench ``model`` first simulates the blocks at the run's corner, from the netlists and header that sign-off
hands it (``ratetrio/pulses.py``).

============================ ==============================================================================
Run                          What it gives the model
============================ ==============================================================================
delay sweep                  Delay of the rising and the falling ``ckd`` edge for each of the 64 codes, from
                             ``delay_mux`` driven by ``ck_buf`` (the delay bench's own sweep).
pulse run, wire A and B      Three ``wire_drv`` (transistor pre-drivers, slices and pads) drive the 8 dB
                             channel with ``b_offset_ps = 0`` and the far end. The pulsed wire goes from mid
                             to high for one UI with the post tap on while the other two stay at mid, and the
                             response of all three far-end pads is kept.
same runs, later             The pulsed wire holds high and then low, which gives the driver's high, mid and
                             low levels at its own pad.
wire C                       Wire A's responses with pads A and C swapped, and wire A's levels.
pulse runs on 12 dB flex     The same two runs on ``trio_channel_flex12``, for the stretch row only.
============================ ==============================================================================

Wire C gets no run of its own, because the pulse deck is the same circuit seen from A as from C. The three
drivers are one subcircuit with one set of codes, the channel's modes weigh A and C alike and its offset line
is at 0 ps, and the far end is a symmetric star. Wire B's run checks this on every build: its responses at
pads A and C must agree within 0.5 % of its own peak, or the bench stops and asks for a run of C. In bench
``model`` on this branch before merge they agree within 1 nV at every corner. Where C still had its own run (bench
``model`` at tt on commit 53b9d77, and the lane benches of the clean-clone run of commit 0aa20bb at ss and ff,
schematic blocks), C's responses matched A's swapped ones within 0.08 mV on the 8 dB channel and 0.57 mV on the
flex, against a peak of 284 mV. C's levels differed from A's by up to 2.7 mV at ss. The two runs differ only in
the order of the devices in the deck, so that is the spread of the level reading itself.

The lane bench makes the same block runs at its corner, to train its codes and to build the model that it is
compared with. Neither bench reads what the other made, and neither keeps anything for a later run. Each makes its
runs in its own folder, the delay sweep (two ngspice processes) at once with the two pulse runs, one ngspice
thread each. A result read across benches could be another bench's partial, stale or patched run, and the
lane's cost would leave out work that it needs (finding R6-1). A planted fault in ``delay_mux`` therefore makes
its own sweep and pulse runs in its copy of the project. The lane prints the CPU of everything that it runs
before the transistor lane, as ``block_runs_cpu_s`` (the replica leg, the sweep, the pulse runs and the
trainings in Icarus).

The rails of each ``wire_drv`` come from PWL sources with 40 ps edges through 100 Ω, and the code pins through
500 Ω, as in the lane bench. The driver codes are those that the logic's impedance loop finds on the replica
model of the same corner (``ratetrio.calibration``, built from one unit leg's I-V), with the long-flex preset,
for example 64 main and 16 post units up and 65 and 16 down at tt. Responses are stored for 11 ns after the rail edge on a 1 ps grid,
together with the delay tables and levels, in ``model_blocks.npz`` in the run folder.

A block run that is missing or garbled stops the bench with an error: a delay table short of a code or holding a
failed measurement, a pulse response with no peak at its own pad or one that has not settled by the end of its
run, and levels that are not in the order high, mid, low.

Waveform
--------

The far-end pads are a sum of pulse responses, one for each symbol of each wire. A symbol's response starts on
the clock edge that launches the symbol and ends on the edge that launches the next, so every transition of a
wire carries the delay of its own edge. For pad *p* and a stream of symbols *n*,

.. math::

   v_p(t) = \sum_n \sum_{w \in \{A,B,C\}} g_w(l_w[n])\, h_{w,p}\bigl(t - nT - D_w(n, t - nT)\bigr)

where *l_w[n]* is the level (−1, 0 or +1) of wire *w* in symbol *n*, *T* is one UI (400 ps), *h_w,p* is the
response of pad *p* to one UI of wire *w* from mid to high, and *g_w(+1) = 1*, *g_w(0) = 0* and
*g_w(−1) = −(mid − low)/(high − mid)* from the driver's own levels, so a mid level that is off centre is kept.
The shift *D_w(n, t)* is *d_w(n)* up to the half-height point of the rise of *h_w,w*, *d_w(n+1)* from one UI
later on, and goes over linearly in between, so the pulse is stretched or shortened by the difference of the
two edges. We stretch the pulse rather than sum step responses built from it, because the driver's rising and
falling edges differ. A sum of pulses then carries a ripple every UI (12 mV peak to peak at tt and 26 mV at ss
in the block runs of the clean-clone run of commit 0aa20bb), and a step response would pass it on to every
later symbol as a tail. The delay of a wire is that of its code on the clock edge that launches the symbol,
taken from code 0,

.. math::

   d_A(n) = d_C(n) = D_e(\mathrm{dly\_ac}) - D_e(0), \qquad
   d_B(n) = D_e(\mathrm{dly\_b}) - D_e(0) + \Delta_B

with *e* the falling ``ckd`` edge for even symbols and the rising edge for odd ones, because ``delay_mux`` sends
the even rail bit while ``ckd`` is low (delay path notes, section Latches and multiplexers), and Δ_B the channel
offset of wire B (positive when B is late). The channel carries its offset in a lossless line, so the block runs
use ``b_offset_ps = 0`` and the model adds Δ_B as a pure delay. The three pairs are *v_A − v_B*, *v_B − v_C* and
*v_C − v_A*.

The post tap's second edge, one UI after the end of the symbol, takes the delay of the symbol's end rather than
that of its own clock edge. The post tap is about a fifth of the swing. The model has one pulse response per
wire, so a driver whose rising edges are slower than its falling ones is not modelled (see Comparison with the
transistor lane).

Phase detector and residual skew
--------------------------------

The model sends 48 symbols of the toggle pattern (A and B in opposite phase, C at mid) and reads the last 16.
For every rising crossing of BC it takes the time to the nearest rising crossing of CA, which gives the
rising-only skew, and likewise the falling-only skew from the falling crossings (``skew_edges``, as in the lane
bench). The toggle's rising BC crossings are B's rises, which fall on odd symbols, so the rising-only skew comes
from the rising ``ckd`` edge and the falling-only skew from the falling one.

The phase detector takes the mean of the two, so an error of C's mid level, which moves the two crossings in
opposite directions, cancels (finding R2-1). CAL_RES is 1 when this mean is negative (B early), and training
does not look at anything else. The residual skew is the larger magnitude of the rising-only and the
falling-only skew at the trained codes (finding R5-9), since a receiver sees both edges.

The detector's zero is not at equal launch times. Wire B is the middle one of the coupled group, so C picks up
more of B's edge than of A's. With all three wires launched together the averaged BC-to-CA delay was 7.7 ps in a
model run at tt recorded in commit d2e235b, on the first delay line and the driver's first-cut codes, and that
figure has not been taken again. Training nulls the detector, which is what the far end sees, rather than the
launch times. In the clean-clone run of commit ad88fb6, B 100 ps late trained to ``dly_ac`` = 25 at tt.

The far end of the transistor benches decides the same way. Each receiver output is sliced at half supply, a
latch holds the level on which BC and CA last agreed, and while they disagree the pair that is high in a rising
gap, or low in a falling gap, is the leader. The leader of both gap senses drives one leaky integrator (4 ns),
whose sign is CAL_RES. The deck ``benches/far_end_pd.sp`` shows the difference from the former detector, which
sampled CA on the BC rise only. Wire B leads or lags by 4 ps and C sits 6 % of swing off mid:

========================= ================= ===================
Case                      Averaged detector Rising-only detector
========================= ================= ===================
B 4 ps early, C −6 %      1 (early)         1 (early)
B 4 ps early, C at mid    1 (early)         1 (early)
B 4 ps early, C +6 %      1 (early)         0 (late), wrong
B 4 ps late, C −6 %       0 (late)          1 (early), wrong
B 4 ps late, C at mid     0 (late)          0 (late)
B 4 ps late, C +6 %       0 (late)          0 (late)
========================= ================= ===================

The deck runs in ngspice with behavioural sources only, 16 ns, and its check is part of the tests.

Training
--------

The bench trains twice, with B 100 ps late and 100 ps early, and then for B late from 102 to 112 ps in 2 ps
steps to find the worst residual over the span of one or two codes, and with B late and C's mid level 6 % of
swing high and low (``skew_mid_high_ps``, ``skew_mid_low_ps``). Training runs through the RTL in Icarus
(``ratetrio.logic.train``) on a plant that points at the model's ``.npz``.

For the plant the model is written as

.. code-block:: json

   {"skew": {"kind": "model", "npz": "<run folder>/model_blocks.npz", "b_offset_ps": 100, "mid_offset_pct": 0}}

and ``ratetrio.model.SkewModel.from_spec`` reads it back, with ``cal_res(dly_ac, dly_b)``,
``toggle_skews_ps(dly_ac, dly_b)`` (rising-only and falling-only) and ``residual_ps(dly_ac, dly_b)`` (the worse
of the two). ``mid_offset_pct`` adds a fixed offset to pad C, as a share of the far-end swing.

Every skew figure of the bench is the residual at the worse edge, and the bench prints the two edges with it
(for example ``skew_b_late_ps``, ``skew_b_late_rise_ps`` and ``skew_b_late_fall_ps``, likewise for B early, the
worst of the sweep, the mid-level cases and the flex). Their mean is what training nulled.

Statistical eye
---------------

The eye of each pair is built over every state sequence that the encoder can send within the recorded
response. Each symbol moves to any of the five other states with equal probability, so the distribution of the
sum of all cursors can be carried along the sequence as six distributions, one per current state, each step
being *P'[s] = shift((ΣP − P[s]) / 5, c[s])*. At the sampled symbol the six are split by the sign of the pair in
that state. The cursors come from the symbol responses of the waveform above, each with the parity of its own
symbol. Cursors below 0.1 % of the main one are not carried but added at their worst case. The
distributions are kept on a 0.2 mV grid at every picosecond of sampling phase, then convolved with Gaussian
noise, and random jitter is applied as a Gaussian mixture of neighbouring phases. The inner eye height at a
phase is the distance between the level that the lower tail of the "+" distribution reaches with probability
1e-12 and the level the upper tail of the "−" distribution reaches, less the worst case of the dropped
cursors. The eye height is the largest over the UI, the width the share of the UI in which the eye is open,
as the lane's measurement defines them. Both symbol parities are built and the smaller opening is kept. The
eye's height is that of the lowest pair and its width that of the narrowest, which need not be the same pair.

============================= =========================================================
Assumption                    Value
============================= =========================================================
random jitter                 1 ps rms, Gaussian, at the sampler
noise                         1 mV rms, Gaussian, at each pair's input
error rate of the eye         1e-12, an estimate from the model, not a measured rate
response span                 11 ns after the rail edge (about 21 UI after the main cursor)
============================= =========================================================

The bench prints these with its figures. Crosstalk is in the pulse responses, since every wire's response into
all three pads is kept. The driver is taken as linear about its mid level, apart from the asymmetry of the
high and low levels.

Comparison with the transistor lane
-----------------------------------

``ratetrio.model.compare_with_lane`` takes the lane's three far-end waveforms, the states it sent, the window of
symbols to judge and the codes, builds the model waveform of the same states, finds the first symbol of each by
correlating the AB pair with its sent levels, and measures both with the lane's ``worst_pair_eye``. The two are
compared pair by pair: each pair's model height and width against the lane's same pair, on the same symbols.
``model_height_error_pct`` and ``model_width_error_pct`` are the largest of the three errors, and the bench
prints every pair's figures and errors with them. A closed lane eye on any pair fails, naming the pair.

Before R5-4 the lane's eye was read as the pair with the lowest height, and its width taken from that pair,
and the model was compared with the lane on their worst pairs only. On the lane run at tt of commit ee3e94e
(transistors, 131 symbols, trained codes 25 and 0) the lowest pair is BC at 331.4 mV, while AB and BC are
equally narrow at 0.734 UI (47 of 64 phases) and CA is 0.750 UI. The model's width error was 0 % on BC and is
6.4 % on AB, which the comparison now reports. Widths come in steps of 1/64 UI, so one phase on a 47-phase
eye is 2.1 % of width error.

The eye agrees better than the skew does. On the lane waveforms of the clean-clone run of commit 0aa20bb the
toggle's rising-only and falling-only skews are 19.1 and −10.7 ps at tt, 24.0 and −19.2 ps at ss and 9.2 and
−3.4 ps at ff (transistors), while today's model of the same codes, built from that run's block runs, gives
−7.3 and 6.9, −3.7 and −5.3, and −5.2 and 2.0 ps. The lane's wires rise 27 to 48 ps later than they fall at
tt and ss, which one pulse response per wire cannot give, and its line moves A and C 4 to 8 ps less against B
than the delay table says (lane notes, section Skew and wire timing). The model's residual skew is therefore
no bound on the lane's.

Results
-------

The figures below are from the clean-clone run of commit 0aa20bb, before the skew rows took the worse edge and
before each edge of a symbol took its own clock edge (finding R5-9), one ``signoff run`` through ``.ci/run`` on a
fresh clone of that commit. The runs of commits ad88fb6, 11d94e6 and c0c9915 gave the same model figures to the
last digit, and the agreement rows before the pair-by-pair comparison are given below the table. They come from the
model, built on block runs of the schematic blocks (no block is extracted from layout here). Each column is bench
``model`` at that corner, with the driver codes that the logic's impedance loop found on the replica model and
training through the RTL in Icarus. The agreement rows are from bench ``lane`` in the same run, which repeats these
steps and compares the model with the transistor lane on the same symbols.

=================================== ========= ========= ========= ============
Figure                              tt        ss        ff        Limit
=================================== ========= ========= ========= ============
``skew_b_late_ps``, averaged        0.2       4.6       1.6       at most 15
``skew_b_early_ps``, averaged       2.7       5.8       1.4       at most 15
codes with B late, A and C / B      25 / 0    16 / 0    43 / 0
worst residual, averaged            3.5       6.8       2.6
C mid level +6 % / -6 %, averaged   0.1/0.2   4.4/4.4   1.5/1.6
``stat_eye_height_mv``, 8 dB        260       251       274
``flex12_eye_mv``, stretch          92        104       98        at least 25
eye height against the lane (%)     4.9       2.7       5.0       at most 20
eye width against the lane (%)      6.4       6.5       8.9       at most 20
ngspice CPU (s)                     540       405       454
model CPU (s)                       35        37        37
=================================== ========= ========= ========= ============

The codes with B late are those that bench ``lane`` trained on the same model in the same run. The agreement
rows are the largest error over the three pairs (BC for the height at every corner, AB, CA and AB for the
width). Compared on the worst pairs only, as before R5-4, the clean-clone run of ad88fb6 gave 4.9, 2.6 and
2.8 % for the height and 0.0, 2.1 and 6.7 % for the width. The eye figures
are estimates at 1e-12 with the jitter and noise given under Statistical eye. The bench's other figures of that
run (the codes with B early, the eye widths, the model's own delay table and the residual at each offset of the
sweep) are not recorded here. The sweep of B from 100 to 112 ps in 2 ps steps puts the offset at several places
within one code step, and its worst residual at ss, 6.8 ps, stays below the largest step of the line there,
7.89 ps (bench ``delay``, same run).

Skew at the worse edge
~~~~~~~~~~~~~~~~~~~~~~

The next table has the skew rows as they are now, each the worse of the rising-only and the falling-only skew
(rising / falling in ps, positive when B is late). The tt and ss columns are ``signoff sim
signoff/ratetrio.toml model --corner tt`` (and ``ss``) on this branch before merge. The ff column is today's
model on the block runs of the ff lane of the clean-clone run of commit 0aa20bb (read from that run's folder by an
option of bench ``model`` since removed, without the flex runs), since bench ``model`` was not run at ff. The old model on the same block runs gives the averaged
figures of the table above to the last digit at every corner, so the columns differ from it only in the
model. All are model figures on schematic blocks.

=============================== ===================== ===================== ===================== ==========
Figure                          tt                    ss                    ff                    Limit
=============================== ===================== ===================== ===================== ==========
``skew_b_late_ps``              7.3 (−7.3 / 6.9)      5.3 (−3.7 / −5.3)     5.2 (−5.2 / 2.0)      at most 15
``skew_b_early_ps``             6.7 (−1.2 / 6.7)      15.9 (15.9 / −4.7)    7.9 (−5.0 / 7.9)      at most 15
``skew_sweep_worst_ps``         10.7 (−10.7 / 3.8)    6.9 (−6.9 / −6.5)     5.8 (−5.8 / 0.6)
at B late by (ps)               110                   112                   112
``skew_mid_high_ps``            40.7 (31.9 / −40.7)   46.0 (37.7 / −46.0)   38.6 (35.4 / −38.6)
``skew_mid_low_ps``             50.9 (−50.9 / 50.5)   44.4 (−44.4 / 35.0)   46.1 (−46.1 / 43.0)
``flex12_skew_ps``              13.2 (−13.2 / 12.1)   0.3 (−0.3 / 0.2)      not run
``stat_eye_height_mv``, 8 dB    261.0                 254.6                 274.8
``stat_eye_width_ui``           0.653                 0.643                 0.655
``flex12_eye_mv``               91.4                  103.8                 not run               at least 25
ngspice CPU (s)                 563                   410                   none
model CPU (s)                   31                    32                    18
=============================== ===================== ===================== ===================== ==========

The codes are those of the averaged figures, since training did not change: 25, 16 and 43 for A and C with B
late, and 22, 14 and 37 for B with B early, except that C's mid level 6 % high now trains to 26 at tt. The old
model on the same block runs gives 0.6 and 0.1 ps for the flex skew at tt and ss, 92.2 and 103.8 mV for the
flex eye, and 0.648, 0.638 and 0.650 UI for the eye width. C's mid level 6 % off moves the two crossings in
opposite directions by 30 to 50 ps, which the worse edge keeps and the detector cancels. With B early at ss
the line's own split between its edges at code 14 (11.0 ps against code 0) makes about half of the 20.6 ps
between the two edges, and the row is over its limit there (pending list). The lane's own skew at the worse
edge is in the lane notes, section Skew and wire timing.

Each pulse run holds three ``wire_drv``, 1254 kit device instances, for 14.2 ns of transient, and reads its
netlist with the kit's own ngspice start-up file. The bench's ngspice time is mostly the pulse runs and the
delay sweep. The block runs go at normal priority and the rest of the bench at the lowest, to leave the cores
to the transistor lanes. The model itself takes under a minute.

.. figure:: plots/model_stat_eye_ss.png

   Inner opening at an estimated 1e-12 against sampling phase, each pair on the 8 dB channel and the 12 dB flex,
   B 100 ps late with trained codes. Model, drawn by bench ``model`` at ss on blocks with ``delay_mux`` extracted
   in the clean-clone run of commit 5126b64 (``stat_eye.png`` in its run folder): 250 mV on the 8 dB channel and
   87 mV on the flex.
