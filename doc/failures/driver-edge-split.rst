Pre-driver rose later than it fell
==================================

Bench ``edges`` showed every wire rising 9.4, 13.3 and 4.6 ps later than it fell at the far-end pad at tt, ss
and ff, and 13.5, 21.1 and 6.4 ps at the near-end pad, averaged over both toggle parities. Two stages made
it. The pre-driver took 21 to 38 ps longer to a rising ``d`` than to a falling one, because its NAND pulled
``d_n`` down through two stacks of minimum lvt nfets, the weakest step of the rising path. The slices, whose
NOR pulls its gate up through a pfet stack, rise 11 to 16 ps sooner than they fall and took part of it back.
The channel took another 2 to 8 ps off. The schematics were those of commit 7b497b8.

The NAND's four stack nfets went from 0.42 to 0.53 µm, which brings the far-end split within 2 ps at every
corner. The pins, the stack order and every other device are as before. In the training toggle (``--toggle``)
the rising less the falling BC-to-CA delay went from 26.2, 42.0 and 14.8 ps to −4.0, −8.5 and −7.0 ps. What
is left there is the parity terms of ``ckd`` and the mux (output driver notes, section Rising and falling
edges).

Attempts, each the split averaged over both toggle parities (ps):

=========================================== ======= ======= ======= ======= ======= =======
Pre-driver                                  near                    far
------------------------------------------- ----------------------- -----------------------
                                            tt      ss      ff      tt      ss      ff
=========================================== ======= ======= ======= ======= ======= =======
stacks 0.42 µm, before                      13.5    21.1    6.4     9.4     13.3    4.6
stacks 0.57 µm, first attempt               −0.6                    −1.7
stacks 0.53 µm, today                       2.7     3.3     −1.6    0.9     −0.1    −1.8
=========================================== ======= ======= ======= ======= ======= =======

The first attempt ran on the bench at tt only. A driver deck without the channel, run beside the bench and
not kept, put its pad split at −0.8, −1.4 and −4.3 ps at tt, ss and ff against 13.5, 21.9 and 6.1 ps before.
The stacks act on ss 1.6 times as strongly as on tt and on ff 0.7 times, while the split wanted 1.6 and
0.45, so ff went 4 ps past zero. At 0.53 µm the error is shared between the corners. The input inverters,
the main buffer and the pass gate move ff less against tt, but each acts on one path only, and the input
inverters set the pins' load. A standard-Vt nfet in the last inverter left ff almost where it was, but moved
the tt split by 14 ps for 1 µm of its width.
