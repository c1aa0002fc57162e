model_ac: small-signal y-parameters at 2.4 GHz of the predriver and the output stage, differential half
.include spice/coils.spice

xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
vdd vdd 0 {vdd}
ven en 0 {vdd}

* predriver: input at ground potential, output through 1 nF so that it self-biases
xpre pin1 pin2 op on vhdr vdd 0 thrum_pre
vpi1 pin1 0 dc 0 ac 0
vpi2 pin2 0 dc 0 ac 0 180
cpo1 op xo1 1n
vpo1 xo1 0 dc 0 ac 0
cpo2 on xo2 1n
vpo2 xo2 0 dc 0 ac 0 180

* output stage: sources at ground potential, drains fed from vdd and loaded by the detector
xout sp sn dp dn vg1 vg2 0 thrum_out
xdet dp dn 0 vbdet det detref vdd 0 thrum_det
rdet det 0 10meg
rdetref detref 0 10meg
vsi1 sp 0 dc 0 ac 0
vsi2 sn 0 dc 0 ac 0 180
lfp vdd dp 10u
lfn vdd dn 10u
cdo1 dp xd1 1n
vdo1 xd1 0 dc 0 ac 0
cdo2 dn xd2 1n
vdo2 xd2 0 dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vpi1#branch vpi2#branch vpo1#branch vpo2#branch vsi1#branch vsi2#branch vdo1#branch vdo2#branch

* port currents into each block, half the differential difference, under 1 V of half drive
alter vpi1 acmag = 1
alter vpi2 acmag = 1
alter vsi1 acmag = 1
alter vsi2 acmag = 1
ac lin 1 2.4g 2.4g
let pre11 = -(i(vpi1) - i(vpi2)) / 2
let pre21 = -(i(vpo1) - i(vpo2)) / 2
let out11 = -(i(vsi1) - i(vsi2)) / 2
let out21 = -(i(vdo1) - i(vdo2)) / 2
let pre11_re = real(pre11)
let pre11_im = imag(pre11)
let pre21_re = real(pre21)
let pre21_im = imag(pre21)
let out11_re = real(out11)
let out11_im = imag(out11)
let out21_re = real(out21)
let out21_im = imag(out21)
wrdata forward.dat pre11_re pre11_im pre21_re pre21_im out11_re out11_im out21_re out21_im

alter vpi1 acmag = 0
alter vpi2 acmag = 0
alter vsi1 acmag = 0
alter vsi2 acmag = 0
alter vpo1 acmag = 1
alter vpo2 acmag = 1
alter vdo1 acmag = 1
alter vdo2 acmag = 1
ac lin 1 2.4g 2.4g
let pre12 = -(i(vpi1) - i(vpi2)) / 2
let pre22 = -(i(vpo1) - i(vpo2)) / 2
let out12 = -(i(vsi1) - i(vsi2)) / 2
let out22 = -(i(vdo1) - i(vdo2)) / 2
let pre12_re = real(pre12)
let pre12_im = imag(pre12)
let pre22_re = real(pre22)
let pre22_im = imag(pre22)
let out12_re = real(out12)
let out12_im = imag(out12)
let out22_re = real(out22)
let out22_im = imag(out22)
wrdata reverse.dat pre12_re pre12_im pre22_re pre22_im out12_re out12_im out22_re out22_im
.endc
.end
