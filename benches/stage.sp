stage: predriver voltage gain and output-stage current gain at 2.4 GHz, each block in the chain
.include spice/coils.spice
.include build/thrum_pre.spice
.include build/thrum_out.spice
.include build/thrum_bias.spice
.include build/thrum_det.spice

* the chain of thrum_top, with ammeters at the output stage's ports
xmatch rfin inp inn 0 thrum_match_in
xpre inp inn outp outn vhdr vdd 0 thrum_pre
xxfmr outp outn xsp xsn 0 thrum_xfmr
vsp xsp sp 0
vsn xsn sn 0
xout sp sn odp odn vg1 vg2 0 thrum_out
vdp odp dp 0
vdn odn dn 0
xbalun dp dn rfout vdd 0 thrum_balun_out
xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
xdet dp dn 0 vbdet det detref vdd 0 thrum_det
rload rfout 0 50
rdet det 0 10meg
rdetref detref 0 10meg

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vin drive 0 dc 0 ac 1
rsource drive rfin 50

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let pre_gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let pre_gain_db = 20 * log10(pre_gain)
let out_gain = abs((i(vdp) - i(vdn)) / (i(vsp) - i(vsn)))
echo "pre_gain_db = $&pre_gain_db"
echo "out_current_gain = $&out_gain"
.endc
.end
