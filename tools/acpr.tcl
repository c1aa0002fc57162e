source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] multitone.tcl]

namespace eval acpr {
    variable usage "acpr.tcl FILE ?-column NAME? ?-tones N? ?-spacing HZ? ?-frequency HZ? ?-end S? ?-step S? ?-load OHM?"
    variable defaults {-column out -tones 20 -spacing 5e6 -frequency 2.4e9 -end last -step auto -load 50}
    variable pi [expr {acos(-1)}]
}

# one period ending at -end, linearized at a step that divides the period
proc acpr::window {data options} {
    set times [dict get $data time]
    set values [dict get $data [dict get $options -column]]
    set period [dict get [multitone::plan $options] period]
    set slack [expr {1e-9 * $period}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set end [dict get $options -end]
    if {$end eq "last"} {
        set end $last
    } elseif {![string is double -strict $end]} {
        error "acpr: the end is a time in seconds or 'last', not '$end'"
    } elseif {$end > $last + $slack} {
        error "acpr: the end $end s is past the record's last sample at $last s"
    }
    set start [expr {$end - $period}]
    if {$start < $first - $slack} {
        error [format "acpr: the record holds %.6g s up to %.6g s, less than one period of %.6g s" \
            [expr {$end - $first}] $end $period]
    }

    # by default as many points as the record has in the period
    set step [dict get $options -step]
    if {$step eq "auto"} {
        lassign [wave::span $times $start $end] low high
        set count [expr {$high - $low + 1}]
        if {[lindex $times $high] >= $end - $slack} {
            incr count -1
        }
    } elseif {[string is double -strict $step] && $step > 0 && $step < $period} {
        set count [expr {int(ceil($period / $step - 1e-9))}]
    } else {
        error "acpr: the step is 'auto' or a time below one period, not '$step'"
    }
    set step [expr {$period / $count}]

    # a cubic through the four samples around each point: a straight line would lose
    # (omega h)^2 / 12 of the amplitude, 0.07 dB at 20 ps and 2.4 GHz
    set samples {}
    set n [llength $times]
    set i [expr {max([wave::bound $times $start 0] - 1, 0)}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$i < $n - 2 && [lindex $times $i+1] < $t} {
            incr i
        }
        set low [expr {max(0, min($i - 1, $n - 4))}]
        set high [expr {min($n - 1, $low + 3)}]
        lappend samples [wave::through $t [lrange $times $low $high] [lrange $values $low $high]]
    }
    return $samples
}

# power of bin m of the period into the load, by the Goertzel recursion
proc acpr::power {samples bin load} {
    variable pi
    set count [llength $samples]
    set c [expr {2 * cos(2 * $pi * $bin / $count)}]
    set s1 0.0
    set s2 0.0
    foreach x $samples {
        set s [expr {$x + $c * $s1 - $s2}]
        set s2 $s1
        set s1 $s
    }
    return [expr {2 * ($s1 * $s1 + $s2 * $s2 - $c * $s1 * $s2) / ($count * $count * $load)}]
}

# channel powers in watts: main, lower and upper, everything but DC, and DC
proc acpr::channels {samples options} {
    set plan [multitone::plan $options]
    set tones [dict get $plan tones]
    set first [dict get $plan first]
    set load [dict get $options -load]
    if {![string is double -strict $load] || !($load > 0) || $load == Inf} {
        error "acpr: the load is a positive number of ohms, not '$load'"
    }
    set count [llength $samples]
    set low [expr {$first - $tones}]
    set high [expr {$first + 2 * $tones - 1}]
    if {$low < 1} {
        error "acpr: the lower adjacent channel reaches 0 Hz"
    }
    if {2 * $high >= $count} {
        error [format "acpr: %d points in the period do not resolve the upper channel's top at %.6g Hz" \
            $count [expr {$high * [dict get $plan spacing]}]]
    }

    set sums [dict create lower 0.0 main 0.0 upper 0.0]
    foreach channel {lower main upper} offset [list -$tones 0 $tones] {
        for {set k 0} {$k < $tones} {incr k} {
            dict set sums $channel [expr {[dict get $sums $channel] + [power $samples [expr {$first + $offset + $k}] $load]}]
        }
    }

    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set square 0.0
    foreach x $samples {
        set square [expr {$square + ($x - $mean) ** 2}]
    }
    dict set sums total [expr {$square / ($count * $load)}]
    dict set sums dc [expr {$mean ** 2 / $load}]
    return $sums
}

proc acpr::measure {data options} {
    set sums [channels [window $data $options] $options]
    dict with sums {}
    if {$total <= 1e-18 * $dc} {
        error "acpr: [dict get $options -column] is flat over the period, so it holds no power"
    }

    # a main channel with almost none of the power means the tones are not where the plan puts them
    if {$main < 0.01 * $total} {
        error [format "acpr: the main channel holds %.3g%% of the power in the period, not most of it" \
            [expr {100 * $main / $total}]]
    }

    # a channel of exactly zero reads -300 dBc, since log10 of zero has no value
    set lower_dbc [expr {10 * log10(max($lower / $main, 1e-30))}]
    set upper_dbc [expr {10 * log10(max($upper / $main, 1e-30))}]
    return [dict create pout_dbm [wave::dbm $total] main_dbm [wave::dbm $main] \
        lower_dbc $lower_dbc upper_dbc $upper_dbc acpr_dbc [expr {max($lower_dbc, $upper_dbc)}]]
}

proc acpr::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set result [measure [wave::load $path [list [dict get $options -column]]] $options]
    foreach name {pout_dbm main_dbm lower_dbc upper_dbc acpr_dbc} {
        puts [format "%s = %.4g" $name [dict get $result $name]]
    }
}

if {[info script] eq $::argv0} {
    wave::run acpr::main
}
