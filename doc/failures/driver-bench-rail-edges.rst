Slow rails in the first driver bench
====================================

The first driver bench fed each rail from its 500 Ohm source through a buffer with a final stage of
4 um nfet and 8 um pfet on the main rails. Into the 127 pre-driver inputs and the wire estimate
(253 fF) the rails rose in 311 ps and fell in 194 ps, half D switched 84 ps after half U, and the
pad edge read 116 ps. The stand-in buffer now ends in 12 um nfet and 36 um pfet on the main rails
(a quarter of that on the post rails), with equal rise and fall, and the pad edge is 79 ps.
