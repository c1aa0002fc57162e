* eight steps of available power from a 50 ohm source, one carrier cycle of ramp between them
.param freq=2.4e9 start=1n dwell=25n ramp={1/freq}
.param p1=-32 p2=-25 p3=-19 p4=-14.5 p5=-11 p6=-8 p7=-5 p8=-2
.func emf(p) {sqrt(0.4 * pow(10, p / 10))}
.func at(k) {start + (k - 1) * dwell}
venv env 0 pwl(0 0 {start} 0
+ {at(1) + ramp} {emf(p1)} {at(2)} {emf(p1)} {at(2) + ramp} {emf(p2)} {at(3)} {emf(p2)}
+ {at(3) + ramp} {emf(p3)} {at(4)} {emf(p3)} {at(4) + ramp} {emf(p4)} {at(5)} {emf(p4)}
+ {at(5) + ramp} {emf(p5)} {at(6)} {emf(p5)} {at(6) + ramp} {emf(p6)} {at(7)} {emf(p6)}
+ {at(7) + ramp} {emf(p7)} {at(8)} {emf(p7)} {at(8) + ramp} {emf(p8)} {at(9)} {emf(p8)})
bsource emf 0 v = v(env) * sin(2 * pi * freq * time)
rsource emf rfin 50
