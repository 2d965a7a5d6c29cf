The c4 step grew when c5 was set
================================

The first all-MIM line had steps of 3.6 to 4.0 ps inside each group of 16 codes, but the step from code 47 to
48 was 7.1 ps on the rising edge against 4.1 ps from 15 to 16. The slower edge out of the c4 pair reaches an
inverter whose own load is 32 units heavier when c5 is set, and that inverter's delay depends more on its
input slope. We made the c4 pair 2 % stronger and the c5 pair 1 % stronger, and all three pairs 8 % stronger,
which brought the largest step to 5.2 ps at tt, 5.7 ps at ss and 5.2 ps at ff.
