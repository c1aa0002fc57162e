source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval tester {
    variable usage "tester.tcl FILE -calibrate {LEVEL_DBM POUT_DBM} ?-gain-min DB? ?-p1db-min DBM? ?-low DBM?"
    variable defaults {-calibrate "" -gain-min 12 -p1db-min 6 -low -4}
    variable fewest 4
}

proc tester::number {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *n* $value]}]
}

proc tester::check {options} {
    foreach name {-gain-min -p1db-min -low} {
        if {![number [dict get $options $name]]} {
            error "tester: $name takes a number, not '[dict get $options $name]'"
        }
    }
    set calibration [dict get $options -calibrate]
    if {[catch {llength $calibration} count] || $count != 2
            || ![number [lindex $calibration 0]] || ![number [lindex $calibration 1]]} {
        error "tester: -calibrate takes a level and its measured output power in dBm, not '$calibration'"
    }
}

# readings file: per line the available power in dBm and DETREF - DET in mV, sorted by level
proc tester::readings {path} {
    variable fewest
    set text [deck::slurp $path "the readings"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields level reading
        if {[llength $fields] != 2 || ![number $level] || ![number $reading]} {
            error "tester: '$path' line $number: '$line' is not a level in dBm and a reading in mV"
        }
        if {$reading <= 0} {
            error "tester: '$path' line $number: reading $reading mV is not positive and has no square-law estimate"
        }
        foreach row $rows {
            if {[dict get $row level_dbm] == $level} {
                error "tester: '$path' line $number repeats the level $level dBm of line [dict get $row line]"
            }
        }
        lappend rows [dict create level_dbm [expr {double($level)}] reading_mv [expr {double($reading)}] line $number]
    }
    if {[llength $rows] < $fewest} {
        error "tester: '$path' holds [llength $rows] levels, fewer than $fewest"
    }
    return [lsort -real -index 1 $rows]
}

# square law from a one-point calibration: P_cal + 10 log10(reading / reading_cal)
proc tester::estimates {rows calibration} {
    lassign $calibration level pout
    set reference ""
    foreach row $rows {
        if {[dict get $row level_dbm] == $level} {
            set reference [dict get $row reading_mv]
        }
    }
    if {$reference eq ""} {
        set applied [join [lmap row $rows {dict get $row level_dbm}] ", "]
        error "tester: the calibration level $level dBm is not among the applied levels ($applied)"
    }
    return [lmap row $rows {
        dict set row estimate_dbm [expr {$pout + 10 * log10([dict get $row reading_mv] / $reference)}]
    }]
}

# points {level_dbm pout_dbm} rising by level: small-signal gain, P1dB and the reasons to fail
proc tester::grade {points options} {
    set low [dict get $options -low]
    set result [dict create gain_db "" ip1db_dbm "" p1db_dbm "" \
        compression_db [lrepeat [llength $points] ""] reasons {}]

    # the detector is trusted only from -low up, so the gain is read at the lowest level there
    set first ""
    set k 0
    foreach point $points {
        if {[lindex $point 1] >= $low} {
            set first $k
            break
        }
        incr k
    }
    if {$first eq ""} {
        set top [lindex $points end 1]
        dict lappend result reasons [format "no level gives %g dBm or more out (the top gives %.2f dBm), so the gain is not read" $low $top]
        return $result
    }
    lassign [lindex $points $first] level pout
    set gain [expr {$pout - $level}]
    dict set result gain_db $gain

    # compression from the gain level up, the first 1 dB crossing interpolated in level
    set previous 0.0
    set below $level
    for {set k $first} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k] level pout
        set compression [expr {$gain - ($pout - $level)}]
        dict set result compression_db [lreplace [dict get $result compression_db] $k $k $compression]
        if {[dict get $result ip1db_dbm] eq "" && $k > $first && $compression >= 1} {
            set ip1db [wave::between 1.0 $previous $compression $below $level]
            dict set result ip1db_dbm $ip1db
            dict set result p1db_dbm [expr {$ip1db + $gain - 1}]
        }
        set previous $compression
        set below $level
    }

    if {$gain < [dict get $options -gain-min]} {
        dict lappend result reasons [format "gain %.2f dB is below %g dB" $gain [dict get $options -gain-min]]
    }
    set p1db [dict get $result p1db_dbm]
    if {$p1db eq ""} {
        dict lappend result reasons [format "P1dB not reached: the top level, %g dBm in, is compressed by %.2f dB" \
            [lindex $points end 0] $previous]
    } elseif {$p1db < [dict get $options -p1db-min]} {
        dict lappend result reasons [format "output P1dB %.2f dBm is below %g dBm" $p1db [dict get $options -p1db-min]]
    }
    return $result
}

proc tester::verdict {result} {
    set reasons [dict get $result reasons]
    if {[llength $reasons] == 0} {
        return PASS
    }
    return "FAIL ([join $reasons {; }])"
}

# one part: its readings file graded, with the rows of the table
proc tester::run {path options} {
    check $options
    set rows [estimates [readings $path] [dict get $options -calibrate]]
    set points [lmap row $rows {list [dict get $row level_dbm] [dict get $row estimate_dbm]}]
    set result [grade $points $options]
    dict set result rows [lmap row $rows compression [dict get $result compression_db] {
        dict set row compression_db $compression
    }]
    return $result
}

proc tester::report {result} {
    puts "level_dbm  reading_mv  estimate_dbm  gain_db  compression_db"
    foreach row [dict get $result rows] {
        dict with row {
            set shown -
            if {$compression_db ne ""} {
                set shown [format %.3f $compression_db]
            }
            puts [format "%.3f  %.4g  %.3f  %.3f  %s" $level_dbm $reading_mv $estimate_dbm \
                [expr {$estimate_dbm - $level_dbm}] $shown]
        }
    }
    foreach {name figure} {gain_db gain_db p1db_dbm p1db_dbm} {
        if {[dict get $result $figure] ne ""} {
            puts [format "%s = %.3f" $name [dict get $result $figure]]
        }
    }
    puts "verdict: [verdict $result]"
}

proc tester::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set result [run $path $options]
    report $result
    return [expr {[llength [dict get $result reasons]] == 0}]
}

# a failing part exits 1 after its verdict, as does a readings file that can't be graded
proc tester::command {arguments} {
    if {![main $arguments]} {
        exit 1
    }
}

if {[info script] eq $::argv0} {
    wave::run tester::command
}
