v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main inverter} -60 -520 0 0 0.4 0.4 {}
T {main buffer} 240 -520 0 0 0.4 0.4 {}
T {post inverter} 540 -520 0 0 0.4 0.4 {}
T {post pass gate} 840 -520 0 0 0.4 0.4 {}
T {d_n = nand(main, not post)} 1140 -520 0 0 0.4 0.4 {}
T {d buffer} 1740 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.9 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=main}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=main_inv}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=main_inv}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=main}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {threshold near vdd/2} -160 -140 0 0 0.25 0.25 {}
T {minimum, sets input cap} -160 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=0.55 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=main_inv}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=main_buf}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=main_buf}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=main_inv}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M6 L=0.15 W=0.9 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 lab=post}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 lab=post_inv}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l21 lab=post_inv}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=post}
C {devices/lab_pin.sym} 620 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 lab=vss}
T {same as main inverter} 500 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 lab=post_inv}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l27 lab=post_pass}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 lab=post_inv}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 lab=post_pass}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
T {Both pins see the same minimum inverter, so up_main and dn_main carry equal loads.
The main buffer gives the main path its extra inversion, and the always-on pass gate gives
the post path the same delay. The buffer's pfet width sets the match.} -160 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M13 L=0.15 W=0.9 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 lab=main_buf}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l35 lab=d_n}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M14 L=0.15 W=0.9 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l38 lab=post_pass}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l39 lab=d_n}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M9 L=0.15 W=0.53 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l41 lab=d_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=main_buf}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l43 lab=core_stack1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M10 L=0.15 W=0.53 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l45 lab=core_stack1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l46 lab=post_pass}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M11 L=0.15 W=0.53 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l49 lab=d_n}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l50 lab=post_pass}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l51 lab=core_stack2}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M12 L=0.15 W=0.53 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l53 lab=core_stack2}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l54 lab=main_buf}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l56 lab=vss}
T {Two stacks in opposite order, so either input
sees the same pull-down whichever one is tied.
Stacks of 0.53 um set the rising d edge against the falling one,
so that the slices' faster rise is taken back.} 1140 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M16 L=0.15 W=1.1 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l58 lab=d_n}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l59 lab=d_1}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M15 L=0.15 W=0.55 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l61 lab=d_1}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l62 lab=d_n}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M18 L=0.15 W=3.4 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l66 lab=d_1}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l67 lab=d_2}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l69 lab=d_2}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l70 lab=d_1}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M20 L=0.15 W=11.0 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l74 lab=d_2}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l75 lab=d}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=M19 L=0.15 W=5.0 nf=1 mult="'units'" model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l77 lab=d}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l78 lab=d_2}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l80 lab=vss}
T {Three inverters taper up to the data input of 31 slices.
The main arrays take four in parallel (units=4), passed to every device's mult.} 1740 560 0 0 0.25 0.25 {}
C {devices/capa.sym} 2800 0 0 0 {name=C1 value=0.5f m="'units'"}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l81 lab=d_1}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 3000 0 0 0 {name=C2 value=1f m="'units'"}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l83 lab=d_2}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l84 lab=vss}
T {est. wire} 2780 -100 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=main}
C {devices/ipin.sym} -400 -40 0 0 {name=p2 lab=post}
C {devices/opin.sym} -400 -20 0 0 {name=p3 lab=d}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vss}
