drive: stepped 2.4 GHz drive at eight levels, whole driver
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
vtest test 0 0
rload rfout 0 50

.include benches/steps.spice

* sense copies of the predriver's devices
* extraction renumbers the drawn devices, so vdsat and the header current are read from copies of
* the same size held at the predriver's node voltages by buffers, which draw nothing from the driver
esvdd svdd 0 vdd 0 1
esvhdr svhdr 0 xtop.vhdr 0 1
esvdi svdi 0 xtop.xpre.vdi 0 1
esgp sgp 0 xtop.xpre.gp 0 1
esgn sgn 0 xtop.xpre.gn 0 1
esoutp soutp 0 xtop.outp 0 1
esoutn soutn 0 xtop.outn 0 1
xsmh svdi svhdr svdd svdd sky130_fd_pr__pfet_01v8 L=0.15 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xspp soutp sgp svdi svdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xspn soutn sgn svdi svdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsnp soutp sgp 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
xsnn soutn sgn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=400 nf=80 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

.control
set num_threads=1
save env emf rfout vdd vdd#branch l.xtop.xbalun.lprip#branch l.xtop.xbalun.lprin#branch
+ xtop.dp xtop.dn xtop.sp xtop.sn xtop.xout.ap xtop.xout.an xtop.vg1 xtop.vg2 xtop.outp xtop.outn
+ xtop.xpre.gp xtop.xpre.gn xtop.xpre.vdi @m.xsmh.msky130_fd_pr__pfet_01v8[id]
+ @m.xsnp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xsnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xspp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xspn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 4p 201n 0 8p
let out = v(rfout)
let pdc = -v(vdd) * i(vdd)

* output stage and predriver
let avg_iout_ma = 1e3 * (l.xtop.xbalun.lprin#branch - l.xtop.xbalun.lprip#branch)
let avg_ipre_ma = 1e3 * @m.xsmh.msky130_fd_pr__pfet_01v8[id]
let amp_drain_v = v(xtop.dp)
let amp_primary_v = v(xtop.outp)
let min_sat_np = v(xtop.outp) - @m.xsnp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let min_sat_nn = v(xtop.outn) - @m.xsnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let min_sat_pp = v(xtop.xpre.vdi) - v(xtop.outp) - abs(@m.xspp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let min_sat_pn = v(xtop.xpre.vdi) - v(xtop.outn) - abs(@m.xspn.msky130_fd_pr__pfet_01v8_lvt[vdsat])

* differential fundamentals at each stage's input and output, for the phase by stage
let ph_input_in = v(emf)
let ph_input_out = v(xtop.xpre.gp) - v(xtop.xpre.gn)
let ph_pre_in = ph_input_out
let ph_pre_out = v(xtop.outp) - v(xtop.outn)
let ph_xfmr_in = ph_pre_out
let ph_xfmr_out = v(xtop.sp) - v(xtop.sn)
let ph_out_in = ph_xfmr_out
let ph_out_out = v(xtop.dp) - v(xtop.dn)
let ph_balun_in = ph_out_out
let ph_balun_out = v(rfout)

* device stress, the largest of |vds|, |vgs| and |vgd|
let vds = abs(v(xtop.dp) - v(xtop.xout.ap))
let vgs = abs(v(xtop.vg2) - v(xtop.xout.ap))
let vgd = abs(v(xtop.vg2) - v(xtop.dp))
let stress_m2p = (vds + vgs + abs(vds - vgs)) / 2
let stress_m2p = (stress_m2p + vgd + abs(stress_m2p - vgd)) / 2
let vds = abs(v(xtop.dn) - v(xtop.xout.an))
let vgs = abs(v(xtop.vg2) - v(xtop.xout.an))
let vgd = abs(v(xtop.vg2) - v(xtop.dn))
let stress_m2n = (vds + vgs + abs(vds - vgs)) / 2
let stress_m2n = (stress_m2n + vgd + abs(stress_m2n - vgd)) / 2
let vds = abs(v(xtop.xout.ap) - v(xtop.sp))
let vgs = abs(v(xtop.vg1) - v(xtop.sp))
let vgd = abs(v(xtop.vg1) - v(xtop.xout.ap))
let stress_m1p = (vds + vgs + abs(vds - vgs)) / 2
let stress_m1p = (stress_m1p + vgd + abs(stress_m1p - vgd)) / 2
let vds = abs(v(xtop.xout.an) - v(xtop.sn))
let vgs = abs(v(xtop.vg1) - v(xtop.sn))
let vgd = abs(v(xtop.vg1) - v(xtop.xout.an))
let stress_m1n = (vds + vgs + abs(vds - vgs)) / 2
let stress_m1n = (stress_m1n + vgd + abs(stress_m1n - vgd)) / 2

linearize env emf out pdc avg_iout_ma avg_ipre_ma amp_drain_v amp_primary_v min_sat_np min_sat_nn min_sat_pp min_sat_pn stress_m2p stress_m2n stress_m1p stress_m1n
+ ph_input_in ph_input_out ph_pre_in ph_pre_out ph_xfmr_in ph_xfmr_out ph_out_in ph_out_out ph_balun_in ph_balun_out
set wr_singlescale
set wr_vecnames
wrdata drive.dat env emf out pdc avg_iout_ma avg_ipre_ma amp_drain_v amp_primary_v min_sat_np min_sat_nn min_sat_pp min_sat_pn stress_m2p stress_m2n stress_m1p stress_m1n
+ ph_input_in ph_input_out ph_pre_in ph_pre_out ph_xfmr_in ph_xfmr_out ph_out_in ph_out_out ph_balun_in ph_balun_out
.endc
.end
