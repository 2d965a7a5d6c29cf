Channel modal split lowered trtol
=================================

The first netlist split the wires into modes with POLY(3) E and F sources. ngspice turns POLY
sources into XSPICE devices and then prints "Reducing trtol to 1 for xspice 'A' devices", which
changes the time-step control of every device in the lane, not only of the channel. We now
write each modal weight as its own single-input E or F element, so no XSPICE device is left
and the pulse response is unchanged.
