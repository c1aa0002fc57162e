chip: whole driver from power-up, then a -10 dBm burst, then no RF
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
ven enable 0 pwl(0 0 0.1u 0 1.1u {vdd})
vtest test 0 0
rload rfout 0 50

* source: -10 dBm available from 3 us for 20 ns
.param freq=2.4e9 level=-10 on=3u hold=20n edge=1n
.param amplitude={sqrt(0.4 * pow(10, level / 10))}
venv env 0 pwl(0 0 {on} 0 {on + edge} {amplitude} {on + edge + hold} {amplitude} {on + 2 * edge + hold} 0)
bsource emf 0 v = v(env) * sin(2 * pi * freq * time)
rsource emf rfin 50

.options trtol=1
.control
set num_threads=1
save env rfout
tran 1n 3.075u
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata chip.dat env out
.endc
.end
