model_drive: stepped 2.4 GHz drive at eight levels, the two stages as the behavioural model between the same coils
.include spice/coils.spice

* one model instance per side and stage, every node at ground potential
xmatch rfin inp inn 0 thrum_match_in
npp inp outp 0 pre_side
npn inn outn 0 pre_side
xxfmr outp outn sp sn 0 thrum_xfmr
nop sp dp 0 out_side
non sn dn 0 out_side
xbalun dp dn rfout 0 0 thrum_balun_out
rload rfout 0 50

.include benches/steps.spice

.control
set num_threads=1
save env emf rfout inp inn outp outn sp sn dp dn
tran 4p 201n 0 8p
let out = v(rfout)
let ph_front_in = v(emf)
let ph_front_out = v(outp) - v(outn)
let ph_xfmr_in = ph_front_out
let ph_xfmr_out = v(sp) - v(sn)
let ph_out_in = ph_xfmr_out
let ph_out_out = v(dp) - v(dn)
let ph_balun_in = ph_out_out
let ph_balun_out = v(rfout)
linearize env emf out ph_front_in ph_front_out ph_xfmr_in ph_xfmr_out ph_out_in ph_out_out ph_balun_in ph_balun_out
set wr_singlescale
set wr_vecnames
wrdata model_drive.dat env emf out ph_front_in ph_front_out ph_xfmr_in ph_xfmr_out ph_out_in ph_out_out ph_balun_in ph_balun_out
.endc
.end
