source [file join [file dirname [info script]] wave.tcl]

namespace eval chip {
    variable usage "chip.tcl FILE -frequency HZ ?-cycles N? ?-idle S? ?-load OHM?"
    variable defaults {-frequency "" -cycles 8 -idle 20e-9 -load 50}
}

# output power over the RF burst, then the output's whole power once the burst has ended
proc chip::measure {data options} {
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set window [expr {[dict get $options -cycles] / $frequency}]
    set steps [wave::steps $times [dict get $data env] $window]
    if {[llength $steps] != 1} {
        error "chip: found [llength $steps] RF bursts, not 1"
    }
    lassign [lindex $steps 0] t0 t1
    set out [dict get $data out]
    set amplitude [lindex [wave::fundamental $times $out $frequency [expr {$t1 - $window}] $t1] 0]
    set end [lindex $times end]
    set start [expr {$end - [dict get $options -idle]}]
    if {$start <= $t1} {
        error "chip: the idle window starts before the RF burst ends"
    }
    set square [lmap v $out {expr {$v * $v}}]
    set idle [wave::mean $times $square $start $end]
    set load [dict get $options -load]
    return [dict create pout_dbm [wave::dbm [expr {$amplitude ** 2 / (2.0 * $load)}]] \
        idle_dbm [wave::dbm [expr {$idle / $load}]]]
}

proc chip::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    dict for {name value} [measure [wave::load $path {env out}] $options] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    wave::run chip::main
}
