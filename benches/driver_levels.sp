* driver levels, impedance, edges, enables and de-emphasis
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/xschem/predrv.spice
.include build/xschem/sst_seg.spice
.include build/xschem/tx_pad.spice
.include spice/wire_drv.spice

.param main_pu_code=80 main_pd_code=80 post_pu_code=0 post_pd_code=0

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

* supplies: pre-drivers and slices apart, the rail buffers and unit fixtures on their own
Vvdd_pre vdd_pre 0 {vdd}
Vvdd_out vdd_out 0 {vdd}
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
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 drv_a vdd_pre vdd_out 0 wire_drv
Xwb b_up_main b_up_post b_dn_main b_dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 drv_b vdd_pre vdd_out 0 wire_drv
Xwc c_up_main c_up_post c_dn_main c_dn_post
+ mpu0 mpu1 mpu2 mpu3 mpu4 mpu5 mpu6 mpd0 mpd1 mpd2 mpd3 mpd4 mpd5 mpd6
+ ppu0 ppu1 ppu2 ppu3 ppu4 ppd0 ppd1 ppd2 ppd3 ppd4 drv_c vdd_pre vdd_out 0 wire_drv

* driver current sense and test current into the pads
Vsense_a drv_a pad_a 0
Vsense_b drv_b pad_b 0
Vsense_c drv_c pad_c 0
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

* unit fixtures: one leg on each side at its operating point
Vgate_lo gate_lo_s 0 0
Vgate_hi gate_hi_s 0 {vdd}
Rgate_lo gate_lo_s gate_lo 500
Rgate_hi gate_hi_s gate_hi 500
Vunit_up unit_up_out 0 {vdd-0.45}
Vunit_down unit_down_out 0 0.45
Xleg_up gate_hi gate_hi gate_lo unit_up_out vdd_unit 0 sst_seg
Xleg_down gate_lo gate_lo gate_hi unit_down_out vdd_unit 0 sst_seg

* one pre-driver on each data pin, each with a full post array of 31 enabled units
Run_m pat_m un_m_in 500
Run_p pat_mn un_p_in 500
Vq_main un_m_in un_m_pin 0
Vq_post un_p_in un_p_pin 0
Xpre_main un_m_pin 0 ud_m vdd_unit 0 predrv
Xpre_post gate_hi un_p_pin ud_p vdd_unit 0 predrv
Cw_ud_m ud_m 0 15f
Cw_ud_p ud_p 0 15f
Xseg_main ud_m gate_hi gate_hi un_m_out vdd_unit 0 sst_seg units=31
Xseg_post ud_p gate_hi gate_hi un_p_out vdd_unit 0 sst_seg units=31
Run_m_load un_m_out un_mid {8k/31}
Run_p_load un_p_out un_mid {8k/31}
Vun_mid un_mid 0 {vdd/2}

* a disabled group of 64 units on its own supply, fed switching data
Vvdd_off vdd_off 0 {vdd}
Roff_in pat_m off_pin 500
Xpre_off off_pin 0 off_d vdd_unit 0 predrv units=2
Xseg_off off_d gate_lo gate_lo off_out vdd_off 0 sst_seg units=64
Voff_out off_out 0 {vdd/2}

.control
set num_threads=1
save v(vdd_out) v(pad_a) v(pad_b) v(pad_c) i(vsense_a) i(vsense_b) i(vvdd_pre) i(vvdd_out)
+ i(vunit_up) i(vunit_down) v(un_m_pin) v(un_p_pin) i(vq_main) i(vq_post) v(ud_m) v(ud_p)
+ v(xseg_main.g_pu) v(xseg_main.g_pd) v(xseg_post.g_pu) v(xseg_post.g_pd)
+ v(xwa.d_um) v(xwa.d_dm) v(xwa.xsum6.g_pu) v(xwa.xsdm6.g_pu) v(a_up_main) v(a_dn_main)
+ v(xwa.xsum0.g_pu) v(xwa.xsum0.g_pd) v(xwa.xsdm5.g_pu) v(xwa.xsdm5.g_pd) i(vvdd_off) i(voff_out) v(off_d)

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
let supply_v = v(vdd_out)
let supply_ma = -1000 * (i(vvdd_pre) + i(vvdd_out))
let power_out = -1000 * supply_v * i(vvdd_out)
let power_pre = -1000 * supply_v * i(vvdd_pre)
let power = power_out + power_pre
let i_a = i(vsense_a)
let i_b = i(vsense_b)
echo "level_high_v = $&v_high"
echo "level_mid_v = $&v_mid"
echo "level_low_v = $&v_low"
echo "mid_offset_pct = $&mid_offset"
echo "mid_error_pct = $&mid_error"
echo "supply_current_ma = $&supply_ma"
echo "power_mw = $&power"
echo "power_out_mw = $&power_out"
echo "power_pre_static_mw = $&power_pre"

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

* edges with the post tap off: A falls and B rises after bit 3, the reverse after bit 9
tran 2p 7800p 0 2p
meas tran a_before find v(pad_a) at=2500p
meas tran a_after find v(pad_a) at=4900p
let v80 = a_after + 0.8 * (a_before - a_after)
let v20 = a_after + 0.2 * (a_before - a_after)
meas tran t80f when v(pad_a)=$&v80 fall=1
meas tran t20f when v(pad_a)=$&v20 fall=1
meas tran t20r when v(pad_a)=$&v20 rise=1
meas tran t80r when v(pad_a)=$&v80 rise=1
let edge_fall = (t20f - t80f) * 1e12
let edge_rise = (t80r - t20r) * 1e12
echo "edge_fall_ps = $&edge_fall"
echo "edge_rise_ps = $&edge_rise"

* pre-driver energy for that edge (A falls, B rises, C holds), and for the slices' gates and legs
meas tran q_pre integ i(vvdd_pre) from=2500p to=4900p
meas tran q_out integ i(vvdd_out) from=2500p to=4900p
let energy_pre = -1e12 * q_pre * $supply_v
let energy_out = -1e12 * q_out * $supply_v
echo "predrv_energy_pj = $&energy_pre"
echo "slices_energy_pj = $&energy_out"

* disabled groups: code 80 leaves groups 1, 2, 4, 8 and 32 off in every array
meas tran dis_pu_max max v(xwa.xsum0.g_pu) from=100p to=7800p
meas tran dis_pu_min min v(xwa.xsum0.g_pu) from=100p to=7800p
meas tran dis_pd_max max v(xwa.xsum0.g_pd) from=100p to=7800p
meas tran dis_pd_min min v(xwa.xsum0.g_pd) from=100p to=7800p
meas tran dis5_pu_min min v(xwa.xsdm5.g_pu) from=100p to=7800p
meas tran dis5_pd_max max v(xwa.xsdm5.g_pd) from=100p to=7800p
let dis_swings = vector(4)
let dis_swings[0] = 1000 * (dis_pu_max - dis_pu_min)
let dis_swings[1] = 1000 * (dis_pd_max - dis_pd_min)
let dis_swings[2] = 1000 * ($supply_v - dis5_pu_min)
let dis_swings[3] = 1000 * dis5_pd_max
let dis_swing = vecmax(dis_swings)
echo "disabled_gate_swing_mv = $&dis_swing"
meas tran off_q integ i(vvdd_off) from=100p to=7800p
meas tran off_i_max max i(voff_out) from=100p to=7800p
meas tran off_i_min min i(voff_out) from=100p to=7800p
let off_power = -1e6 * off_q * $supply_v / 7.7e-9
let off_legs = vector(2)
let off_legs[0] = 1e6 * abs(off_i_max)
let off_legs[1] = 1e6 * abs(off_i_min)
let off_leg = vecmax(off_legs)
echo "disabled_group_power_uw = $&off_power"
echo "disabled_group_leg_ua = $&off_leg"

* pre-driver: main pin falls while post pin rises at 2.6 ns, then the reverse at 5 ns
meas tran in_m_fall when v(un_m_pin)=$half_v fall=1
meas tran in_p_rise when v(un_p_pin)=$half_v rise=1
meas tran in_m_rise when v(un_m_pin)=$half_v rise=1
meas tran in_p_fall when v(un_p_pin)=$half_v fall=1
meas tran dm_f when v(ud_m)=$half_v fall=1
meas tran dp_f when v(ud_p)=$half_v fall=1
meas tran dm_r when v(ud_m)=$half_v rise=1
meas tran dp_r when v(ud_p)=$half_v rise=1
meas tran m_pu_r when v(xseg_main.g_pu)=$half_v rise=1
meas tran m_pd_r when v(xseg_main.g_pd)=$half_v rise=1
meas tran p_pu_r when v(xseg_post.g_pu)=$half_v rise=1
meas tran p_pd_r when v(xseg_post.g_pd)=$half_v rise=1
meas tran m_pu_f when v(xseg_main.g_pu)=$half_v fall=1
meas tran m_pd_f when v(xseg_main.g_pd)=$half_v fall=1
meas tran p_pu_f when v(xseg_post.g_pu)=$half_v fall=1
meas tran p_pd_f when v(xseg_post.g_pd)=$half_v fall=1
let delay_main_f = 1e12 * (dm_f - in_m_fall)
let delay_post_f = 1e12 * (dp_f - in_p_rise)
let delay_main_r = 1e12 * (dm_r - in_m_rise)
let delay_post_r = 1e12 * (dp_r - in_p_fall)
let pin_skews = vector(2)
let pin_skews[0] = abs(delay_main_f - delay_post_f)
let pin_skews[1] = abs(delay_main_r - delay_post_r)
let skew_pins = vecmax(pin_skews)
let delay_mean = (delay_main_f + delay_main_r + delay_post_f + delay_post_r) / 4
let gate_skews = vector(4)
let gate_skews[0] = abs(m_pu_r - m_pd_r)
let gate_skews[1] = abs(m_pu_f - m_pd_f)
let gate_skews[2] = abs(p_pu_r - p_pd_r)
let gate_skews[3] = abs(p_pu_f - p_pd_f)
let skew_gates = 1e12 * vecmax(gate_skews)
let slice_delay = 1e12 * ((m_pu_r - dm_f) + (m_pu_f - dm_r)) / 2
meas tran q_main integ i(vq_main) from=2550p to=3000p
meas tran q_post integ i(vq_post) from=2550p to=3000p
let cin_main = 1e15 * abs(q_main) / $supply_v
let cin_post = 1e15 * abs(q_post) / $supply_v
meas tran d_lo find v(ud_m) at=2500p
meas tran d_hi find v(ud_m) at=4900p
let d80 = d_lo + 0.8 * (d_hi - d_lo)
let d20 = d_lo + 0.2 * (d_hi - d_lo)
meas tran d20 when v(ud_m)=$&d20 fall=1
meas tran d80 when v(ud_m)=$&d80 fall=1
let d_edge = 1e12 * abs(d20 - d80)
echo "predrv_delay_ps = $&delay_mean"
echo "predrv_main_post_skew_ps = $&skew_pins"
echo "predrv_edge_ps = $&d_edge"
echo "slice_delay_ps = $&slice_delay"
echo "slice_pu_pd_skew_ps = $&skew_gates"
echo "predrv_cin_main_ff = $&cin_main"
echo "predrv_cin_post_ff = $&cin_post"

* half U against half D data in wire A, with the stand-in rail buffers
meas tran half_u when v(xwa.xsum6.g_pu)=$half_v rise=1
meas tran half_d when v(xwa.xsdm6.g_pu)=$half_v rise=1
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
rusage totaltime
.endc
.end
