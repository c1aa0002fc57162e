source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {
    variable usage "settle.tcl FILE -reference NAME -minimum VALUE -watch {NAME ...} ?-band FRACTION? ?-floor VOLTS? ?-window S? ?-tail S? ?-hold S? ?-peak NAME?"
    variable defaults {-reference "" -minimum "" -watch "" -band 0.02 -floor 0.005 -window 3e-6 -tail 1e-7 -hold 5e-7 -peak none}
}

# events are where the bench's phase marker rises through k - 0.5
proc settle::events {data} {
    set times [dict get $data time]
    set marker [dict get $data phase]
    set events {}
    set k 1
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            m0 [lrange $marker 0 end-1] m1 [lrange $marker 1 end] {
        while {$m0 < $k - 0.5 && $m1 >= $k - 0.5} {
            lappend events [wave::between [expr {$k - 0.5}] $m0 $m1 $t0 $t1]
            incr k
        }
    }
    if {![llength $events]} {
        error "settle: the phase marker never rises, so there is no event"
    }
    return $events
}

# settling of every watched column after every event, in seconds
proc settle::measure {data options} {
    set times [dict get $data time]
    set window [dict get $options -window]
    set tail [dict get $options -tail]
    set reference [dict get $options -reference]
    set events [events $data]
    set rows {}
    set index 0
    foreach event $events {
        incr index
        set end [expr {$event + $window}]
        if {$end > [lindex $times end]} {
            error "settle: the run ends before the watch after event $index"
        }
        set next [lindex $events $index]
        if {$next ne "" && $next < $end} {
            error "settle: event [expr {$index + 1}] comes before the watch after event $index ends"
        }
        foreach name [list $reference {*}[dict get $options -watch]] {
            set column [dict get $data $name]
            set final [wave::mean $times $column [expr {$end - $tail}] $end]
            set band [expr {[dict get $options -band] * abs($final)}]
            if {$name ne $reference && $band < [dict get $options -floor]} {
                set band [dict get $options -floor]
            }
            set last $event
            set peak $final
            foreach t $times v $column {
                if {$t < $event} {
                    continue
                }
                if {$t > $end} {
                    break
                }
                if {abs($v - $final) > $band} {
                    set last $t
                }
                if {$v > $peak} {
                    set peak $v
                }
            }
            set low [wave::extreme min $times $column [expr {$end - $tail}] $end]
            set high [wave::extreme max $times $column [expr {$end - $tail}] $end]
            set note ""
            if {$high - $low > $band || $last > $end - [dict get $options -hold]} {
                set note "$name is still moving at the end of the watch"
            } elseif {$name eq $reference && $final < [dict get $options -minimum]} {
                set note "$name ends at [format %.4g $final], below [dict get $options -minimum]"
            }
            # a node that never settles is held to the whole watch, which fails any limit inside it
            if {$note ne ""} {
                set last $end
            }
            lappend rows [dict create event $index name $name final $final \
                settle_us [expr {1e6 * ($last - $event)}] peak $peak note $note]
        }
    }
    return $rows
}

proc settle::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set column [dict get $options -peak]
    if {$column ne "none" && $column ni [dict get $options -watch]} {
        dict lappend options -watch $column
    }
    set required [list phase [dict get $options -reference] {*}[dict get $options -watch]]
    set data [wave::load $path $required]
    set rows [measure $data $options]
    set worst 0.0
    set ratios {}
    puts "event  node  final  settle_us  note"
    foreach row $rows {
        dict with row {
            puts [format "%d  %s  %.4g  %.3f  %s" $event $name $final $settle_us $note]
            set worst [expr {max($worst, $settle_us)}]
            if {$name eq $column && $final > 0} {
                lappend ratios [expr {$peak / $final}]
            }
        }
    }
    puts [format "settle_us = %.4g" $worst]
    if {$column ne "none"} {
        # a column that never ends above zero has no ratio, and zero would pass a maximum
        if {![llength $ratios]} {
            error "settle: $column never ends above zero, so it has no peak ratio"
        }
        puts [format "peak_ratio = %.4g" [tcl::mathfunc::max {*}$ratios]]
    }
}

if {[info script] eq $::argv0} {
    wave::run settle::main
}
