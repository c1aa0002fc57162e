ramp: slow supply ramp with EN tied high, whole driver without RF
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

* supply and EN: 100 us ramp together
vdd vdd 0 pwl(0 0 1u 0 101u {vdd})
ven enable 0 pwl(0 0 1u 0 101u {vdd})
vtest test 0 0
vsource rfin 0 0
rsource rfin 0 50
rload rfout 0 50

* event: start of the ramp
vphase phase 0 pwl(0 0 1u 0 1.0001u 1)

.control
set num_threads=1
save phase vdd xtop.vg1 @m.xtop.xbias.xma6.msky130_fd_pr__pfet_01v8_lvt[id]
+ l.xtop.xbalun.lprip#branch l.xtop.xbalun.lprin#branch
tran 10n 104u 0 20n
let iref = @m.xtop.xbias.xma6.msky130_fd_pr__pfet_01v8_lvt[id]
let vg1 = v(xtop.vg1)
let iout = 1e3 * (l.xtop.xbalun.lprin#branch - l.xtop.xbalun.lprip#branch)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat phase iref vg1 iout
.endc
.end
