v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ESD diodes at the pad} 0 -200 0 0 0.3 0.3 {}
T {5 fingers 10 x 1.2 um, junction perimeter for about 1.3 A forward} 0 -160 0 0 0.2 0.2 {}
T {5 fingers 8 x 1 um, n+ in pwell is denser, so less area} 200 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 0 0 0 {name=D1
model=diode_pd2nw_05v5
area=60
perim=112
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l_d1_k lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l_d1_a lab=pad}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D2
model=diode_pw2nd_05v5
area=40
perim=90
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l_d2_k lab=pad}
C {devices/lab_pin.sym} 200 30 0 0 {name=l_d2_a lab=vss}
T {pad metal} 400 -200 0 0 0.3 0.3 {}
T {est. pad, 60 x 60 um stack and bump-side wiring} 400 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 0 0 0 {name=C1 value=100f}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l_c1_p lab=pad}
C {devices/lab_pin.sym} 400 30 0 0 {name=l_c1_m lab=vss}
T {pad to core strap} 600 -200 0 0 0.3 0.3 {}
T {m5 8 um wide for the driver's DC current, 0.5 Ohm} 600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m5.sym} 600 0 0 0 {name=R1
W=8
L=140
model=res_generic_m5
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l_r1_p lab=pad}
C {devices/lab_pin.sym} 600 30 0 0 {name=l_r1_m lab=core}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 60 0 0 {name=p4 lab=vss}
