v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main inverter} -60 -520 0 0 0.4 0.4 {}
T {post pass gate} 240 -520 0 0 0.4 0.4 {}
T {d = main and not post} 560 -620 0 0 0.4 0.4 {}
T {en_pd inverter} 1140 -520 0 0 0.4 0.4 {}
T {g_pu nand} 1460 -520 0 0 0.4 0.4 {}
T {g_pd nor} 2060 -620 0 0 0.4 0.4 {}
T {input cap, threshold near vdd/2} -160 -140 0 0 0.25 0.25 {}
T {minimum, sets input cap} -160 260 0 0 0.25 0.25 {}
T {The pass gate stands in for the inverter in the post path. Its nfet is drawn
at L=0.27 so that both paths reach g_pu and g_pd within 4 ps of each other at tt.} 200 500 0 0 0.25 0.25 {}
T {Both stack orders in parallel, so either input sees the same pull-up.
Standard-Vt nfets keep the threshold near vdd/2 for slow input edges.} 560 500 0 0 0.25 0.25 {}
T {static} 1140 260 0 0 0.25 0.25 {}
T {drives the 2 um leg pfet} 1460 480 0 0 0.25 0.25 {}
T {Output stages are sized so that g_pu and g_pd
switch within 2 ps of each other on both edges.} 1900 500 0 0 0.25 0.25 {}
T {est. wire} 2680 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M2 L=0.15 W=0.78 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=main}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=main_inv}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=main_inv}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=main}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=post}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 lab=post_pass}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M3 L=0.27 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 0 {name=l13 lab=post}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=post_pass}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=main_inv}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l19 lab=d_stack1}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=d_stack1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=post_pass}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=d}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l26 lab=post_pass}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l27 lab=d_stack2}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l29 lab=d_stack2}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=main_inv}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l31 lab=d}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l33 lab=d}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=main_inv}
C {devices/lab_pin.sym} 620 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M6 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l37 lab=d}
C {devices/lab_pin.sym} 880 200 0 0 {name=l38 lab=post_pass}
C {devices/lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l42 lab=en_pd}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l43 lab=en_pd_inv}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l45 lab=en_pd_inv}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 lab=en_pd}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M15 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l50 lab=d}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l51 lab=g_pu}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M16 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l54 lab=en_pu}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l55 lab=g_pu}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M13 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l57 lab=g_pu}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l58 lab=d}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l59 lab=pu_stack}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M14 L=0.15 W=0.85 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l61 lab=pu_stack}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l62 lab=en_pu}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=M19 L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -430 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l66 lab=en_pd_inv}
C {devices/lab_pin.sym} 2120 -370 0 0 {name=l67 lab=pd_stack}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M20 L=0.15 W=1.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l69 lab=pd_stack}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l70 lab=d}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l71 lab=g_pd}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 200 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l73 lab=g_pd}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l74 lab=d}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l77 lab=g_pd}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l78 lab=en_pd_inv}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l80 lab=vss}
C {devices/capa.sym} 2700 0 0 0 {name=C1 value=0.5f}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l81 lab=g_pu}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l82 lab=vss}
C {devices/capa.sym} 2900 0 0 0 {name=C2 value=0.5f}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l83 lab=g_pd}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l84 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=main}
C {devices/ipin.sym} -400 -40 0 0 {name=p2 lab=post}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=en_pu}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=en_pd}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=g_pu}
C {devices/opin.sym} -400 40 0 0 {name=p6 lab=g_pd}
C {devices/iopin.sym} -400 60 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss}
