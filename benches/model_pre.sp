model_pre: the predriver alone under stepped 2.4 GHz drive, loaded by the transformer and the output stage's small-signal input
.include spice/coils.spice

xmatch rfin inp inn 0 thrum_match_in
vip inp xip 0
vin inn xin 0
xpre xip xin xop xon vhdr vdd 0 thrum_pre
vop xop outp 0
von xon outn 0
xxfmr outp outn sp sn 0 thrum_xfmr
nloadp sp 0 0 cg_input
nloadn sn 0 0 cg_input

* bias, with an idle output stage as the load of its gate lines
xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
xidle 0 0 vdd vdd vg1 vg2 0 thrum_out
cbdet vbdet 0 20f
vdd vdd 0 {vdd}
ven en 0 {vdd}

.include benches/steps.spice

.control
set num_threads=1
save env inp inn outp outn vip#branch vin#branch vop#branch von#branch
tran 4p 201n 0 8p
let v1 = (v(inp) - v(inn)) / 2
let i1 = (i(vip) - i(vin)) / 2
let v2 = (v(outp) - v(outn)) / 2
let i2 = -(i(vop) - i(von)) / 2
linearize env v1 i1 v2 i2
set wr_singlescale
set wr_vecnames
wrdata pre.dat env v1 i1 v2 i2
.endc
.end
