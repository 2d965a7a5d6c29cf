* ck_rep stand-in: the replica's edge where ck_buf's own edge sits in the phase windows (bench only)
.subckt ck_rep ck_in ckr vp vn
Bckr ckr 0 V=v(vp)*0.5*(1+tanh(12*(v(ck_in)-0.5*v(vp))))
.ends ck_rep
