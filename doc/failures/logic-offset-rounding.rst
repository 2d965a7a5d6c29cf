A large comparator offset leaves the impedance loop 1.5 codes high
==================================================================

With a 30 mV comparator offset the loop stored 82 and 82 against trip counts of 80.45 and 80.52. The straight
and swapped searches trip at 73.7 and 88.1 units, because the pull-up node flattens with the count, so their
mean is already 0.48 unit high. Each search keeps the first code that reads "reached", on average half a code
above its trip, and the mean of the two rounds up. The error is 1.9 % of the count, against the 1.8 % for
quantisation and 0.5 % for the comparator after swapping that the impedance budget allows, so the case is
judged against that budget rather than against one code.
