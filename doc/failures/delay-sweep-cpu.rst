The delay sweep took four CPU minutes
=====================================

With four transistor retimes on each clock branch and on ``ckd``, one transient per code with a 2 ps step
limit took 3.4 s, or 3.7 CPU minutes for 64 codes, and a 10 ps limit moved the delays by up to 1.1 ps. We
kept the 2 ps limit and lumped the retime clock pins into capacitors. Four pins on ``ckd`` and on ``ck_a`` match
50 fF within 1.5 ps on either edge, with the same offset at every code, and the sweep now takes 2.3 CPU minutes.
