Channel accepted a negative skew delay
======================================

ngspice 45 runs a T line with a negative td without any message, so an offset of -200 ps on
wire B gave a silently wrong channel. The subcircuit now holds a resistor whose value is
1e15/sqrt(140 - abs(b_offset_ps)), which becomes nan beyond ±140 ps and stops ngspice with an
error. A test runs such an offset and expects the failure.
