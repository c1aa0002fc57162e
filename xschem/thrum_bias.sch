v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p2 lab=vg1}
C {devices/opin.sym} -400 -260 0 0 {name=p3 lab=vg2}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=vhdr}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=vbdet}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
T {enable} -100 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {static input, minimum length} 45 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {static input, minimum length} 45 -175 0 0 0.2 0.2 {}
T {constant-gm core} 580 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -300 0 0 {name=MC1 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l10 lab=vp}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l11 lab=vn}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l12 lab=vdd}
T {lvt to fit 1.62 v, long for output resistance} 725 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -300 0 0 {name=MC2 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 -330 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l15 lab=vp}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l16 lab=vdd}
T {matched to mc1} 1065 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -130 0 0 {name=MC3 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l17 lab=vn}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l20 lab=vss}
T {vov near 0.2 v cancels vt drift in vn} 725 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -130 0 0 {name=MC4 L=2 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l21 lab=vp}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l22 lab=vn}
C {devices/lab_pin.sym} 1040 -100 0 1 {name=l23 lab=vr}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l24 lab=vss}
T {k = 4, same fingers as mc3} 1065 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 40 0 0 {name=RC0 W=1 L=27.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l25 lab=vr}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l27 lab=vss}
T {sets about 9 ua} 1070 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -300 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -330 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1340 -300 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 1380 -270 0 1 {name=l30 lab=vp}
C {devices/lab_pin.sym} 1380 -300 0 1 {name=l31 lab=vdd}
T {switch, holds core off} 1405 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -130 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -160 0 1 {name=l32 lab=vn}
C {devices/lab_pin.sym} 1340 -130 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 1380 -100 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1380 -130 0 1 {name=l35 lab=vss}
T {switch, holds core off} 1405 -175 0 0 0.2 0.2 {}
T {start-up} 1770.0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1870.0 -300 0 0 {name=MU1 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1890.0 -330 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1850.0 -300 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 1890.0 -270 0 1 {name=l38 lab=kick}
C {devices/lab_pin.sym} 1890.0 -300 0 1 {name=l39 lab=vdd}
T {weak pull-up, about 1 ua} 1915.0 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1870.0 -130 0 0 {name=MU2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1890.0 -160 0 1 {name=l40 lab=kick}
C {devices/lab_pin.sym} 1850.0 -130 0 0 {name=l41 lab=vn}
C {devices/lab_pin.sym} 1890.0 -100 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1890.0 -130 0 1 {name=l43 lab=vss}
T {overrides mu1 once vn is up} 1915.0 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2210.0 -300 0 0 {name=MU3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2230.0 -330 0 1 {name=l44 lab=vp}
C {devices/lab_pin.sym} 2190.0 -300 0 0 {name=l45 lab=kick}
C {devices/lab_pin.sym} 2230.0 -270 0 1 {name=l46 lab=vn}
C {devices/lab_pin.sym} 2230.0 -300 0 1 {name=l47 lab=vss}
T {injects start current} 2255.0 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2210.0 -130 0 0 {name=MU4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2230.0 -160 0 1 {name=l48 lab=kick}
C {devices/lab_pin.sym} 2190.0 -130 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 2230.0 -100 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2230.0 -130 0 1 {name=l51 lab=vss}
T {holds kick low when off} 2255.0 -175 0 0 0.2 0.2 {}
T {current reference, vn across rv} -100 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MA1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l52 lab=da}
C {devices/lab_pin.sym} -20 300 0 0 {name=l53 lab=sa}
C {devices/lab_pin.sym} 20 330 0 1 {name=l54 lab=ta}
C {devices/lab_pin.sym} 20 300 0 1 {name=l55 lab=vss}
T {weak inversion, low vgs for headroom} 45 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 300 0 0 {name=MA2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 270 0 1 {name=l56 lab=oa}
C {devices/lab_pin.sym} 320 300 0 0 {name=l57 lab=vn}
C {devices/lab_pin.sym} 360 330 0 1 {name=l58 lab=ta}
C {devices/lab_pin.sym} 360 300 0 1 {name=l59 lab=vss}
T {matched to ma1} 385 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 130 0 0 {name=MA3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 130 0 0 {name=l61 lab=da}
C {devices/lab_pin.sym} 20 160 0 1 {name=l62 lab=da}
C {devices/lab_pin.sym} 20 130 0 1 {name=l63 lab=vdd}
T {ota load} 45 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 130 0 0 {name=MA4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 100 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 320 130 0 0 {name=l65 lab=da}
C {devices/lab_pin.sym} 360 160 0 1 {name=l66 lab=oa}
C {devices/lab_pin.sym} 360 130 0 1 {name=l67 lab=vdd}
T {ota load} 385 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 170.0 470 0 0 {name=MA5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190.0 440 0 1 {name=l68 lab=ta}
C {devices/lab_pin.sym} 150.0 470 0 0 {name=l69 lab=vn}
C {devices/lab_pin.sym} 190.0 500 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 190.0 470 0 1 {name=l71 lab=vss}
T {tail, copy of mc3} 215.0 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 130 0 0 {name=MA6 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 100 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 660 130 0 0 {name=l73 lab=oa}
C {devices/lab_pin.sym} 700 160 0 1 {name=l74 lab=sa}
C {devices/lab_pin.sym} 700 130 0 1 {name=l75 lab=vdd}
T {carries 25 ua into rv} 725 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 340 0 0 {name=RV W=1 L=92.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 310 0 1 {name=l76 lab=sa}
C {devices/lab_pin.sym} 700 370 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 680 340 0 0 {name=l78 lab=vss}
T {vn / rv = 25 ua} 730 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 130 0 0 {name=CA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l80 lab=oa}
T {dominant pole of the loop} 1050 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 340 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1000 340 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l83 lab=oa}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l84 lab=vdd}
T {switch, mirrors off} 1065 295 0 0 0.2 0.2 {}
T {vg1, vhdr and vbdet} 1260 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 130 0 0 {name=MG1 L=1 W=64 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l86 lab=oa}
C {devices/lab_pin.sym} 1380 160 0 1 {name=l87 lab=vg1}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l88 lab=vdd}
T {8 times ma6, 200 ua into the replica} 1405 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MG2 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l89 lab=vg1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l90 lab=vg2}
C {devices/lab_pin.sym} 1380 330 0 1 {name=l91 lab=rep}
C {devices/lab_pin.sym} 1380 300 0 1 {name=l92 lab=vss}
T {four m2 fingers, in triode at this vg1} 1405 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 470 0 0 {name=MG3 L=0.18 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l93 lab=rep}
C {devices/lab_pin.sym} 1340 470 0 0 {name=l94 lab=vg1}
C {devices/lab_pin.sym} 1380 500 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l96 lab=vss}
T {four m1 fingers at l 0.18, m1 / 12.5, for matching} 1405 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 470 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l97 lab=vg1}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l98 lab=enb}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l100 lab=vss}
T {switch, output stage off} 1745 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 130 0 0 {name=MH1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 100 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l102 lab=oa}
C {devices/lab_pin.sym} 2060 160 0 1 {name=l103 lab=nh}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l104 lab=vdd}
T {same as ma6, 25 ua} 2085 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MH2 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 270 0 1 {name=l105 lab=nh}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l106 lab=nh}
C {devices/lab_pin.sym} 2060 330 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2060 300 0 1 {name=l108 lab=vss}
T {mirror unit} 2085 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 130 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 2740 160 0 1 {name=l119 lab=vhdr}
C {devices/lab_pin.sym} 2740 130 0 1 {name=l120 lab=vdd}
T {switch, predriver off} 2765 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 470 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 440 0 1 {name=l121 lab=nh}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l122 lab=enb}
C {devices/lab_pin.sym} 2060 500 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2060 470 0 1 {name=l124 lab=vss}
T {switch, sink off} 2085 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 470 0 0 {name=MD1 L=1 W=2.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 440 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2700 470 0 0 {name=l126 lab=oa}
C {devices/lab_pin.sym} 2740 500 0 1 {name=l127 lab=vbdet}
C {devices/lab_pin.sym} 2740 470 0 1 {name=l128 lab=vdd}
T {about 8 ua for the detector} 2765 425 0 0 0.2 0.2 {}
T {supply-tracking vg2} -100 750 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MB1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l129 lab=db}
C {devices/lab_pin.sym} -20 850 0 0 {name=l130 lab=vn}
C {devices/lab_pin.sym} 20 880 0 1 {name=l131 lab=tb}
C {devices/lab_pin.sym} 20 850 0 1 {name=l132 lab=vss}
T {as ma1} 45 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 850 0 0 {name=MB2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 820 0 1 {name=l133 lab=ob}
C {devices/lab_pin.sym} 320 850 0 0 {name=l134 lab=sb}
C {devices/lab_pin.sym} 360 880 0 1 {name=l135 lab=tb}
C {devices/lab_pin.sym} 360 850 0 1 {name=l136 lab=vss}
T {matched to mb1} 385 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MB3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -20 680 0 0 {name=l138 lab=db}
C {devices/lab_pin.sym} 20 710 0 1 {name=l139 lab=db}
C {devices/lab_pin.sym} 20 680 0 1 {name=l140 lab=vdd}
T {ota load} 45 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 680 0 0 {name=MB4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 650 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 320 680 0 0 {name=l142 lab=db}
C {devices/lab_pin.sym} 360 710 0 1 {name=l143 lab=ob}
C {devices/lab_pin.sym} 360 680 0 1 {name=l144 lab=vdd}
T {ota load} 385 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 170.0 1020 0 0 {name=MB5 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 190.0 990 0 1 {name=l145 lab=tb}
C {devices/lab_pin.sym} 150.0 1020 0 0 {name=l146 lab=vn}
C {devices/lab_pin.sym} 190.0 1050 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 190.0 1020 0 1 {name=l148 lab=vss}
T {tail, copy of mc3} 215.0 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 850 0 0 {name=MB6 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 820 0 1 {name=l149 lab=vg2}
C {devices/lab_pin.sym} 660 850 0 0 {name=l150 lab=ob}
C {devices/lab_pin.sym} 700 880 0 1 {name=l151 lab=sb}
C {devices/lab_pin.sym} 700 850 0 1 {name=l152 lab=vss}
T {lvt follower, gate fits under 1.62 v} 725 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 660 0 0 {name=RA W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 630 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 700 690 0 1 {name=l154 lab=vg2}
C {devices/lab_pin.sym} 680 660 0 0 {name=l155 lab=vss}
T {drop = ra times follower current} 730 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 890 0 0 {name=RB W=1 L=368 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 860 0 1 {name=l159 lab=sb}
C {devices/lab_pin.sym} 1040 920 0 1 {name=l160 lab=nb}
C {devices/lab_pin.sym} 1020 890 0 0 {name=l161 lab=vss}
T {vg2 = vdd - ra vn / rb, about 10 mv} 1070 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1080 0 0 {name=MS7 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1050 0 1 {name=l162 lab=nb}
C {devices/lab_pin.sym} 1000 1080 0 0 {name=l163 lab=en}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 1040 1080 0 1 {name=l165 lab=vss}
T {switch, wide so it adds little to rb} 1065 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 850 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 820 0 1 {name=l166 lab=ob}
C {devices/lab_pin.sym} 1360 880 0 1 {name=l167 lab=vss}
T {loop compensation} 1390 805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1530.0 1020 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1550.0 990 0 1 {name=l168 lab=ob}
C {devices/lab_pin.sym} 1510.0 1020 0 0 {name=l169 lab=enb}
C {devices/lab_pin.sym} 1550.0 1050 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1550.0 1020 0 1 {name=l171 lab=vss}
T {switch, follower off} 1575.0 975 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 700 0 0 {name=MH5 L=2 W=3.23 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 670 0 1 {name=l926 lab=vhdr}
C {devices/lab_pin.sym} 2360 700 0 0 {name=l927 lab=nh}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l928 lab=vss}
C {devices/lab_pin.sym} 2400 700 0 1 {name=l929 lab=vss}
T {mh2 x 0.32, resistor share of the cap} 2425 655 0 0 0.2 0.2 {}
T {header loop} 3000 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MR1 L=0.15 W=27 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l930 lab=vdd}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l931 lab=vhdr}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l932 lab=vdr}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l933 lab=vdd}
T {header / 30, for mr2 and mr4} 3145 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -130 0 0 {name=MR2 L=0.35 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -160 0 1 {name=l934 lab=vdr}
C {devices/lab_pin.sym} 3080 -130 0 0 {name=l935 lab=vgr}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l936 lab=vmr}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l937 lab=vdd}
T {inverter pmos / 20} 3145 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 40 0 0 {name=MR3 L=0.15 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 10 0 1 {name=l938 lab=vmr}
C {devices/lab_pin.sym} 3080 40 0 0 {name=l939 lab=vgr}
C {devices/lab_pin.sym} 3120 70 0 1 {name=l940 lab=vss}
C {devices/lab_pin.sym} 3120 40 0 1 {name=l941 lab=vss}
T {inverter nmos / 20} 3145 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -130 0 0 {name=MR4 L=0.35 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l942 lab=vdr}
C {devices/lab_pin.sym} 3480 -130 0 0 {name=l943 lab=vgr}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l944 lab=sx}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l945 lab=vdd}
T {senses half of mr2} 3545 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 40 0 0 {name=MR5 L=1 W=30 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 10 0 1 {name=l946 lab=sx}
C {devices/lab_pin.sym} 3480 40 0 0 {name=l947 lab=sx}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l948 lab=vss}
C {devices/lab_pin.sym} 3520 40 0 1 {name=l949 lab=vss}
T {holds mr4 drain near vmr} 3545 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 40 0 0 {name=MR6 L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 10 0 1 {name=l950 lab=sy}
C {devices/lab_pin.sym} 3880 40 0 0 {name=l951 lab=sx}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l952 lab=vss}
C {devices/lab_pin.sym} 3920 40 0 1 {name=l953 lab=vss}
T {mr5 / 6, sets the cap} 3945 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 -300 0 0 {name=MR7 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l954 lab=vdd}
C {devices/lab_pin.sym} 3880 -300 0 0 {name=l955 lab=sy}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l956 lab=sy}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l957 lab=vdd}
T {sense load} 3945 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -300 0 0 {name=MR8 L=1 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -330 0 1 {name=l958 lab=vdd}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l959 lab=sy}
C {devices/lab_pin.sym} 4320 -270 0 1 {name=l960 lab=vhdr}
C {devices/lab_pin.sym} 4320 -300 0 1 {name=l961 lab=vdd}
T {as mr7, against mh3 and mh5} 4345 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -130 0 0 {name=RFR W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -160 0 1 {name=l962 lab=vmr}
C {devices/lab_pin.sym} 3300 -100 0 1 {name=l963 lab=vgr}
C {devices/lab_pin.sym} 3280 -130 0 0 {name=l964 lab=vss}
T {as rf} 3330 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 -300 0 0 {name=RUR W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -330 0 1 {name=l965 lab=vdr}
C {devices/lab_pin.sym} 3300 -270 0 1 {name=l966 lab=vgr}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l967 lab=vss}
T {as rup} 3330 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 470 0 0 {name=MH3 L=2 W=6.64 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 440 0 1 {name=l922 lab=vhdr}
C {devices/lab_pin.sym} 2360 470 0 0 {name=l923 lab=vn}
C {devices/lab_pin.sym} 2400 500 0 1 {name=l924 lab=vss}
C {devices/lab_pin.sym} 2400 470 0 1 {name=l925 lab=vss}
T {mc3 x 1.66, constant-gm share of the cap} 2425 425 0 0 0.2 0.2 {}
