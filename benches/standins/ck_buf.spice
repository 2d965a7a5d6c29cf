* ck_buf stand-in: three buffered copies of ck_in (bench only)
* Ports in B expressions avoid the name vdd, which ngspice would take for the parameter.
.subckt ck_buf ck_in ck_a ck_b ck_c vp vn
Ba ck_a 0 V=v(vp)*0.5*(1+tanh(12*(v(ck_in)-0.5*v(vp))))
Bb ck_b 0 V=v(vp)*0.5*(1+tanh(12*(v(ck_in)-0.5*v(vp))))
Bc ck_c 0 V=v(vp)*0.5*(1+tanh(12*(v(ck_in)-0.5*v(vp))))
.ends ck_buf
