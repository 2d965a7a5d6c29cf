Half the units on the merge nodes left the edges 3 to 15 ps apart
=================================================================

The first balanced line kept the gates of the line as they were and moved half of each step onto the
merge node: four units held on at ``pak``, four held off at ``pbk``, four on the segment's output switched
by its select, ``c1`` and ``c2`` split between ``pf`` and ``d0``, and ``c0`` on ``pf``. The runs were
copies of the sweep deck at codes 0, 1, 2, 7, 8, 15, 16 and 63 at tt, ss and ff, on netlist edits of
``delay_mux`` with the bench's 250 and 80 fF output loads, timing the settled third edges.

The merge gate (7 µm pfets, two stacks of 2.1 µm nfets) drives about 1.7 times as hard as a path gate,
so a unit on its node weighed about 0.6 of a unit on a path node (the ``c0`` step at ss was 7.7 ps and the
``c1`` step 4.5 ps). The range at ff fell to 141.5 ps, and the two edges still split by 14.7 ps at code 63
at ss, where a rising ``ckd`` met the path nfets on one half of a step and the strong merge pfets on the
other.

With the merge gates at a path gate's drive (4.15 µm pfets, two stacks of 1.3 µm) the split at code 63
was 4.5, 2.7 and 4.6 ps at tt, ss and ff. We trimmed the widths of both gates (pfets 4.0 to 4.3 µm, merge
nfets 1.25 to 1.4 µm, path nfets 2.45 to 2.75 µm), and every trim moved the split at tt, ss and ff in
nearly one ratio, about 1 to 2.8 to 0.6, so no trim brought all three corners within 2.5 ps. The path
gate's single stack, with its select at the bottom, does not change its drive from corner to corner as
the merge gate's two stacks do.

The path gates now carry the merge gate's second stack, in the opposite order, so path and merge gates
are one gate (4.55 µm pfets, two stacks of 1.45 µm nfets), and both edges of ``ckd`` pass the same
devices. The merge pfets are 4.57 µm, which trims what is left to within 0.8 ps at every corner once the
select lines are held (see the failure note on the select line kick).
