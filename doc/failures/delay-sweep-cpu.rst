The delay sweep took four CPU minutes
=====================================

With four transistor retimes on each clock branch and on ``ckd``, one transient per code with a 2 ps step
limit took 3.4 s, or 3.7 CPU minutes for 64 codes, and a 10 ps limit moved the delays by up to 1.1 ps. We
kept the 2 ps limit and lumped the retime clock pins into capacitors. Four pins on ``ckd`` and on ``ck_a`` match
50 fF within 1.5 ps on either edge, with the same offset at every code, and the sweep now takes 2.3 CPU minutes.

The sweep on the third edges
----------------------------

Timed on the third edges with a 5 ps limit (failure note on the settled edges), bench ``delay`` took 518 to
550 CPU s a corner in the clean-clone run of commit ab4d6eb. The block runs sweep again at 10 ps at every
corner of bench ``model``, of the lane and of the coarse-swap fault. Nearly every time point sits on the step
limit (978 points in the 4.6 ns of code 0 at ss, 3.3 Newton iterations each, three quarters of the time in the
devices), so the cost follows the simulated time. Each transient ran on for 400 ps after the falling edge of
the code before it, where no code moves an edge by more than 8 ps.

Each transient now stops 50 ps after that edge, and a code that comes later, as after a swap of coarse bits,
runs again to 4.6 ns. Every delay stays the same to the printed digit. The figures below come from this branch
before merge, each sweep run beside the one before it in one process each on the shared machine, with a load
average of 7 to 9 on 8 cores.

.. table:: Sweep before and after, all 64 codes in one process

   ===================================== ============== ============== ============== ==============
   Sweep, corner                         CPU s before   CPU s after    points before  points after
   ===================================== ============== ============== ============== ==============
   bench ``delay``, 5 ps, tt             399.9          368.9          55238          50828
   bench ``delay``, 5 ps, ss             372.6          356.3          60263          55853
   bench ``delay``, 5 ps, ff             404.8          387.0          51436          47026
   block runs, 10 ps, tt                 228.8          223.1          29547          27342
   block runs, 10 ps, ss                 315.1          316.0          32058          29853
   block runs, 10 ps, ff                 238.3          225.1          27651          25446
   coarse-swap fault, 10 ps, ss          228.2          233.8          32058          31929
   ===================================== ============== ============== ============== ==============

The time points fell by 7 to 9 %, and the Newton iterations with them (14369 to 13397 over codes 20 to 27 at
tt and 10 ps), but the CPU times under that load fell by only 0 to 8 %. They scatter by more than the cut, as
the fault's sweep and the plain one at ss both took 32058 points, in 228.2 and 315.1 s. The tables at 5 ps are
those stored in ``tests/cases/delay_tables`` to the last digit at all three corners, and the sweeps at 10 ps,
the fault's included, gave the same tables before and after. The retry costs the fault four more runs (codes
8, 24, 40 and 56 at ss), which take back what the shorter stops save there.

We found no larger cut that leaves the table in place. These were tried:

- One long transient with the code changed between edges, which we did not build. The third edges have not
  settled. At ss the rising delay of code 0 was 1348.25 ps on the third edge, 1348.08 ps on the fourth and
  1347.61 ps on the tenth, because the floating plates of the units switched off keep pumping, while code 63
  stayed within 0.05 ps. In a long run those units pump for many periods, which would move the low codes by
  more than 0.2 ps, and each code would still need two periods and the line's own delay, against 2440 ps and
  the line's delay now.
- A first pulse 400 ps wide instead of 800 ps, together with the behavioural clock below, moved code 0 at ss
  by 0.50 ps on the rising edge, where that clock alone moved it by 0.04 ps.
- A behavioural clock source without breakpoints saved 5 % of the time points at 5 ps and moved the delays by
  up to 0.14 ps, but at 10 ps it moved them by up to 1.2 ps at ff, because the clock corners were no longer
  hit.
- Device bypass (``option bypass=1``) saved 5 % of the transient time and moved a falling delay by 0.26 ps at
  ss. A relative tolerance of 3e-3 saved 2 % of the Newton iterations and no CPU time.
