* ser5 stand-in: load on ph3 rise, d0 in the ph3 window, then d1 d2 d3 d4 (bench only)
.subckt ser5 d0 d1 d2 d3 d4 ph0 ph1 ph2 ph3 ph4 q vp vn
Xr0 d0 ph3 r0 sb_dff
Xr1 d1 ph3 r1 sb_dff
Xr2 d2 ph3 r2 sb_dff
Xr3 d3 ph3 r3 sb_dff
Xr4 d4 ph3 r4 sb_dff
Bq qi 0 V=0.9*(1+tanh(20*((v(r0)*v(ph3)+v(r1)*v(ph4)+v(r2)*v(ph0)+v(r3)*v(ph1)+v(r4)*v(ph2))/1.8-0.9)))
Rq qi q 1k
Cq q 0 20f
.ends ser5
