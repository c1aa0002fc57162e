idle: quiescent predriver and output-stage currents, whole driver without RF
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

* supply and EN ramp together, so the bias starts as it does at power-up rather than from .op
vdd vdd 0 pwl(0 0 10n 0 110n {vdd})
ven enable 0 pwl(0 0 10n 0 110n {vdd})
vtest test 0 0
vsource rfin 0 0
rsource rfin 0 50
rload rfout 0 50

* sense copy of the header, as in benches/drive.sp, held at the header's node voltages
esvdd svdd 0 vdd 0 1
esvhdr svhdr 0 xtop.vhdr 0 1
esvdi svdi 0 xtop.xpre.vdi 0 1
xsmh svdi svhdr svdd svdd sky130_fd_pr__pfet_01v8 L=0.15 W=800 nf=160 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'

.control
set num_threads=1
save l.xtop.xbalun.lprip#branch l.xtop.xbalun.lprin#branch @m.xsmh.msky130_fd_pr__pfet_01v8[id]
tran 2n 1.6u 0 5n
let iout = 1e3 * (l.xtop.xbalun.lprin#branch - l.xtop.xbalun.lprip#branch)
let ipre = 1e3 * @m.xsmh.msky130_fd_pr__pfet_01v8[id]
meas tran iout_ma avg iout from=1.4u to=1.6u
meas tran ipre_ma avg ipre from=1.4u to=1.6u
.endc
.end
