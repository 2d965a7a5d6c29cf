Channel ladder fit ran away
===========================

The first ladder fit left the ladder delay, the ladder impedance and every weight free and
unbounded. It ended on a ladder delay of -0.8 ps and a ladder impedance of 2.96 kΩ, which no
circuit can hold. The fit now keeps the mode impedance and an 8 ps ladder delay fixed, bounds
the T line delay to ±100 ps and the weights to 0.1 mNp to 100 Np, and starts from a
non-negative least-squares fit of the excess propagation.
