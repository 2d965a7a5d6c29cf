Comparator input pairs without headroom
=======================================

The first comparator had 5-transistor stages with 1 um long loads and tails. The kit's ``pfet_01v8``
needs about 1.36 V of gate drive for 10 uA at L = 1 um (W = 2 um), so the nfet pair's diode load sat at
0.45 V with the pair's tail at 0.43 V. The pair was in triode and its output moved 4 mV for 35 mV at
its inputs. The pfet loads, the pfet bias diode, the pfet tail and the pfet pair are now
L = 0.15 um, which needs 0.78 V at 10 uA (W = 4 um) and leaves the nfet pair 0.5 V of drain voltage at
tt. The nfet devices kept their longer lengths.
