Setup bisection lost its state between runs
===========================================

The first order bench kept the bisection bounds in ngspice vectors. Each ``tran`` opens a new plot, and vectors
made with ``let`` in the previous plot are no longer visible, so every step after the first ran with an empty
``alterparam`` and the bench printed no setup figure. The bounds now live in shell variables (``set``), and the
constants in the ``const`` plot, which every plot can read.
