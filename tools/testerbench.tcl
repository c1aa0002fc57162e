source [file join [file dirname [info script]] testmode.tcl]
source [file join [file dirname [info script]] tester.tcl]

namespace eval testerbench {
    variable usage "testerbench.tcl FILE -levels N -frequency HZ ?-cycles N? ?-settle S? ?-source OHM? ?-load OHM? ?-polarity 1|-1? ?-calibrate DBM? ?-low DBM? ?-gain-min DB? ?-p1db-min DBM?"
    variable defaults {-levels "" -frequency "" -cycles 8 -settle 0 -source 50 -load 50 -polarity 1
        -calibrate 2 -low -4 -gain-min 12 -p1db-min 6}
}

# available power of each drive level, from the envelope of the source's emf
proc testerbench::applied {data options} {
    return [lmap step [wave::windows $data $options] {
        set power [wave::dbm [expr {[lindex $step 2] ** 2 / (8.0 * [dict get $options -source])}]]
        format %.3f [expr {round($power * 1e3) / 1e3}]
    }]
}

# the readings file a tester would hold, and the calibration at the level nearest the target
proc testerbench::readings {path levels rows target} {
    set channel [open $path w]
    puts $channel "# available power in dBm, DETREF - DET in mV"
    set best Inf
    foreach level $levels row $rows {
        puts $channel [format "%s  %.6g" $level [dict get $row reading_mv]]
        set distance [expr {abs([dict get $row pout_dbm] - $target)}]
        if {$distance < $best} {
            set best $distance
            set calibration [list $level [format %.4f [dict get $row pout_dbm]]]
        }
    }
    close $channel
    return $calibration
}

proc testerbench::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set data [wave::load $path {env out det detref}]
    set rows [testmode::levels $data $options]
    set levels [applied $data $options]

    # the tester's grade from the readings alone
    set file "[file rootname $path]_readings.txt"
    set calibration [readings $file $levels $rows [dict get $options -calibrate]]
    set grading [dict create -calibrate $calibration]
    foreach name {-low -gain-min -p1db-min} {
        dict set grading $name [dict get $options $name]
    }
    set estimated [tester::run $file $grading]

    # the same rule on the measured output power
    set points [lsort -real -index 0 [lmap level $levels row $rows {list $level [dict get $row pout_dbm]}]]
    set actual [tester::grade $points $grading]
    if {[dict get $actual p1db_dbm] eq ""} {
        error "testerbench: on the measured output, [join [dict get $actual reasons] {; }]"
    }
    if {[dict get $estimated p1db_dbm] eq ""} {
        error "testerbench: on the tester's estimate, [join [dict get $estimated reasons] {; }]"
    }

    puts "calibration at [lindex $calibration 0] dBm in, [lindex $calibration 1] dBm out"
    puts "level_dbm  pout_dbm  reading_mv  estimate_dbm  gain_db  estimate_gain_db"
    foreach level $levels row $rows {
        set estimate ""
        foreach graded [dict get $estimated rows] {
            if {[dict get $graded level_dbm] == $level} {
                set estimate [dict get $graded estimate_dbm]
            }
        }
        set pout [dict get $row pout_dbm]
        puts [format "%s  %.3f  %.4g  %.3f  %.3f  %.3f" $level $pout [dict get $row reading_mv] $estimate \
            [expr {$pout - $level}] [expr {$estimate - $level}]]
    }
    foreach {name figure} {gain db p1db dbm} {
        set measured [dict get $actual ${name}_$figure]
        set tester [dict get $estimated ${name}_$figure]
        puts [format "%s_true_%s = %.3f" $name $figure $measured]
        puts [format "%s_tester_%s = %.3f" $name $figure $tester]
        puts [format "%s_err_db = %.3f" $name [expr {abs($tester - $measured)}]]
    }
    puts "tester_pass = [expr {[llength [dict get $estimated reasons]] == 0}]"
    puts "verdict: [tester::verdict $estimated]"
}

if {[info script] eq $::argv0} {
    wave::run testerbench::main
}
