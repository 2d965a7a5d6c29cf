v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up} -60 -320 0 0 0.4 0.4 {}
T {pull-down} -60 280 0 0 0.4 0.4 {}
T {about 2 kOhm on, a quarter of the leg} -220 -140 0 0 0.25 0.25 {}
T {about 2 kOhm on, a quarter of the leg} -220 260 0 0 0.25 0.25 {}
T {body and head about 6 kOhm} 230 -210 0 0 0.25 0.25 {}
T {body and head about 6 kOhm} 230 190 0 0 0.25 0.25 {}
T {We use res_high_po rather than res_xhigh_po because the kit's res_xhigh_po model has a voltage
term that turns negative beyond about 30 V, and a DC solve of a large array can settle there.
L is trimmed so that each side reads 8.0 kOhm at tt with 0.45 V across it.
The resistors sit on the pad side of the transistors for ESD and linearity.} -220 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=g_pu}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 lab=pu_drain}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=0.69 L=11.43 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l5 lab=pu_drain}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R2 W=0.69 L=11.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l8 lab=out}
C {devices/lab_pin.sym} 200 230 0 0 {name=l9 lab=pd_drain}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l11 lab=pd_drain}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 lab=g_pd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l14 lab=vss}
C {devices/ipin.sym} -400 -60 0 0 {name=p1 lab=g_pu}
C {devices/ipin.sym} -400 -40 0 0 {name=p2 lab=g_pd}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 0 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vss}
