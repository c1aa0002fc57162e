package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools acprbench.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# first harmonic of f(a cos t) over a, by summing one period
proc harmonic_of {script a} {
    set n 720
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set t [expr {2 * acos(-1) * $k / $n}]
        set v [expr {$a * cos($t)}]
        set sum [expr {$sum + [apply $script $v] * cos($t)}]
    }
    return [expr {2 * $sum / $n / $a}]
}

set amplitudes {0.01 0.03 0.06 0.1 0.15 0.2 0.25 0.3}

test fit-1 {a known polynomial in x^2 is recovered} -body {
    set xs {0.1 0.2 0.3 0.5 0.7 0.9}
    set ys [lmap x $xs {expr {2 - 3 * $x ** 2 + 0.5 * $x ** 4}}]
    lmap c [fit::polynomial $xs $ys {0 2 4}] e {2 -3 0.5} {near $c $e 1e-9}
} -result {1 1 1}

test fit-2 {three points cannot fit three coefficients with a residual} -body {
    fit::polynomial {0.1 0.2 0.3} {1 2 3} {0 2 4}
} -returnCodes error -match glob -result {fit: 3 points cannot fit 3 coefficients*}

test fit-3 {a garbled or missing value fails} -body {
    list [catch {fit::polynomial {0.1 0.2 0.3 0.4 x} {1 2 3 4 5} {0 2}} one] $one \
        [catch {fit::polynomial {0.1 0.2 0.3 0.4 0.5} {1 2 nan 4 5} {0 2}} two] $two \
        [catch {fit::polynomial {0.1 0.2 0.3 0.4} {1 2 3} {0 2}} three] $three
} -match glob -result {1 {fit: the point (x, 5)*} 1 {fit: the point (0.3, nan)*} 1 {fit: 4 abscissae against 3 values}}

test fit-4 {repeated points do not determine the coefficients} -body {
    fit::polynomial {0.2 0.2 0.2 0.2} {1 1 1 1} {0 2 4}
} -returnCodes error -result {fit: the points do not determine the coefficients}

test fit-5 {an odd transconductance is recovered from its first harmonic} -body {
    set f {v {expr {0.08 * $v - 0.4 * $v ** 3 + 1.5 * $v ** 5}}}
    set gains [lmap a $amplitudes {harmonic_of $f $a}]
    set fitted [fit::odd $amplitudes $gains]
    list {*}[lmap c $fitted e {0.08 -0.4 1.5} {near $c $e 1e-6}] \
        [near [fit::harmonic $fitted 0.3] [harmonic_of $f 0.3] 1e-9]
} -result {1 1 1 1}

test fit-6 {a charge is recovered from its first-harmonic capacitance} -body {
    set q {v {expr {1.5e-12 * $v - 2e-12 * $v ** 3 / 3 + 4e-12 * $v ** 5 / 5}}}
    set capacitances [lmap a $amplitudes {harmonic_of $q $a}]
    lmap c [fit::charge $amplitudes $capacitances] e {1.5e-12 -2e-12 4e-12} {near $c $e 1e-6}
} -result {1 1 1}

# levels whose port currents follow known admittances, with v2 = k v1
proc known_levels {y11 y21 y12 y22} {
    set levels {}
    foreach a {0.01 0.05 0.1 0.2} {
        set v1 [list $a 0.0]
        set v2 [deck::cmul {0.3 -2.1} $v1]
        set i1 [deck::cadd [deck::cmul $y11 $v1] [deck::cmul $y12 $v2]]
        set i2 [deck::cadd [deck::cmul $y21 $v1] [deck::cmul $y22 $v2]]
        lappend levels [dict create v1 $v1 i1 $i1 v2 $v2 i2 $i2]
    }
    return $levels
}

test model-1 {the reverse and output admittances are taken off both port currents} -body {
    set rows [model::describe [known_levels {0.004 0.023} {0.078 0.003} {5e-5 -3e-4} {0.009 0.033}] \
        {5e-5 -3e-4} {0.009 0.033}]
    set row [lindex $rows 2]
    list [near [dict get $row amplitude] 0.1 1e-12] \
        {*}[lmap c [dict get $row y11] e {0.004 0.023} {near $c $e 1e-9}] \
        {*}[lmap c [dict get $row y21] e {0.078 0.003} {near $c $e 1e-9}]
} -result {1 1 1 1 1}

test model-2 {constant admittances give the linear coefficients, no residual, and a card} -body {
    set rows [model::describe [known_levels {0.004 0.023} {-0.04 0.008} {0 0} {0 0}] {0 0} {0 0}]
    set coefficients [model::coefficients $rows {0 0} {0.009 0.033} 2.4e9]
    set omega [expr {2 * acos(-1) * 2.4e9}]
    list [near [dict get $coefficients gin1] 0.004 1e-9] \
        [near [dict get $coefficients cin0] [expr {0.023 / $omega}] 1e-9] \
        [near [dict get $coefficients gm1] -0.04 1e-9] [expr {abs([dict get $coefficients gm3]) < 1e-9}] \
        [near [dict get $coefficients cout] [expr {0.033 / $omega}] 1e-9] \
        [expr {[model::residual $rows $coefficients 2.4e9] < 1e-9}] \
        [string match {.model pre_side thrum_stage gin1=4.000000e-03 gin3=* cout=*} [model::card pre_side $coefficients]]
} -result {1 1 1 1 1 1 1}

proc port_levels {} {
    set levels {}
    foreach pin {-30 -20 -10} amplitude {0.01 0.03 0.1} {
        lappend levels [dict create pin_dbm $pin gain_db 10 phase_deg 0 pdc_mw 1 \
            v1 [list $amplitude 0] i1 [list [expr {$amplitude * 0.02}] 60] \
            v2 [list [expr {$amplitude * 3}] -100] i2 [list [expr {$amplitude * 0.05}] 170]]
    }
    return $levels
}

test model-3 {the port phasors of each level, phase against v1} -body {
    set path [makeFile {} ports.dat]
    synth::drive $path [port_levels] -waves {v1 i1 v2 i2}
    set levels [model::phasors $path {-frequency 2.4e9 -cycles 8 -settle 0 -levels 3}]
    set level [lindex $levels 1]
    set ratio [deck::cdiv [dict get $level i1] [dict get $level v1]]
    set gain [deck::cdiv [dict get $level v2] [dict get $level v1]]
    list [llength $levels] [near [deck::cabs [dict get $level v1]] 0.03 1e-3] \
        [near [deck::cabs $ratio] 0.02 1e-3] [near [expr {atan2([lindex $ratio 1], [lindex $ratio 0]) * 180 / acos(-1)}] 60 1e-3] \
        [near [deck::cabs $gain] 3 1e-3] [near [expr {atan2([lindex $gain 1], [lindex $gain 0]) * 180 / acos(-1)}] -100 1e-3]
} -cleanup {
    removeFile ports.dat
} -result {3 1 1 1 1 1}

test model-4 {a run with another number of levels or without a port column fails} -body {
    set path [makeFile {} ports.dat]
    synth::drive $path [port_levels] -waves {v1 i1 v2 i2}
    set bare [makeFile {} bare.dat]
    synth::drive $bare [port_levels] -waves {v1 i1 v2}
    list [catch {model::phasors $path {-frequency 2.4e9 -cycles 8 -settle 0 -levels 8}} one] $one \
        [catch {model::phasors $bare {-frequency 2.4e9 -cycles 8 -settle 0 -levels 3}} two] $two
} -cleanup {
    removeFile ports.dat
    removeFile bare.dat
} -match glob -result {1 {wave: found 3 drive levels of at least * s, not 8} 1 {wave: '*bare.dat' has no column 'i2'}}

test model-5 {the bench needs its files before it simulates} -body {
    list [catch {model::main {-header "" -netlist x -dir y}} one] $one \
        [catch {model::main {-header /nonexistent/header.spice -netlist x -dir y}} two] $two
} -match glob -result {1 {option -header is required*} 1 {model: cannot read /nonexistent/header.spice}}

test model-6 {the phase at an input power between levels, through the four around it} -body {
    set rows {}
    foreach pin {-30 -20 -10 -6 -2 2} {
        lappend rows [dict create pin_dbm $pin phase_deg [expr {100 + 0.01 * ($pin + 30) ** 2}]]
    }
    list [near [model::phase_at $rows -4] [expr {0.01 * 26 ** 2}] 1e-9] \
        [near [model::phase_at $rows -30] 0 1e-9]
} -result {1 1}

test acprbench-1 {a back-off that is no number of dB fails before any run} -body {
    list [catch {acprbench::main {-header h -netlist n -dir d -table 3,x}} one] $one \
        [catch {acprbench::main {-header h -netlist n -dir d -backoff -2}} two] $two
} -result {1 {acprbench: a back-off is a number of dB of 0 or more, not 'x'} 1 {acprbench: a back-off is a number of dB of 0 or more, not '-2'}}

cleanupTests
