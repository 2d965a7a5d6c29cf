The single c0 unit split the odd codes by 1.6 ps at ss
======================================================

With ``c1`` and ``c2`` split between ``pf`` and ``d0`` and the one ``c0`` unit on ``pf``, every odd code
carried one unpaired unit. Its split was 1.6 to 1.7 ps at ss against at most 0.4 ps at tt and ff, because
at ss the path gate pulls down much more slowly than it pulls up (codes 0 and 1 of the sweep deck, on
netlist edits of ``delay_mux``). Moving it to ``d0`` only changes the sign, and a unit cannot be halved
below the 1 × 1 µm MIM.

The fine stage now drives 1.9 times as hard as a segment and switches as many units on ``d0`` as on
``pf`` for each bit, 1, 2 and 4, so a unit there weighs about half a coarse unit and each fine step is
half on either edge. The split at code 1 is 0.05 ps at ss. At twice a segment's drive the step from
code 7 to 8 was 11.1 ps at ss against fine steps of 6.5 ps, at 1.8 times it was 2.7 ps against 7.2 ps,
and at 1.9 times it is 6.9 ps. The fine path gate is 8.65 µm and 2 × 2.75 µm of gate on ``ck_in``, about
7 µm more than before, on every ``ck_buf`` branch.
