The drawn delay line missed its delay rows
==========================================

``delay_mux`` is drawn by ``layout/delay_mux.py`` as one row of devices in signal order, with one metal1 track
per net in a channel between the pfets and the nfets (``doc/layout.rst``). Its first layouts passed DRC and
matched the schematic, but their extractions missed delay rows that the schematic meets: at ss the largest
step and the edge split, and at ff the edge split. Commit 234bd79 therefore kept the benches of
``signoff/ratetrio.toml`` on the schematic, and only the configuration of the drawn block
(``signoff/delay_mux.toml``) simulated the extraction.

Cause
-----

The schematic carried estimated wire loads of 1 fF on each node of the line and 4 to 10 fF on the clocks. The
extraction of the layout of commit 234bd79 gives each node of the line 12 to 25 fF of wiring (``d1`` 16 fF,
``d0`` 24 fF, ``ckdl`` 48 fF), because a node's track runs along most of a segment (about 30 µm) and the
metal2 stubs of its pins cross the channel. The fine units on ``pf`` and ``d0`` and the coarse units in the
segments are loaded differently by that wiring, so their weights no longer match, and the edges of each stage
no longer split as they did.

Runs
----

Each was bench ``delay`` (``signoff sim signoff/ratetrio.toml delay``) with the ``layout`` key of
``delay_mux`` set, so that it swept all 64 codes on the extraction (C only) at tt, or at tt, ss and ff, timing
the third edges. The last row is the script of commit 234bd79 with the schematic's sizes, swept with the stop of each
transient at 5.2 ns instead of 4.6 ns, because at ss the drawn line's third edge of code 63 comes at about
4.8 ns.

.. list-table:: Extracted line against its rows (range at least 150 ps, step at most 12 ps, edge split at most 1 ps)
   :header-rows: 1

   * - Layout and sizes
     - Code 0 (ps)
     - Range (ps)
     - Step (ps)
     - Edge split (ps)
   * - schematic, estimated wire loads, tt
     - 1042
     - 277
     - 4.6
     - 0.49
   * - one row, every stub through the channel, tt
     - 2014
     - 204
     - 17.4
     - 3.39
   * - pfets above and nfets below the channel, abutted diffusion, decode beside each segment, plates on their
       switches, tt
     - 1504
     - 323
     - 13.4
     - 1.21
   * - same, ``pf`` and ``d0`` gates at 80 % width, tt / ff
     - 1520 / 1162
     - 332 / 207
     - 6.1 / 5.9
     - 1.21 / 1.91
   * - same, ``pf`` pfets 7.1 µm, ``d0`` pfets 6.95 µm, segment 7's units ahead of its gates, tt / ss / ff
     - 1524 / 1992 / 1165
     - 329 / pulse lost / 206
     - 6.1 / pulse lost / 4.3
     - 2.53 / 16.2 / 1.01
   * - commit 234bd79: plates on their switches, a gate's nfets under its pfets where their columns carry one net,
       schematic sizes, tt / ss / ff
     - 1451 / 1903 / 1105
     - 303 / 453 / 185
     - 9.96 / 12.05 / 6.9
     - 0.86 / 4.36 / 1.81

- In the first row each switch node ran on a channel track to its MIM plate and carried 5 to 9 fF. In the off
  state that parasitic sits in series with the units and took up to half of their weight, so the fine bits
  weighed 2.0, 8.6 and 13.6 ps where 4.3, 8.6 and 17.2 were meant. Dropping each plate onto its switch's drains
  brought the switch nodes to 0.7 to 3.7 fF (0.8 to 3.0 fF in the layout of 234bd79) and the fine steps back to
  3.9 to 4.7 ps.
- With the fine steps even, the coarse boundaries stepped by 11.5 to 13.4 ps at tt: one coarse step is about
  25 % larger than eight fine steps, because the segments' smaller gates see the wiring more than the large
  ``pf`` and ``d0`` gates do. Weakening those two gates to 80 % brought the step to 6 ps at tt and ff, but the
  edges split by 1.2 to 1.9 ps, and trimming their pfets against each other moved the split into the coarse
  segments (2.5 ps at tt).
- At ss the one-row layouts lost a clock pulse at codes 56 to 63: the first low pulse after the bench's wide
  first pulse shrank in every segment, from 393 ps at ``d1`` to 71 ps at ``h2``, and the ``ckd`` driver missed it.
  The range run of ``signoff/delay_mux.toml`` first took the edge a period late as the code's delay and printed
  a range of 1266 ps at ss. It now compares the settled edges with the first ones and fails such a run. The
  layout of 234bd79 keeps every pulse.
- With a gate's nfets under its pfets the row is 537 µm instead of 710, and at tt every delay row is met on the
  extraction. At ss the largest step is 12.05 ps, at the first coarse boundaries, and the split grows by about
  1.6 ps in each of the first two segments and falls by 1.6 ps in the seventh. At ss the third edges have not
  settled on the slower line either: a run of codes 0 to 63 in steps of 8 with 8 ns transients gave the fifth
  rising edge of code 63 4.1 ps later than the third, where the fifth and seventh agree within 0.05 ps, and a
  settled split of up to 5.1 ps (code 32). At ff every fine code splits the edges by a further −0.05 ps and
  every segment by about −0.2 ps.

Trimming the edge split on the extraction
-----------------------------------------

Each run below changed one size in the schematic and the layout script alike, extracted the block and ran
codes 0, 7, 8, 15, 16, 24, 32 to 56 in steps of 8, 55 and 63 at tt, ss and ff, driven by ``ck_buf`` as in
bench ``delay``, timing the fifth edges in 6.6 ns transients ("no edge" means that the fifth edge did not come
by 6.6 ns). The split of a segment is the change in the edge
split at its coarse boundary (segment 1 at code 8, segment 2 at code 16). The layout is that of commit 234bd79.

.. list-table:: Edge split of the extracted line, fifth edges (ps)
   :header-rows: 1

   * - Sizes
     - Segment 2, tt / ss / ff
     - Largest split, tt / ss / ff
   * - as in 234bd79
     - 0.00 / +1.63 / −0.16
     - −0.69 / +5.11 / −1.79
   * - merge gate pfets 5.2 µm (4.57)
     - ss loses a clock pulse from code 24 on
     -
   * - merge gate pfets 4.2 µm
     - +2.14 / +9.92 / +0.99
     - +21.5 / no edge above code 55 / +7.0
   * - merge gate nfets 1.6 µm (1.45)
     - +2.35 / +10.8 / +0.91
     - +21.8 / no edge above code 55 / +6.6
   * - path gate pfets 4.2 µm (4.55)
     - −2.33 / −6.61 / −1.49
     - −20.7 / no edge above code 40 / −11.0
   * - always-on switches 0.84 µm (0.42)
     - −0.09 / +1.30 / −0.17
     - −1.28 / +3.74 / −1.86
   * - always-on switches 1.68 µm
     - −0.11 / +1.26 / −0.17
     - −1.40 / +3.54 / −1.85
   * - selected switches 0.3 µm long (0.15)
     - −0.11 / +1.40 / −0.19
     - −1.41 / +4.07 / −1.94

The pfet-to-nfet ratios of the path and merge gates move the split of every segment the same way at all three
corners, about seven times as far at ss as at ff, and the ratio that brings ss to zero leaves about −0.4 ps a
segment at ff. The switches move only ss, and by at most 0.4 ps a segment. So no combination of these sizes
holds the split within 1 ps at tt, ss and ff on the layout of 234bd79. The fine stage adds about −0.07 ps a code at tt and
ff, which the ratio of the ``pf`` and ``d0`` pfets trims.

Three changes together
----------------------

Three changes together brought the extraction within every delay row at tt, ss and ff.

- **A denser layout.** The select lines and code bits moved off the channel onto metal3 tracks over the pfets,
  the decode and the select lines' capacitors moved ahead of the line, a gate tied to a supply goes straight to
  its rail, and the line's pfets sit over a channel only as high as the line's own three tracks, where before
  they sat over the 16 that the latches and muxes need. The nodes of the line carry 9 to 17 fF instead of 12 to
  25 (``d1`` 11.2 fF, ``pa1`` 10.6 fF, ``d0`` 17 fF), and the line is 1.3 times as slow as its schematic
  instead of 1.5. With the schematic's sizes this took the largest split at ss from 5.1 to 2.5 ps (fifth
  edges, codes as in the table above): −0.77, +2.48 and −1.60 ps at tt, ss and ff.
- **Wider held-off switches.** The switches of the units held off on ``pb`` went from 0.42 to 1.26 µm in the
  schematic and the script. Their plates pump on every falling ``pb``, and a wider off switch loads that edge
  more, which evens the edges of a selected path against an unselected one at ss and at ff alike: with 0.84 µm
  the largest split was +1.49 / −0.82 ps at ss / ff, with 1.26 µm +0.72 / −0.56 ps.
- **Settled edges.** Bench ``delay`` times the fifth edges instead of the third, with transients to 6.8 ns,
  since at ss the third edges of the drawn line had not settled (above).

.. list-table:: Extracted line with the three changes, bench ``delay``, all 64 codes, fifth edges, working tree
   of commit 2990e51
   :header-rows: 1

   * - Corner
     - Range (ps)
     - Largest step (ps)
     - Reversals
     - Largest edge split (ps)
   * - tt
     - 273.9
     - 5.80
     - 0
     - 0.64
   * - ss
     - 427.9
     - 7.42
     - 0
     - 0.95
   * - ff
     - 166.3
     - 4.32
     - 0
     - 0.59

With the third edges and the same layout, bench ``delay`` gave 0.57, 1.54 and 0.56 ps of split at tt, ss and
ff, so at ss the settling alone was worth about a picosecond.

The lane on the extraction
--------------------------

Commit 2990e51 set the ``layout`` key of ``delay_mux``, so that every bench of ``signoff/ratetrio.toml``
simulated the extraction. Its clean-clone CI run was stopped once the lane had run at tt and ss. Bench
``model`` met its rows (residual skew 6.3 / 2.7 / 6.4 ps with B late), but the transistor lane lost 44
symbols at tt and 109 at ss, with closed eyes (−168 and −639 mV).

The cause is the replica. ``ck_rep`` is the line at code 0 as a schematic without the drawn wiring, so ``ckd``
now comes 318, 440 and 229 ps later against ``ckr`` at tt, ss and ff than the design assumes. On the schematic
the hand-over onto ``ckd`` had 138 ps of data after ``ckd`` at ss and code 63 and 271 ps at tt (section
Hand-over of the delay-path notes), so it no longer holds at the high codes, and at the trained codes it holds
by a few tens of picoseconds at best. A replica that tracked the drawn line would move ``ckr`` by the same
amounts instead, and the ff-to-ss spread of the code-0 delay grows from 531 ps on the schematic to 745 ps
drawn. The 214 ps more are more than the whole window of ``ck_in`` delays after ``ph0`` (174 ps wide) in which
every corner samples the ser5 bit with one fixed clock relation. That is an estimate from the code-0 delays:
``make clock-window`` was not run on a replica with the drawn wiring. So neither replica serves the drawn line
as it is.

The wider held-off switches suit only the drawn wiring: on the schematic they gave 2 reversals at tt, a range
of 142 ps with 14 reversals at ff, and a split of 1.82 ps at ss.

Fix
---

The replica need not follow the drawn line, only keep ``ckd`` inside the hand-over window at every corner while
``ckr`` spreads from ff to ss no more than the window of the fixed clock relation allows. The change is in
``ck_rep`` and in the relation, not in the line.

- The held-off switches stay at 1.26 µm in the schematic and the script, and ``ck_rep`` takes the same width
  for its held-off units. Every bench of ``signoff/ratetrio.toml`` simulates the extraction (``layout`` key of
  ``delay_mux``).
- ``ck_rep`` ends in two inverting stages, 12/4.5 µm and 30/14 µm, instead of the line's ``ckd`` driver and one
  more inverter. ``ckr`` then has the polarity of ``ckd``, and ``ckd`` at code 0 comes 265, 368 and 195 ps after
  it at tt, ss and ff, where the design had about 324, 310 and 342 ps before (half a period less the replica's
  lead on the schematic line).
- ``ck_in`` rises 294 ps after ``ph0`` instead of 662 ps, the centre of the window searched again with the new
  replica (delay path notes, section Clock relation).

The runs that chose the output stage were a deck outside CI with ``ck_buf`` driven through 100 Ω, the
extraction on all three branches, ``ck_rep`` on ``ck_b`` with 201 fF on ``ckr`` (twelve retime clocks and
45 fF of wire), timing the sixth edges; each figure is ``ckd`` at code 0 after ``ckr``, modulo a period.

.. list-table:: Replica output against the drawn line (ps, tt / ss / ff)
   :header-rows: 1

   * - Replica
     - ``ckd`` after ``ckr``
   * - as in commit 1834d2e, against the schematic of the line
     - 324 / 310 / 342
   * - as before, against the extraction
     - 613 / 708 / 551
   * - held-off switches 1.26 µm
     - 586 / 668 / 533
   * - two stages, 4/1.5 and 24/11 µm
     - 190 / 276 / 129
   * - two stages, 6/2.25 and 24/11 µm
     - 213 / 306 / 147
   * - two stages, 12/4.5 and 30/14 µm
     - 228 / 326 / 166
   * - the same without the replica's load for ``ka`` and ``ckdb``
     - 243 / 344 / 178
   * - the same with the line's local clocks resized (failure note on the drawn latches)
     - 265 / 368 / 195

With the last replica, ``benches/dr1_chain.sp`` on the extraction (codes 0 and 63, ``ck_in`` 290 ps after
``ph0``, before the last sizes of ``ckdb`` and the output buffers) sent all 60 rail bits at tt, ss and ff once
the latches were resized, with at least 106.7 ps of setup
(ff, code 0) and 106.9 ps of hold (ss, code 63) onto ``ckd`` (delay path notes, section Hand-over).

With the benches on the extraction, bench ``delay`` splits the edges by 0.49, 1.21 and 0.58 ps at tt, ss
and ff (largest over the codes against code 0, fifth edges), so ``delay_edge_split`` still misses 1 ps at ss,
by about as much as on the schematic (1.22 ps). One trim was tried with the sweep of the table above (all 64
codes, working tree of this change): held-off switches of 1.05 µm instead of 1.26 gave +0.42, +1.14 (code 34)
and −0.62 ps, where 1.26 µm gave +0.50, −0.79 (code 63) and −0.56 ps in the same sweep, so the width moves the
split at ss from one end of the codes to the other without closing it. That sweep reads the ss split about
0.4 ps lower than the bench does.

A replica drawn by the same script as the line would again slow with its wiring; ``ck_rep`` is not drawn, and
when it is, its output stages must keep these offsets (design review, R7-1).
