model_out: the output stage alone under stepped 2.4 GHz drive through the transformer, into the output balun and 50 ohm
.include spice/coils.spice

* the predriver's norton equivalent: its current at each level beside its output admittance
bdrivep 0 outp i = v(env) * sin(2 * pi * freq * time)
bdriven 0 outn i = -v(env) * sin(2 * pi * freq * time)
nsourcep outp 0 0 pre_output
nsourcen outn 0 0 pre_output
xxfmr outp outn xsp xsn 0 thrum_xfmr
vsp xsp sp 0
vsn xsn sn 0
xout sp sn xdp xdn vg1 vg2 0 thrum_out
vdp xdp dp 0
vdn xdn dn 0
xbalun dp dn rfout vdd 0 thrum_balun_out
rload rfout 0 50

* the detector's attenuators load the drains in both modes
xdet dp dn 0 vbdet det detref vdd 0 thrum_det
rdet det 0 10meg
rdetref detref 0 10meg

* bias, with an idle predriver as the load of its header line
xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
xidle 0 0 idlep idlen vhdr vdd 0 thrum_pre
vdd vdd 0 {vdd}
ven en 0 {vdd}

* drive levels i1 to i8 come with the deck
.param freq=2.4e9 start=1n dwell=25n ramp={1/freq}
.func at(k) {start + (k - 1) * dwell}
venv env 0 pwl(0 0 {start} 0
+ {at(1) + ramp} {i1} {at(2)} {i1} {at(2) + ramp} {i2} {at(3)} {i2}
+ {at(3) + ramp} {i3} {at(4)} {i3} {at(4) + ramp} {i4} {at(5)} {i4}
+ {at(5) + ramp} {i5} {at(6)} {i5} {at(6) + ramp} {i6} {at(7)} {i6}
+ {at(7) + ramp} {i7} {at(8)} {i7} {at(8) + ramp} {i8} {at(9)} {i8})

.control
set num_threads=1
save env sp sn dp dn vsp#branch vsn#branch vdp#branch vdn#branch
tran 4p 201n 0 8p
let v1 = (v(sp) - v(sn)) / 2
let i1 = (i(vsp) - i(vsn)) / 2
let v2 = (v(dp) - v(dn)) / 2
let i2 = -(i(vdp) - i(vdn)) / 2
linearize env v1 i1 v2 i2
set wr_singlescale
set wr_vecnames
wrdata out.dat env v1 i1 v2 i2
.endc
.end
