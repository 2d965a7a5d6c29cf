* delay_mux stand-in: 3.5 ps per code, then latches and muxes (bench only)
.subckt delay_mux ck_in c0 c1 c2 c3 c4 c5 up_e up_o dn_e dn_o up_main up_post dn_main dn_post ckd vp vn
* synthetic ckd locked to the bench clock, 400 ps plus 3.5 ps per code
Bckd ckd 0 V=0.9*(1+tanh(8*sin(2*pi*1.25e9*(time-800p-1.75p*(1*(1+tanh(20*(v(c0)-0.9)))+2*(1+tanh(20*(v(c1)-0.9)))+4*(1+tanh(20*(v(c2)-0.9)))+8*(1+tanh(20*(v(c3)-0.9)))+16*(1+tanh(20*(v(c4)-0.9)))+32*(1+tanh(20*(v(c5)-0.9))))))))
* latches and muxes: main = ckd ? O_lo : E, post = ckd ? E_lo : O_lohi
Xue up_e ckd ue_lo sb_latch_lo
Xuo up_o ckd uo_lo sb_latch_lo
Xuh uo_lo ckd uo_lohi sb_latch_hi
Xde dn_e ckd de_lo sb_latch_lo
Xdo dn_o ckd do_lo sb_latch_lo
Xdh do_lo ckd do_lohi sb_latch_hi
Bsel sel 0 V=0.5*(1+tanh(20*(v(ckd)-0.9)))
Bum um 0 V=v(sel)*v(uo_lo)+(1-v(sel))*v(up_e)
Bup up 0 V=v(sel)*v(ue_lo)+(1-v(sel))*v(uo_lohi)
Bdm dm 0 V=v(sel)*v(do_lo)+(1-v(sel))*v(dn_e)
Bdp dp 0 V=v(sel)*v(de_lo)+(1-v(sel))*v(do_lohi)
Rum um up_main 1k
Cum up_main 0 20f
Rup up up_post 1k
Cup up_post 0 20f
Rdm dm dn_main 1k
Cdm dn_main 0 20f
Rdp dp dn_post 1k
Cdp dn_post 0 20f
.ends delay_mux
