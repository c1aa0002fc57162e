model_acpr: the behavioural model between the same coils, driven by a 20-tone signal
.include spice/coils.spice

xmatch rfin inp inn 0 thrum_match_in
npp inp outp 0 pre_side
npn inn outn 0 pre_side
xxfmr outp outn sp sn 0 thrum_xfmr
nop sp dp 0 out_side
non sn dn 0 out_side
xbalun dp dn rfout 0 0 thrum_balun_out
rload rfout 0 50

* the 20-tone emf, bsource between emf and 0, comes with the deck
rsource emf rfin 50

.control
set num_threads=1
save rfout
tran 5p 300n 0 5p
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata acpr.dat out
.endc
.end
