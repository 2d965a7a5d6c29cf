Wires rise later than they fall
===============================

Taken at the worse edge, the lane's residual skew is 19.1 ps at tt and 24.0 ps at ss, over the limit of
15 ps, and 9.2 ps at ff (rising-only skew each time). The averaged figure that the row read before was 4.2, 2.4
and 2.9 ps. These are the lane waveforms of the clean-clone run of commit 0aa20bb read again with today's
measurement; the lane was not simulated again.

Each wire's timing from the PRBS edges gives the cause. At the far-end pads every wire's rising transitions
arrive 27 to 32 ps after its falling ones at tt, 42 to 48 ps at ss and 11 to 14 ps at ff, on A and C at their
trained code as on B at code 0. At the near-end pads of the same runs the split is 10 to 16 ps at tt, 16 to
29 ps at ss and 1 to 8 ps at ff, so it starts in the driver or before it and grows in the channel. In the
toggle, B rises while A falls, so the rising BC-to-CA crossings carry the split one way and the falling ones
the other. The averaged detector cancels it, which is why training and the averaged figure did not show it.
The model has one pulse response per wire, rising and falling alike, and does not show it either.

Attempts
--------

The row's figure is the worse edge at the worst corner. Each attempt is a whole transistor lane at tt, ss and ff
(schematic, 131 to 133 PRBS7 symbols, no error at any corner).

================================================ ====================== ====================== ======================
Attempt (rising / falling skew, ps)              tt                     ss                     ff
================================================ ====================== ====================== ======================
1. balanced line (R5-16), clean-clone run of     22.8 / −6.6            36.8 / −26.1           7.5 / 7.3
   commit ab4d6eb
2. pre-driver NAND stacks 0.42 to 0.53 µm,       7.3 / 10.3             9.0 / 0.5              −1.8 / 19.1
   ``signoff sim`` on commit 63c4951 (tt, ss)
   and on the block-run store branch (ff)
3. mux local clocks (failure note on the mux     7.9 / 9.5              9.2 / 0.2              −2.6 / 20.9
   parity), clean-clone run of commit bfbe914
   the same design, channel fit on one BLAS      5.1 / 13.0             8.9 / 0.7              −2.4 / 20.4
   thread, clean-clone run of commit b7437a0
================================================ ====================== ====================== ======================

The run of bfbe914 included a channel netlist that differed from the one-thread fit in its fifth digit, which
moved its timing figures by a few picoseconds (failure note on lane figures that did not repeat). The last line
is the same design, with the pre-driver's weight on its devices, which leaves the lane at nominal as it was.

The first attempt balanced the delay line's own edges, which the wires' rise-fall split at the far end did not
depend on. The second brought each wire's own split at the far end within 2 ps at every corner (the pre-driver
notes, section Rising and falling edges), and the row fell from 36.8 to 19.1 ps at its worst corner, with tt
and ss now met. At ff the mean of the two edges, which is the residual that training leaves on the lane, is
8.7 ps, and half their difference (10.5 ps) adds to it. The difference comes from the mux in ``delay_mux``,
whose outputs leave later after one ``ckd`` edge than after the other, and from ``ckd``'s duty cycle. In the
toggle A and B run opposite parities at different codes, so their terms do not cancel. The ss run of the second
attempt took 1240 CPU s for the transistor lane and the ff run 1561 s.

Half of the miss at ff is the trained residual. The lane's mean of the two edges is 8.8, 4.7 and 8.7 ps at
tt, ss and ff in the second attempt, while the model on which the logic trained the codes gives −1.2, −6.9 and
−1.8 ps for the same codes (``model_skew_rise_ps`` and ``model_skew_fall_ps`` of the same lane runs). The
model places B against A and C about 10 ps away from where the lane puts it, at every corner. In the clean-clone
run of commit ad88fb6 the two means were within 4 ps of each other, so the gap opened with the balanced line
and the new pre-driver stacks. With the lane's mean at zero the worse edge at ff would be about 10.5 ps.
Part of the gap is the clock buffer. Wire B's branch of ``ck_buf`` also drives the line replica, and in the
delay sweep's deck at tt (code 0, the loads of bench ``delay``, schematics of commit ab4d6eb, whose
``ck_buf`` is today's) it rose 1.6 ps after branch A and 4.2 ps after
branch C, and fell 2.0 and 4.2 ps after them. The model takes every wire's clock from branch A's sweep, so it
misses these few picoseconds. We have not found the rest.

The third attempt went after the mux's parity. The mux outputs left a falling ``ckd`` 14 to 26 ps later than
a rising one, and a stronger ``ckdl`` pull-down with a weaker aligner nfet brought the rails' parity term from
10.8, 14.3 and 12.6 ps to −1.0, −1.0 and 3.3 ps at tt, ss and ff on bench ``edges``. The training toggle did not
follow, because A and B send opposite levels from the same mux gates on the same ``ckd`` edges, so their
parity terms cancel as far as they agree. In the clean-clone run of b7437a0 the row is 13.0 and 8.9 ps at tt
and ss and 20.4 ps at ff, where the lane's mean is 9.0 ps against the model's −1.8 ps. The change is kept for
the single wire's even and odd timing in a PRBS stream.

After three attempts the row stays in the pending list with its best figure, 19.1 ps at ff. What is left at
ff is the trained residual, which needs a model that places B as the lane does (the clock buffer's branch
offsets above, and the part not yet found), and each wire's own rise-fall split of −7.7 ps at the far-end
pad, which the rising and the falling skews carry with opposite signs. The model still has one pulse response
per wire, rising and falling alike.
