Pre-driver pins loaded unequally
================================

The first pre-driver took ``main`` through an inverter and ``post`` through an always-on pass gate
straight into the NOR that makes ``d``. The paths matched within 5 ps, but the ``post`` pin saw the
NOR's input through the pass gate, 4.7 fF against 1.5 fF on ``main``. Half D drives its main array on
the ``post`` pins, so ``dn_main`` would have carried three times the load of ``up_main``. The
pre-driver now has the same minimum inverter on both pins (1.7 fF each), then a second inverter on
the main side and the pass gate on the post side, and forms ``d`` in a small symmetric NAND and an
inverter. A middle version that fed both sides into the large NOR moved 10 ps for 0.08 um of width.
