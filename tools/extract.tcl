source [file join [file dirname [info script]] wave.tcl]

namespace eval extract {
    variable usage "extract.tcl FILE -levels N -frequency HZ ?-cycles N? ?-settle S? ?-source OHM? ?-load OHM? ?-backoff DB?"
    variable defaults {-levels "" -frequency "" -cycles 8 -settle 0 -source 50 -load 50 -backoff 20}
}

# one stepped-drive run: per level the available input power, output power, gain,
# phase of the output against the source, supply power and the extra columns
proc extract::levels {data options} {
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set window [expr {[dict get $options -cycles] / $frequency}]
    set minimum [expr {$window + [dict get $options -settle]}]
    set steps [wave::steps $times [dict get $data env] $minimum]
    set expected [dict get $options -levels]
    if {[llength $steps] != $expected} {
        error "extract: found [llength $steps] drive levels of at least [format %.3g $minimum] s, not $expected"
    }
    set rows {}
    foreach step $steps {
        lassign $step t0 t1
        set t0 [expr {$t1 - $window}]
        lassign [wave::fundamental $times [dict get $data emf] $frequency $t0 $t1] emf emf_phase
        lassign [wave::fundamental $times [dict get $data out] $frequency $t0 $t1] out out_phase
        set pin [expr {$emf ** 2 / (8.0 * [dict get $options -source])}]
        set pout [expr {$out ** 2 / (2.0 * [dict get $options -load])}]
        set row [dict create \
            pin_dbm [wave::dbm $pin] \
            pout_dbm [wave::dbm $pout] \
            phase_deg [wave::fold [expr {$out_phase - $emf_phase}]] \
            pdc_mw [expr {1e3 * [wave::mean $times [dict get $data pdc] $t0 $t1]}]]
        dict set row gain_db [expr {[dict get $row pout_dbm] - [dict get $row pin_dbm]}]
        dict for {name column} $data {
            switch -glob -- $name {
                max_* - stress_* { dict set row $name [wave::extreme max $times $column $t0 $t1] }
                min_* { dict set row $name [wave::extreme min $times $column $t0 $t1] }
                avg_* { dict set row $name [wave::mean $times $column $t0 $t1] }
                amp_* { dict set row $name [lindex [wave::fundamental $times $column $frequency $t0 $t1] 0] }
            }
        }
        lappend rows $row
    }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        if {[dict get [lindex $rows $k] pin_dbm] <= [dict get [lindex $rows $k-1] pin_dbm]} {
            error "extract: drive levels do not rise at level [expr {$k + 1}]"
        }
    }
    return $rows
}

# P1dB, AM-PM up to it, PAE and supply power there
proc extract::summary {rows options} {
    set first [lindex $rows 0]
    set gain [dict get $first gain_db]
    set phase [dict get $first phase_deg]
    set found 0
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set below [lindex $rows $k-1]
        set above [lindex $rows $k]
        set c0 [expr {$gain - [dict get $below gain_db]}]
        set c1 [expr {$gain - [dict get $above gain_db]}]
        if {$c0 < 1 && $c1 >= 1} {
            set found 1
            break
        }
    }
    if {!$found} {
        set top [expr {$gain - [dict get [lindex $rows end] gain_db]}]
        error "extract: P1dB is not bracketed; the top level is compressed by [format %.2f $top] dB"
    }
    set x0 [dict get $below pin_dbm]
    set x1 [dict get $above pin_dbm]
    set ip1db [wave::between 1.0 $c0 $c1 $x0 $x1]
    set backoff [expr {$ip1db - [dict get $first pin_dbm]}]
    if {$backoff < [dict get $options -backoff]} {
        error "extract: the lowest level is only [format %.1f $backoff] dB below the input P1dB"
    }
    set op1db [expr {$ip1db + $gain - 1}]
    set deviations {}
    foreach row [lrange $rows 0 $k-1] {
        lappend deviations [expr {abs([wave::fold [expr {[dict get $row phase_deg] - $phase}]])}]
    }
    set p0 [wave::fold [expr {[dict get $below phase_deg] - $phase}]]
    set p1 [wave::fold [expr {[dict get $above phase_deg] - $phase}]]
    lappend deviations [expr {abs([wave::between $ip1db $x0 $x1 $p0 $p1])}]
    set pdc [wave::between $ip1db $x0 $x1 [dict get $below pdc_mw] [dict get $above pdc_mw]]
    if {$pdc <= 0} {
        error "extract: supply power at P1dB is $pdc mW"
    }
    set pae [expr {100 * (10 ** ($op1db / 10.0) - 10 ** ($ip1db / 10.0)) / $pdc}]
    set result [dict create gain_ss_db $gain ip1db_dbm $ip1db op1db_dbm $op1db \
        ampm_deg [tcl::mathfunc::max {*}$deviations] pae_pct $pae pdc_mw $pdc]
    dict for {name value} $below {
        switch -glob -- $name {
            max_* - min_* - avg_* - amp_* {
                dict set result ${name}_p1db [wave::between $ip1db $x0 $x1 $value [dict get $above $name]]
            }
        }
    }
    set margins {}
    foreach row [lrange $rows 0 $k-1] {
        lappend margins {*}[dict values [dict filter $row key min_sat_*]]
    }
    dict for {name value} [dict filter $below key min_sat_*] {
        lappend margins [wave::between $ip1db $x0 $x1 $value [dict get $above $name]]
    }
    if {[llength $margins]} {
        dict set result sat_margin_v [tcl::mathfunc::min {*}$margins]
    }
    set stress [dict filter [lindex $rows end] key stress_*]
    if {[dict size $stress]} {
        dict set result vmax_v [tcl::mathfunc::max {*}[dict values $stress]]
    }
    return $result
}

proc extract::report {rows result} {
    set names [dict keys [lindex $rows 0]]
    puts [join [linsert $names 0 level] "  "]
    set k 0
    foreach row $rows {
        incr k
        puts [join [linsert [lmap name $names {format %.4g [dict get $row $name]}] 0 $k] "  "]
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

proc extract::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set data [wave::load $path {env emf out pdc}]
    set rows [levels $data $options]
    report $rows [summary $rows $options]
}

if {[info script] eq $::argv0} {
    wave::run extract::main
}
