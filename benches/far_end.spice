* far_end: receiver bench model, star termination, pads, pair receivers and phase detector
.subckt far_end a b c rx_ab rx_bc rx_ca cal_res vp
* pad and ESD per wire
Cpad_a a 0 200f
Cpad_b b 0 200f
Cpad_c c 0 200f

* 50 Ohm star
Rt_a a star 50
Rt_b b star 50
Rt_c c star 50
Cstar star 0 1p

* pair receivers, 0 V threshold, about 8 GHz bandwidth
Bab rab 0 V=0.5*v(vp)*(1+tanh(40*(v(a)-v(b))))
Bbc rbc 0 V=0.5*v(vp)*(1+tanh(40*(v(b)-v(c))))
Bca rca 0 V=0.5*v(vp)*(1+tanh(40*(v(c)-v(a))))
Rab rab rx_ab 1k
Cab rx_ab 0 20f
Rbc rbc rx_bc 1k
Cbc rx_bc 0 20f
Rca rca rx_ca 1k
Cca rx_ca 0 20f

* phase detector: CA sampled on the BC rise, high when B is early
Apd_in [rx_bc rx_ca] [d_bc d_ca] fe_adc
Apd d_ca d_bc NULL NULL pd_q pd_qb fe_dff
Apd_out [pd_qb] [cal_res] fe_dac
.model fe_adc adc_bridge(in_low=0.89 in_high=0.91)
.model fe_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model fe_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends far_end
