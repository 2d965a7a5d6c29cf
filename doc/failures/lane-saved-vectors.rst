Transistor lane over its memory budget
======================================

With the NAND delay lines and their replica the transistor lane grew to 4080 device instances and peaked at
3.74 GB, over its budget of 3.5 GB. We had taken the whole peak to be the instances' own cost, about 0.8 MB
each, but ngspice also kept every node of the deck for every time point, and BSIM4 gives each device about
three internal nodes of its own. In an 8 ns run of the same deck at tt the vectors grew by 0.11 MB a time
point, and the 70 ns lane has 6638 of them, so about 0.7 GB of the peak was waveforms that nobody reads.

The lane and pulse decks now ``save`` only the vectors that the bench writes out. The same lane at tt
(``signoff sim signoff/ratetrio.toml lane --corner tt``) then peaked at 3015 MB, and its figures did not move:
0 errors in 131 symbols, 319.95 mV, 0.672 UI and 3.52 ps of skew, as before. Its CPU time went from 1686 s in
the last sign-off run to 1546 s, part of which is only the quieter machine.
