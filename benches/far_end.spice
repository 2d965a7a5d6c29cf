* far_end: receiver bench model, star termination, pads, pair receivers and phase detector
.subckt far_end a b c rx_ab rx_bc rx_ca cal_res vp
Xpads a b c far_end_pads
Xdetect a b c rx_ab rx_bc rx_ca cal_res vp far_end_detector
.ends far_end

* The receivers draw no current from the pads, so a transistor deck can end in the pads alone and run the
* detector afterwards on the pads' waveforms. Its sharp slicers cost the transistor lane about 14 % of its
* CPU time.
.subckt far_end_pads a b c
* pad and ESD per wire
Cpad_a a 0 200f
Cpad_b b 0 200f
Cpad_c c 0 200f

* 50 Ohm star
Rt_a a star 50
Rt_b b star 50
Rt_c c star 50
Cstar star 0 1p
.ends far_end_pads

.subckt far_end_detector a b c rx_ab rx_bc rx_ca cal_res vp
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

* phase detector, both edge senses into one integrator
* The latch holds the level on which BC and CA last agreed, so while they disagree it tells a rising
* gap (last agreed low) from a falling one (last agreed high). The leader is the pair that is high in
* a rising gap and low in a falling gap, as a rising-edge and a falling-edge phase-frequency detector
* would report it.
* sharp slicers at half vp, so a partly switched receiver counts on neither side
Bpd_x x 0 V=0.5*(1+tanh((v(rx_bc)-0.5*v(vp))/1m))
Bpd_y y 0 V=0.5*(1+tanh((v(rx_ca)-0.5*v(vp))/1m))
Bpd_last 0 last I=1m*(v(x)*v(y)+(1-v(x))*(1-v(y)))*(v(x)-v(last))
Cpd_last last 0 10f
Bpd_gap gap 0 V=v(x)*(1-v(y))+v(y)*(1-v(x))
Bpd_lead_b lead_b 0 V=v(gap)*(v(x)*(1-v(last))+v(last)*(1-v(x)))
Bpd_lead_c lead_c 0 V=v(gap)*(v(y)*(1-v(last))+v(last)*(1-v(y)))

* leaky integrator, 4 ns, then 1 ns of smoothing
* One volt at pd_int is 400 ps of BC lead averaged over the rising and falling gaps of the toggle.
Gpd_int 0 pd_int lead_b lead_c 1m
Rpd_int pd_int 0 1k
Cpd_int pd_int 0 4p
Rpd_smooth pd_int pd_avg 1k
Cpd_smooth pd_avg 0 1p

* CAL_RES high when B is early
Bpd_out cal_src 0 V=0.5*v(vp)*(1+tanh(2000*v(pd_avg)))
Rpd_out cal_src cal_res 1k
Cpd_out cal_res 0 20f
.ends far_end_detector
