package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools cgg.tcl]

# stepped swings of known admittance: each column a {C0 slope G} triple, C = C0 (1 + slope A)
# against its own swing; the ramp columns hold C = C0 + slope V against the ramp
proc cgg_file {columns args} {
    set options [dict merge {-frequency 2.4e9 -levels {0.01 0.1 0.2 0.3} -points 200 -flat 3 -gain 2} $args]
    set frequency [dict get $options -frequency]
    set omega [expr {2 * acos(-1) * $frequency}]
    set step [expr {1.0 / $frequency / [dict get $options -points]}]
    set per [expr {[dict get $options -points] * (1 + [dict get $options -flat])}]
    set total [expr {$per * [llength [dict get $options -levels]]}]
    set slope [expr {1.0 / ($total * $step)}]
    set names [list time env swing drive ramp {*}[dict keys $columns]]
    set rows {}
    set previous 0.0
    set index 0
    foreach level [dict get $options -levels] {
        for {set i 0} {$i < $per} {incr i} {
            set t [expr {$index * $step}]
            if {$i < [dict get $options -points]} {
                set env [expr {$previous + ($level - $previous) * ($i + 1) / double([dict get $options -points])}]
            } else {
                set env $level
            }
            set v [expr {$env * sin($omega * $t)}]
            set dv [expr {$env * $omega * cos($omega * $t)}]
            set gain [dict get $options -gain]
            set ramp [expr {$t * $slope}]
            set row [list $t $env $v [expr {-$gain * $v}] $ramp]
            dict for {name triple} $columns {
                lassign $triple c0 k g
                if {[string match ramp* $name]} {
                    lappend row [expr {($c0 + $k * $ramp) * $slope}]
                } elseif {[string match pairdrain* $name]} {
                    set c [expr {$c0 * (1 + $k * $gain * $env)}]
                    lappend row [expr {-$gain * ($c * $dv + $g * $v)}]
                } else {
                    set c [expr {$c0 * (1 + $k * $env)}]
                    lappend row [expr {$c * $dv + $g * $v}]
                }
            }
            lappend rows $row
            incr index
        }
        set previous $level
    }
    set path [makeFile {} cgg.dat]
    synth::write $path $names $rows
    return $path
}

proc cgg_columns {tag {gaten {300e-15 0 0}} {gatep {900e-15 -0.1 0}}} {
    dict create gaten_r$tag $gaten gatep_r$tag $gatep drainn_r$tag {100e-15 0 2e-3} \
        drainp_r$tag {150e-15 0.05 3e-3} pairgate_r$tag {1.3e-12 0 0} pairdrain_r$tag {500e-15 0 -30e-3} \
        rampn_r$tag {100e-15 200e-15 0} rampp_r$tag {800e-15 -300e-15 0}
}

proc cgg_levels {columns args} {
    set path [cgg_file $columns {*}$args]
    set rows [cgg::levels [wave::load $path] {-frequency 2.4e9 -cycles 2}]
    removeFile cgg.dat
    return $rows
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test cgg-1 {input capacitance of the pair of gates at small swing} -body {
    set first [lindex [cgg_levels [cgg_columns 20]] 0]
    list [within [dict get $first swing] 0.01 1e-3] [within [dict get $first r20 cin] 1.1991e-12 1e-3] \
        [within [dict get $first r20 cin_n] 300e-15 1e-3]
} -result {1 1 1}

test cgg-2 {output capacitance and conductance, and the pair's against the drain swing} -body {
    set last [lindex [cgg_levels [cgg_columns 20]] end]
    list [within [dict get $last r20 cout] [expr {100e-15 + 150e-15 * 1.015}] 1e-3] \
        [within [dict get $last r20 gout] 5e-3 1e-3] [within [dict get $last drive] 0.6 1e-3] \
        [within [dict get $last r20 pair_cout] 500e-15 1e-3] [within [dict get $last r20 pair_gout] -30e-3 1e-3]
} -result {1 1 1 1 1}

test cgg-3 {change at a swing between two levels, and the largest change up to it} -body {
    set rows [cgg_levels [cgg_columns 20]]
    lassign [cgg::change $rows 20 cin_p swing 0.25] base at worst
    list [format %.2f $at] [format %.2f $worst]
} -result {-2.40 2.40}

test cgg-4 {a change that turns back counts at its largest} -body {
    set rows {}
    foreach swing {0.01 0.1 0.2 0.3} cin {100 98 99 100.5} {
        lappend rows [dict create swing $swing r20 [dict create cin $cin]]
    }
    lassign [cgg::change $rows 20 cin swing 0.3] base at worst
    list [format %.2f $at] [format %.2f $worst]
} -result {0.50 2.00}

test cgg-5 {a swing outside the levels is an error} -body {
    cgg::change [cgg_levels [cgg_columns 20]] 20 cin swing 0.5
} -returnCodes error -match glob -result {cgg: swing 0.5 lies outside*}

test cgg-6 {ratio where the change crosses zero} -body {
    list [cgg::crossing {10 20 30} {1.0 -1.0 -2.0}] [cgg::crossing {10 20} {-1.0 -2.0}]
} -result {1.5 none}

test cgg-7 {Cgg against gate voltage from the ramp} -body {
    set path [cgg_file [cgg_columns 20]]
    set table [cgg::ramp [wave::load $path] 20 0.25]
    removeFile cgg.dat
    lmap entry $table {format "%.2f %.1f %.1f" [lindex $entry 0] [expr {1e15 * [lindex $entry 1]}] \
        [expr {1e15 * [lindex $entry 2]}]}
} -result {{0.25 150.0 725.0} {0.50 200.0 650.0} {0.75 250.0 575.0}}

test cgg-8 {ratios come from the column names} -body {
    set path [cgg_file [dict merge [cgg_columns 15] [cgg_columns 30]]]
    set tags [cgg::tags [wave::load $path]]
    removeFile cgg.dat
    set tags
} -result {15 30}

cleanupTests
