* wire_drv: pre-drivers, slices and pad of one wire
.subckt wire_drv up_main up_post dn_main dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4
+ pad vdd_pre vdd_out vss

* one data pre-driver per array; a post pre-driver drives 31 slices, so the main arrays take four
Xpum up_main vss d_um vdd_pre vss predrv units=4
Xpup vdd_pre up_post d_up vdd_pre vss predrv units=1
Xpdm vdd_pre dn_main d_dm vdd_pre vss predrv units=4
Xpdp dn_post vss d_dp vdd_pre vss predrv units=1

* half U, main array
Xsum0 d_um mpu0 mpd0 core vdd_out vss sst_seg units=1
Xsum1 d_um mpu1 mpd1 core vdd_out vss sst_seg units=2
Xsum2 d_um mpu2 mpd2 core vdd_out vss sst_seg units=4
Xsum3 d_um mpu3 mpd3 core vdd_out vss sst_seg units=8
Xsum4 d_um mpu4 mpd4 core vdd_out vss sst_seg units=16
Xsum5 d_um mpu5 mpd5 core vdd_out vss sst_seg units=32
Xsum6 d_um mpu6 mpd6 core vdd_out vss sst_seg units=64

* half U, post array, inverted post data
Xsup0 d_up ppu0 ppd0 core vdd_out vss sst_seg units=1
Xsup1 d_up ppu1 ppd1 core vdd_out vss sst_seg units=2
Xsup2 d_up ppu2 ppd2 core vdd_out vss sst_seg units=4
Xsup3 d_up ppu3 ppd3 core vdd_out vss sst_seg units=8
Xsup4 d_up ppu4 ppd4 core vdd_out vss sst_seg units=16

* half D, main array, inverted down rail
Xsdm0 d_dm mpu0 mpd0 core vdd_out vss sst_seg units=1
Xsdm1 d_dm mpu1 mpd1 core vdd_out vss sst_seg units=2
Xsdm2 d_dm mpu2 mpd2 core vdd_out vss sst_seg units=4
Xsdm3 d_dm mpu3 mpd3 core vdd_out vss sst_seg units=8
Xsdm4 d_dm mpu4 mpd4 core vdd_out vss sst_seg units=16
Xsdm5 d_dm mpu5 mpd5 core vdd_out vss sst_seg units=32
Xsdm6 d_dm mpu6 mpd6 core vdd_out vss sst_seg units=64

* half D, post array, post data as sent
Xsdp0 d_dp ppu0 ppd0 core vdd_out vss sst_seg units=1
Xsdp1 d_dp ppu1 ppd1 core vdd_out vss sst_seg units=2
Xsdp2 d_dp ppu2 ppd2 core vdd_out vss sst_seg units=4
Xsdp3 d_dp ppu3 ppd3 core vdd_out vss sst_seg units=8
Xsdp4 d_dp ppu4 ppd4 core vdd_out vss sst_seg units=16

Xpad pad core vdd_out vss tx_pad

* est. wire
Cw_up_main up_main vss 40f
Cw_dn_main dn_main vss 40f
Cw_up_post up_post vss 15f
Cw_dn_post dn_post vss 15f
Cw_d_um d_um vss 40f
Cw_d_dm d_dm vss 40f
Cw_d_up d_up vss 15f
Cw_d_dp d_dp vss 15f
Cw_core core vss 120f
.ends wire_drv
