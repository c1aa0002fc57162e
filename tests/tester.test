package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools testerbench.tcl]

set bench_levels {-18 -14 -10 -8 -6 -4 -2 0}

# output power of a part with a flat gain up to a knee, then a compression of slope dB per dB
proc part_pout {level gain knee slope} {
    return [expr {$level + $gain - max(0.0, $slope * ($level - $knee))}]
}

# square-law readings of 40 mV at 0 dBm out; errors is a dict of level and detector error in dB
proc part_readings {gain knee slope args} {
    set options [dict merge [list -levels $::bench_levels -errors {}] $args]
    set lines {}
    foreach level [dict get $options -levels] {
        set offset [expr {[dict exists [dict get $options -errors] $level] ? [dict get [dict get $options -errors] $level] : 0}]
        lappend lines [format "%g  %.9g" $level [expr {40 * 10 ** (([part_pout $level $gain $knee $slope] + $offset) / 10.0)}]]
    }
    return [makeFile [join $lines \n] part.txt]
}

proc part_grade {path args} {
    set options [dict merge {-calibrate {-14 0.5} -gain-min 12 -p1db-min 6 -low -4} $args]
    set result [tester::run $path $options]
    set p1db none
    if {[dict get $result p1db_dbm] ne ""} {
        set p1db [format %.2f [dict get $result p1db_dbm]]
    }
    return [list [format %.2f [dict get $result gain_db]] $p1db [tester::verdict $result]]
}

test tester-1 {gain 14.5 dB and 0.4 dB per dB past -9 dBm in: P1dB at -6.5 in, 7 dBm out} -body {
    part_grade [part_readings 14.5 -9 0.4]
} -result {14.50 7.00 PASS}

test tester-2 {levels in reversed and shuffled order give the same answer} -body {
    list [part_grade [part_readings 14.5 -9 0.4 -levels [lreverse $bench_levels]]] \
        [part_grade [part_readings 14.5 -9 0.4 -levels {-4 -18 0 -8 -14 -2 -10 -6}]]
} -result {{14.50 7.00 PASS} {14.50 7.00 PASS}}

test tester-3 {a calibration 0.5 dB high raises the gain and P1dB by 0.5 dB} -body {
    part_grade [part_readings 14.5 -9 0.4] -calibrate {-14 1.0}
} -result {15.00 7.50 PASS}

test tester-4 {calibration at another level, near the top} -body {
    part_grade [part_readings 14.5 -9 0.4] -calibrate [list -4 [part_pout -4 14.5 -9 0.4]]
} -result {14.50 7.00 PASS}

test tester-5 {a part with 11.5 dB of gain fails on gain} -body {
    part_grade [part_readings 11.5 -6 0.4] -calibrate {-10 1.5}
} -result {11.50 7.00 {FAIL (gain 11.50 dB is below 12 dB)}}

test tester-6 {a part that compresses early fails on P1dB} -body {
    part_grade [part_readings 14.5 -11 0.4]
} -result {14.50 5.00 {FAIL (output P1dB 5.00 dBm is below 6 dBm)}}

test tester-7 {a part low on both fails on both} -body {
    part_grade [part_readings 11.5 -11 0.4] -calibrate {-10 1.1}
} -result {11.50 2.00 {FAIL (gain 11.50 dB is below 12 dB; output P1dB 2.00 dBm is below 6 dBm)}}

test tester-8 {a P1dB beyond the top level fails, not passes} -body {
    part_grade [part_readings 14.5 -4 0.2]
} -result {14.50 none {FAIL (P1dB not reached: the top level, 0 dBm in, is compressed by 0.80 dB)}}

test tester-9 {the gain is read at the lowest level estimated at or above -low} -body {
    set path [part_readings 14.5 -9 0.4 -errors {-18 0.6}]
    list [lindex [part_grade $path] 0] [lindex [part_grade $path -low -2.5] 0]
} -result {15.10 14.50}

test tester-10 {a part with no level at or above -low fails with the reason} -body {
    tester::verdict [tester::run [part_readings -2 -9 0.4] {-calibrate {-14 -16} -gain-min 12 -p1db-min 6 -low -4}]
} -result {FAIL (no level gives -4 dBm or more out (the top gives -5.60 dBm), so the gain is not read)}

test tester-11 {a missing readings file fails} -body {
    tester::main [list [file join [temporaryDirectory] none.txt] -calibrate {-14 0.5}]
} -returnCodes error -match glob -result {deck: cannot read the readings '*none.txt'}

test tester-12 {three levels are too few} -body {
    tester::run [makeFile "-14 45\n-10 100\n-6 200\n" short.txt] {-calibrate {-14 0.5} -gain-min 12 -p1db-min 6 -low -4}
} -returnCodes error -match glob -result {tester: '*short.txt' holds 3 levels, fewer than 4}

test tester-13 {a repeated level fails with both lines} -body {
    tester::readings [makeFile "-18 18\n-14 45\n\n-10 100\n-14.0 46\n" repeat.txt]
} -returnCodes error -match glob -result {*line 5 repeats the level -14.0 dBm of line 2}

test tester-14 {garbled lines fail with the line number} -body {
    set messages {}
    foreach line {"-10 100 mV" "-10,100" "-10" "level reading" "-10 nan"} {
        catch {tester::readings [makeFile "# part 7\n-18 18\n-14 45\n$line\n-6 200\n" garbled.txt]} message
        lappend messages [regsub {'[^']*garbled.txt' } $message {}]
    }
    join $messages \n
} -result {tester: line 4: '-10 100 mV' is not a level in dBm and a reading in mV
tester: line 4: '-10,100' is not a level in dBm and a reading in mV
tester: line 4: '-10' is not a level in dBm and a reading in mV
tester: line 4: 'level reading' is not a level in dBm and a reading in mV
tester: line 4: '-10 nan' is not a level in dBm and a reading in mV}

test tester-15 {a reading of zero or less fails} -body {
    list [catch {tester::readings [makeFile "-18 18\n-14 0\n-10 100\n-6 200\n" zero.txt]} message] $message
} -match glob -result {1 {*line 2: reading 0 mV is not positive*}}

test tester-16 {a negative reading fails too} -body {
    tester::readings [makeFile "-18 18\n-14 45\n-10 -100\n-6 200\n" negative.txt]
} -returnCodes error -match glob -result {*line 3: reading -100 mV is not positive*}

test tester-17 {a missing calibration fails} -body {
    tester::main [list [part_readings 14.5 -9 0.4]]
} -returnCodes error -match glob -result {option -calibrate is required*}

test tester-18 {a calibration level that was not applied fails} -body {
    part_grade [part_readings 14.5 -9 0.4] -calibrate {-12 2}
} -returnCodes error -match glob -result {tester: the calibration level -12 dBm is not among the applied levels (-18.0, -14.0, *)}

test tester-19 {a calibration without its power fails} -body {
    part_grade [part_readings 14.5 -9 0.4] -calibrate -14
} -returnCodes error -match glob -result {tester: -calibrate takes a level and its measured output power in dBm, not '-14'}

test tester-20 {the command line prints the table, the figures and the verdict, and exits 0} -body {
    exec [info nameofexecutable] [file join $here .. tools tester.tcl] [file join $here cases tester_part.txt] \
        -calibrate {-14 0.5}
} -match glob -result {level_dbm  reading_mv  estimate_dbm  gain_db  compression_db
-18.000  17.87  -3.500  14.500  0.000
*
-6.000  214.8  7.300  13.300  1.200
*
0.000  492.1  10.900  10.900  3.600
gain_db = 14.500
p1db_dbm = 7.000
verdict: PASS}

test tester-21 {a failing part exits 1 after its verdict} -body {
    list [catch {exec [info nameofexecutable] [file join $here .. tools tester.tcl] \
        [file join $here cases tester_part.txt] -calibrate {-14 0.5} -gain-min 15} output] \
        [lindex [split $output \n] end-1]
} -result {1 {verdict: FAIL (gain 14.50 dB is below 15 dB)}}

# a stepped test-mode run: the detector falls below its replica by the reading
proc bench_run {gain knee slope {errors {}}} {
    set rows {}
    foreach level $::bench_levels {
        set offset [expr {[dict exists $errors $level] ? [dict get $errors $level] : 0}]
        set power [part_pout $level $gain $knee $slope]
        set reading [expr {0.040 * 10 ** (($power + $offset) / 10.0)}]
        lappend rows [dict create pin_dbm $level gain_db [expr {$power - $level}] phase_deg 0 pdc_mw 40 \
            det [expr {0.9 - $reading}] detref 0.9]
    }
    set path [makeFile {} tester.dat]
    synth::drive $path $rows -extra {det detref}
    return $path
}

proc bench_figures {path} {
    set readings [file join [file dirname $path] tester_readings.txt]
    try {
        set output [exec [info nameofexecutable] [file join $::here .. tools testerbench.tcl] $path \
            -levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -polarity -1]
        set ::bench_readings [viewFile $readings]
    } finally {
        file delete $readings
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict filter $figures key *err* tester_pass]
}

test testerbench-1 {an exact square-law detector: the tester finds the true gain and P1dB} -body {
    bench_figures [bench_run 14.5 -9 0.4]
} -result {gain_err_db 0.000 p1db_err_db 0.000 tester_pass 1}

test testerbench-2 {a detector 0.6 dB high at the gain level errs 0.6 in gain and 0.9 in P1dB} -body {
    bench_figures [bench_run 14.5 -9 0.4 {-18 0.6}]
} -result {gain_err_db 0.600 p1db_err_db 0.900 tester_pass 1}

test testerbench-3 {a failing part prints tester_pass 0} -body {
    bench_figures [bench_run 14.5 -11 0.4]
} -result {gain_err_db 0.000 p1db_err_db 0.000 tester_pass 0}

test testerbench-4 {a run that does not reach P1dB fails} -body {
    bench_figures [bench_run 14.5 -4 0.2]
} -returnCodes error -match glob -result {testerbench: on the measured output, P1dB not reached*}

test testerbench-5 {a readings file is written next to the run} -body {
    bench_figures [bench_run 14.5 -9 0.4]
    lrange [split $::bench_readings \n] 0 2
} -match glob -result {{# available power in dBm, DETREF - DET in mV} {-18.000  17.867*} {-14.000  44.880*}}

cleanupTests
