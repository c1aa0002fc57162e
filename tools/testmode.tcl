source [file join [file dirname [info script]] wave.tcl]

namespace eval testmode {
    variable usage "testmode.tcl FILE -levels N -frequency HZ ?-low DBM? ?-high DBM? ?-calibrate DBM? ?-cycles N? ?-settle S? ?-load OHM? ?-polarity 1|-1?"
    variable defaults {-levels "" -frequency "" -low -4 -high 6 -calibrate 2 -cycles 8 -settle 0 -load 50 -polarity 1}
}

# per level the measured output power and the detector's reading
proc testmode::levels {data options} {
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set steps [wave::windows $data $options]
    set polarity [dict get $options -polarity]
    if {$polarity ni {1 -1}} {
        error "testmode: polarity is 1 or -1, not '$polarity'"
    }
    set reading [lmap a [dict get $data det] b [dict get $data detref] {expr {$polarity * ($a - $b)}}]
    set rows {}
    foreach step $steps {
        lassign $step t0 t1
        set out [lindex [wave::fundamental $times [dict get $data out] $frequency $t0 $t1] 0]
        lappend rows [dict create \
            pout_dbm [wave::dbm [expr {$out ** 2 / (2.0 * [dict get $options -load])}]] \
            reading_mv [expr {1e3 * [wave::mean $times $reading $t0 $t1]}]]
    }
    return $rows
}

# one-point calibration at the level nearest the calibration power, square law
proc testmode::errors {rows options} {
    set target [dict get $options -calibrate]
    set best Inf
    foreach row $rows {
        set distance [expr {abs([dict get $row pout_dbm] - $target)}]
        if {$distance < $best} {
            set best $distance
            set calibration $row
        }
    }
    set reference [dict get $calibration reading_mv]
    set result {}
    foreach row $rows {
        set reading [dict get $row reading_mv]
        if {$reading <= 0 || $reference <= 0} {
            error "testmode: detector reading [format %.4g $reading] mV has no square-law estimate"
        }
        set estimate [expr {[dict get $calibration pout_dbm] + 10 * log10($reading / $reference)}]
        dict set row estimate_dbm $estimate
        dict set row error_db [expr {$estimate - [dict get $row pout_dbm]}]
        lappend result $row
    }
    return $result
}

# largest magnitude of error over the range, ends interpolated
proc testmode::worst {rows options} {
    set low [dict get $options -low]
    set high [dict get $options -high]
    set sorted [lsort -real -index 1 [lmap row $rows {list [dict get $row error_db] [dict get $row pout_dbm]}]]
    set errors {}
    foreach pair $sorted {
        lassign $pair error power
        if {$power >= $low && $power <= $high} {
            lappend errors [expr {abs($error)}]
        }
    }
    foreach edge [list $low $high] {
        set found 0
        foreach below [lrange $sorted 0 end-1] above [lrange $sorted 1 end] {
            lassign $below e0 x0
            lassign $above e1 x1
            if {$x0 <= $edge && $x1 >= $edge && $x1 > $x0} {
                lappend errors [expr {abs([wave::between $edge $x0 $x1 $e0 $e1])}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "testmode: the levels do not bracket $edge dBm out"
        }
    }
    return [tcl::mathfunc::max {*}$errors]
}

proc testmode::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set data [wave::load $path {env out det detref}]
    set rows [errors [levels $data $options] $options]
    puts "level  pout_dbm  reading_mv  estimate_dbm  error_db"
    set k 0
    foreach row $rows {
        incr k
        dict with row {
            puts [format "%d  %.3f  %.4g  %.3f  %.3f" $k $pout_dbm $reading_mv $estimate_dbm $error_db]
        }
    }
    puts [format "err_db = %.4g" [worst $rows $options]]
}

if {[info script] eq $::argv0} {
    wave::run testmode::main
}
