* Analog behavioural primitives shared by the stand-ins (bench only)
.model sb_sw_hi sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
.model sb_sw_lo sw(vt=-0.9 vh=0.05 ron=100 roff=1e12)

* latch, transparent while en is high
.subckt sb_latch_hi d en q
S1 d m en 0 sb_sw_hi
Cm m 0 5f
Bq qi 0 V=0.9*(1+tanh(20*(v(m)-0.9)))
Rq qi q 1k
Cq q 0 15f
.ends sb_latch_hi

* latch, transparent while en is low
.subckt sb_latch_lo d en q
S1 d m 0 en sb_sw_lo
Cm m 0 5f
Bq qi 0 V=0.9*(1+tanh(20*(v(m)-0.9)))
Rq qi q 1k
Cq q 0 15f
.ends sb_latch_lo

* rising-edge flip-flop
.subckt sb_dff d ck q
Xm d ck m sb_latch_lo
Xs m ck q sb_latch_hi
.ends sb_dff
