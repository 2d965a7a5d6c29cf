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

The fix is in the RTL. We ran the flow once more on a copy of the RTL with the selected preset registered
in ``trio_tx_ctrl`` (``alpha`` one ``ck125`` cycle earlier, which costs nothing because the codes only follow
it in OFF, ZCAL and TRAIN), placed at a density of 0.55 with routability mode. Routed and timed in the same
way, it missed the slow corner by only 0.075 ns (total -0.14 ns), now on the clamp and subtraction of the
de-emphasis second step into ``main_pd``. Hold stayed at 0.27 ns (slow) and 0.09 ns (fast) with no router
violation. Only ``main_pd[6]`` and ``main_pd[5]`` still missed, and ``main_pu[6]`` met by 0.02 ns. The
second step then needs one more register, or its clamp taken in the first step. The encoder's rotation
sums came next with 0.15 ns to spare.

The logic now registers the selected preset and takes the clamp of the second step in a third registered step.
Routed and timed the same way, the slow corner misses by 0.235 ns instead of 0.435 ns, and the worst path has
moved to the mean of the two searches in ``trio_zcal`` (first search result, adder and comparison into
``zcode_pu``), which needs a register stage too. The logic bench still passes its 37 cases after the change.

The mean is now registered. A register in ``trio_zcal`` takes the sum of the first search result and the
current code on every cycle, and RESULT compares and stores the registered value. The code holds from
CONFIRM into RESULT, and a decision takes at least four cycles, so the register is ready when RESULT
reads it and every code appears in the same cycle as before. The logic bench gives 0 failures in 37
cases with no unknown output, unchanged.

With the zcal path gone and the new routing layers, the encoder's rotation sums came next and missed by
0.12 ns in the estimate after global routing. The encoder's fold stage now also takes the first of the
five prefix levels, the pairs of neighbouring symbols, where the symbol inputs leave time, so the second
stage has four levels left and the rails keep their latency. We also tried three partial products of two
alpha bits in ``trio_deemph`` instead of two of three bits, but the second step then adds three operands
in a ripple adder and missed by 1.5 ns after the clock tree, so the product stays as it was.

Routed and timed in the same way (bench ``flow``, the run given in the control logic layout document,
section Results), every path now meets setup at the slow corner, by 0.138 ns at worst. That path runs
into the de-emphasis partial product ``partial_high[9]`` of ``trio_deemph``, and the encoder's fold stage
follows with 0.24 ns. Hold is met by 0.256 ns at the slow corner and 0.085 ns at the fast one.
