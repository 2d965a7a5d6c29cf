Comparator gain and systematic offset
=====================================

With short loads each input stage had a gain of about 7, and its output rested at 1.06 V (nfet pair)
or 0.76 V (pfet pair) with equal inputs, far from the 0.8 V threshold of the inverter after it. The
pull-up search read "reached" at every code from 76 up with the inputs straight. A second stage was
added to each pair, a copy of the pair's load biased at the same current, so that its output sits near
mid-rail with equal inputs. The gain from the comparator inputs to the second stage is now about 57 on
the nfet side and 39 on the pfet side at tt. The extra inversion flipped the decision, so the swap
correction now passes the inverted comparator output when ``swap`` is low.

The pfet pair's tail runs short of current at vdd/2. With the pair and the tail 8 um wide it gave
7 uA of a nominal 20 uA at tt, and widened to 16 um it gives 13 uA of a nominal 40 uA. With a
second-stage source at the nominal half-tail current, the pfet stage could never reach its trip
with the inputs straight, so the pull-down search would have run out of codes. The source now takes
5 uA, a quarter of the 20 uA pfet bias diode, and the two swapped searches trip at 82 and 81 at tt.

With the 5 uA source fixed from the pfet bias, the pfet tail's current still moved with the corner,
and the straight and swapped pull-down searches landed 7 codes apart at ss (95 and 102) and 10 at
ff (73 and 63). Each second stage now takes its current from a copy of its pair's load, a device
of the load's size with the load's gate voltage feeding a diode that the second-stage source
mirrors, so its current follows the half-tail current. The pull-down searches are now 1 code apart
at ss (98 and 97) and 6 at ff (71 and 65), and the pull-up searches at most 1 apart at every corner.
