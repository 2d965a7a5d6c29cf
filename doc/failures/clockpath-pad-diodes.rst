Pad diodes multiplied the clock-path run's iterations
=====================================================

The first clock-path deck ended in ``tx_pad`` as the lane has it. At tt without mismatch and with a 5 ps
step limit, ngspice needed 28110 Newton iterations for 1692 time points, about 17 a point, where a 2 ps
limit needed 10019. Six mismatch samples at a 4 ps limit took from 5455 to 20423 iterations, and the
costly one took short steps every 18 ps or so, long before any edge reached the pad. With the pad's two
diodes taken out, the 5 ps run needed 3438 iterations. Gear integration brought that one sample down at
4 ps, but took 100000 iterations at 1 ps and 9846 at 10 ps on the nominal deck.

The diodes are reverse biased in this run, where the pad sits between 0.64 and 1.16 V, and an ac run of
``tx_pad`` at 1 GHz gave 183 to 184 fF over that range. The bench now lumps the pad into 183 fF. At a 1 ps
limit its delays agree with those of the deck with ``tx_pad`` within 0.1 ps, and 20 samples at 5 ps took
3407 to 3458 iterations each.
