* sst_seg stand-in: 8 kOhm legs behind smooth switches gated by the enables (bench only)
.subckt sst_seg d en_pu en_pd out vp vn units=1
Bpu vp out I=units*(v(vp)-v(out))/8000*0.25*(1+tanh(20*(v(d)-0.9)))*(1+tanh(20*(v(en_pu)-0.9)))
Bpd out vn I=units*(v(out)-v(vn))/8000*0.25*(1-tanh(20*(v(d)-0.9)))*(1+tanh(20*(v(en_pd)-0.9)))
.ends sst_seg
