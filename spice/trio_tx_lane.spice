* trio_tx_lane: clock buffer, line replica and three wires, A and C share one delay code
.subckt trio_tx_lane ck_in ph0 ph1 ph2 ph3 ph4
+ a_up0 a_up1 a_up2 a_up3 a_up4 a_up5 a_up6 a_up7 a_up8 a_up9
+ a_dn0 a_dn1 a_dn2 a_dn3 a_dn4 a_dn5 a_dn6 a_dn7 a_dn8 a_dn9
+ b_up0 b_up1 b_up2 b_up3 b_up4 b_up5 b_up6 b_up7 b_up8 b_up9
+ b_dn0 b_dn1 b_dn2 b_dn3 b_dn4 b_dn5 b_dn6 b_dn7 b_dn8 b_dn9
+ c_up0 c_up1 c_up2 c_up3 c_up4 c_up5 c_up6 c_up7 c_up8 c_up9
+ c_dn0 c_dn1 c_dn2 c_dn3 c_dn4 c_dn5 c_dn6 c_dn7 c_dn8 c_dn9
+ dly_ac0 dly_ac1 dly_ac2 dly_ac3 dly_ac4 dly_ac5
+ dly_b0 dly_b1 dly_b2 dly_b3 dly_b4 dly_b5
+ main_pu0 main_pu1 main_pu2 main_pu3 main_pu4 main_pu5 main_pu6
+ main_pd0 main_pd1 main_pd2 main_pd3 main_pd4 main_pd5 main_pd6
+ post_pu0 post_pu1 post_pu2 post_pu3 post_pu4
+ post_pd0 post_pd1 post_pd2 post_pd3 post_pd4
+ pad_a pad_b pad_c vdd_ser vdd_dly vdd_pre vdd_out vdd_ck vss

Xck ck_in ck_a ck_b ck_c vdd_ck vss ck_buf

* replica of the code-0 line, clock of every first retime
Xrep ck_b ckr vdd_dly vss ck_rep

Xa ck_a ckr ph0 ph1 ph2 ph3 ph4
+ a_up0 a_up1 a_up2 a_up3 a_up4 a_up5 a_up6 a_up7 a_up8 a_up9
+ a_dn0 a_dn1 a_dn2 a_dn3 a_dn4 a_dn5 a_dn6 a_dn7 a_dn8 a_dn9
+ dly_ac0 dly_ac1 dly_ac2 dly_ac3 dly_ac4 dly_ac5
+ main_pu0 main_pu1 main_pu2 main_pu3 main_pu4 main_pu5 main_pu6
+ main_pd0 main_pd1 main_pd2 main_pd3 main_pd4 main_pd5 main_pd6
+ post_pu0 post_pu1 post_pu2 post_pu3 post_pu4
+ post_pd0 post_pd1 post_pd2 post_pd3 post_pd4
+ pad_a vdd_ser vdd_dly vdd_pre vdd_out vss wire_tx

Xb ck_b ckr ph0 ph1 ph2 ph3 ph4
+ b_up0 b_up1 b_up2 b_up3 b_up4 b_up5 b_up6 b_up7 b_up8 b_up9
+ b_dn0 b_dn1 b_dn2 b_dn3 b_dn4 b_dn5 b_dn6 b_dn7 b_dn8 b_dn9
+ dly_b0 dly_b1 dly_b2 dly_b3 dly_b4 dly_b5
+ main_pu0 main_pu1 main_pu2 main_pu3 main_pu4 main_pu5 main_pu6
+ main_pd0 main_pd1 main_pd2 main_pd3 main_pd4 main_pd5 main_pd6
+ post_pu0 post_pu1 post_pu2 post_pu3 post_pu4
+ post_pd0 post_pd1 post_pd2 post_pd3 post_pd4
+ pad_b vdd_ser vdd_dly vdd_pre vdd_out vss wire_tx

Xc ck_c ckr ph0 ph1 ph2 ph3 ph4
+ c_up0 c_up1 c_up2 c_up3 c_up4 c_up5 c_up6 c_up7 c_up8 c_up9
+ c_dn0 c_dn1 c_dn2 c_dn3 c_dn4 c_dn5 c_dn6 c_dn7 c_dn8 c_dn9
+ dly_ac0 dly_ac1 dly_ac2 dly_ac3 dly_ac4 dly_ac5
+ main_pu0 main_pu1 main_pu2 main_pu3 main_pu4 main_pu5 main_pu6
+ main_pd0 main_pd1 main_pd2 main_pd3 main_pd4 main_pd5 main_pd6
+ post_pu0 post_pu1 post_pu2 post_pu3 post_pu4
+ post_pd0 post_pd1 post_pd2 post_pd3 post_pd4
+ pad_c vdd_ser vdd_dly vdd_pre vdd_out vss wire_tx

* est. wire, clock branches to each wire
Cw_ck_a ck_a vss 15f
Cw_ck_b ck_b vss 15f
Cw_ck_c ck_c vss 15f
Cw_ckr ckr vss 45f
.ends trio_tx_lane
