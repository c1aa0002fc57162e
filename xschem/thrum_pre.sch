v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MH L=0.15 W=800 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=vhdr}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=vdi}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {header, 30x mr1 in the bias loop} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=CD model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l5 lab=vdi}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l6 lab=vss}
T {2.5 pf, holds vdi at 2f0} 420 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -250 0 0 {name=MPP L=0.35 W=800 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -280 0 0 {name=l7 lab=vdi}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l8 lab=gp}
C {devices/lab_pin.sym} -380 -220 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} -380 -250 0 0 {name=l10 lab=vdd}
T {lvt l=0.35, the 01v8 stack fails at ss_cold; bulk at vdd lifts vt by the header drop} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -50 0 0 {name=MNP L=0.15 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 -80 0 0 {name=l11 lab=outp}
C {devices/lab_pin.sym} -420 -50 0 0 {name=l12 lab=gp}
C {devices/lab_pin.sym} -380 -20 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -380 -50 0 0 {name=l14 lab=vss}
T {400 um, 9 ma at ss_cold with the header open} -360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 -150 0 0 {name=RFP W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 -180 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} -600 -120 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} -620 -150 0 0 {name=l17 lab=vss}
T {10 k, bias only, settles in 6 ns} -580 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -150 0 0 {name=CCP model=cap_mim_m3_1 W=22.35 L=22.35 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} -800 -120 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} -800 -180 0 0 {name=l19 lab=gp}
T {4 pf, 3x the gate} -780 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=MPN L=0.35 W=800 nf=160 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l20 lab=vdi}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l21 lab=gn}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l23 lab=vdd}
T {lvt l=0.35, the 01v8 stack fails at ss_cold; bulk at vdd lifts vt by the header drop} 440 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MNN L=0.15 W=400 nf=80 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l24 lab=outn}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l25 lab=gn}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 0 {name=l27 lab=vss}
T {400 um, 9 ma at ss_cold with the header open} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -150 0 0 {name=RFN W=0.69 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -180 0 0 {name=l28 lab=gn}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l30 lab=vss}
T {10 k, bias only, settles in 6 ns} 220 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 -150 0 0 {name=CCN model=cap_mim_m3_1 W=22.35 L=22.35 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l31 lab=inn}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l32 lab=gn}
T {4 pf, 3x the gate} 670 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 200 0 0 {name=CNP model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 230 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} -150 170 0 0 {name=l34 lab=gn}
T {118 ff, nulls cgd and the drawn gate-drain wiring} -130 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 200 0 0 {name=CNN model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 230 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 150 170 0 0 {name=l36 lab=gp}
T {118 ff, nulls cgd and the drawn gate-drain wiring} 170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RG W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 0 430 0 0 {name=l38 lab=gn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {l 2.25, gate-side resistance sets the gain} 20 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 50 0 0 {name=C1 model=cap_mim_m3_1 W=13 L=13 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 20 0 0 {name=l40 lab=outp}
C {devices/lab_pin.sym} 0 80 0 0 {name=l41 lab=outn}
T {0.69 pf, tunes the primary with the drains and their wiring} 20 40 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -580 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -900 -560 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -900 -540 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -900 -520 0 0 {name=p5 lab=vhdr}
C {devices/iopin.sym} -900 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -480 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -700 -350 0 0 {name=RUP W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -700 -380 0 1 {name=l901 lab=vdi}
C {devices/lab_pin.sym} -700 -320 0 1 {name=l902 lab=gp}
C {devices/lab_pin.sym} -720 -350 0 0 {name=l903 lab=vss}
T {with rf, sets the gate above the drain} -670 -395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 -350 0 0 {name=RUN W=0.69 L=195 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l904 lab=vdi}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l905 lab=gn}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l906 lab=vss}
T {with rf, sets the gate above the drain} 130 -395 0 0 0.2 0.2 {}
