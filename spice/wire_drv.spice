* wire_drv: pre-drivers, slices and pad of one wire
.subckt wire_drv up_main up_post dn_main dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4
+ pad vdd_pre vdd_out vss

* half U, main array
Xpum0 up_main vss mpu0 mpd0 gpu_um0 gpd_um0 vdd_pre vss predrv m=1
Xpum1 up_main vss mpu1 mpd1 gpu_um1 gpd_um1 vdd_pre vss predrv m=2
Xpum2 up_main vss mpu2 mpd2 gpu_um2 gpd_um2 vdd_pre vss predrv m=4
Xpum3 up_main vss mpu3 mpd3 gpu_um3 gpd_um3 vdd_pre vss predrv m=8
Xpum4 up_main vss mpu4 mpd4 gpu_um4 gpd_um4 vdd_pre vss predrv m=16
Xpum5 up_main vss mpu5 mpd5 gpu_um5 gpd_um5 vdd_pre vss predrv m=32
Xpum6 up_main vss mpu6 mpd6 gpu_um6 gpd_um6 vdd_pre vss predrv m=64
Xsum0 gpu_um0 gpd_um0 core vdd_out vss sst_seg m=1
Xsum1 gpu_um1 gpd_um1 core vdd_out vss sst_seg m=2
Xsum2 gpu_um2 gpd_um2 core vdd_out vss sst_seg m=4
Xsum3 gpu_um3 gpd_um3 core vdd_out vss sst_seg m=8
Xsum4 gpu_um4 gpd_um4 core vdd_out vss sst_seg m=16
Xsum5 gpu_um5 gpd_um5 core vdd_out vss sst_seg m=32
Xsum6 gpu_um6 gpd_um6 core vdd_out vss sst_seg m=64

* half U, post array, inverted post data
Xpup0 vdd_pre up_post ppu0 ppd0 gpu_up0 gpd_up0 vdd_pre vss predrv m=1
Xpup1 vdd_pre up_post ppu1 ppd1 gpu_up1 gpd_up1 vdd_pre vss predrv m=2
Xpup2 vdd_pre up_post ppu2 ppd2 gpu_up2 gpd_up2 vdd_pre vss predrv m=4
Xpup3 vdd_pre up_post ppu3 ppd3 gpu_up3 gpd_up3 vdd_pre vss predrv m=8
Xpup4 vdd_pre up_post ppu4 ppd4 gpu_up4 gpd_up4 vdd_pre vss predrv m=16
Xsup0 gpu_up0 gpd_up0 core vdd_out vss sst_seg m=1
Xsup1 gpu_up1 gpd_up1 core vdd_out vss sst_seg m=2
Xsup2 gpu_up2 gpd_up2 core vdd_out vss sst_seg m=4
Xsup3 gpu_up3 gpd_up3 core vdd_out vss sst_seg m=8
Xsup4 gpu_up4 gpd_up4 core vdd_out vss sst_seg m=16

* half D, main array, inverted down rail
Xpdm0 vdd_pre dn_main mpu0 mpd0 gpu_dm0 gpd_dm0 vdd_pre vss predrv m=1
Xpdm1 vdd_pre dn_main mpu1 mpd1 gpu_dm1 gpd_dm1 vdd_pre vss predrv m=2
Xpdm2 vdd_pre dn_main mpu2 mpd2 gpu_dm2 gpd_dm2 vdd_pre vss predrv m=4
Xpdm3 vdd_pre dn_main mpu3 mpd3 gpu_dm3 gpd_dm3 vdd_pre vss predrv m=8
Xpdm4 vdd_pre dn_main mpu4 mpd4 gpu_dm4 gpd_dm4 vdd_pre vss predrv m=16
Xpdm5 vdd_pre dn_main mpu5 mpd5 gpu_dm5 gpd_dm5 vdd_pre vss predrv m=32
Xpdm6 vdd_pre dn_main mpu6 mpd6 gpu_dm6 gpd_dm6 vdd_pre vss predrv m=64
Xsdm0 gpu_dm0 gpd_dm0 core vdd_out vss sst_seg m=1
Xsdm1 gpu_dm1 gpd_dm1 core vdd_out vss sst_seg m=2
Xsdm2 gpu_dm2 gpd_dm2 core vdd_out vss sst_seg m=4
Xsdm3 gpu_dm3 gpd_dm3 core vdd_out vss sst_seg m=8
Xsdm4 gpu_dm4 gpd_dm4 core vdd_out vss sst_seg m=16
Xsdm5 gpu_dm5 gpd_dm5 core vdd_out vss sst_seg m=32
Xsdm6 gpu_dm6 gpd_dm6 core vdd_out vss sst_seg m=64

* half D, post array, post data as sent
Xpdp0 dn_post vss ppu0 ppd0 gpu_dp0 gpd_dp0 vdd_pre vss predrv m=1
Xpdp1 dn_post vss ppu1 ppd1 gpu_dp1 gpd_dp1 vdd_pre vss predrv m=2
Xpdp2 dn_post vss ppu2 ppd2 gpu_dp2 gpd_dp2 vdd_pre vss predrv m=4
Xpdp3 dn_post vss ppu3 ppd3 gpu_dp3 gpd_dp3 vdd_pre vss predrv m=8
Xpdp4 dn_post vss ppu4 ppd4 gpu_dp4 gpd_dp4 vdd_pre vss predrv m=16
Xsdp0 gpu_dp0 gpd_dp0 core vdd_out vss sst_seg m=1
Xsdp1 gpu_dp1 gpd_dp1 core vdd_out vss sst_seg m=2
Xsdp2 gpu_dp2 gpd_dp2 core vdd_out vss sst_seg m=4
Xsdp3 gpu_dp3 gpd_dp3 core vdd_out vss sst_seg m=8
Xsdp4 gpu_dp4 gpd_dp4 core vdd_out vss sst_seg m=16

Xpad pad core vdd_out vss tx_pad

* est. wire
Cw_up_main up_main vss 40f
Cw_dn_main dn_main vss 40f
Cw_up_post up_post vss 15f
Cw_dn_post dn_post vss 15f
Cw_core core vss 120f
.ends wire_drv
