* far-end phase detector against a 6 % mid offset of wire C, averaged and rising-only detectors
.include far_end.spice

* toggle at the far end: A and B opposite, C at mid plus its offset (share of the 0.6 V swing)
.subckt toggle_src a b c params: lead_ps=0 offset=0
Va sa 0 PULSE(0.6 1.2 1n 150p 150p 250p 800p)
Vb sb 0 PULSE(1.2 0.6 {1n-lead_ps*1e-12} 150p 150p 250p 800p)
Vc sc 0 DC {0.9+offset*0.6}
Ra sa a 50
Rb sb b 50
Rc sc c 50
.ends toggle_src

* previous detector: CA sampled on the BC rise only
.subckt far_end_rising a b c cal_res vp
Cpad_a a 0 200f
Cpad_b b 0 200f
Cpad_c c 0 200f
Rt_a a star 50
Rt_b b star 50
Rt_c c star 50
Cstar star 0 1p
Bbc rbc 0 V=0.5*v(vp)*(1+tanh(40*(v(b)-v(c))))
Bca rca 0 V=0.5*v(vp)*(1+tanh(40*(v(c)-v(a))))
Rbc rbc rx_bc 1k
Cbc rx_bc 0 20f
Rca rca rx_ca 1k
Cca rx_ca 0 20f
Apd_in [rx_bc rx_ca] [d_bc d_ca] fe_adc
Apd d_ca d_bc NULL NULL pd_q pd_qb fe_dff
Apd_out [pd_qb] [cal_res] fe_dac
.model fe_adc adc_bridge(in_low=0.89 in_high=0.91)
.model fe_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model fe_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends far_end_rising

Vvp vp 0 1.8

* B early and late by 4 ps, C offset -6 %, 0 and +6 % of swing
Xs1 a1 b1 c1 toggle_src lead_ps=4 offset=-0.06
Xs2 a2 b2 c2 toggle_src lead_ps=4 offset=0
Xs3 a3 b3 c3 toggle_src lead_ps=4 offset=0.06
Xs4 a4 b4 c4 toggle_src lead_ps=-4 offset=-0.06
Xs5 a5 b5 c5 toggle_src lead_ps=-4 offset=0
Xs6 a6 b6 c6 toggle_src lead_ps=-4 offset=0.06

Xn1 a1 b1 c1 n1_ab n1_bc n1_ca cal_n1 vp far_end
Xn2 a2 b2 c2 n2_ab n2_bc n2_ca cal_n2 vp far_end
Xn3 a3 b3 c3 n3_ab n3_bc n3_ca cal_n3 vp far_end
Xn4 a4 b4 c4 n4_ab n4_bc n4_ca cal_n4 vp far_end
Xn5 a5 b5 c5 n5_ab n5_bc n5_ca cal_n5 vp far_end
Xn6 a6 b6 c6 n6_ab n6_bc n6_ca cal_n6 vp far_end

Xr1 a1 b1 c1 cal_r1 vp far_end_rising
Xr2 a2 b2 c2 cal_r2 vp far_end_rising
Xr3 a3 b3 c3 cal_r3 vp far_end_rising
Xr4 a4 b4 c4 cal_r4 vp far_end_rising
Xr5 a5 b5 c5 cal_r5 vp far_end_rising
Xr6 a6 b6 c6 cal_r6 vp far_end_rising

.control
set num_threads=1
tran 1p 16n 0 2p

* CAL_RES at the end of 15 toggle periods, averaged and rising-only detectors
foreach case 1 2 3 4 5 6
  meas tran averaged$case find v(cal_n$case) at=16n
  meas tran rising$case find v(cal_r$case) at=16n
end
echo "cal_res_averaged = $&averaged1 $&averaged2 $&averaged3 $&averaged4 $&averaged5 $&averaged6"
echo "cal_res_rising = $&rising1 $&rising2 $&rising3 $&rising4 $&rising5 $&rising6"
.endc
.end
