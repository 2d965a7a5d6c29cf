The first RTL missed ck125 and ck250 before layout
==================================================

A quick check mapped the RTL with Yosys and ABC onto the sky130_fd_sc_hd cells of the ss_100C_1v60 library
and timed it with OpenSTA, with ideal clocks and no placement or buffering. The de-emphasis product, its
clamp and the subtraction in one ``ck125`` cycle took 14.7 ns against 7.7 ns, and the half select of the 2:1
stage, an XOR of the word flag and its ``ck250`` copy driving 60 multiplexers, took 6.8 ns against 3.7 ns. The
encoder's prefix and state addition in one cycle then took 10.4 ns. We now take the product in two
registered steps, register the half select one ``ck250`` cycle ahead, and give the prefix sums their own
stage. The ``ck250`` paths then meet with 0.09 ns to spare before buffering, and the worst ``ck125`` path is
10.3 ns, of which 5.6 ns is one gate driving the 113 loads of the HS_PRBS mode decode, which the flow's
buffering removes. This check is no substitute for the routed flow.
