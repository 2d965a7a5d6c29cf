Delay line at the sign-off corners
==================================

The delay line met its rows at tt and at the kit's ss and ff device corners without the capacitor
corners. At the sign-off corners, which also move the MIM capacitance, its range was 122.6 ps at ff
against a limit of 150 ps, and at ss the falling-edge step from code 31 to 32 was -2.5 ps (bench
``delay``). The MIM units shrink at the low cap corner while the inverters speed up, so the range
spreads from 123 ps (ff) to 357 ps (ss). The coarse pair that takes over at code 32 is tuned at tt
only. The fix is still open: about 25 % more load per unit for the ff range (the ss step of 7.8 ps
leaves room), and the coarse pair's drive tuned at ss. Both rows stay in the pending list.
