* predrv stand-in: d = main and not post, gated gate drives, smooth for convergence (bench only)
.subckt predrv main post en_pu en_pd g_pu g_pd vp vn
Bd d 0 V=0.25*(1+tanh(20*(v(main)-0.9)))*(1-tanh(20*(v(post)-0.9)))
Rd d dr 1k
Cd dr 0 10f
Bpu g_pu 0 V=1.8*(1-0.25*(1+tanh(20*(v(dr)-0.5)))*(1+tanh(20*(v(en_pu)-0.9))))
Bpd g_pd 0 V=1.8*0.25*(1-tanh(20*(v(dr)-0.5)))*(1+tanh(20*(v(en_pd)-0.9)))
.ends predrv
