package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools settle.tcl]

# first-order rise from start after each event; events is a list of {time tau_ref tau_node}
proc startup_file {events args} {
    set options [dict merge {-end 8e-6 -step 5e-9 -reference 100e-6 -node 0.6 -drift 0 -overshoot 0 -falling 0} $args]
    set rows {}
    for {set t 0.0} {$t <= [dict get $options -end]} {set t [expr {$t + [dict get $options -step]}]} {
        set phase 0
        set ref 0.0
        set node 0.0
        set k 0
        foreach event $events {
            lassign $event start tau_ref tau_node
            incr k
            if {$t >= $start} {
                set phase $k
                set x [expr {$t - $start}]
                set ref [expr {[dict get $options -reference] * (1 - exp(-$x / $tau_ref))}]
                set node [expr {[dict get $options -node] * (1 - exp(-$x / $tau_node)) \
                    * (1 + [dict get $options -overshoot] * exp(-$x / $tau_node) * 4)}]
            }
        }
        set node [expr {$node + [dict get $options -drift] * $t}]
        if {[dict get $options -falling]} {
            set phase [expr {[llength $events] - $phase}]
        }
        lappend rows [list $t $phase $ref $node 0.0]
    }
    set path [makeFile {} startup.dat]
    synth::write $path {time phase iref vg1 vcm} $rows
    return $path
}

proc notes {path args} {
    set options [dict merge {-reference iref -minimum 90e-6 -watch {vg1 vcm} -band 0.02 -floor 0.005 -window 3e-6 -tail 1e-7 -hold 5e-7 -peak none} $args]
    set found {}
    foreach row [settle::measure [wave::load $path] $options] {
        if {[dict get $row note] ne ""} {
            lappend found [format "%s %.2f %s" [dict get $row name] [dict get $row settle_us] [dict get $row note]]
        }
    }
    return $found
}

proc run_settle {path args} {
    set options [dict merge {-reference iref -minimum 90e-6 -watch {vg1 vcm} -band 0.02 -floor 0.005 -window 3e-6 -tail 1e-7 -hold 5e-7 -peak none} $args]
    set rows [settle::measure [wave::load $path] $options]
    return [tcl::mathfunc::max {*}[lmap row $rows {dict get $row settle_us}]]
}

test settle-1 {first-order node settles in tau ln 50} -body {
    format %.2f [run_settle [startup_file {{1e-6 100e-9 200e-9}}]]
} -result 0.78

test settle-2 {the slower of reference and node sets the figure} -body {
    format %.2f [run_settle [startup_file {{1e-6 300e-9 100e-9}}]]
} -result 1.17

test settle-3 {the worse of two events, in either order} -body {
    set a [run_settle [startup_file {{1e-6 50e-9 300e-9} {4.5e-6 50e-9 100e-9}}]]
    set b [run_settle [startup_file {{1e-6 50e-9 100e-9} {4.5e-6 50e-9 300e-9}}]]
    list [format %.2f $a] [format %.2f $b]
} -result {1.17 1.17}

test settle-4 {a dead reference whose leakage settles is held to the whole watch} -body {
    set path [startup_file {{1e-6 100e-9 100e-9}} -reference 1e-9]
    list [format %.2f [run_settle $path]] [notes $path]
} -result {3.00 {{iref 3.00 iref ends at 1e-09, below 90e-6}}}

test settle-5 {a node still moving at the end is held to the whole watch} -body {
    set path [startup_file {{1e-6 100e-9 2e-6}}]
    list [format %.2f [run_settle $path]] [notes $path]
} -result {3.00 {{vg1 3.00 vg1 is still moving at the end of the watch}}}

test settle-5b {a node drifting through the end of the watch is held to the whole watch} -body {
    set path [startup_file {{1e-6 100e-9 100e-9}} -drift 2e6]
    list [format %.2f [run_settle $path]] [notes $path]
} -result {3.00 {{vg1 3.00 vg1 is still moving at the end of the watch}}}

test settle-6 {a falling marker is no event} -body {
    run_settle [startup_file {{1e-6 100e-9 100e-9}} -falling 1]
} -returnCodes error -match glob -result {*no event*}

test settle-7 {a run that ends inside the watch fails} -body {
    run_settle [startup_file {{1e-6 100e-9 100e-9}} -end 3e-6]
} -returnCodes error -match glob -result {*ends before the watch*}

test settle-8 {events closer than the watch fail} -body {
    run_settle [startup_file {{1e-6 100e-9 100e-9} {2e-6 100e-9 100e-9}}]
} -returnCodes error -match glob -result {*comes before the watch*}

test settle-9 {overshoot of (1 - u)(1 + 2u) peaks at 1.125} -body {
    set path [startup_file {{1e-6 100e-9 100e-9}} -overshoot 0.5]
    set rows [settle::measure [wave::load $path] {-reference iref -minimum 90e-6 -watch {vg1} -band 0.02 -floor 0.005 -window 3e-6 -tail 1e-7 -hold 5e-7}]
    set peak 0
    foreach row $rows {
        if {[dict get $row name] eq "vg1"} {
            set peak [expr {[dict get $row peak] / [dict get $row final]}]
        }
    }
    format %.3f $peak
} -result 1.125

test settle-10 {garbled file fails} -body {
    set path [makeFile "time phase iref vg1 vcm\n0 0 0 0 0\n1e-9 0 0 0 0 0\n" startup.dat]
    settle::main [list $path -reference iref -minimum 90e-6 -watch {vg1 vcm}]
} -returnCodes error -match glob -result {*fields*}

test settle-11 {missing watched column fails} -body {
    settle::main [list [startup_file {{1e-6 100e-9 100e-9}}] -reference iref -minimum 90e-6 -watch {vg2}]
} -returnCodes error -match glob -result {*no column 'vg2'*}

test settle-12 {a missing reference option fails} -body {
    settle::main [list [startup_file {{1e-6 100e-9 100e-9}}] -watch {vg1}]
} -returnCodes error -match glob -result {*-reference is required*}

test settle-13 {the peak ratio of the worst start, from the command} -body {
    set path [startup_file {{1e-6 100e-9 100e-9} {4.5e-6 100e-9 100e-9}} -overshoot 0.5]
    set output [exec [info nameofexecutable] [file join $here .. tools settle.tcl] $path \
        -reference iref -minimum 90e-6 -watch vcm -peak vg1]
    regexp -line {^peak_ratio = (.*)$} $output -> ratio
    format %.3f $ratio
} -result 1.125

test settle-14 {a peak column that never ends above zero fails rather than reading zero} -body {
    set path [startup_file {{1e-6 100e-9 100e-9}} -node -0.6]
    exec [info nameofexecutable] [file join $here .. tools settle.tcl] $path \
        -reference iref -minimum 90e-6 -watch vcm -peak vg1
} -returnCodes error -match glob -result {*vg1 never ends above zero*}

cleanupTests
