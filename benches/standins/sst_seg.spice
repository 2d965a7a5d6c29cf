* sst_seg stand-in: 8 kOhm legs behind smooth switches (bench only)
.subckt sst_seg g_pu g_pd out vp vn
Bpu vp out I=(v(vp)-v(out))/8000*0.5*(1-tanh(20*(v(g_pu)-0.9)))
Bpd out vn I=(v(out)-v(vn))/8000*0.5*(1+tanh(20*(v(g_pd)-0.9)))
.ends sst_seg
