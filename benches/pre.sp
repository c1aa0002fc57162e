predriver with its input network, 2.4 GHz

.include work/pre/coils_in.spice
.param pdbm=-4.5 lpri=16.2n
.param emf={sqrt(0.4*10**(pdbm/10))}

vdd vdd 0 {vdd}
vhd vdd vddp 0

* vhdr stand-in: the bias block's diode, 4 um at 200 uA
ihdr vhdr 0 200u
xdiode vhdr vhdr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* drive levels -20 to +1 dB around the P1dB drive, 25 ns each after a 12 ns start
bsig sig 0 v = {emf}*sin(2*pi*2.4g*time)*pwl(time, 0,0.1, 12n,0.1, 12.3n,0.1995, 37n,0.1995, 37.3n,0.3162, 62n,0.3162, 62.3n,0.5012, 87n,0.5012,
+ 87.3n,0.631, 112n,0.631, 112.3n,0.7943, 137n,0.7943, 137.3n,1, 162n,1, 162.3n,1.122, 1,1.122)
vac src sig dc 0 ac 1
rsrc src rfin 50
xmatch rfin minp minn 0 thrum_match_in
vpp minp inp 0
vpn minn inn 0
xpre inp inn outp outn vhdr vddp 0 thrum_pre

* interstage stand-in: 64 ohm differential, tuned by a Q = 10 primary coil
rload outp outn 64
lpri outp pri1 {lpri}
rpri pri1 outn {6.2832*2.4g*lpri/10}
iprobe outn outp dc 0 ac 0

.control
set num_threads=1
save v(rfin) v(src) v(outp) v(outn) v(xpre.gp) v(xpre.gn) v(xpre.vdi) i(vpp) i(vhd)
+ @m.xpre.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xpre.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let w0 = 2*pi*2.4g

* small signal: match, input capacitance, bandwidth
ac lin 161 1g 6g
let zin = v(rfin)/(v(src)-v(rfin))*50
let s11 = db((zin-50)/(zin+50))
let vgd = v(xpre.gp)-v(xpre.gn)
let cin = 2*imag(i(vpp)/vgd)/(2*pi*frequency)*1e15
let gv = mag(vgd)
let gl = mag((v(outp)-v(outn))/64/vgd)
meas ac s11_db find s11 at=2.4g
meas ac cin_small_ff find cin at=2.4g
meas ac gl_load find gl at=2.4g
meas ac gv_peak max gv
let gv3 = gv/gv_peak
meas ac f_lo when gv3=0.7071 rise=1
meas ac f_hi when gv3=0.7071 fall=last
let q_in = 2.4g/(f_hi-f_lo)
echo "s11_db = $&s11_db"
echo "q_in = $&q_in"
set gl_load = "$&gl_load"
echo "cin_small_ff = $&cin_small_ff"

* short-circuit output current, for the share reaching the load
alter rload = 1m
ac lin 1 2.4g 2.4g
let gs = mag((v(outp)-v(outn))/1m/(v(xpre.gp)-v(xpre.gn)))
let ratio = $gl_load/gs
echo "ratio_primary_inverter = $&ratio"

* output resistance with the input network in place
alter rload = 1g
alter rpri = 1g
alter vac acmag = 0
alter iprobe acmag = 1
ac lin 1 2.4g 2.4g
let rout = 0.5/real(1/(v(outp)-v(outn)))
echo "rout_ohm = $&rout"
alter rload = 64
alter rpri = 6.2832*2.4g*16.2n/10
alter vac acmag = 1
alter iprobe acmag = 0

* stepped drive
tran 2p 187n 0 4p
let tp = 1/2.4g
let cw = cos(w0*time)
let sw = sin(w0*time)
let il = (v(outp)-v(outn))/64
let vg = v(xpre.gp)-v(xpre.gn)
let ilc = il*cw
let ils = il*sw
let vgc = vg*cw
let vgs = vg*sw
let iic = i(vpp)*cw
let iis = i(vpp)*sw
let mn = v(outp) - @m.xpre.xmnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mp = v(xpre.vdi) - v(outp) - abs(@m.xpre.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let rel = vector(8)
let rel[0] = -20
let rel[1] = -14
let rel[2] = -10
let rel[3] = -6
let rel[4] = -4
let rel[5] = -2
let rel[6] = 0
let rel[7] = 1
let ilr = vector(8)
let ili = vector(8)
let ampm = 0
let margin_n = 1
let margin_p = 1
let j = 0
while j < 8
  let t2 = 12n + 25n*j
  let t1 = t2 - 10*tp
  meas tran a1 integ ilc from=$&t1 to=$&t2
  meas tran b1 integ ils from=$&t1 to=$&t2
  meas tran a2 integ vgc from=$&t1 to=$&t2
  meas tran b2 integ vgs from=$&t1 to=$&t2
  meas tran a3 integ iic from=$&t1 to=$&t2
  meas tran b3 integ iis from=$&t1 to=$&t2
  meas tran idc avg i(vhd) from=$&t1 to=$&t2
  meas tran mnl min mn from=$&t1 to=$&t2
  meas tran mpl min mp from=$&t1 to=$&t2
  let sc = 2/(10*tp)
  let ilr[j] = a1*sc
  let ili[j] = -b1*sc
  let vr = a2*sc
  let vi = -b2*sc
  let ir = a3*sc
  let ii = -b3*sc
  let cin_side = 2*(ii*vr - ir*vi)/(vr^2 + vi^2)/w0*1e15
  let iload = sqrt(ilr[j]^2 + ili[j]^2)*1000
  let vgate = sqrt(vr^2 + vi^2)/2
  let phase = 180/pi*atan((ili[j]*ilr[0] - ilr[j]*ili[0])/(ilr[j]*ilr[0] + ili[j]*ili[0]))
  let comp = 20*log10(iload/1000/sqrt(ilr[0]^2 + ili[0]^2)) - (rel[j] - rel[0])
  let idd = idc*1000
  let relj = rel[j]
  echo "level $&relj dB: gate $&vgate V, load $&iload mA, gain change $&comp dB, phase $&phase deg, cin $&cin_side fF, idd $&idd mA, margins $&mnl $&mpl V"
  if j = 0
    echo "idd_ma = $&idd"
  end
  if j le 6
    if abs(phase) > ampm
      let ampm = abs(phase)
    end
    if mnl < margin_n
      let margin_n = mnl
    end
    if mpl < margin_p
      let margin_p = mpl
    end
  end
  if j = 6
    echo "cin_p1db_ff = $&cin_side"
    echo "iload_p1db_ma = $&iload"
    echo "gate_p1db_v = $&vgate"
    echo "comp_p1db_db = $&comp"
  end
  let j = j + 1
end
echo "ampm_pre_deg = $&ampm"
echo "margin_n_v = $&margin_n"
echo "margin_p_v = $&margin_p"
.endc
.end
