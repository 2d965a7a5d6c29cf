The control logic misses ck125 at the slow Liberty after routing
================================================================

Through the stock flow on sky130hd, timed with the ss_100C_1v60 Liberty alone, a 5 % derate, 0.1 ns of
setup uncertainty and the flow's extracted parasitics, the routed block misses setup on ``ck125`` by
0.43 ns (bench ``flow``). The worst paths run from ``preset_sel`` through the preset multiplexer into the
partial products of ``trio_deemph``. At this corner the register's clock to output takes 1.4 ns, and the
3 by 7 bit product is a ripple of five full adders of 0.75 ns each, so the path needs about 8.4 ns. Behind
it, after the repair that follows the clock tree, came the mean of the two searches in ``trio_zcal`` into
``zcode_pu`` and ``zcode_pd`` (-0.13 ns), the encoder's rotation sums (-0.07 ns) and the clamp and
subtraction into ``main_pu`` (-0.03 ns), all from the placement estimate.

The port paths missed at first as well, because the rail budget of 2.0 ns counted from the clock at its
pin, which left nothing for the 1.4 ns of tree. They meet with 0.48 ns to spare once port delays count
from the mean clock arrival at the registers, which is where ser5's phases line up.

Without the kit's full-adder map, ABC's own adders made the encoder's rotation sums worse (-0.68 ns after
the tree against -0.45 ns with the map), so the map stays.

The fix is in the RTL. With the selected preset registered in ``trio_tx_ctrl`` (``alpha`` one ``ck125``
cycle earlier, which costs nothing because the codes only follow it in OFF, ZCAL and TRAIN), the same flow
left 5 endpoints negative after the tree, the worst at -0.13 ns in the encoder's rotation sums, then
``main_pd`` and ``main_pu``. The rotation sums and the de-emphasis second step then each need a register
stage, or lighter logic per stage, to leave margin for routing.
