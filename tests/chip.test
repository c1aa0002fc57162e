package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools chip.tcl]

# idle, then one burst of a 2.4 GHz carrier, then idle with a residual tone
proc chip_file {amplitude residual {bursts 1}} {
    set pi [expr {acos(-1)}]
    set step [expr {1 / 2.4e9 / 40}]
    set rows {}
    set t 0.0
    for {set i 0} {$i < 40 * 120} {incr i} {
        set cycle [expr {$i / 40}]
        set on [expr {($cycle >= 20 && $cycle < 50) || ($bursts > 1 && $cycle >= 60 && $cycle < 80)}]
        set env [expr {$on ? 0.2 : 0.0}]
        set out [expr {$on ? $amplitude * sin(2 * $pi * 2.4e9 * $t) : $residual * sin(2 * $pi * 3.1e9 * $t)}]
        lappend rows [list $t $env [expr {$env * sin(2 * $pi * 2.4e9 * $t)}] $out]
        set t [expr {$t + $step}]
    }
    set path [makeFile {} chip.dat]
    synth::write $path {time env emf out} $rows
    return $path
}

proc run_chip {args} {
    set result [chip::measure [wave::load [chip_file {*}$args]] {-frequency 2.4e9 -cycles 8 -idle 10e-9 -load 50}]
    list [format %.2f [dict get $result pout_dbm]] [format %.2f [dict get $result idle_dbm]]
}

test chip-1 {burst power and residual tone power} -body {
    run_chip 0.5 0.01
} -result {3.98 -30.00}

test chip-2 {a larger residual reads larger} -body {
    run_chip 0.5 0.1
} -result {3.98 -10.00}

test chip-3 {two bursts fail} -body {
    run_chip 0.5 0.01 2
} -returnCodes error -match glob -result {*found 2 RF bursts*}

test chip-4 {an idle window reaching into the burst fails} -body {
    chip::measure [wave::load [chip_file 0.5 0.01]] {-frequency 2.4e9 -cycles 8 -idle 40e-9 -load 50}
} -returnCodes error -match glob -result {*before the RF burst ends*}

test chip-5 {a missing output column fails} -body {
    set path [makeFile "time env\n0 0\n1e-12 0\n" chip.dat]
    chip::main [list $path -frequency 2.4e9]
} -returnCodes error -match glob -result {*no column 'out'*}

cleanupTests
