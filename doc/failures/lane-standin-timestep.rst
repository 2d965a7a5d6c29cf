Stand-in lane stopped on a too-small time step
==============================================

The first stand-in delay line was a chain of ideal T lines of 3.5 to 112 ps selected by B sources,
and the stand-in pre-driver switched its outputs with conditional expressions. At the first ``ckd``
edge ngspice stopped with "Timestep too small" on the supply source after five minutes. The T lines
were driven from zero-impedance sources into unmatched ends, so every edge rang between them, and the
conditional outputs jumped in zero time. The stand-in delay line now makes ``ckd`` from the bench's
clock timing and its code pins with smooth functions, and every stand-in output is a tanh.
