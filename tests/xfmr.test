package require tcltest
namespace import ::tcltest::*

set xfmr_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $xfmr_root tools xfmr.tcl]

proc xfmr_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-12)}
}

# one radian per second, so reactances equal the element values
set xfmr_unit [expr {1.0 / (2.0 * $xfmr::pi)}]

# known answers

test bound-k08-q10 {two-coil bound at k 0.8 and Q 10} -body {
    format %.6f [xfmr::bound 0.8 10 10]
} -result 0.779304

test inverter-relations {relations for L2 1, n 1, k 0.6, Q 10, load 0.5} -body {
    set r [xfmr::inverter $xfmr_unit 1.0 1.0 0.6 10 10 {0.5 0.0}]
    list [format %.6f [dict get $r zii]] [format %.6f [dict get $r req]] \
        [format %.6f [dict get $r zin]] [format %.6f [dict get $r gi]]
} -result {1.066667 0.377778 1.296203 1.215190}

test lossless-real-load {a lossless tuned pair is an exact inverter} -body {
    set r [xfmr::solve $xfmr_unit 1.0 1.0 0.6 1e15 1e15 1.5625 1.5625 {0.5 0.0}]
    lassign [dict get $r zin] zr zx
    list [format %.6f $zr] [format %.6f [expr {abs($zx)}]] \
        [format %.6f [dict get $r gi]] [format %.6f [dict get $r eff]]
} -result {2.275556 0.000000 2.133333 1.000000}

test lossless-capacitive-load {load reactance comes back inverted} -body {
    set r [xfmr::solve $xfmr_unit 1.0 1.0 0.6 1e15 1e15 1.5625 1.5625 {0.5 -0.2}]
    lassign [dict get $r zin] zr zx
    list [format %.6f $zr] [format %.6f $zx]
} -result {1.961686 0.784674}

test load-current-phase {load current lags the input by 90 degrees} -body {
    set r [xfmr::solve $xfmr_unit 1.0 1.0 0.6 1e15 1e15 1.5625 1.5625 {0.5 0.0}]
    lassign [dict get $r il] ir ii
    list [format %.6f [expr {abs($ir)}]] [format %.6f $ii]
} -result {0.000000 -2.133333}

test sizing-reaches-bound {exact sizing meets the bound with a real input} -body {
    set net [xfmr::size 2.4e9 64.0 0.8 10 10 {46.0 0.0}]
    set r [xfmr::solve 2.4e9 [dict get $net l1] [dict get $net l2] 0.8 10 10 \
        [dict get $net c1] [dict get $net c2] {46.0 0.0}]
    lassign [dict get $r zin] zr zx
    list [xfmr_near $zr 64.0 1e-6] [expr {abs($zx) < 1e-4}] \
        [xfmr_near [dict get $r eff] [xfmr::bound 0.8 10 10] 1e-3]
} -result {1 1 1}

test inverter-design-target {the inverter design meets its own relations} -body {
    set net [xfmr::invert_design 2.4e9 64.0 0.7 0.8 10 10 {46.0 -6.0}]
    set n [expr {sqrt([dict get $net l2] / [dict get $net l1])}]
    set r [xfmr::inverter 2.4e9 [dict get $net l2] $n 0.8 10 10 {46.0 -6.0}]
    list [format %.4f $n] [xfmr_near [dict get $r zin] 64.0 1e-9]
} -result {0.7000 1}

# garbled or missing input

test missing-value {an option without a value fails} -body {
    xfmr::options {-k}
} -returnCodes error -match glob -result {option -k has no value*}

test garbled-number {a garbled number fails} -body {
    xfmr::options {-zin 3x2}
} -returnCodes error -result {xfmr: -zin needs a number, got '3x2'}

test not-a-number {nan and inf are refused} -body {
    list [catch {xfmr::options {-k nan}}] [catch {xfmr::options {-zin inf}}]
} -result {1 1}

test unknown-option {an unknown option fails} -body {
    xfmr::options {-kk 0.5}
} -returnCodes error -match glob -result {unknown option '-kk'*}

test coupling-range {a coupling of 1 or more fails} -body {
    xfmr::options {-k 1.0}
} -returnCodes error -result {xfmr: -k must lie between 0 and 1, got 1.0}

test negative-load {a negative load resistance fails} -body {
    xfmr::options {-rcg -5}
} -returnCodes error -result {xfmr: -rcg must be positive, got -5}

test command-line-error {the script exits 1 with the message on stderr} -body {
    set code [catch {exec tclsh [file join $xfmr_root tools xfmr.tcl] -q1} message]
    list $code [string match "*option -q1 has no value*" $message]
} -result {1 1}

test command-line-report {the script prints the sized network} -body {
    set text [exec tclsh [file join $xfmr_root tools xfmr.tcl] -rcg 23 -xcg -3]
    list [regexp {exact sizing for a real input} $text] \
        [regexp {zin 32\.00 [+-]0\.00j ohm per side} $text] \
        [regexp {efficiency 0\.779  bound 0\.779} $text]
} -result {1 1 1}

# the exact solve against ngspice, same lumped network, two turns ratios

proc xfmr_spice {dir name f net k q1 q2 zl} {
    set w [expr {2.0 * $xfmr::pi * $f}]
    lassign $zl rl xl
    set deck [file join $dir $name.sp]
    set out [open $deck w]
    puts $out "xfmr check $name"
    puts $out "iin 0 p dc 0 ac 1"
    puts $out "c1 p 0 [dict get $net c1]"
    puts $out "l1 p a [dict get $net l1]"
    puts $out "r1 a 0 [expr {$w * [dict get $net l1] / $q1}]"
    puts $out "l2 s b [dict get $net l2]"
    puts $out "r2 b 0 [expr {$w * [dict get $net l2] / $q2}]"
    puts $out "k1 l1 l2 $k"
    puts $out "c2 s 0 [dict get $net c2]"
    puts $out "vl s d 0"
    puts $out "rl d e $rl"
    puts $out "cl e 0 [expr {-1.0 / ($w * $xl)}]"
    puts $out ".ac lin 1 $f $f"
    puts $out ".control"
    puts $out "set num_threads=1"
    puts $out "run"
    puts $out "let zr = real(v(p))"
    puts $out "let zx = imag(v(p))"
    puts $out "let ir = real(i(vl))"
    puts $out "let ii = imag(i(vl))"
    puts $out {echo "result $&zr $&zx $&ir $&ii"}
    puts $out ".endc"
    puts $out ".end"
    close $out
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {result (\S+) (\S+) (\S+) (\S+)} $log -> zr zx ir ii]} {
        error "ngspice gave no result for $name:\n$log"
    }
    list $zr $zx $ir $ii
}

set xfmr_workdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] xfmr-test-[pid]]
file mkdir $xfmr_workdir

foreach n {0.5 1.0} {
    test spice-n$n "exact solve matches ngspice .ac at n $n" -body {
        set zl {46.0 -6.0}
        set net [xfmr::invert_design 2.4e9 64.0 $n 0.8 10 10 $zl]
        set r [xfmr::solve 2.4e9 [dict get $net l1] [dict get $net l2] 0.8 10 10 \
            [dict get $net c1] [dict get $net c2] $zl]
        lassign [xfmr_spice $xfmr_workdir n$n 2.4e9 $net 0.8 10 10 $zl] zr zx ir ii
        lassign [dict get $r zin] tr tx
        lassign [dict get $r il] jr ji
        set scale [xfmr::cabs [dict get $r zin]]
        list [expr {abs($zr - $tr) < 1e-3 * $scale}] [expr {abs($zx - $tx) < 1e-3 * $scale}] \
            [xfmr_near [expr {hypot($ir, $ii)}] [dict get $r gi] 1e-3] \
            [expr {abs($ir - $jr) + abs($ii - $ji) < 1e-3 * [dict get $r gi]}]
    } -result {1 1 1 1}
}

file delete -force $xfmr_workdir
cleanupTests
