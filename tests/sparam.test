package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools sparam.tcl]

# rows of {frequency s11 s12 s21 s22}, each s a {real imaginary} pair
proc sweep {rows {top 0}} {
    set lines {}
    foreach row $rows {
        set line [list [lindex $row 0]]
        foreach s [lrange $row 1 end] {
            lappend line {*}$s
        }
        lappend lines $line
    }
    set path [makeFile {} sp.dat]
    synth::write $path {frequency s11r s11i s12r s12i s21r s21i s22r s22i} $lines
    return [sparam::measure [wave::load $path {} frequency] [list -frequency 2.4e9 -top $top]]
}

proc figures {result} {
    list [format %.3f [dict get $result gain_db]] [format %.3f [dict get $result mu_min]]
}

test sparam-1 {matched 6 dB attenuator} -body {
    figures [sweep {{2.4e9 {0 0} {0.5 0} {0.5 0} {0 0}}}]
} -result {-6.021 4.000}

test sparam-2 {unilateral amplifier} -body {
    figures [sweep {{2.4e9 {0.5 0} {0 0} {0 4} {0.5 0}}}]
} -result {12.041 2.000}

test sparam-3 {potentially unstable two-port} -body {
    figures [sweep {{2.4e9 {0.9 0} {0.3 0} {3 0} {0.9 0}}}]
} -result {9.542 0.101}

test sparam-4 {least mu found first or last in the sweep} -body {
    set bad {{0.9 0} {0.3 0} {3 0} {0.9 0}}
    set good {{0.5 0} {0 0} {0 4} {0.5 0}}
    set first [sweep [list [list 1e9 {*}$bad] [list 2.4e9 {*}$good] [list 5e9 {*}$good]]]
    set last [sweep [list [list 1e9 {*}$good] [list 2.4e9 {*}$good] [list 5e9 {*}$bad]]]
    list [format %.3f [dict get $first mu_min]] [format %.3f [dict get $last mu_min]] \
        [format %.3g [dict get $first mu_min_hz]] [format %.3g [dict get $last mu_min_hz]]
} -result {0.101 0.101 1e+09 5e+09}

test sparam-5 {a sweep without the carrier fails} -body {
    sweep {{2.3e9 {0 0} {0.5 0} {0.5 0} {0 0}} {2.5e9 {0 0} {0.5 0} {0.5 0} {0 0}}}
} -returnCodes error -match glob -result {*no point at 2.4e9*}

test sparam-6 {a garbled sweep fails} -body {
    set path [makeFile "frequency s11r s11i s12r s12i s21r s21i s22r s22i\n2.4e9 0 0 0.5 0 0.5 nan 0 0\n" sp.dat]
    sparam::main [list $path -frequency 2.4e9]
} -returnCodes error -match glob -result {*not a number*}

test sparam-7 {a missing frequency option fails} -body {
    sparam::main [list x.dat]
} -returnCodes error -match glob -result {*-frequency is required*}

cleanupTests

test sparam-8 {a sweep that stops short of the top frequency fails} -body {
    set good {{0.5 0} {0 0} {0 4} {0.5 0}}
    sweep [list [list 2.4e9 {*}$good] [list 12e9 {*}$good]] 40e9
} -returnCodes error -match glob -result {*ends at 1.2*e+10 Hz, below 40e9 Hz*}

test sparam-9 {a sweep that reaches the top frequency passes} -body {
    set good {{0.5 0} {0 0} {0 4} {0.5 0}}
    set bad {{0.9 0} {0.3 0} {3 0} {0.9 0}}
    set result [sweep [list [list 2.4e9 {*}$good] [list 40e9 {*}$bad]] 40e9]
    list [format %.3f [dict get $result mu_min]] [format %.3g [dict get $result mu_min_hz]]
} -result {0.101 4e+10}
