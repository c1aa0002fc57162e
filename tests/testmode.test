package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools testmode.tcl]

# levels as {pout_dbm detector_error_db}; a square-law reading of 40 mV per mW
proc test_file {levels {polarity 1}} {
    set rows {}
    foreach level $levels {
        lassign $level pout error
        set reading [expr {0.040 * 10 ** (($pout + $error) / 10.0)}]
        lappend rows [dict create pin_dbm [expr {$pout - 14}] gain_db 14 phase_deg 0 pdc_mw 40 \
            det [expr {0.9 + $polarity * $reading}] detref 0.9]
    }
    set path [makeFile {} test.dat]
    synth::drive $path $rows -extra {det detref}
    return $path
}

proc run_test {levels args} {
    set options [dict merge {-levels 6 -frequency 2.4e9 -low -4 -high 6 -calibrate 2 -cycles 8 -settle 0 -load 50 -polarity 1} $args]
    set data [wave::load [test_file $levels]]
    set rows [testmode::errors [testmode::levels $data $options] $options]
    return [format %.2f [testmode::worst $rows $options]]
}

test testmode-1 {an exact square-law detector has no error} -body {
    run_test {{-6 0} {-3 0} {0 0} {2 0} {4 0} {7 0}}
} -result 0.00

test testmode-2 {a detector 2.5 dB low at one level gives 2.5} -body {
    run_test {{-6 0} {-3 0} {0 -2.5} {2 0} {4 0} {7 0}}
} -result 2.50

test testmode-3 {a detector 2.5 dB high gives 2.5 too} -body {
    run_test {{-6 0} {-3 0} {0 2.5} {2 0} {4 0} {7 0}}
} -result 2.50

test testmode-4 {the worse end counts, low or high} -body {
    list [run_test {{-6 0} {-3 1.2} {0 0} {2 0} {4 0} {7 0}}] \
        [run_test {{-6 0} {-3 0} {0 0} {2 0} {4 1.2} {7 0}}]
} -result {1.20 1.20}

test testmode-5 {an end beyond the top level fails} -body {
    run_test {{-6 0} {-3 0} {0 0} {2 0} {3 0} {4 0}}
} -returnCodes error -match glob -result {*do not bracket 6 dBm*}

test testmode-6 {an end below the lowest level fails} -body {
    run_test {{-3 0} {-1 0} {0 0} {2 0} {4 0} {7 0}}
} -returnCodes error -match glob -result {*do not bracket -4 dBm*}

test testmode-7 {the error at the range end is interpolated from a level outside it} -body {
    run_test {{-6 0} {-3 0} {0 0} {2 0} {4 0} {6.3 2.3}}
} -result 2.00

test testmode-8 {calibration at the level nearest 2 dBm} -body {
    run_test {{-6 0} {-3 0} {0 0} {2.2 1} {4 0} {7 0}}
} -result 1.00

test testmode-9 {a reading of zero or less fails} -body {
    set data [wave::load [test_file {{-6 0} {-3 0} {0 0} {2 0} {4 0} {7 0}}]]
    set rows [testmode::levels $data {-levels 6 -frequency 2.4e9 -cycles 8 -settle 0 -load 50 -polarity 1}]
    lset rows 0 [dict replace [lindex $rows 0] reading_mv -0.1]
    testmode::errors $rows {-calibrate 2}
} -returnCodes error -match glob -result {*no square-law estimate*}

test testmode-9b {a detector that falls with power reads through polarity -1} -body {
    set options {-levels 6 -frequency 2.4e9 -low -4 -high 6 -calibrate 2 -cycles 8 -settle 0 -load 50 -polarity -1}
    set data [wave::load [test_file {{-6 0} {-3 0} {0 -2.5} {2 0} {4 0} {7 0}} -1]]
    format %.2f [testmode::worst [testmode::errors [testmode::levels $data $options] $options] $options]
} -result 2.50

test testmode-9c {the wrong polarity leaves readings with no estimate} -body {
    set options {-levels 6 -frequency 2.4e9 -low -4 -high 6 -calibrate 2 -cycles 8 -settle 0 -load 50 -polarity 1}
    set data [wave::load [test_file {{-6 0} {-3 0} {0 0} {2 0} {4 0} {7 0}} -1]]
    testmode::errors [testmode::levels $data $options] $options
} -returnCodes error -match glob -result {*no square-law estimate*}

test testmode-10 {missing detector column fails} -body {
    set path [makeFile "time env out det\n0 1 0 0\n1e-12 1 0 0\n2e-12 1 0 0\n" test.dat]
    testmode::main [list $path -levels 6 -frequency 2.4e9]
} -returnCodes error -match glob -result {*no column 'detref'*}

test testmode-11 {wrong level count fails} -body {
    run_test {{-6 0} {-3 0} {0 0} {2 0} {4 0} {7 0}} -levels 5
} -returnCodes error -match glob -result {*found 6 drive levels*}

cleanupTests
