Select lines kicked by the path gates split the edges segment by segment
========================================================================

With path and merge gates alike, the split of the two ``ckd`` edges still changed from one segment to the
next: at ss segment 1 added 2.75 ps and segment 4 took 3.4 ps away, and tt showed the same pattern,
smaller (codes 0, 8, 16 up to 56, netlist edits of ``delay_mux`` in the sweep deck). Segment 4
takes the ``c5`` pin as its select, an ideal source in the sweep, while the other six take minimum-size
decode gates.

A selected path gate couples its output swing into its select line through the select devices' gate
capacitance. A weak decode gate lets the line dip for a while, and the dip slows the pull-down of that
path, which is one edge of ``ckd`` only. Decode gates four times as wide still left 0.9 ps at tt and
1.7 ps at ss on segment 4. With 60 fF on every select line (ideal capacitors in the run) the split grew
smoothly by about 0.3, 0.6 and 0.2 ps a segment at tt, ss and ff, which the merge pfets trim.

Every select line, ``c5`` and ``c5b`` included, now carries a 4 × 2 µm nfet as a capacitor, about 70 fF of
gate when the line is high. A path gate kicks only a line that is high, because only a selected path
switches.
