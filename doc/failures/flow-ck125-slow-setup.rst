The control logic misses ck125 at the slow Liberty after layout
===============================================================

Through the stock flow on sky130hd, timed with the ss_100C_1v60 Liberty, a 5 % derate and 0.1 ns of setup
uncertainty, the routed block misses setup on ``ck125``. The worst paths run from ``preset_sel`` through the
preset multiplexer into the partial products of ``trio_deemph`` (the set flop alone takes 1.4 ns from clock
to output, and the 3 by 7 bit product is a ripple of five full adders at 0.75 ns each). Behind them come the
mean of the two searches in ``trio_zcal`` into ``zcode_pu`` and ``zcode_pd``, the encoder's rotation sums and
the clamp and subtraction of the de-emphasis second step into ``main_pu`` and ``main_pd``. After the repair
that follows the clock tree, 22 endpoints were still negative, the worst at -0.46 ns (placement estimate).
The port paths meet once their budgets count from the mean clock arrival at the registers.

Two changes in the flow were tried and kept out. Without the kit's full-adder map, ABC's own adders made the
encoder's rotation sums worse (-0.68 ns after the tree). More repair at global routing only spent CPU time.

The fix is in the RTL. With the selected preset registered in ``trio_tx_ctrl`` (``alpha`` one ``ck125``
cycle earlier, which costs nothing because the codes only follow it in OFF, ZCAL and TRAIN), the same flow
left 5 endpoints negative after the tree, the worst at -0.13 ns in the encoder's rotation sums, then
``main_pd``. The rotation sums and the de-emphasis second step need one more register each, or a split of the
mean in ``trio_zcal``, to leave margin for the routed parasitics.
