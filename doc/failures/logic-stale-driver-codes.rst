Driver codes stale after a mode change
======================================

The four mode cases of the logic bench failed on the RTL before the follow window. With ZCODE written as
70/90 in OFF and CTRL = HS_PRBS on the next bus cycle, the driver stayed at main 64 and post 16 on both halves
while ZCODE read back 70/90. With CTRL = HS_PRBS on the cycle after ``zcal_done``, it stayed at 64/16 while
ZCODE held 81/77. After training at the short preset, one CTRL write of HS_DATA with the long flex preset left
72/8 instead of 64/16 while CTRL read back the long preset. PRESET and ``preset_sel`` writes in HS were taken
and read back, but never reached the driver. Entering HS_PRBS a few cycles after reset even left every code at
0, since the pipeline had not filled yet.

The driver code register loaded only while the mode was OFF, ZCAL or TRAIN, but a new ZCODE takes four
cycles to pass the de-emphasis stages and a new preset five, counting the register of the selected α. The
register therefore froze on the edge after the mode change, with whatever the pipeline held then.

The register now keeps loading for ``CODE_PIPELINE_DEPTH`` (5) cycles after the write that enters HS, and
``trio_regs`` refuses PRESET writes and the ``preset_sel`` of CTRL writes made in HS, so the pipeline cannot
change after the window closes. The four cases pass, with the codes settled three cycles after the CTRL write
for a new ZCODE and five cycles after it for a new preset. A window of four cycles passes the ZCODE cases and
still fails the two that carry a preset.
