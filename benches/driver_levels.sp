* driver levels, impedance, edge and de-emphasis
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/predrv.spice
.include build/xschem/sst_seg.spice

.param main_pu_code=80 main_pd_code=80 post_pu_code=0 post_pd_code=0

* one wire's driver, both halves, built as in the lane
.subckt wire_driver up_main up_post dn_main dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 core vdd vss

* half U, main array
Xpum0 up_main vss mpu0 mpd0 gpu_um0 gpd_um0 vdd vss predrv m=1
Xpum1 up_main vss mpu1 mpd1 gpu_um1 gpd_um1 vdd vss predrv m=2
Xpum2 up_main vss mpu2 mpd2 gpu_um2 gpd_um2 vdd vss predrv m=4
Xpum3 up_main vss mpu3 mpd3 gpu_um3 gpd_um3 vdd vss predrv m=8
Xpum4 up_main vss mpu4 mpd4 gpu_um4 gpd_um4 vdd vss predrv m=16
Xpum5 up_main vss mpu5 mpd5 gpu_um5 gpd_um5 vdd vss predrv m=32
Xpum6 up_main vss mpu6 mpd6 gpu_um6 gpd_um6 vdd vss predrv m=64
Xsum0 gpu_um0 gpd_um0 core vdd vss sst_seg m=1
Xsum1 gpu_um1 gpd_um1 core vdd vss sst_seg m=2
Xsum2 gpu_um2 gpd_um2 core vdd vss sst_seg m=4
Xsum3 gpu_um3 gpd_um3 core vdd vss sst_seg m=8
Xsum4 gpu_um4 gpd_um4 core vdd vss sst_seg m=16
Xsum5 gpu_um5 gpd_um5 core vdd vss sst_seg m=32
Xsum6 gpu_um6 gpd_um6 core vdd vss sst_seg m=64

* half U, post array
Xpup0 vdd up_post ppu0 ppd0 gpu_up0 gpd_up0 vdd vss predrv m=1
Xpup1 vdd up_post ppu1 ppd1 gpu_up1 gpd_up1 vdd vss predrv m=2
Xpup2 vdd up_post ppu2 ppd2 gpu_up2 gpd_up2 vdd vss predrv m=4
Xpup3 vdd up_post ppu3 ppd3 gpu_up3 gpd_up3 vdd vss predrv m=8
Xpup4 vdd up_post ppu4 ppd4 gpu_up4 gpd_up4 vdd vss predrv m=16
Xsup0 gpu_up0 gpd_up0 core vdd vss sst_seg m=1
Xsup1 gpu_up1 gpd_up1 core vdd vss sst_seg m=2
Xsup2 gpu_up2 gpd_up2 core vdd vss sst_seg m=4
Xsup3 gpu_up3 gpd_up3 core vdd vss sst_seg m=8
Xsup4 gpu_up4 gpd_up4 core vdd vss sst_seg m=16

* half D, main array
Xpdm0 vdd dn_main mpu0 mpd0 gpu_dm0 gpd_dm0 vdd vss predrv m=1
Xpdm1 vdd dn_main mpu1 mpd1 gpu_dm1 gpd_dm1 vdd vss predrv m=2
Xpdm2 vdd dn_main mpu2 mpd2 gpu_dm2 gpd_dm2 vdd vss predrv m=4
Xpdm3 vdd dn_main mpu3 mpd3 gpu_dm3 gpd_dm3 vdd vss predrv m=8
Xpdm4 vdd dn_main mpu4 mpd4 gpu_dm4 gpd_dm4 vdd vss predrv m=16
Xpdm5 vdd dn_main mpu5 mpd5 gpu_dm5 gpd_dm5 vdd vss predrv m=32
Xpdm6 vdd dn_main mpu6 mpd6 gpu_dm6 gpd_dm6 vdd vss predrv m=64
Xsdm0 gpu_dm0 gpd_dm0 core vdd vss sst_seg m=1
Xsdm1 gpu_dm1 gpd_dm1 core vdd vss sst_seg m=2
Xsdm2 gpu_dm2 gpd_dm2 core vdd vss sst_seg m=4
Xsdm3 gpu_dm3 gpd_dm3 core vdd vss sst_seg m=8
Xsdm4 gpu_dm4 gpd_dm4 core vdd vss sst_seg m=16
Xsdm5 gpu_dm5 gpd_dm5 core vdd vss sst_seg m=32
Xsdm6 gpu_dm6 gpd_dm6 core vdd vss sst_seg m=64

* half D, post array
Xpdp0 dn_post vss ppu0 ppd0 gpu_dp0 gpd_dp0 vdd vss predrv m=1
Xpdp1 dn_post vss ppu1 ppd1 gpu_dp1 gpd_dp1 vdd vss predrv m=2
Xpdp2 dn_post vss ppu2 ppd2 gpu_dp2 gpd_dp2 vdd vss predrv m=4
Xpdp3 dn_post vss ppu3 ppd3 gpu_dp3 gpd_dp3 vdd vss predrv m=8
Xpdp4 dn_post vss ppu4 ppd4 gpu_dp4 gpd_dp4 vdd vss predrv m=16
Xsdp0 gpu_dp0 gpd_dp0 core vdd vss sst_seg m=1
Xsdp1 gpu_dp1 gpd_dp1 core vdd vss sst_seg m=2
Xsdp2 gpu_dp2 gpd_dp2 core vdd vss sst_seg m=4
Xsdp3 gpu_dp3 gpd_dp3 core vdd vss sst_seg m=8
Xsdp4 gpu_dp4 gpd_dp4 core vdd vss sst_seg m=16

* est. wire, as in wire_tx
Cw_up_main up_main vss 40f
Cw_dn_main dn_main vss 40f
Cw_up_post up_post vss 15f
Cw_dn_post dn_post vss 15f
Cw_core core vss 120f
.ends wire_driver

* Stand-in for delay_mux's output stage (bench only). The main rails carry four times
* the post rails' load, so their buffer is four units wide and both arrive together.
* Device lines carry m=1 because ngspice 45 can ignore an instance m on a subcircuit
* whose kit device lines have none.
.subckt rail_buffer in out vdd vss
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 m=1
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 m=1
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 m=1
.ends rail_buffer

* supplies, the rail buffers and unit fixtures apart so that vdd carries the driver alone
Vvdd vdd 0 {vdd}
Vvdd_rail vdd_rail 0 {vdd}
Vvdd_unit vdd_unit 0 {vdd}

* Data, UI 400 ps from 1 ns: wire A sends 1111 000000 111111 000000 11, wire B the
* inverse, wire C holds mid. Each post rail is its main rail one UI later.
Vpat_m pat_m 0 PWL(0 {vdd} 2600p {vdd} 2640p 0 5000p 0 5040p {vdd} 7400p {vdd} 7440p 0 9800p 0 9840p {vdd})
Vpat_mn pat_mn 0 PWL(0 0 2600p 0 2640p {vdd} 5000p {vdd} 5040p 0 7400p 0 7440p {vdd} 9800p {vdd} 9840p 0)
Vpat_p pat_p 0 PWL(0 {vdd} 3000p {vdd} 3040p 0 5400p 0 5440p {vdd} 7800p {vdd} 7840p 0 10200p 0 10240p {vdd})
Vpat_pn pat_pn 0 PWL(0 0 3000p 0 3040p {vdd} 5400p {vdd} 5440p 0 7800p 0 7840p {vdd} 10200p {vdd} 10240p 0)
Vpat_0 pat_0 0 0

* rails through 500 Ohm and the buffers
Ra_um pat_m a_um_in 500
Ra_up pat_p a_up_in 500
Ra_dm pat_mn a_dm_in 500
Ra_dp pat_pn a_dp_in 500
Rb_um pat_mn b_um_in 500
Rb_up pat_pn b_up_in 500
Rb_dm pat_m b_dm_in 500
Rb_dp pat_p b_dp_in 500
Rc_um pat_0 c_um_in 500
Rc_up pat_0 c_up_in 500
Rc_dm pat_0 c_dm_in 500
Rc_dp pat_0 c_dp_in 500
Xba_um a_um_in a_up_main vdd_rail 0 rail_buffer m=4
Xba_up a_up_in a_up_post vdd_rail 0 rail_buffer m=1
Xba_dm a_dm_in a_dn_main vdd_rail 0 rail_buffer m=4
Xba_dp a_dp_in a_dn_post vdd_rail 0 rail_buffer m=1
Xbb_um b_um_in b_up_main vdd_rail 0 rail_buffer m=4
Xbb_up b_up_in b_up_post vdd_rail 0 rail_buffer m=1
Xbb_dm b_dm_in b_dn_main vdd_rail 0 rail_buffer m=4
Xbb_dp b_dp_in b_dn_post vdd_rail 0 rail_buffer m=1
Xbc_um c_um_in c_up_main vdd_rail 0 rail_buffer m=4
Xbc_up c_up_in c_up_post vdd_rail 0 rail_buffer m=1
Xbc_dm c_dm_in c_dn_main vdd_rail 0 rail_buffer m=4
Xbc_dp c_dp_in c_dn_post vdd_rail 0 rail_buffer m=1

* driver codes, shared by the three wires, through 500 Ohm
Vmpu0 mpu0_s 0 {vdd*(floor(main_pu_code/1)-2*floor(main_pu_code/2))}
Vmpu1 mpu1_s 0 {vdd*(floor(main_pu_code/2)-2*floor(main_pu_code/4))}
Vmpu2 mpu2_s 0 {vdd*(floor(main_pu_code/4)-2*floor(main_pu_code/8))}
Vmpu3 mpu3_s 0 {vdd*(floor(main_pu_code/8)-2*floor(main_pu_code/16))}
Vmpu4 mpu4_s 0 {vdd*(floor(main_pu_code/16)-2*floor(main_pu_code/32))}
Vmpu5 mpu5_s 0 {vdd*(floor(main_pu_code/32)-2*floor(main_pu_code/64))}
Vmpu6 mpu6_s 0 {vdd*(floor(main_pu_code/64)-2*floor(main_pu_code/128))}
Vmpd0 mpd0_s 0 {vdd*(floor(main_pd_code/1)-2*floor(main_pd_code/2))}
Vmpd1 mpd1_s 0 {vdd*(floor(main_pd_code/2)-2*floor(main_pd_code/4))}
Vmpd2 mpd2_s 0 {vdd*(floor(main_pd_code/4)-2*floor(main_pd_code/8))}
Vmpd3 mpd3_s 0 {vdd*(floor(main_pd_code/8)-2*floor(main_pd_code/16))}
Vmpd4 mpd4_s 0 {vdd*(floor(main_pd_code/16)-2*floor(main_pd_code/32))}
Vmpd5 mpd5_s 0 {vdd*(floor(main_pd_code/32)-2*floor(main_pd_code/64))}
Vmpd6 mpd6_s 0 {vdd*(floor(main_pd_code/64)-2*floor(main_pd_code/128))}
Vppu0 ppu0_s 0 {vdd*(floor(post_pu_code/1)-2*floor(post_pu_code/2))}
Vppu1 ppu1_s 0 {vdd*(floor(post_pu_code/2)-2*floor(post_pu_code/4))}
Vppu2 ppu2_s 0 {vdd*(floor(post_pu_code/4)-2*floor(post_pu_code/8))}
Vppu3 ppu3_s 0 {vdd*(floor(post_pu_code/8)-2*floor(post_pu_code/16))}
Vppu4 ppu4_s 0 {vdd*(floor(post_pu_code/16)-2*floor(post_pu_code/32))}
Vppd0 ppd0_s 0 {vdd*(floor(post_pd_code/1)-2*floor(post_pd_code/2))}
Vppd1 ppd1_s 0 {vdd*(floor(post_pd_code/2)-2*floor(post_pd_code/4))}
Vppd2 ppd2_s 0 {vdd*(floor(post_pd_code/4)-2*floor(post_pd_code/8))}
Vppd3 ppd3_s 0 {vdd*(floor(post_pd_code/8)-2*floor(post_pd_code/16))}
Vppd4 ppd4_s 0 {vdd*(floor(post_pd_code/16)-2*floor(post_pd_code/32))}
Rmpu0 mpu0_s mpu0 500
Rmpu1 mpu1_s mpu1 500
Rmpu2 mpu2_s mpu2 500
Rmpu3 mpu3_s mpu3 500
Rmpu4 mpu4_s mpu4 500
Rmpu5 mpu5_s mpu5 500
Rmpu6 mpu6_s mpu6 500
Rmpd0 mpd0_s mpd0 500
Rmpd1 mpd1_s mpd1 500
Rmpd2 mpd2_s mpd2 500
Rmpd3 mpd3_s mpd3 500
Rmpd4 mpd4_s mpd4 500
Rmpd5 mpd5_s mpd5 500
Rmpd6 mpd6_s mpd6 500
Rppu0 ppu0_s ppu0 500
Rppu1 ppu1_s ppu1 500
Rppu2 ppu2_s ppu2 500
Rppu3 ppu3_s ppu3 500
Rppu4 ppu4_s ppu4 500
Rppd0 ppd0_s ppd0 500
Rppd1 ppd1_s ppd1 500
Rppd2 ppd2_s ppd2 500
Rppd3 ppd3_s ppd3 500
Rppd4 ppd4_s ppd4 500

* three wire drivers
Xwa a_up_main a_up_post a_dn_main a_dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 core_a vdd 0 wire_driver
Xwb b_up_main b_up_post b_dn_main b_dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 core_b vdd 0 wire_driver
Xwc c_up_main c_up_post c_dn_main c_dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 core_c vdd 0 wire_driver

* driver current sense and test current into the pads
Vsense_a core_a pad_a 0
Vsense_b core_b pad_b 0
Vsense_c core_c pad_c 0
Itest_a 0 pad_a 0
Itest_b 0 pad_b 0

* far-end load, no channel
Cpad_a pad_a 0 200f
Cpad_b pad_b 0 200f
Cpad_c pad_c 0 200f
Rt_a pad_a star 50
Rt_b pad_b star 50
Rt_c pad_c star 50
Cstar star 0 1p

* unit fixtures: one leg on each side at its operating point, and one pre-driver on
* each data pin driving its own leg
Vgate_lo gate_lo_s 0 0
Vgate_hi gate_hi_s 0 {vdd}
Rgate_lo gate_lo_s gate_lo 500
Rgate_hi gate_hi_s gate_hi 500
Vunit_up unit_up_out 0 {vdd-0.45}
Vunit_down unit_down_out 0 0.45
Xleg_up gate_lo gate_lo unit_up_out vdd_unit 0 sst_seg
Xleg_down gate_hi gate_hi unit_down_out vdd_unit 0 sst_seg

Run_m pat_m un_m_in 500
Run_p pat_mn un_p_in 500
Vq_main un_m_in un_m_pin 0
Vq_post un_p_in un_p_pin 0
Xpre_main un_m_pin 0 gate_hi gate_hi ug_m_pu ug_m_pd vdd_unit 0 predrv
Xpre_post gate_hi un_p_pin gate_hi gate_hi ug_p_pu ug_p_pd vdd_unit 0 predrv
Xleg_main ug_m_pu ug_m_pd un_m_out vdd_unit 0 sst_seg
Xleg_post ug_p_pu ug_p_pd un_p_out vdd_unit 0 sst_seg
Run_m_load un_m_out un_mid 8k
Run_p_load un_p_out un_mid 8k
Vun_mid un_mid 0 {vdd/2}

.control
set num_threads=1
save v(vdd) v(pad_a) v(pad_b) v(pad_c) i(vsense_a) i(vsense_b) i(vvdd) i(vunit_up) i(vunit_down)
+ v(un_m_pin) v(un_p_pin) i(vq_main) i(vq_post) v(ug_m_pu) v(ug_m_pd) v(ug_p_pu) v(ug_p_pd)
+ v(xwa.gpu_um6) v(xwa.gpu_dm6) v(a_up_main) v(a_dn_main)

* levels, supply and output impedance: A high, B low, C mid
op
let unit_up = 0.45 / i(vunit_up)
let unit_down = -0.45 / i(vunit_down)
let units_up = unit_up / 100
let units_down = unit_down / 100
echo "unit_up_ohm = $&unit_up"
echo "unit_down_ohm = $&unit_down"
echo "units_per_half_up = $&units_up"
echo "units_per_half_down = $&units_down"
let v_high = v(pad_a)
let v_low = v(pad_b)
let v_mid = v(pad_c)
let swing = v_high - v_low
let mid_offset = 100 * (v_mid - (v_high + v_low) / 2) / swing
let mid_error = abs(mid_offset)
let supply_ma = -1000 * i(vvdd)
let power = -1000 * v(vdd) * i(vvdd)
let supply_v = v(vdd)
let i_a = i(vsense_a)
let i_b = i(vsense_b)
echo "level_high_v = $&v_high"
echo "level_mid_v = $&v_mid"
echo "level_low_v = $&v_low"
echo "mid_offset_pct = $&mid_offset"
echo "mid_error_pct = $&mid_error"
echo "supply_current_ma = $&supply_ma"
echo "power_mw = $&power"

* Each op opens a new plot, so the first point is carried over in shell variables.
set v_high = $&v_high
set v_low = $&v_low
set i_a = $&i_a
set i_b = $&i_b
set supply_v = $&supply_v
let half_v = supply_v / 2
set half_v = $&half_v
alter itest_a dc = 1m
op
let zout_up = (v(pad_a) - $v_high) / ($i_a - i(vsense_a))
echo "zout_up_ohm = $&zout_up"
alter itest_a dc = 0
alter itest_b dc = 1m
op
let zout_down = (v(pad_b) - $v_low) / ($i_b - i(vsense_b))
echo "zout_down_ohm = $&zout_down"
alter itest_b dc = 0

* edge with the post tap off: A falls and B rises after bit 3
tran 2p 7800p 0 2p
meas tran a_before find v(pad_a) at=2500p
meas tran a_after find v(pad_a) at=4900p
let v80 = a_after + 0.8 * (a_before - a_after)
let v20 = a_after + 0.2 * (a_before - a_after)
meas tran t80 when v(pad_a)=$&v80 fall=1
meas tran t20 when v(pad_a)=$&v20 fall=1
let edge = (t20 - t80) * 1e12
echo "edge_fall_ps = $&edge"

* pre-driver: main pin falls while post pin rises at 2.6 ns, then the reverse at 5 ns
meas tran in_m_fall when v(un_m_pin)=$half_v fall=1
meas tran in_p_rise when v(un_p_pin)=$half_v rise=1
meas tran in_m_rise when v(un_m_pin)=$half_v rise=1
meas tran in_p_fall when v(un_p_pin)=$half_v fall=1
meas tran m_pu_r when v(ug_m_pu)=$half_v rise=1
meas tran m_pd_r when v(ug_m_pd)=$half_v rise=1
meas tran p_pu_r when v(ug_p_pu)=$half_v rise=1
meas tran p_pd_r when v(ug_p_pd)=$half_v rise=1
meas tran m_pu_f when v(ug_m_pu)=$half_v fall=1
meas tran m_pd_f when v(ug_m_pd)=$half_v fall=1
meas tran p_pu_f when v(ug_p_pu)=$half_v fall=1
meas tran p_pd_f when v(ug_p_pd)=$half_v fall=1
let delay_main_pu_r = 1e12 * (m_pu_r - in_m_fall)
let delay_main_pd_r = 1e12 * (m_pd_r - in_m_fall)
let delay_post_pu_r = 1e12 * (p_pu_r - in_p_rise)
let delay_post_pd_r = 1e12 * (p_pd_r - in_p_rise)
let delay_main_pu_f = 1e12 * (m_pu_f - in_m_rise)
let delay_main_pd_f = 1e12 * (m_pd_f - in_m_rise)
let delay_post_pu_f = 1e12 * (p_pu_f - in_p_fall)
let delay_post_pd_f = 1e12 * (p_pd_f - in_p_fall)
let pin_skews = vector(4)
let pin_skews[0] = abs(delay_main_pu_r - delay_post_pu_r)
let pin_skews[1] = abs(delay_main_pd_r - delay_post_pd_r)
let pin_skews[2] = abs(delay_main_pu_f - delay_post_pu_f)
let pin_skews[3] = abs(delay_main_pd_f - delay_post_pd_f)
let skew_pins = vecmax(pin_skews)
let gate_skews = vector(4)
let gate_skews[0] = abs(delay_main_pu_r - delay_main_pd_r)
let gate_skews[1] = abs(delay_main_pu_f - delay_main_pd_f)
let gate_skews[2] = abs(delay_post_pu_r - delay_post_pd_r)
let gate_skews[3] = abs(delay_post_pu_f - delay_post_pd_f)
let skew_gates = vecmax(gate_skews)
let delay_mean = (delay_main_pu_r + delay_main_pu_f + delay_post_pu_r + delay_post_pu_f) / 4
meas tran q_main integ i(vq_main) from=2550p to=3000p
meas tran q_post integ i(vq_post) from=2550p to=3000p
let cin_main = 1e15 * abs(q_main) / $supply_v
let cin_post = 1e15 * abs(q_post) / $supply_v
echo "predrv_delay_ps = $&delay_mean"
echo "predrv_main_post_skew_ps = $&skew_pins"
echo "predrv_pu_pd_skew_ps = $&skew_gates"
echo "predrv_cin_main_ff = $&cin_main"
echo "predrv_cin_post_ff = $&cin_post"

* half U against half D gates in wire A, with the stand-in rail buffers
meas tran half_u when v(xwa.gpu_um6)=$half_v rise=1
meas tran half_d when v(xwa.gpu_dm6)=$half_v rise=1
meas tran rail_u when v(a_up_main)=$half_v fall=1
meas tran rail_d when v(a_dn_main)=$half_v rise=1
let half_skew = 1e12 * (half_u - half_d)
let rail_skew = 1e12 * (rail_u - rail_d)
echo "half_u_d_skew_ps = $&half_skew"
echo "rail_u_d_skew_ps = $&rail_skew"

* de-emphasis: P = round(alpha N) units moved to the post arrays
foreach post 10 20
  let main = 80 - $post
  alterparam main_pu_code = $&main
  alterparam main_pd_code = $&main
  alterparam post_pu_code = $post
  alterparam post_pd_code = $post
  reset
  tran 2p 7800p 0 2p
  let diff = v(pad_a) - v(pad_b)

  * peak of the first UI after each edge, and the level late in the run
  meas tran t_fall when diff=0 fall=1
  meas tran t_rise when diff=0 rise=1
  let fall_end = t_fall + 400p
  let rise_end = t_rise + 400p
  let at_steady_fall = t_fall + 2200p
  let at_steady_rise = t_rise + 2200p
  meas tran trans_fall min diff from=$&t_fall to=$&fall_end
  meas tran trans_rise max diff from=$&t_rise to=$&rise_end
  meas tran steady_fall find diff at=$&at_steady_fall
  meas tran steady_rise find diff at=$&at_steady_rise
  let deemph = 20 * log10((trans_rise - trans_fall) / (steady_rise - steady_fall))
  let ideal = -20 * log10(1 - 2 * $post / 80)

  * post step against main step, each at its own half height
  let main_half_fall = (steady_rise + trans_fall) / 2
  let post_half_fall = (trans_fall + steady_fall) / 2
  let main_half_rise = (steady_fall + trans_rise) / 2
  let post_half_rise = (trans_rise + steady_rise) / 2
  meas tran t_main_fall when diff=$&main_half_fall fall=1
  meas tran t_post_fall when diff=$&post_half_fall rise=1 td=$&t_main_fall
  meas tran t_main_rise when diff=$&main_half_rise rise=1 td=$&t_post_fall
  meas tran t_post_rise when diff=$&post_half_rise fall=1 td=$&t_main_rise
  let post_delay = 1e12 * ((t_post_fall - t_main_fall) + (t_post_rise - t_main_rise)) / 2
  echo "deemph_db_p$post = $&deemph"
  echo "deemph_ideal_db_p$post = $&ideal"
  echo "post_delay_ps_p$post = $&post_delay"
end
.endc
.end
