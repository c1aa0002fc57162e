v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=test_en}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vbdet}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=det}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=detref}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p8 lab=vss}
T {enable and bias} -100 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=test_en}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=tenb}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {static input, minimum length} 45 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -130 0 0 {name=MEN2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l5 lab=tenb}
C {devices/lab_pin.sym} -20 -130 0 0 {name=l6 lab=test_en}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l8 lab=vss}
T {static input, minimum length} 45 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -300 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l9 lab=vbdet}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l10 lab=test_en}
C {devices/lab_pin.sym} 360 -270 0 1 {name=l11 lab=bd}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l12 lab=vss}
T {bias switch, small drop at 8 ua} 385 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -130 0 0 {name=MS2 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 -160 0 1 {name=l13 lab=bd}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l14 lab=tenb}
C {devices/lab_pin.sym} 360 -100 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 360 -130 0 1 {name=l16 lab=vss}
T {holds the pairs off} 385 -175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 0 {name=MB L=1 W=23.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l17 lab=bd}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l18 lab=bd}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l20 lab=vss}
T {pair's length, 1.18 times as wide: a pair device carries 0.96 of vbdet, 8.1 ua at tt} 725 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -130 0 0 {name=CB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -160 0 1 {name=l21 lab=bd}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l22 lab=vss}
T {large: the gates' charge after a level step moves bd less} 730 -175 0 0 0.2 0.2 {}
T {attenuators} -100 50 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CS1 model=cap_mim_m3_1 W=4.96 L=4.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 1 {name=l23 lab=dp}
C {devices/lab_pin.sym} 0 180 0 1 {name=l24 lab=gp}
T {a = cs / (cs + cp + cgs), about 0.3: the gate swings 0.3 v at p1db, not 0.55 v} 30 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CP1 model=cap_mim_m3_1 W=2.54 L=2.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} 0 350 0 1 {name=l26 lab=vss}
T {small beside the larger md, keeps the drain load near 37 ff} 30 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 130 320 0 0 {name=RB1 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 130 290 0 1 {name=l27 lab=bd}
C {devices/lab_pin.sym} 130 350 0 1 {name=l28 lab=gp}
C {devices/lab_pin.sym} 110 320 0 0 {name=l29 lab=vss}
T {bias feed, short: recentres the gate within 2 ns of a level step} 160 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 150 0 0 {name=CS2 model=cap_mim_m3_1 W=4.96 L=4.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 120 0 1 {name=l30 lab=dn}
C {devices/lab_pin.sym} 340 180 0 1 {name=l31 lab=gn}
T {as cs1} 370 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 320 0 0 {name=CP2 model=cap_mim_m3_1 W=2.54 L=2.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 290 0 1 {name=l32 lab=gn}
C {devices/lab_pin.sym} 340 350 0 1 {name=l33 lab=vss}
T {as cp1} 370 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 470 320 0 0 {name=RB2 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 470 290 0 1 {name=l34 lab=bd}
C {devices/lab_pin.sym} 470 350 0 1 {name=l35 lab=gn}
C {devices/lab_pin.sym} 450 320 0 0 {name=l36 lab=vss}
T {as rb1} 500 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 150 0 0 {name=CS3 model=cap_mim_m3_1 W=4.96 L=4.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 120 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 680 180 0 1 {name=l38 lab=gr1}
T {replica, held at the drain dc level} 710 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 320 0 0 {name=CP3 model=cap_mim_m3_1 W=2.54 L=2.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 1 {name=l39 lab=gr1}
C {devices/lab_pin.sym} 680 350 0 1 {name=l40 lab=vss}
T {as cp1} 710 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 810 320 0 0 {name=RB3 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 810 290 0 1 {name=l41 lab=bd}
C {devices/lab_pin.sym} 810 350 0 1 {name=l42 lab=gr1}
C {devices/lab_pin.sym} 790 320 0 0 {name=l43 lab=vss}
T {as rb1} 840 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 150 0 0 {name=CS4 model=cap_mim_m3_1 W=4.96 L=4.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l45 lab=gr2}
T {replica, held at the drain dc level} 1050 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 320 0 0 {name=CP4 model=cap_mim_m3_1 W=2.54 L=2.54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l46 lab=gr2}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l47 lab=vss}
T {as cp1} 1050 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1150 320 0 0 {name=RB4 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1150 290 0 1 {name=l48 lab=bd}
C {devices/lab_pin.sym} 1150 350 0 1 {name=l49 lab=gr2}
C {devices/lab_pin.sym} 1130 320 0 0 {name=l50 lab=vss}
T {as rb1} 1180 275 0 0 0.2 0.2 {}
T {square-law pair and replica} -100 550 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=MD1 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l51 lab=ad}
C {devices/lab_pin.sym} -20 650 0 0 {name=l52 lab=gp}
C {devices/lab_pin.sym} 20 680 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l54 lab=vss}
T {0.4 ua per square, where square law holds to past p1db; four times the area for offset} 45 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 650 0 0 {name=MD2 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 620 0 1 {name=l55 lab=ad}
C {devices/lab_pin.sym} 320 650 0 0 {name=l56 lab=gn}
C {devices/lab_pin.sym} 360 680 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 360 650 0 1 {name=l58 lab=vss}
T {matched to md1} 385 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 650 0 0 {name=MD3 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 620 0 1 {name=l59 lab=ar}
C {devices/lab_pin.sym} 660 650 0 0 {name=l60 lab=gr1}
C {devices/lab_pin.sym} 700 680 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 700 650 0 1 {name=l62 lab=vss}
T {replica of md1} 725 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 650 0 0 {name=MD4 L=1 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 620 0 1 {name=l63 lab=ar}
C {devices/lab_pin.sym} 1000 650 0 0 {name=l64 lab=gr2}
C {devices/lab_pin.sym} 1040 680 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1040 650 0 1 {name=l66 lab=vss}
T {replica of md2} 1065 605 0 0 0.2 0.2 {}
T {loads and filters} -100 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1050 0 0 {name=RL1 W=4 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1020 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 0 1080 0 1 {name=l68 lab=ad}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l69 lab=vss}
T {larger for the smaller swing: 19 mv at -3 dbm out, 0.4 v left at the top; wide for offset} 30 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1050 0 0 {name=CO1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1020 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 340 1080 0 1 {name=l71 lab=ad}
T {smaller with the larger rl, first pole still near 1 ghz} 370 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1260 0 0 {name=RF1 W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l72 lab=ad}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l73 lab=det}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l74 lab=vss}
T {second pole near 1.5 ghz, keeps 4.8 ghz off the pin} 30 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1260 0 0 {name=CF1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1230 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 340 1290 0 1 {name=l76 lab=det}
T {filter settles in 2 ns} 370 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 1050 0 0 {name=RL2 W=4 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 1020 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 680 1080 0 1 {name=l78 lab=ar}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l79 lab=vss}
T {as rl1} 710 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1050 0 0 {name=CO2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l81 lab=ar}
T {as co1} 1050 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 680 1260 0 0 {name=RF2 W=1 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 1230 0 1 {name=l82 lab=ar}
C {devices/lab_pin.sym} 680 1290 0 1 {name=l83 lab=detref}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l84 lab=vss}
T {as rf1} 710 1215 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1260 0 0 {name=CF2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1020 1290 0 1 {name=l86 lab=detref}
T {as cf1} 1050 1215 0 0 0.2 0.2 {}
