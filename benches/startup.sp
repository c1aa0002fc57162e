startup: supply ramp, enable cycle and a supply step, whole driver without RF
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

* supply: 1 us ramp, then a 50 mV step that disturbs every common mode
.param kick=50m
vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd} 8.4u {vdd} 8.405u {vdd + kick})
ven enable 0 pwl(0 0 0.1u 0 1.1u {vdd} 4.2u {vdd} 4.205u 0 5.2u 0 5.205u {vdd} 8.4u {vdd} 8.405u {vdd + kick})
vtest test 0 0
vsource rfin 0 0
rsource rfin 0 50
rload rfout 0 50

* events: vdd at 90%, en rising, supply step
vphase phase 0 pwl(0 0 1u 0 1.0001u 1 5.2025u 1 5.2026u 2 8.4u 2 8.4001u 3)

.control
set num_threads=1
save phase vdd vdd#branch xtop.vg1 xtop.vg2 xtop.vhdr xtop.dp xtop.dn xtop.sp xtop.sn
+ xtop.xpre.gp xtop.xpre.gn xtop.outp xtop.outn xtop.xpre.vdi
+ @m.xtop.xbias.xma6.msky130_fd_pr__pfet_01v8_lvt[id] l.xtop.xbalun.lprip#branch l.xtop.xbalun.lprin#branch
tran 1n 11.5u 0 5n
let iref = @m.xtop.xbias.xma6.msky130_fd_pr__pfet_01v8_lvt[id]
let vg1 = v(xtop.vg1)
let vg2 = v(xtop.vg2)
let vhdr = v(xtop.vhdr)
let dcm = (v(xtop.dp) + v(xtop.dn)) / 2
let scm = (v(xtop.sp) + v(xtop.sn)) / 2
let gcm = (v(xtop.xpre.gp) + v(xtop.xpre.gn)) / 2
let ocm = (v(xtop.outp) + v(xtop.outn)) / 2
let vsup = v(xtop.xpre.vdi)
let iout = 1e3 * (l.xtop.xbalun.lprin#branch - l.xtop.xbalun.lprip#branch)
let idd = -i(vdd)

* off state, en low
meas tran idd_off avg idd from=5.0u to=5.2u
meas tran vdd_off avg v(vdd) from=5.0u to=5.2u
meas tran vhdr_off avg vhdr from=5.0u to=5.2u
meas tran vg1_off avg vg1 from=5.0u to=5.2u
let idd_off_ua = idd_off * 1e6
let vhdr_off_mv = (vdd_off - vhdr_off) * 1e3
let vg1_off_mv = vg1_off * 1e3
echo "idd_off_ua = $&idd_off_ua"
echo "vhdr_off_mv = $&vhdr_off_mv"
echo "vg1_off_mv = $&vg1_off_mv"

set wr_singlescale
set wr_vecnames
wrdata startup.dat phase iref vg1 vg2 vhdr dcm scm gcm ocm vsup iout idd
.endc
.end
