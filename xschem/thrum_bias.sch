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
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {static input, minimum length} 45 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l8 lab=vss}
T {static input, minimum length} 445 -345 0 0 0.2 0.2 {}
T {constant-gm core and start-up} -100 -50 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=MC1 L=5.5 W=88 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 80 0 1 {name=l10 lab=vn}
C {devices/lab_pin.sym} -20 50 0 0 {name=l11 lab=vp}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 lab=vdd}
T {lvt to fit 1.62 v, 484 um2 for matching} 45 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=MC2 L=5.5 W=88 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 80 0 1 {name=l14 lab=vp}
C {devices/lab_pin.sym} 380 50 0 0 {name=l15 lab=vp}
C {devices/lab_pin.sym} 420 50 0 1 {name=l16 lab=vdd}
T {matched to mc1} 445 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MC3 L=4 W=64 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l17 lab=vn}
C {devices/lab_pin.sym} 820 80 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 50 0 0 {name=l19 lab=vn}
C {devices/lab_pin.sym} 820 50 0 1 {name=l20 lab=vss}
T {vov near 0.2 v, 256 um2 for matching} 845 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MC4 L=4 W=256 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l21 lab=vp}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l22 lab=vr}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l23 lab=vn}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l24 lab=vss}
T {k = 4, same fingers as mc3} 1245 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 50 0 0 {name=RC0 W=8 L=27.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 20 0 1 {name=l25 lab=vr}
C {devices/lab_pin.sym} 1600 80 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l27 lab=vss}
T {72 ua in each branch, so the core settles in 0.1 us} 1645 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 50 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l29 lab=vp}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l31 lab=vdd}
T {switch, holds core off} 2045 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l32 lab=vn}
C {devices/lab_pin.sym} 20 280 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 250 0 0 {name=l34 lab=enb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l35 lab=vss}
T {switch, holds core off} 45 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MU1 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 280 0 1 {name=l37 lab=kick}
C {devices/lab_pin.sym} 380 250 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 420 250 0 1 {name=l39 lab=vdd}
T {weak pull-up, about 1 ua} 445 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MU2 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l40 lab=kick}
C {devices/lab_pin.sym} 820 280 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 780 250 0 0 {name=l42 lab=vn}
C {devices/lab_pin.sym} 820 250 0 1 {name=l43 lab=vss}
T {overrides mu1 once vn is up} 845 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MU3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l44 lab=vp}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l45 lab=vn}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l46 lab=kick}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l47 lab=vss}
T {injects start current, sized for the core's 10 pf} 1245 205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 250 0 0 {name=MU4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l48 lab=kick}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l51 lab=vss}
T {holds kick low when off} 1645 205 0 0 0.2 0.2 {}
T {current reference, vn across rv} -100 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MA1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l52 lab=da}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 lab=ta}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=sa}
C {devices/lab_pin.sym} 20 600 0 1 {name=l55 lab=vss}
T {offset small against vn} 45 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=MA2 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l56 lab=oa}
C {devices/lab_pin.sym} 420 630 0 1 {name=l57 lab=ta}
C {devices/lab_pin.sym} 380 600 0 0 {name=l58 lab=vn}
C {devices/lab_pin.sym} 420 600 0 1 {name=l59 lab=vss}
T {matched to ma1} 445 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MA3 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 820 630 0 1 {name=l61 lab=da}
C {devices/lab_pin.sym} 780 600 0 0 {name=l62 lab=da}
C {devices/lab_pin.sym} 820 600 0 1 {name=l63 lab=vdd}
T {ota load} 845 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MA4 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l65 lab=oa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=da}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l67 lab=vdd}
T {ota load} 1245 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MA5 L=4 W=32 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l68 lab=ta}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 lab=vn}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l71 lab=vss}
T {tail, half of mc3, slews oa in 0.2 us} 1645 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MA6 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l73 lab=sa}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l74 lab=oa}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l75 lab=vdd}
T {50 ua into rv, 64 um2 against mg1} 2045 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RV W=1 L=44.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l76 lab=sa}
C {devices/lab_pin.sym} 0 830 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 lab=vss}
T {vn / rv = 50 ua} 45 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l80 lab=oa}
C {devices/lab_pin.sym} 380 800 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 420 800 0 1 {name=l82 lab=vdd}
T {switch, mirrors off} 445 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=CA model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 800 830 0 1 {name=l84 lab=oa}
T {dominant pole of the reference loop} 845 755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MD1 L=2 W=5.12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l86 lab=vbdet}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l87 lab=oa}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l88 lab=vdd}
T {about 8 ua for the detector} 1245 755 0 0 0.2 0.2 {}
T {vg1} -100 1050 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1150 0 0 {name=MG1 L=2 W=384 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l90 lab=vg1}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l91 lab=oa}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l92 lab=vdd}
T {12 times ma6, 600 ua into the replica} 45 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=MG2 L=0.15 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l93 lab=vg1}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l94 lab=rep}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l95 lab=vg2}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l96 lab=vss}
T {12 m2 fingers, in triode at this vg1} 445 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1150 0 0 {name=MG3 L=0.18 W=60 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1120 0 1 {name=l97 lab=rep}
C {devices/lab_pin.sym} 820 1180 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 780 1150 0 0 {name=l99 lab=vg1}
C {devices/lab_pin.sym} 820 1150 0 1 {name=l100 lab=vss}
T {12 m1 fingers at l 0.18, its area sets the output-stage spread} 845 1105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1150 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1120 0 1 {name=l101 lab=vg1}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1180 1150 0 0 {name=l103 lab=enb}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l104 lab=vss}
T {switch, output stage off} 1245 1105 0 0 0.2 0.2 {}
T {header replica and cap} -100 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MR1 L=0.15 W=33.3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l106 lab=vdr}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l107 lab=vhdr}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l108 lab=vdd}
T {header / 24, its area sets most of the predriver spread} 45 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MR2 L=0.35 W=66.7 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l109 lab=vdr}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l110 lab=vs}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l111 lab=vgr}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l112 lab=vdd}
T {inverter pmos / 12} 445 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MR3 L=0.15 W=35.4 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l113 lab=vmr}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l115 lab=vgr}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l116 lab=vss}
T {inverter nmos / 12, wider by rt's current} 845 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=RFR W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 1 {name=l117 lab=vmr}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l118 lab=vgr}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l119 lab=vss}
T {as rf} 1245 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=RUR W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 1 {name=l120 lab=vdr}
C {devices/lab_pin.sym} 1600 1530 0 1 {name=l121 lab=vgr}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l122 lab=vss}
T {as rup} 1645 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=RS W=2 L=42 model=res_high_po spiceprefix=X mult=16}
C {devices/lab_pin.sym} 2000 1470 0 1 {name=l123 lab=vs}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l124 lab=vmr}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l125 lab=vss}
T {16 units of rt, 0.2 v at the cap} 2045 1455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RT W=2 L=42 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l126 lab=vt}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l127 lab=vmr}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l128 lab=vss}
T {one unit, carries the target} 45 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1700 0 0 {name=MT1 L=2 W=2.04 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l130 lab=vt}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l131 lab=oa}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l132 lab=vdd}
T {resistor-reference share of the cap} 445 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1700 0 0 {name=MT2 L=5.5 W=26 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 820 1730 0 1 {name=l134 lab=vt}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l135 lab=vp}
C {devices/lab_pin.sym} 820 1700 0 1 {name=l136 lab=vdd}
T {constant-gm share of the cap} 845 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1700 0 0 {name=MS9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1220 1730 0 1 {name=l138 lab=sv}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l139 lab=enb}
C {devices/lab_pin.sym} 1220 1700 0 1 {name=l140 lab=vdd}
T {switch, no supply share when off} 1245 1655 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1700 0 0 {name=RV2 W=0.69 L=381 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l141 lab=sv}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l142 lab=vt}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l143 lab=vss}
T {supply share, raises the cap 9% from 1.62 to 1.98 v at ss} 1645 1655 0 0 0.2 0.2 {}
T {header error amplifier} -100 1950 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2050 0 0 {name=MK1 L=10 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 1 {name=l144 lab=dk}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l145 lab=tk}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l146 lab=vt}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l147 lab=vss}
T {400 um2, offset well below the 0.2 v across rs} 45 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2050 0 0 {name=MK2 L=10 W=40 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2020 0 1 {name=l148 lab=sh}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l149 lab=tk}
C {devices/lab_pin.sym} 380 2050 0 0 {name=l150 lab=vs}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l151 lab=vss}
T {matched to mk1} 445 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2050 0 0 {name=MK3 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2020 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 820 2080 0 1 {name=l153 lab=dk}
C {devices/lab_pin.sym} 780 2050 0 0 {name=l154 lab=dk}
C {devices/lab_pin.sym} 820 2050 0 1 {name=l155 lab=vdd}
T {load, 32 um2, mirror pole above 10 mhz} 845 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2050 0 0 {name=MK4 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2020 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l157 lab=sh}
C {devices/lab_pin.sym} 1180 2050 0 0 {name=l158 lab=dk}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l159 lab=vdd}
T {matched to mk3} 1245 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2050 0 0 {name=MK5 L=4 W=17.8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2020 0 1 {name=l160 lab=tk}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l162 lab=vn}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l163 lab=vss}
T {tail, 20 ua, slews cc out of the rail} 1645 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2050 0 0 {name=MK6 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2020 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l165 lab=vhdr}
C {devices/lab_pin.sym} 1980 2050 0 0 {name=l166 lab=sh}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l167 lab=vdd}
T {output, small gate for the second pole} 2045 2005 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=MK7 L=4 W=35.4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l168 lab=vhdr}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l170 lab=vn}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l171 lab=vss}
T {output sink, 40 ua, sets the second pole} 45 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2250 0 0 {name=RZ W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l172 lab=sh}
C {devices/lab_pin.sym} 400 2280 0 1 {name=l173 lab=cz}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l174 lab=vss}
T {moves the miller zero into the left half} 445 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2250 0 0 {name=CC model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2220 0 1 {name=l175 lab=cz}
C {devices/lab_pin.sym} 800 2280 0 1 {name=l176 lab=vhdr}
T {3.5 pf, 60 deg at ff_cold} 845 2205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2250 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l178 lab=vhdr}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l179 lab=en}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l180 lab=vdd}
T {switch, predriver off} 1245 2205 0 0 0.2 0.2 {}
T {header release once vg1 is up} -100 2500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MQ1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l182 lab=rdy}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l183 lab=en}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l184 lab=vdd}
T {holds rdy high when off} 45 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2600 0 0 {name=MQ2 L=10 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l186 lab=rdy}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l187 lab=enb}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l188 lab=vdd}
T {keeper until the reference is up} 445 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2600 0 0 {name=MQ3 L=2 W=3.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l190 lab=rdy}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l191 lab=oa}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l192 lab=vdd}
T {threshold, about 8 ua} 845 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MQ4 L=0.18 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l193 lab=rdy}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l195 lab=vg1}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l196 lab=vss}
T {m1 fingers at l 0.18, 40 ua once vg1 is up} 1245 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2600 0 0 {name=MQ5 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l198 lab=hold}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l199 lab=rdy}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l200 lab=vdd}
T {minimum inverter} 1645 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2600 0 0 {name=MQ6 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l201 lab=hold}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l203 lab=rdy}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l204 lab=vss}
T {minimum inverter} 2045 2555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MQ7 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l206 lab=vhdr}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l207 lab=hold}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l208 lab=vdd}
T {holds vhdr at vdd, stronger than mk7} 45 2755 0 0 0.2 0.2 {}
T {supply-tracking vg2} -100 3050 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3150 0 0 {name=MB1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l209 lab=db}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l210 lab=tb}
C {devices/lab_pin.sym} -20 3150 0 0 {name=l211 lab=vn}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l212 lab=vss}
T {weak inversion, low vgs for headroom} 45 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3150 0 0 {name=MB2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3120 0 1 {name=l213 lab=ob}
C {devices/lab_pin.sym} 420 3180 0 1 {name=l214 lab=tb}
C {devices/lab_pin.sym} 380 3150 0 0 {name=l215 lab=sb}
C {devices/lab_pin.sym} 420 3150 0 1 {name=l216 lab=vss}
T {matched to mb1} 445 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3150 0 0 {name=MB3 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3120 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 820 3180 0 1 {name=l218 lab=db}
C {devices/lab_pin.sym} 780 3150 0 0 {name=l219 lab=db}
C {devices/lab_pin.sym} 820 3150 0 1 {name=l220 lab=vdd}
T {ota load} 845 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3150 0 0 {name=MB4 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1220 3180 0 1 {name=l222 lab=ob}
C {devices/lab_pin.sym} 1180 3150 0 0 {name=l223 lab=db}
C {devices/lab_pin.sym} 1220 3150 0 1 {name=l224 lab=vdd}
T {ota load} 1245 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3150 0 0 {name=MB5 L=4 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3120 0 1 {name=l225 lab=tb}
C {devices/lab_pin.sym} 1620 3180 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1580 3150 0 0 {name=l227 lab=vn}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l228 lab=vss}
T {tail, 9 ua from mc3} 1645 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3150 0 0 {name=MB6 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3120 0 1 {name=l229 lab=vg2}
C {devices/lab_pin.sym} 2020 3180 0 1 {name=l230 lab=sb}
C {devices/lab_pin.sym} 1980 3150 0 0 {name=l231 lab=ob}
C {devices/lab_pin.sym} 2020 3150 0 1 {name=l232 lab=vss}
T {lvt follower, gate fits under 1.62 v} 2045 3105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3350 0 0 {name=RA W=1 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3320 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 0 3380 0 1 {name=l234 lab=vg2}
C {devices/lab_pin.sym} -20 3350 0 0 {name=l235 lab=vss}
T {drop = ra times follower current} 45 3305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3350 0 0 {name=RB W=1 L=368 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 3320 0 1 {name=l236 lab=sb}
C {devices/lab_pin.sym} 400 3380 0 1 {name=l237 lab=nb}
C {devices/lab_pin.sym} 380 3350 0 0 {name=l238 lab=vss}
T {vg2 = vdd - ra vn / rb, about 10 mv} 445 3305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3350 0 0 {name=MS7 L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3320 0 1 {name=l239 lab=nb}
C {devices/lab_pin.sym} 820 3380 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 780 3350 0 0 {name=l241 lab=en}
C {devices/lab_pin.sym} 820 3350 0 1 {name=l242 lab=vss}
T {switch, wide so it adds little to rb} 845 3305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3350 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3320 0 1 {name=l243 lab=ob}
C {devices/lab_pin.sym} 1200 3380 0 1 {name=l244 lab=vss}
T {loop compensation} 1245 3305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3350 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3320 0 1 {name=l245 lab=ob}
C {devices/lab_pin.sym} 1620 3380 0 1 {name=l246 lab=vss}
C {devices/lab_pin.sym} 1580 3350 0 0 {name=l247 lab=enb}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l248 lab=vss}
T {switch, follower off} 1645 3305 0 0 0.2 0.2 {}
