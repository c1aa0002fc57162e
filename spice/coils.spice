* input match and balun, interstage transformer and output balun, lumped coils with Q = 10 at 2.4 GHz
* a centre-tapped winding is two halves coupled by kh. Each half couples to the
* other winding by kx, so the differential coupling is kx*sqrt(2/(1+kh)) = k,
* and each half carries half the winding's series loss.

* sized by tools/xfmr.tcl for zin,cg 26.9 - j2.9 ohm per side; C1 (1.28 pF
* across outp-outn) sits in thrum_pre and C2 (1.22 pF, tuned a little above
* 2.4 GHz) in thrum_out
.subckt thrum_xfmr outp outn sp sn vss l1=2.078n l2=1.768n q=10 f0=2.4g k=0.8 kh=0.5
.param w0='2*3.14159265*f0'
.param lhalf='l2/(2*(1+kh))'
.param kx='k*sqrt((1+kh)/2)'
lpri outp pri1 {l1}
rpri pri1 outn {w0*l1/q}
lsecp sp sec1 {lhalf}
rsecp sec1 vss {w0*l2/q/2}
lsecn vss sec2 {lhalf}
rsecn sec2 sn {w0*l2/q/2}
khalf lsecp lsecn {kh}
kp lpri lsecp {kx}
kn lpri lsecn {kx}
.ends

* 170 ohm differential from 50 ohm with 0.48 pF across dp-dn, of which the
* drain MIM in thrum_out is 0.42 pF
.subckt thrum_balun_out dp dn rfout vdd vss l1=5.28n l2=1.552n q=10 f0=2.4g k=0.8 kh=0.5
.param w0='2*3.14159265*f0'
.param lhalf='l1/(2*(1+kh))'
.param kx='k*sqrt((1+kh)/2)'
lprip dp pri1 {lhalf}
rprip pri1 vdd {w0*l1/q/2}
lprin vdd pri2 {lhalf}
rprin pri2 dn {w0*l1/q/2}
lsec rfout sec1 {l2}
rsec sec1 vss {w0*l2/q}
khalf lprip lprin {kh}
kp lprip lsec {kx}
kn lprin lsec {kx}

* secondary tuning, 1.35 pF, centred above 2.4 GHz so that the ss corners keep their gain
xcsec rfout vss sky130_fd_pr__cap_mim_m3_1 w=14.8 l=14.8 mf=3 m=3
.ends

* 50 ohm single-ended to the predriver's gate side, the gates' capacitance and their drawn wiring absorbed
* centred on 2.44 GHz at tt, so that the MIM corners keep the whole 2.400 to 2.4835 GHz band
.subckt thrum_match_in rfin inp inn vss l1=1.345n l2=1.52n q=10 f0=2.4g k=0.8
.param w0='2*3.14159265*f0'
xcp rfin vss sky130_fd_pr__cap_mim_m3_1 W=9.05 L=9.05 MF=1
lpri rfin pri1 {l1}
rpri pri1 vss {w0*l1/q}
lsa inp sa1 {l2}
rsa sa1 vss {w0*l2/q}
lsb vss sb1 {l2}
rsb sb1 inn {w0*l2/q}
kps lpri lsa {k}
kpn lpri lsb {k}
kss lsa lsb {k}
.ends
