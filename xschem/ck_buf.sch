v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shared input stage} -20 -360 0 0 0.25 0.25 {}
T {drives three branch inputs} -20 -340 0 0 0.25 0.25 {}
T {p to n 2.7, equal rise and fall} -20 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck_in}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=ckm}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=ckm}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ck_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {est. wire, star to branches} 180 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 0 0 0 {name=C1 value=8f}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=ckm}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
T {branch A} 380 -360 0 0 0.25 0.25 {}
T {4 retime clocks, delay_mux, wire} 380 -340 0 0 0.25 0.25 {}
T {18/7.5 um, 63 ps edges} 380 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l12 lab=ckm}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l13 lab=ck_a}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=ck_a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 lab=ckm}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 lab=vss}
T {est. wire} 580 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 600 0 0 0 {name=C2 value=20f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=ck_a}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=vss}
T {branch B, same as A} 780 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M5 L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l22 lab=ckm}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l23 lab=ck_b}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=ck_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=ckm}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vss}
T {est. wire} 980 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 1000 0 0 0 {name=C3 value=20f}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l29 lab=ck_b}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l30 lab=vss}
T {branch C, same as A} 1180 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M7 L=0.15 W=18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l32 lab=ckm}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l33 lab=ck_c}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l35 lab=ck_c}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=ckm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l38 lab=vss}
T {est. wire} 1380 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 0 0 0 {name=C4 value=20f}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l39 lab=ck_c}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l40 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=ck_in}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=ck_a}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=ck_b}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=ck_c}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vss}
