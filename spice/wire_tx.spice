* wire_tx: one wire of the trio lane, both rails from ser5 to pad
.subckt wire_tx ck ckr ph0 ph1 ph2 ph3 ph4
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9
+ c0 c1 c2 c3 c4 c5
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4
+ pad vdd_ser vdd_dly vdd_pre vdd_out vss

* ser5, even and odd stream of each rail
Xser_up_e up0 up2 up4 up6 up8 ph0 ph1 ph2 ph3 ph4 up_e1 vdd_ser vss ser5
Xser_up_o up1 up3 up5 up7 up9 ph0 ph1 ph2 ph3 ph4 up_o1 vdd_ser vss ser5
Xser_dn_e dn0 dn2 dn4 dn6 dn8 ph0 ph1 ph2 ph3 ph4 dn_e1 vdd_ser vss ser5
Xser_dn_o dn1 dn3 dn5 dn7 dn9 ph0 ph1 ph2 ph3 ph4 dn_o1 vdd_ser vss ser5

* retime on the replica clock, centre of the ser5 bit
Xrt1_up_e up_e1 ckr up_e2 vdd_ser vss retime
Xrt1_up_o up_o1 ckr up_o2 vdd_ser vss retime
Xrt1_dn_e dn_e1 ckr dn_e2 vdd_ser vss retime
Xrt1_dn_o dn_o1 ckr dn_o2 vdd_ser vss retime

* retime on the delayed clock
Xrt2_up_e up_e2 ckd up_e vdd_ser vss retime
Xrt2_up_o up_o2 ckd up_o vdd_ser vss retime
Xrt2_dn_e dn_e2 ckd dn_e vdd_ser vss retime
Xrt2_dn_o dn_o2 ckd dn_o vdd_ser vss retime

* delay line, latches and 2:1 muxes
Xdm ck c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vdd_dly vss delay_mux

* pre-drivers, slices and pad
Xdrv up_main up_post dn_main dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4
+ pad vdd_pre vdd_out vss wire_drv

* est. wire
Cw_up_e2 up_e2 vss 3f
Cw_up_o2 up_o2 vss 3f
Cw_dn_e2 dn_e2 vss 3f
Cw_dn_o2 dn_o2 vss 3f
Cw_ckd ckd vss 10f
.ends wire_tx
