tester: test mode, eight CW levels past P1dB, the production tester's readings
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
vtest test 0 {vdd}
rload rfout 0 50

* source: eight steps of available power, one carrier cycle of ramp between them
.param freq=2.4e9 start=1n dwell=20n ramp={1/freq}
.param p1=-18 p2=-14 p3=-10 p4=-8 p5=-6 p6=-4 p7=-2 p8=0
.func emf(p) {sqrt(0.4 * pow(10, p / 10))}
.func at(k) {start + (k - 1) * dwell}
venv env 0 pwl(0 0 {start} 0
+ {at(1) + ramp} {emf(p1)} {at(2)} {emf(p1)} {at(2) + ramp} {emf(p2)} {at(3)} {emf(p2)}
+ {at(3) + ramp} {emf(p3)} {at(4)} {emf(p3)} {at(4) + ramp} {emf(p4)} {at(5)} {emf(p4)}
+ {at(5) + ramp} {emf(p5)} {at(6)} {emf(p5)} {at(6) + ramp} {emf(p6)} {at(7)} {emf(p6)}
+ {at(7) + ramp} {emf(p7)} {at(8)} {emf(p7)} {at(8) + ramp} {emf(p8)} {at(9)} {emf(p8)})
bsource emf 0 v = v(env) * sin(2 * pi * freq * time)
rsource emf rfin 50

.control
set num_threads=1
save env rfout det detref
tran 4p 161n 0 8p
let out = v(rfout)
linearize env out det detref
set wr_singlescale
set wr_vecnames
wrdata tester.dat env out det detref
.endc
.end
