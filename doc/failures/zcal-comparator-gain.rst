Comparator gain and systematic offset
=====================================

With short loads each input stage had a gain of about 7, and its output rested at 1.06 V (nfet pair)
or 0.76 V (pfet pair) with equal inputs, far from the 0.8 V threshold of the inverter after it. The
pull-up search read "reached" at every code from 76 up with the inputs straight. A second stage was
added to each pair, a copy of the pair's load biased at the same current, so that its output sits near
mid-rail with equal inputs. The gain from the comparator inputs to the second stage is now about 57 on
the nfet side and 39 on the pfet side at tt. The extra inversion flipped the decision, so the swap
correction now passes the inverted comparator output when ``swap`` is low.

The pfet pair's tail runs short of current at vdd/2 (13 uA of 20 uA at tt, 7 uA before the pair was
widened to 16 um). With a second-stage source at the full half-tail current, the pfet stage could
never reach its trip with the inputs straight, so the pull-down search would have run out of codes.
The source is now a quarter of the tail, and the two swapped searches trip at 81 and 80 at tt. At
the corners the two searches are still 4 to 10 codes apart (see the zcal document), which the
swap removes.
