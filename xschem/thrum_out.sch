v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide for low zin,cg and 21 ma peaks} -330 230 0 0 0.2 0.2 {}
T {l 0.18 against dibl, bias replica is four fingers} -330 250 0 0 0.2 0.2 {}
T {as wide as m1 for its headroom at ss_cold} -330 30 0 0 0.2 0.2 {}
T {tunes the secondary with the source capacitance, set above 2.4 ghz for ss} 560 180 0 0 0.2 0.2 {}
T {c2's second unit, turned so each side carries one bottom plate} 640 200 0 0 0.2 0.2 {}
T {0.48 pf across the drains with the devices} 760 20 0 0 0.2 0.2 {}
T {cd's second unit, turned; two of 10.08 um hold one of 14.33 um} 840 40 0 0 0.2 0.2 {}
T {rf ground for the gate bias} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2p L=0.15 W=250 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1p L=0.18 W=250 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2n L=0.15 W=250 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1n L=0.18 W=250 nf=50 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 130 0 0 {name=C2 model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 130 0 0 {name=C2r model=cap_mim_m3_1 W=17.2 L=17.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -30 0 0 {name=Cd model=cap_mim_m3_1 W=10.08 L=10.08 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -30 0 0 {name=Cdr model=cap_mim_m3_1 W=10.08 L=10.08 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 130 0 0 {name=Cg1 model=cap_mim_m3_1 W=20 L=20 MF=6 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 130 0 0 {name=Cg2 model=cap_mim_m3_1 W=20 L=20 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=vg2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ap}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=vg1}
C {devices/lab_pin.sym} 20 170 0 0 {name=l6 lab=ap}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=sp}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=vg2}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l10 lab=dn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 lab=an}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 lab=vg1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l14 lab=an}
C {devices/lab_pin.sym} 320 230 0 0 {name=l15 lab=sn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 600 100 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 600 160 0 0 {name=l18 lab=sn}
C {devices/lab_pin.sym} 680 100 0 0 {name=l25 lab=sn}
C {devices/lab_pin.sym} 680 160 0 0 {name=l26 lab=sp}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l19 lab=dp}
C {devices/lab_pin.sym} 800 0 0 0 {name=l20 lab=dn}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l28 lab=dp}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l21 lab=vg1}
C {devices/lab_pin.sym} 1000 160 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l23 lab=vg2}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l24 lab=vss}
C {devices/ipin.sym} -400 -180 0 0 {name=p1 lab=sp}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=sn}
C {devices/opin.sym} -400 -140 0 0 {name=p3 lab=dp}
C {devices/opin.sym} -400 -120 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=vg1}
C {devices/ipin.sym} -400 -80 0 0 {name=p6 lab=vg2}
C {devices/iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
