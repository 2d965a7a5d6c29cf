* predrv stand-in: d = main and not post, smooth for convergence (bench only)
.subckt predrv main post d vp vn units=1
Bd di 0 V=0.45*(1+tanh(20*(v(main)-0.9)))*(1-tanh(20*(v(post)-0.9)))
Rd di d {1k/units}
Cd d 0 {20f*units}
.ends predrv
