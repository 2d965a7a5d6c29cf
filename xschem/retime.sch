v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock inverter} -20 -360 0 0 0.25 0.25 {}
T {wide, ckb opens the slave pfet} -20 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {master pass gate} 180 -360 0 0 0.25 0.25 {}
T {3/2 um, charges the wide master inverter for short setup} 180 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l11 lab=m1}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=m1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {master inverter} 380 -360 0 0 0.25 0.25 {}
T {6/3 um, drives s1 through the slave gate} 380 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M5 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=m1}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 lab=m2}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=m1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {master keeper, on while ck high} 580 -560 0 0 0.25 0.25 {}
T {minimum width, weak} 580 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 lab=m2}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l27 lab=mkp}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l29 lab=mkp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l31 lab=m1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=m1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=mkn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l37 lab=mkn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=m2}
C {devices/lab_pin.sym} 620 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l40 lab=vss}
T {slave pass gate} 780 -360 0 0 0.25 0.25 {}
T {4/4 um, nfet gate on ck directly} 780 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l41 lab=m2}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=ckb}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l43 lab=s1}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l45 lab=m2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 820 30 0 0 {name=l47 lab=s1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 lab=vss}
T {slave inverter, feeds keeper only} 980 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l50 lab=s1}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l51 lab=s2}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 lab=s2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l54 lab=s1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 lab=vss}
T {slave keeper, on while ck low} 1180 -560 0 0 0.25 0.25 {}
T {minimum width, weak} 1180 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l58 lab=s2}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l59 lab=skp}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l61 lab=skp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l62 lab=ck}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l63 lab=s1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=skn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l69 lab=skn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=s2}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l72 lab=vss}
T {output buffer} 1380 -360 0 0 0.25 0.25 {}
T {drives a delay_mux input or a retime d} 1380 -340 0 0 0.25 0.25 {}
T {Equal widths skew the threshold low, so q falls as soon as s1 has risen through the nfet of the slave gate.} 1380 -320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M19 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l75 lab=q}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M20 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l78 lab=s1}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l80 lab=vss}
T {est. wire} 1580 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 1600 0 0 0 {name=C1 value=4f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l82 lab=vss}
T {est. wire} 1780 -80 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 0 0 0 {name=C2 value=1f}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l83 lab=m2}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l84 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=C3 value=1f}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l85 lab=s1}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l86 lab=vss}
C {devices/capa.sym} 2200 0 0 0 {name=C4 value=1f}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l87 lab=ckb}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l88 lab=vss}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
