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
    sparam::main [list $path -frequency 2.4e9 -band $path -low 2.4e9 -high 2.4835e9]
} -returnCodes error -match glob -result {*not a number*}

test sparam-7 {a missing frequency option fails} -body {
    sparam::main [list x.dat]
} -returnCodes error -match glob -result {*-frequency is required*}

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

# band sweep rows of {frequency s11 s21}, with S12 zero and S22 matched
proc band {rows {low 2.4e9} {high 2.4835e9}} {
    set lines {}
    foreach row $rows {
        lassign $row frequency s11 s21
        lappend lines [list $frequency {*}$s11 0 0 {*}$s21 0 0]
    }
    set path [makeFile {} band.dat]
    synth::write $path {frequency s11r s11i s12r s12i s21r s21i s22r s22i} $lines
    return [sparam::band [wave::load $path {} frequency] $low $high]
}

proc edges {result} {
    list [format %.3f [dict get $result gain_band_db]] [format %.3f [dict get $result s11_band_db]] \
        [format %.5g [dict get $result gain_band_hz]]
}

test sparam-10 {band gain and return loss of a known sweep} -body {
    edges [band {{2.4e9 {0.1 0} {0 4}} {2.44e9 {0 0.2} {2 0}} {2.4835e9 {0.05 0} {0 -3}}}]
} -result {6.021 -13.979 2.44e+09}

test sparam-11 {least gain and largest S11 found first or last in the band} -body {
    set first [band {{2.4e9 {0.5 0} {0 2}} {2.44e9 {0.1 0} {4 0}} {2.4835e9 {0.2 0} {0 4}}}]
    set last [band {{2.4e9 {0.2 0} {0 4}} {2.44e9 {0.1 0} {4 0}} {2.4835e9 {0.5 0} {0 2}}}]
    concat [edges $first] [edges $last]
} -result {6.021 -6.021 2.4e+09 6.021 -6.021 2.4835e+09}

test sparam-12 {points outside the band are left out} -body {
    edges [band {{2.3e9 {0.9 0} {0.1 0}} {2.4e9 {0.1 0} {4 0}} {2.45e9 {0.2 0} {3 0}} {2.4835e9 {0.1 0} {4 0}} {2.5e9 {0.9 0} {0.1 0}}}]
} -result {9.542 -13.979 2.45e+09}

test sparam-13 {a band sweep that stops short of the band fails} -body {
    band {{2.4e9 {0.1 0} {4 0}} {2.45e9 {0.1 0} {4 0}} {2.48e9 {0.1 0} {4 0}}}
} -returnCodes error -match glob -result {*does not cover 2.4e9 to 2.4835e9 Hz*}

test sparam-14 {a band sweep that starts above the band fails} -body {
    band {{2.405e9 {0.1 0} {4 0}} {2.45e9 {0.1 0} {4 0}} {2.4835e9 {0.1 0} {4 0}}}
} -returnCodes error -match glob -result {*does not cover*}

test sparam-15 {a band edge that is not a number fails} -body {
    band {{2.4e9 {0.1 0} {4 0}} {2.4835e9 {0.1 0} {4 0}}} 2.4e9 x
} -returnCodes error -match glob -result {*low edge below its high edge*}

test sparam-16 {both sweeps printed from the command line} -body {
    set wide [makeFile {} wide.dat]
    synth::write $wide {frequency s11r s11i s12r s12i s21r s21i s22r s22i} \
        {{2.4e9 0.5 0 0 0 0 4 0.5 0} {40e9 0.5 0 0 0 0 4 0.5 0}}
    set narrow [makeFile {} narrow.dat]
    synth::write $narrow {frequency s11r s11i s12r s12i s21r s21i s22r s22i} \
        {{2.4e9 0.1 0 0 0 4 0 0 0} {2.44e9 0.2 0 0 0 3 0 0 0} {2.4835e9 0.1 0 0 0 4 0 0 0}}
    set channel [open "|[list [info nameofexecutable] [file join $here .. tools sparam.tcl] $wide \
        -frequency 2.4e9 -top 40e9 -band $narrow -low 2.4e9 -high 2.4835e9]"]
    set text [read $channel]
    close $channel
    set text
} -result {gain_db = 12.0412
mu_min = 2
mu_min_hz = 2.4e+09
gain_band_db = 9.54243
gain_band_hz = 2.44e+09
s11_band_db = -13.9794
}

test sparam-17 {a missing band file fails} -body {
    set wide [makeFile {} wide.dat]
    synth::write $wide {frequency s11r s11i s12r s12i s21r s21i s22r s22i} {{2.4e9 0.5 0 0 0 0 4 0.5 0}}
    sparam::main [list $wide -frequency 2.4e9 -band [file join [temporaryDirectory] none.dat] -low 2.4e9 -high 2.4835e9]
} -returnCodes error -match glob -result {*cannot read*none.dat*}

cleanupTests
