source [file join [file dirname [info script]] wave.tcl]

namespace eval extract {
    variable usage "extract.tcl FILE -levels N -frequency HZ ?-cycles N? ?-settle S? ?-source OHM? ?-load OHM? ?-backoff DB?"
    variable defaults {-levels "" -frequency "" -cycles 8 -settle 0 -source 50 -load 50 -backoff 20}
}

# stages named by column pairs ph_<stage>_in and ph_<stage>_out, in the order of the file
proc extract::stages {data} {
    set stages {}
    foreach name [dict keys $data] {
        if {[regexp {^ph_(.+)_(in|out)$} $name -> stage] && $stage ni $stages} {
            lappend stages $stage
        }
    }
    foreach stage $stages {
        foreach end {in out} {
            if {![dict exists $data ph_${stage}_$end]} {
                error "extract: stage '$stage' has no column 'ph_${stage}_$end'"
            }
        }
    }
    return $stages
}

# one stepped-drive run: per level the available input power, output power, gain,
# phase of the output against the source, supply power, each stage's phase and the extra columns
proc extract::levels {data options} {
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set expected [dict get $options -levels]
    if {![string is integer -strict $expected] || $expected < 2} {
        error "extract: -levels must be a whole number of at least 2, not '$expected'"
    }
    set stages [stages $data]
    set rows {}
    foreach step [wave::windows $data $options] {
        lassign $step t0 t1
        lassign [wave::fundamental $times [dict get $data emf] $frequency $t0 $t1] emf emf_phase
        lassign [wave::fundamental $times [dict get $data out] $frequency $t0 $t1] out out_phase
        set pin [expr {$emf ** 2 / (8.0 * [dict get $options -source])}]
        set pout [expr {$out ** 2 / (2.0 * [dict get $options -load])}]
        set row [dict create \
            pin_dbm [wave::dbm $pin] \
            pout_dbm [wave::dbm $pout] \
            phase_deg [wave::fold [expr {$out_phase - $emf_phase}]]]

        # the behavioural model draws no supply current, so its runs have no pdc column
        if {[dict exists $data pdc]} {
            dict set row pdc_mw [expr {1e3 * [wave::mean $times [dict get $data pdc] $t0 $t1]}]
        }
        dict set row gain_db [expr {[dict get $row pout_dbm] - [dict get $row pin_dbm]}]
        set sum 0.0
        foreach stage $stages {
            set before [lindex [wave::fundamental $times [dict get $data ph_${stage}_in] $frequency $t0 $t1] 1]
            set after [lindex [wave::fundamental $times [dict get $data ph_${stage}_out] $frequency $t0 $t1] 1]
            set shift [wave::fold [expr {$after - $before}]]
            dict set row phase_${stage}_deg $shift
            set sum [expr {$sum + $shift}]
        }
        if {[llength $stages] && abs([wave::fold [expr {$sum - [dict get $row phase_deg]}]]) > 1e-3} {
            error "extract: the stage phases at level [expr {[llength $rows] + 1}] add up to\
                [format %.3f [wave::fold $sum]] deg, not the [format %.3f [dict get $row phase_deg]] deg from emf to out"
        }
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

# input level where the compression through the window reaches 1 dB, between x0 and x1
proc extract::crossing {xs compression x0 x1} {
    for {set i 0} {$i < 50} {incr i} {
        set x [expr {0.5 * ($x0 + $x1)}]
        if {[wave::through $x $xs $compression] < 1} {
            set x0 $x
        } else {
            set x1 $x
        }
    }
    return [expr {0.5 * ($x0 + $x1)}]
}

# P1dB, AM-PM up to it, each stage's phase change, PAE and supply power there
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

    # compression, phase and supply power through the four levels around the crossing
    set low [expr {max(0, min($k - 2, [llength $rows] - 4))}]
    set window [lrange $rows $low [expr {$low + 3}]]
    set xs [lmap row $window {dict get $row pin_dbm}]
    set x0 [dict get $below pin_dbm]
    set x1 [dict get $above pin_dbm]
    set ip1db [crossing $xs [lmap row $window {expr {$gain - [dict get $row gain_db]}}] $x0 $x1]
    set backoff [expr {$ip1db - [dict get $first pin_dbm]}]
    if {$backoff < [dict get $options -backoff]} {
        error "extract: the lowest level is only [format %.1f $backoff] dB below the input P1dB"
    }
    set op1db [expr {$ip1db + $gain - 1}]
    set deviations {}
    foreach row [lrange $rows 0 $k-1] {
        lappend deviations [expr {abs([wave::fold [expr {[dict get $row phase_deg] - $phase}]])}]
    }
    set shift [wave::through $ip1db $xs [lmap row $window {wave::fold [expr {[dict get $row phase_deg] - $phase}]}]]
    lappend deviations [expr {abs($shift)}]
    set result [dict create gain_ss_db $gain ip1db_dbm $ip1db op1db_dbm $op1db \
        ampm_deg [tcl::mathfunc::max {*}$deviations]]
    if {[dict exists $first pdc_mw]} {
        set pdc [wave::through $ip1db $xs [lmap row $window {dict get $row pdc_mw}]]
        if {$pdc <= 0} {
            error "extract: supply power at P1dB is $pdc mW"
        }
        set pae [expr {100 * (10 ** ($op1db / 10.0) - 10 ** ($ip1db / 10.0)) / $pdc}]
        dict set result pae_pct $pae
        dict set result pdc_mw $pdc
    }
    dict set result phase_p1db_deg $shift
    foreach name [dict keys [dict filter $first key phase_*_deg]] {
        set start [dict get $first $name]
        dict set result $name [wave::through $ip1db $xs \
            [lmap row $window {wave::fold [expr {[dict get $row $name] - $start}]}]]
    }

    # the other columns linearly between the two levels around P1dB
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
