# synthetic wrdata files with known answers
namespace eval synth {
    variable scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests]
    file mkdir $scratch
    tcltest::configure -tmpdir $scratch
}

proc synth::write {path names rows} {
    set channel [open $path w]
    puts $channel [join $names "  "]
    foreach row $rows {
        puts $channel [join [lmap v $row {format %.10e $v}] "  "]
    }
    close $channel
}

# stepped drive: each level a dict of pin_dbm, gain_db, phase_deg, pdc_mw, extra columns
# held at one value and wave columns given as {amplitude phase_deg} against the source
proc synth::drive {path levels args} {
    set options [dict merge {-frequency 2.4e9 -cycles 12 -ramp 2 -points 40 -extra {} -waves {}} $args]
    set frequency [dict get $options -frequency]
    set step [expr {1.0 / $frequency / [dict get $options -points]}]
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi * $frequency}]
    set names {time env emf out pdc}
    lappend names {*}[dict get $options -extra] {*}[dict get $options -waves]
    set rows {}
    set t 0.0
    set previous 0.0
    foreach level $levels {
        set env [expr {sqrt(8 * 50 * 1e-3 * 10 ** ([dict get $level pin_dbm] / 10.0))}]
        set pout [expr {[dict get $level pin_dbm] + [dict get $level gain_db]}]
        set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** ($pout / 10.0))}]
        set phase [expr {[dict get $level phase_deg] * $pi / 180}]
        set samples [expr {[dict get $options -points] * [dict get $options -cycles]}]
        set ramp [expr {[dict get $options -points] * [dict get $options -ramp]}]
        for {set i 0} {$i < $ramp + $samples} {incr i} {
            if {$i < $ramp} {
                set e [expr {$previous + ($env - $previous) * ($i + 1) / double($ramp)}]
            } else {
                set e $env
            }
            set row [list $t $e [expr {$e * sin($omega * $t)}] \
                [expr {$amplitude * $e / $env * sin($omega * $t + $phase)}] \
                [expr {1e-3 * [dict get $level pdc_mw]}]]
            foreach name [dict get $options -extra] {
                lappend row [dict get $level $name]
            }
            foreach name [dict get $options -waves] {
                lassign [dict get $level $name] size angle
                lappend row [expr {$size * $e / $env * sin($omega * $t + $angle * $pi / 180)}]
            }
            lappend rows $row
            set t [expr {$t + $step}]
        }
        set previous $env
    }
    write $path $names $rows
}
