Model symbols on the wrong clock edge
=====================================

The model moved each symbol's whole pulse response by the delay of the clock edge that launches the symbol,
and it took even symbols to leave on the rising ``ckd`` edge. A transition of a wire is the end of one symbol
and the start of the next, so in the toggle every edge was made of both clock edges' delays in equal parts,
and the rising-only and falling-only skews could not show the line's split between its two edges. The parity
was also the wrong way round: ``delay_mux`` sends the even rail bit while ``ckd`` is low, so even symbols
follow the falling edge.

Both showed when each wire's timing from the PRBS edges was taken on the lane waveforms of the clean-clone run
of commit 0aa20bb and on the model's waveform of the same symbols at the same codes, built from that run's own
block runs. The even-to-odd difference of A against B's was −5.2, −30.4 and +4.2 ps at tt, ss and ff on
transistors. With even symbols on the falling edge the model gives −9.0, −18.7 and +2.1 ps, and with even
symbols on the rising edge +3.3, +16.0 and −9.6 ps, the opposite sign at every corner. C against B behaves
the same way.

The first fix built each symbol from a step response, the sum of the pulse response over every later UI,
started on the symbol's own edge and ended on the next one. In bench ``model`` at ss the statistical eye then
narrowed from 0.64 to 0.52 UI, with a notch in the CA eye, and the flex eye fell from 104 to 93 mV. The
driver's rising and falling edges differ, so the sum of pulses has a ripple of 26 mV peak to peak every UI at
ss, and with unequal edge delays every symbol carried a piece of it to the end of the response span.

The model now stretches each pulse instead. Its rising edge takes the delay of the symbol's own clock edge,
everything from one UI later takes that of the next symbol's edge, and the shift goes over linearly in between,
with even symbols on the falling edge. With equal edge delays the waveform is the same as before. Tests move one
symbol's two edges by the two edges' delays at both parities, and give known rising-only and falling-only skews
from unequal edge tables.
