source [file join [file dirname [info script]] wave.tcl]

namespace eval cgg {
    variable usage "cgg.tcl FILE -frequency HZ ?-cycles N? ?-swing V? ?-output V? ?-step V?"
    variable defaults {-frequency "" -cycles 2 -swing 0.16 -output 0.33 -step 0.1}
}

# width ratios in the file, from its gaten_rNN columns, NN being ten times Wp/Wn
proc cgg::tags {data} {
    set tags {}
    foreach name [dict keys $data] {
        if {[regexp {^gaten_r(\d+)$} $name -> tag]} {
            lappend tags $tag
        }
    }
    if {![llength $tags]} {
        error "cgg: the file has no gaten_r columns"
    }
    return [lsort -integer $tags]
}

# fundamental of a current over that of a voltage: {conductance capacitance}
proc cgg::admittance {times current voltage frequency t0 t1} {
    lassign [wave::fundamental $times $voltage $frequency $t0 $t1] v vphase
    lassign [wave::fundamental $times $current $frequency $t0 $t1] i iphase
    if {$v <= 0} {
        error "cgg: no swing between $t0 and $t1"
    }
    set angle [expr {($iphase - $vphase) * $wave::pi / 180}]
    set omega [expr {2 * $wave::pi * $frequency}]
    return [list [expr {$i / $v * cos($angle)}] [expr {$i / $v * sin($angle) / $omega}]]
}

# per swing level and ratio: input, output and pair admittances
proc cgg::levels {data options} {
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set window [expr {[dict get $options -cycles] / $frequency}]
    set rows {}
    foreach step [wave::steps $times [dict get $data env] $window] {
        lassign $step t0 t1
        set t0 [expr {$t1 - $window}]
        set swing [lindex [wave::fundamental $times [dict get $data swing] $frequency $t0 $t1] 0]
        set drive [lindex [wave::fundamental $times [dict get $data drive] $frequency $t0 $t1] 0]
        set row [dict create swing $swing drive $drive]
        foreach tag [tags $data] {
            set figures {}
            foreach {name current voltage} {
                gaten gaten swing  gatep gatep swing  drainn drainn swing  drainp drainp swing
                pairgate pairgate swing  pairdrain pairdrain drive
            } {
                lassign [admittance $times [dict get $data ${current}_r$tag] [dict get $data $voltage] \
                    $frequency $t0 $t1] g c
                dict set figures $name [list $g $c]
            }
            set cn [lindex [dict get $figures gaten] 1]
            set cp [lindex [dict get $figures gatep] 1]
            dict set row r$tag [dict create \
                cin_n $cn cin_p $cp cin [expr {$cn + $cp}] \
                cout [expr {[lindex [dict get $figures drainn] 1] + [lindex [dict get $figures drainp] 1]}] \
                gout [expr {[lindex [dict get $figures drainn] 0] + [lindex [dict get $figures drainp] 0]}] \
                pair_cin [lindex [dict get $figures pairgate] 1] \
                pair_cout [lindex [dict get $figures pairdrain] 1] \
                pair_gout [lindex [dict get $figures pairdrain] 0]]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "cgg: found [llength $rows] swing levels, not two or more"
    }
    return $rows
}

# one figure of one ratio against swing: its value at the smallest swing, its change at the
# given swing, and its largest change up to that swing, both in percent
proc cgg::change {rows tag figure axis at} {
    set xs [lmap row $rows {dict get $row $axis}]
    set ys [lmap row $rows {dict get $row r$tag $figure}]
    if {$at < [lindex $xs 0] || $at > [lindex $xs end]} {
        error "cgg: swing $at lies outside the levels [lindex $xs 0] to [lindex $xs end]"
    }
    set base [lindex $ys 0]
    set worst 0.0
    set value $base
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs $k-1]
        set x1 [lindex $xs $k]
        if {$x1 <= $at} {
            set y [lindex $ys $k]
        } elseif {$x0 < $at} {
            set y [wave::between $at $x0 $x1 [lindex $ys $k-1] [lindex $ys $k]]
        } else {
            break
        }
        set value $y
        set worst [expr {max($worst, abs($y - $base))}]
    }
    return [list $base [expr {100 * ($value - $base) / $base}] [expr {100 * $worst / abs($base)}]]
}

# ratio where the change at the swing crosses zero, by linear interpolation, or none
proc cgg::crossing {tags changes} {
    foreach t0 [lrange $tags 0 end-1] t1 [lrange $tags 1 end] \
            c0 [lrange $changes 0 end-1] c1 [lrange $changes 1 end] {
        if {$c0 == 0} {
            return [expr {$t0 / 10.0}]
        }
        if {($c0 < 0) != ($c1 < 0)} {
            return [expr {[wave::between 0 $c0 $c1 $t0 $t1] / 10.0}]
        }
    }
    if {[lindex $changes end] == 0} {
        return [expr {[lindex $tags end] / 10.0}]
    }
    return none
}

# Cgg against gate voltage from the ramp: gate current over the ramp's slope
proc cgg::ramp {data tag step} {
    set times [dict get $data time]
    set ramp [dict get $data ramp]
    set top [tcl::mathfunc::max {*}$ramp]
    set table {}
    set count [expr {int(floor(($top - 1e-6) / $step))}]
    for {set k 1} {$k <= $count} {incr k} {
        set target [expr {$k * $step}]
        set found 0
        for {set i 1} {$i < [llength $ramp] - 1} {incr i} {
            set v0 [lindex $ramp $i-1]
            set v1 [lindex $ramp $i]
            if {$v1 > $v0 && $v0 <= $target && $v1 >= $target} {
                set found 1
                break
            }
        }
        if {!$found} {
            error "cgg: the ramp does not pass $target V"
        }
        set slope [expr {([lindex $ramp $i+1] - [lindex $ramp $i-1]) / ([lindex $times $i+1] - [lindex $times $i-1])}]
        set entry [list $target]
        foreach device {rampn rampp} {
            set column [dict get $data ${device}_r$tag]
            set current [wave::between $target $v0 $v1 [lindex $column $i-1] [lindex $column $i]]
            lappend entry [expr {$current / $slope}]
        }
        lappend table $entry
    }
    return $table
}

proc cgg::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set data [wave::load $path {env swing drive ramp}]
    set tags [tags $data]
    set rows [levels $data $options]
    set swing [dict get $options -swing]
    set output [dict get $options -output]

    # figures
    set changes {}
    set flats {}
    foreach tag $tags {
        lassign [change $rows $tag cin swing $swing] base at worst
        lappend changes $at
        lappend flats $worst
        puts [format "cin_ff_r%s = %.2f" $tag [expr {1e15 * $base}]]
        puts [format "cin_change_pct_r%s = %.3f" $tag $at]
        puts [format "cin_flat_pct_r%s = %.3f" $tag $worst]
        lassign [change $rows $tag cout swing $output] base at worst
        puts [format "cout_ff_r%s = %.2f" $tag [expr {1e15 * $base}]]
        puts [format "cout_change_pct_r%s = %.3f" $tag $at]
        lassign [change $rows $tag pair_cin swing $swing] base at worst
        puts [format "pair_cin_change_pct_r%s = %.3f" $tag $at]
        lassign [change $rows $tag pair_cout swing $swing] base at worst
        puts [format "pair_cout_change_pct_r%s = %.3f" $tag $at]
    }
    set best [lindex $tags [lsearch -exact $flats [tcl::mathfunc::min {*}$flats]]]
    puts [format "flattest_ratio = %.1f" [expr {$best / 10.0}]]
    set zero [crossing $tags $changes]
    if {$zero ne "none"} {
        puts [format "zero_change_ratio = %.2f" $zero]
    }

    # tables
    set heads [join [lmap tag $tags {format "%.1f" [expr {$tag / 10.0}]}] " | "]
    set rule [join [lrepeat [expr {[llength $tags] + 1}] ---] |]
    foreach {title figure scale axis} {
        "input capacitance per side, fF, drain held" cin 1e15 swing
        "nMOS share of it, fF" cin_n 1e15 swing
        "pMOS share of it, fF" cin_p 1e15 swing
        "output capacitance per side, fF, gate held" cout 1e15 swing
        "output conductance per side, mS, gate held" gout 1e3 swing
        "pair input capacitance per side, fF, drain in antiphase, with Cn" pair_cin 1e15 swing
        "pair output capacitance per side, fF, against the drain swing" pair_cout 1e15 drive
        "pair output conductance per side, mS" pair_gout 1e3 drive
    } {
        puts "\n$title\n\n| swing V | $heads |\n|$rule|"
        foreach row $rows {
            set cells [lmap tag $tags {format %.2f [expr {$scale * [dict get $row r$tag $figure]}]}]
            puts [format "| %.3f | %s |" [dict get $row $axis] [join $cells " | "]]
        }
    }
    puts "\nCgg against gate voltage, drain held at its operating point, fF\n"
    puts "| Vg V | nMOS | [join [lmap tag $tags {format "pMOS %.1f" [expr {$tag / 10.0}]}] " | "] |\n|[join [lrepeat [expr {[llength $tags] + 2}] ---] |]|"
    set tables [lmap tag $tags {ramp $data $tag [dict get $options -step]}]
    set index 0
    foreach entry [lindex $tables 0] {
        set cells [list [format %.1f [expr {1e15 * [lindex $entry 1]}]]]
        foreach table $tables {
            lappend cells [format %.1f [expr {1e15 * [lindex $table $index 2]}]]
        }
        puts [format "| %.2f | %s |" [lindex $entry 0] [join $cells " | "]]
        incr index
    }
}

if {[info script] eq $::argv0} {
    wave::run cgg::main
}
