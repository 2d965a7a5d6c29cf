Delayed bit 0 branch left too little valid time
===============================================

An intermediate version opened the bit 0 branch from a four-inverter delay of the flip-flop clock, so that the
shared node held the previous bit until the register had settled. The delay chain and the loaded clock buffer
added up to about 255 ps at tt, and bit 0 of the one-cold word was valid for only 528 ps against the 560 ps
needed. The latch read described in the bit 0 glitch note removed the delay chain. Branch 0 later got its own
ph3 complement instead of the register clock ``ckb``, which took another 25 ps off its falling edge, and bit 0
is now valid for about 720 ps at tt.
