package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools acpr.tcl]

set plan {-column out -tones 20 -spacing 5e6 -frequency 2.4e9 -end last -step auto -load 50}

# one period of 200 ns per level, each a dict of the peak amplitude of every tone in the lower,
# main and upper channels and an offset; phases are fixed and unequal
proc tone_file {levels args} {
    set options [dict merge {-points 1250 -drop 0 -jitter 0 -columns {time out}} $args]
    set pi [expr {acos(-1)}]
    set period 2e-7
    set step [expr {$period / [dict get $options -points]}]
    set count [expr {[llength $levels] * [dict get $options -points] + 1 - [dict get $options -drop]}]
    expr {srand(7)}
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        if {$i > 0 && $i < $count - 1} {
            set t [expr {$t + [dict get $options -jitter] * $step * (rand() - 0.5)}]
        }
        set level [dict merge {lower 0 main 0 upper 0 offset 0} \
            [lindex $levels [expr {min(int($t / $period), [llength $levels] - 1)}]]]
        set v [dict get $level offset]
        foreach channel {lower main upper} first {450 470 490} {
            set amplitude [dict get $level $channel]
            if {$amplitude == 0} {
                continue
            }
            for {set k 0} {$k < 20} {incr k} {
                set v [expr {$v + $amplitude * sin(2 * $pi * ($first + $k) * 5e6 * $t + 0.37 * $k * $k)}]
            }
        }
        lappend rows [lrange [list $t $v $v] 0 [llength [dict get $options -columns]]-1]
    }
    set path [makeFile {} acpr.dat]
    synth::write $path [dict get $options -columns] $rows
    return $path
}

proc run_acpr {levels args} {
    set path [tone_file $levels {*}[dict filter $args key -points -drop -jitter]]
    set options [dict merge $::plan [dict remove $args -points -drop -jitter]]
    set result [acpr::measure [wave::load $path out] $options]
    return [lmap name {main_dbm lower_dbc upper_dbc acpr_dbc} {format %.2f [dict get $result $name]}]
}

# emf terms of a B-source as {amplitude frequency phase}
proc emf_terms {text} {
    set number {[-+0-9.eE]+}
    set terms {}
    foreach {all amplitude frequency phase} [regexp -all -inline \
            "($number) \\* sin\\(2 \\* pi \\* ($number) \\* time \\+ ($number)\\)" $text] {
        lappend terms [list $amplitude $frequency $phase]
    }
    return $terms
}

proc emf_at {terms t} {
    set pi [expr {acos(-1)}]
    set sum 0.0
    foreach term $terms {
        lassign $term amplitude frequency phase
        set sum [expr {$sum + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return $sum
}

# available power of the emf from its mean square over one period: <e^2> / 4R
proc emf_dbm {terms resistance {points 4000}} {
    set square 0.0
    for {set i 0} {$i < $points} {incr i} {
        set square [expr {$square + [emf_at $terms [expr {$i * 2e-7 / $points}]] ** 2}]
    }
    return [format %.3f [wave::dbm [expr {$square / $points / (4 * $resistance)}]]]
}

set tone_source {-name bsource -plus emf -minus 0 -power -10 -tones 20 -spacing 5e6 -frequency 2.4e9 -source 50 -seed 1 -ramp 0}

test acpr-1 {known channel powers, the lower side worse} -body {
    run_acpr {{lower 0.002 main 0.1 upper 0.0005}}
} -result {3.01 -33.98 -46.02 -33.98}

test acpr-2 {the upper side worse} -body {
    run_acpr {{lower 0.0005 main 0.1 upper 0.002}}
} -result {3.01 -46.02 -33.98 -33.98}

test acpr-3 {output power is everything but DC} -body {
    set path [tone_file {{lower 0.01 main 0.1 upper 0.02 offset 0.7}}]
    set result [acpr::measure [wave::load $path out] $plan]
    list [format %.4f [dict get $result pout_dbm]] [format %.4f [dict get $result main_dbm]]
} -result {3.2222 3.0103}

test acpr-4 {an uneven record at about 20 ps is linearized within 0.01 dB} -body {
    run_acpr {{lower 0.002 main 0.1 upper 0.0005}} -points 10000 -jitter 0.8
} -result {3.01 -33.98 -46.02 -33.98}

test acpr-5 {the period ends at the record's end, or at -end} -body {
    set levels {{lower 0.01 main 0.1 upper 0.001} {lower 0.001 main 0.1 upper 0.003}}
    list [run_acpr $levels] [run_acpr $levels -end 2e-7]
} -result {{3.01 -40.00 -30.46 -30.46} {3.01 -20.00 -40.00 -20.00}}

test acpr-6 {a record one sample short of a period fails} -body {
    run_acpr {{main 0.1 upper 0.001}} -drop 1
} -returnCodes error -match glob -result {*less than one period of 2e-07 s*}

test acpr-7 {an end past the record fails} -body {
    run_acpr {{main 0.1 upper 0.001}} -end 3e-7
} -returnCodes error -match glob -result {*past the record's last sample*}

test acpr-8 {a main channel with no power fails} -body {
    run_acpr {{lower 0.01 upper 0.01}}
} -returnCodes error -match glob -result {*main channel holds *% of the power in the period*}

test acpr-9 {a flat output fails} -body {
    run_acpr {{offset 0.3}}
} -returnCodes error -match glob -result {*flat over the period*}

test acpr-10 {a record too coarse for the upper channel fails} -body {
    run_acpr {{main 0.1}} -points 1000
} -returnCodes error -match glob -result {*do not resolve the upper channel's top at 2.545e+09 Hz*}

test acpr-11 {a missing column fails} -body {
    set path [tone_file {{main 0.1}} -columns {time rfout}]
    acpr::main [list $path]
} -returnCodes error -match glob -result {*has no column 'out'*}

test acpr-12 {a garbled line fails} -body {
    set path [makeFile "time out\n0 0.1\n1e-10 0.x2\n2e-10 0.3\n" acpr.dat]
    acpr::main [list $path]
} -returnCodes error -match glob -result {*line 3: '0.x2' is not a number*}

test acpr-13 {a missing file fails} -body {
    acpr::main [list [file join [temporaryDirectory] absent.dat]]
} -returnCodes error -match glob -result {*cannot read*}

test multitone-1 {the same seed gives the same phases, another seed others} -body {
    set phases [lmap seed {1 1 2} {
        lmap tone [multitone::tones [dict replace $tone_source -seed $seed]] {lindex $tone 2}
    }]
    list [expr {[lindex $phases 0] eq [lindex $phases 1]}] [expr {[lindex $phases 0] eq [lindex $phases 2]}] \
        [llength [lsort -unique [lindex $phases 0]]]
} -result {1 0 20}

test multitone-2 {the emf's mean square gives the available power} -body {
    list [emf_dbm [emf_terms [multitone::lines $tone_source]] 50] \
        [emf_dbm [emf_terms [multitone::lines [dict replace $tone_source -power 3 -tones 7 -source 100]]] 100]
} -result {-10.000 3.000}

test multitone-3 {the tones sit on the plan's frequencies and repeat every period} -body {
    set terms [emf_terms [multitone::lines $tone_source]]
    set frequencies [lmap term $terms {expr {round([lindex $term 1] / 5e6)}}]
    set offsets [lmap term $terms {expr {abs([lindex $term 1] / 5e6 - round([lindex $term 1] / 5e6))}}]
    set drift [expr {abs([emf_at $terms 3.1e-9] - [emf_at $terms [expr {3.1e-9 + 2e-7}]])}]
    list [lindex $frequencies 0] [lindex $frequencies end] [llength [lsort -unique $frequencies]] \
        [tcl::mathfunc::max {*}$offsets] [expr {$drift < 1e-9}]
} -result {470 489 20 0.0 1}

test multitone-4 {a source into a matched load reads its own power in the main channel} -body {
    set terms [emf_terms [multitone::lines $tone_source]]
    set rows {}
    for {set i 0} {$i <= 1250} {incr i} {
        set t [expr {$i * 2e-7 / 1250}]
        lappend rows [list $t [expr {0.5 * [emf_at $terms $t]}]]
    }
    set path [makeFile {} acpr.dat]
    synth::write $path {time out} $rows
    set result [acpr::measure [wave::load $path out] $plan]
    list [format %.3f [dict get $result main_dbm]] [expr {[dict get $result acpr_dbc] < -150}]
} -result {-10.000 1}

test multitone-5 {a ramp multiplies the sum and closes its bracket} -body {
    set text [multitone::lines [dict replace $tone_source -ramp 5e-9 -tones 3]]
    list [regexp {v = min\(time / 5e-09, 1\) \* \(0\.} $text] [string index $text end] [llength [emf_terms $text]]
} -result {1 ) 3}

test multitone-6 {a centre off the spacing's multiples fails} -body {
    multitone::lines [dict replace $tone_source -frequency 2.4013e9]
} -returnCodes error -match glob -result {*not a multiple of the 5e6 Hz spacing*}

test multitone-7 {a source name that is not a B-source fails} -body {
    multitone::lines [dict replace $tone_source -name vsource]
} -returnCodes error -match glob -result {*begins with b, not 'vsource'*}

test multitone-8 {the command line wants a power} -body {
    multitone::main {-name bsource -plus emf -minus 0}
} -returnCodes error -match glob -result {*option -power is required*}

cleanupTests
