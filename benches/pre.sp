pre: predriver input capacitance, output resistance and current share, in the whole chain
.include spice/coils.spice

* the chain of thrum_top without its wire loads, with ammeters at the predriver's inputs
xmatch rfin minp minn 0 thrum_match_in
vprobep minp inp 0
vproben minn inn 0
xpre inp inn outp outn vhdr vdd 0 thrum_pre
xxfmr outp outn sp sn 0 thrum_xfmr
xout sp sn dp dn vg1 vg2 0 thrum_out
xbalun dp dn rfout vdd 0 thrum_balun_out
xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
xdet dp dn 0 vbdet det detref vdd 0 thrum_det
rload rfout 0 50
rdet det 0 10meg
rdetref detref 0 10meg

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

* source at the P1dB drive in transient, unit in ac
.param freq=2.4e9 level=-5
bsource emf 0 v = {sqrt(0.4 * pow(10, level / 10))} * sin(2 * pi * freq * time)
vac drive emf dc 0 ac 1
rsource drive rfin 50
iprobe outn outp dc 0 ac 0

.control
set num_threads=1
let w = 2 * pi * 2.4e9

* input capacitance per side at small signal, and the transformer's input admittance
ac lin 1 2.4g 2.4g
let vgate = v(inp) - v(inn)
let cin = 2 * imag(i(vprobep) / vgate) / w * 1e15
let yprimary = l.xxfmr.lpri#branch / (v(outp) - v(outn))
let zin = 0.5 / real(yprimary)
echo "cin_small_ff = $&cin"
echo "zin_ohm = $&zin"

* output resistance per side, primary open and source off
alter l.xxfmr.lpri = 1
alter vac acmag = 0
alter iprobe acmag = 1
ac lin 1 2.4g 2.4g
let ypre = 1 / (v(outp) - v(outn))
let rout = 0.5 / real(ypre)
echo "rout_ohm = $&rout"
let rout_over_zin = rout / ac1.zin
echo "rout_over_zin = $&rout_over_zin"

* share of the inverters' current that reaches the transformer at resonance
let ratio = real(ac1.yprimary) / (real(ac1.yprimary) + real(ypre))
echo "ratio_primary_inverter = $&ratio"
alter l.xxfmr.lpri = 2.078n
alter vac acmag = 1
alter iprobe acmag = 0

* input capacitance per side at the P1dB swing, over the last 8 cycles of 30 ns
save inp inn vprobep#branch vdd#branch
tran 4p 30n 0 8p
let tp = 1 / 2.4e9
let vg = v(inp) - v(inn)
let vgc = vg * cos(w * time)
let vgs = vg * sin(w * time)
let iic = i(vprobep) * cos(w * time)
let iis = i(vprobep) * sin(w * time)
let t1 = 30n - 8 * tp
meas tran a2 integ vgc from=$&t1 to=30n
meas tran b2 integ vgs from=$&t1 to=30n
meas tran a3 integ iic from=$&t1 to=30n
meas tran b3 integ iis from=$&t1 to=30n
let cin_p1db = 2 * (a3 * b2 - a2 * b3) / (a2^2 + b2^2) / w * 1e15
echo "cin_p1db_ff = $&cin_p1db"
.endc
.end
