enable: EN and TEST_EN changed with -2 dBm at RFIN, whole driver
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

vdd vdd 0 {vdd}
rload rfout 0 50

* the top drive level of benches/steps.spice, on from the start of each run
.param freq=2.4e9 level=-2 edge=1n
.param amplitude={sqrt(0.4 * pow(10, level / 10))}
venv env 0 pwl(0 0 1n 0 {1n + edge} {amplitude})
bsource emf 0 v = v(env) * sin(2 * pi * freq * time)
rsource emf rfin 50

* two runs: EN rising at 20 ns from the off state, then, from the operating point with EN high,
* TEST_EN high from 10 to 25 ns and EN falling at 45 ns
.param enfrom=0 ento=1 change=20n testto=0
ven enable 0 pwl(0 {enfrom * vdd} {change} {enfrom * vdd} {change + 1n} {ento * vdd})
vtest test 0 pwl(0 0 10n 0 11n {testto * vdd} 25n {testto * vdd} 26n 0)

.control
set num_threads=1
save xtop.dp xtop.dn xtop.sp xtop.sn xtop.xout.ap xtop.xout.an xtop.vg1 xtop.vg2 xtop.vhdr vdd
+ l.xtop.xbalun.lprip#branch l.xtop.xbalun.lprin#branch

* a run's device stress, the largest of |vds|, |vgs| and |vgd| of M2 and M1 on both sides
define larger(a, b) (a + b + abs(a - b)) / 2
let runs = 0
while runs < 2
  if runs = 0
    tran 4p 340n 0 10p
  else
    alterparam enfrom=1
    alterparam ento=0
    alterparam change=45n
    alterparam testto=1
    reset
    tran 4p 80n 0 10p
  end
  let stress = larger(abs(v(xtop.dp) - v(xtop.xout.ap)), abs(v(xtop.vg2) - v(xtop.xout.ap)))
  let stress = larger(stress, abs(v(xtop.vg2) - v(xtop.dp)))
  let stress = larger(stress, abs(v(xtop.dn) - v(xtop.xout.an)))
  let stress = larger(stress, abs(v(xtop.vg2) - v(xtop.xout.an)))
  let stress = larger(stress, abs(v(xtop.vg2) - v(xtop.dn)))
  let stress = larger(stress, abs(v(xtop.xout.ap) - v(xtop.sp)))
  let stress = larger(stress, abs(v(xtop.vg1) - v(xtop.sp)))
  let stress = larger(stress, abs(v(xtop.vg1) - v(xtop.xout.ap)))
  let stress = larger(stress, abs(v(xtop.xout.an) - v(xtop.sn)))
  let stress = larger(stress, abs(v(xtop.vg1) - v(xtop.sn)))
  let stress = larger(stress, abs(v(xtop.vg1) - v(xtop.xout.an)))
  let iout = 1e3 * (l.xtop.xbalun.lprin#branch - l.xtop.xbalun.lprip#branch)
  let drop = v(vdd) - v(xtop.vhdr)
  if runs = 0
    meas tran vmax_rise_v max stress
    meas tran vg1_rise_v avg v(xtop.vg1) from=320n to=340n
    meas tran vhdr_drop_v avg drop from=320n to=340n
    set rise = "$&vmax_rise_v"
    set released = "$&vhdr_drop_v"
  else
    meas tran vmax_test_v max stress from=8n to=45n
    meas tran vmax_fall_v max stress from=45n to=80n
    meas tran iout_on_ma avg iout from=35n to=45n
    meas tran iout_off_ma avg iout from=70n to=80n
    set test = "$&vmax_test_v"
    set fall = "$&vmax_fall_v"
    set driving = "$&iout_on_ma"
  end
  let runs = runs + 1
end

* a driver whose header never opened after EN, or that did not carry its current, shows little
* stress, so the figure is printed only when both runs show the driver working
let vmax_v = larger(larger($rise, $test), $fall)
if $released > 0.3
  if $driving > 5
    echo "vmax_v = $&vmax_v"
  end
end
.endc
.end
