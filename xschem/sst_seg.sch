v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up gate nand} -60 -520 0 0 0.4 0.4 {}
T {pull-down gate nor} 540 -520 0 0 0.4 0.4 {}
T {en_pd inverter} 1140 -520 0 0 0.4 0.4 {}
T {pull-up} 1740 -520 0 0 0.4 0.4 {}
T {pull-down} 1740 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=g_pu}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.15 W=1.2 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=en_pu}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 lab=g_pu}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l9 lab=g_pu}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 20 130 0 0 {name=l11 lab=nand_stack}
C {devices/lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 lab=nand_stack}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=en_pu}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 lab=vss}
T {drives the 2 um leg pfet} -160 420 0 0 0.25 0.25 {}
T {d next to the output and en_pu at the rail, so a disabled
slice only ever charges the stack node once.} -160 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.15 W=1.1 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=en_pd_n}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l19 lab=nor_stack}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8 L=0.15 W=1.1 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l21 lab=nor_stack}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=d}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l23 lab=g_pd}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 0 {name=l25 lab=g_pd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=d}
C {devices/lab_pin.sym} 620 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 lab=g_pd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=en_pd_n}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 lab=vss}
T {sized so that g_pu and g_pd
move together when d switches} 440 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 lab=en_pd}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l35 lab=en_pd_n}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l37 lab=en_pd_n}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=en_pd}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vss}
T {static, minimum} 1100 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult="'units'" model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l42 lab=g_pu}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l43 lab=pu_drain}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2000 -200 0 0 {name=R1 W=0.69 L=11.43 model=res_high_po spiceprefix=X mult="'units'"}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l45 lab=pu_drain}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l46 lab=out}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R2 W=0.69 L=11.65 model=res_high_po spiceprefix=X mult="'units'"}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l48 lab=out}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l49 lab=pd_drain}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult="'units'" model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l51 lab=pd_drain}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l52 lab=g_pd}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l54 lab=vss}
T {about 2 kOhm on, a quarter of the leg} 1600 -140 0 0 0.25 0.25 {}
T {about 2 kOhm on, a quarter of the leg} 1600 260 0 0 0.25 0.25 {}
T {body and head about 6 kOhm} 2050 -210 0 0 0.25 0.25 {}
T {body and head about 6 kOhm} 2050 190 0 0 0.25 0.25 {}
T {We use res_high_po rather than res_xhigh_po because the kit's res_xhigh_po model has a voltage
term that turns negative beyond about 30 V, and a DC solve of a large array can settle there.
L is trimmed so that each side reads 8.0 kOhm at tt with 0.45 V across it.
The resistors sit on the pad side of the transistors for ESD and linearity.} 1600 360 0 0 0.25 0.25 {}
C {devices/capa.sym} 2400 0 0 0 {name=C1 value=0.5f m="'units'"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l55 lab=g_pu}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l56 lab=vss}
C {devices/capa.sym} 2600 0 0 0 {name=C2 value=0.5f m="'units'"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l57 lab=g_pd}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l58 lab=vss}
T {est. wire} 2380 -100 0 0 0.25 0.25 {}
T {units is the group's weight in unit slices. Every kit device takes it as mult, so the kit draws
the group's mismatch as one device of that size, and the est. wire takes it as m. The Makefile
declares units=1 on the .subckt line, because xschem writes no parameters on a top-level .subckt.} -160 640 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -40 0 0 {name=p2 lab=en_pu}
C {devices/ipin.sym} -400 -20 0 0 {name=p3 lab=en_pd}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p6 lab=vss}
