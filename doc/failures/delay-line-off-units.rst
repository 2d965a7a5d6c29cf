Switched-off units made the first line's 32-unit step short
===========================================================

In the first lane the falling-edge step from code 31 to 32 was -2.5 ps at ss while one unit moved the line
by 5.7 ps. We repeated that step on the first lane's ``delay_mux`` schematic at the ss sign-off corner (ss
devices, high resistor and capacitor corners, 1.71 V, 85 °C) with one 1.8 ns transient per code, driven by
``ck_buf`` as in bench ``delay``, and changed one suspect at a time:

=================================================== ============ ============ ==========
Schematic                                           code 31 (ps) code 32 (ps) step (ps)
=================================================== ============ ============ ==========
as drawn                                            765.5        763.0        -2.5
switches four times wider, junctions kept           818.5        815.0        -3.5
switched-off units removed, the others kept         709.5        716.3        +6.8
=================================================== ============ ============ ==========

Delays are from the ``ck_buf`` input to the first falling edge of ``ckd``. A lower switch resistance leaves
the step short, and without the units that are switched off the step is +6.8 ps, about one unit. The
switched-off units were the cause. At code 31 the 32 off units of the coarse pair cost 56.1 ps (1.75 ps
each) and at code 32 the 31 off units of the fine and middle pairs cost 46.8 ps (1.51 ps each), so an off
unit loaded its node with about 0.3 of an on unit, and more on the coarse pair, whose nodes are slower. The
floating plate of an off unit is pulled below ground on every falling edge of its node and clamps there.

Slew into the next stage is not the cause. The ``ckd`` driver after the 32-unit pair took 36.7 ps longer at
code 32 than at code 31, and it did so with the off units removed too, where the step is positive.

A line whose fine stage and coarse segments use the same unit cell, with eight units held off on each
segment's short path, keeps the off-state load out of the boundary steps, because a coarse step is then eight
on units against eight off units, as a fine step is one on unit against one off unit. That line was built and
met every delay row (``delay_mux-handover-spread.rst``), but it is not in the lane yet.
