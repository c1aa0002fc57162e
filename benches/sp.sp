sp: two-port s-parameters of the whole driver, 0.1 to 40 GHz and across the 2.4 GHz band
.include spice/coils.spice
.include spice/thrum_top.spice

xtop rfin rfout vdd 0 en test_en det detref thrum_top

* supply and static pins
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
rtest test_en 0 1k
rdet det 0 10meg
rdetref detref 0 10meg

* ports
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 799 0.1G 40G
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
set wr_singlescale
set wr_vecnames
wrdata sp.dat s11r s11i s12r s12i s21r s21i s22r s22i

* the 2.4 GHz band in 0.5 MHz steps
sp lin 168 2.4G 2.4835G
let s11r = real(S_1_1)
let s11i = imag(S_1_1)
let s12r = real(S_1_2)
let s12i = imag(S_1_2)
let s21r = real(S_2_1)
let s21i = imag(S_2_1)
let s22r = real(S_2_2)
let s22i = imag(S_2_2)
wrdata band.dat s11r s11i s12r s12i s21r s21i s22r s22i
.endc
.end
