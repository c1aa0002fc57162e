package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools extract.tcl]

# compression straight in dB across the four levels around P1dB, so that any interpolation gives -6 dBm
proc drive_levels {phases {gains {15 15 15 15 15 14.4 13.8 13.2}}} {
    set levels {}
    foreach pin {-30 -24 -18 -14 -11 -8 -5 -2} gain $gains phase $phases {
        lappend levels [dict create pin_dbm $pin gain_db $gain phase_deg $phase pdc_mw 40]
    }
    return $levels
}

proc run_extract {levels args} {
    set path [makeFile {} drive.dat]
    synth::drive $path $levels
    set result [extract::summary [extract::levels [wave::load $path] \
        [dict merge {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50 -backoff 20} $args]] \
        [dict merge {-backoff 20} $args]]
    removeFile drive.dat
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test extract-1 {gain and P1dB of a known compression curve} -body {
    set r [run_extract [drive_levels {0 0 0 0 0 0 0 0}]]
    list [near [dict get $r gain_ss_db] 15 0.01] [near [dict get $r ip1db_dbm] -6 0.02] \
        [near [dict get $r op1db_dbm] 8 0.02]
} -result {1 1 1}

test extract-2 {AM-PM takes the largest excursion, not the phase at P1dB} -body {
    set r [run_extract [drive_levels {0 0.3 1.5 4.0 5.8 3.0 0.6 0.2}]]
    format %.2f [dict get $r ampm_deg]
} -result 5.80

test extract-3 {AM-PM is a magnitude, so a negative excursion counts} -body {
    set r [run_extract [drive_levels {0 -0.3 -1.5 -4.0 -5.8 -3.0 -0.6 -0.2}]]
    format %.2f [dict get $r ampm_deg]
} -result 5.80

test extract-4 {worst AM-PM found early or late in the sweep} -body {
    set early [run_extract [drive_levels {0 4.5 1 1 1 1 1 1}]]
    set late [run_extract [drive_levels {0 1 1 1 1 4.5 1 1}]]
    list [format %.2f [dict get $early ampm_deg]] [format %.2f [dict get $late ampm_deg]]
} -result {4.50 4.50}

# phases on 0.6 (x + 11) (x + 8) from -11 dBm up: 6 deg at P1dB
test extract-5 {interpolated phase at P1dB counts past the last level below it} -body {
    set r [run_extract [drive_levels {0 0 0 0 0 0 10.8 32.4}]]
    format %.2f [dict get $r ampm_deg]
} -result 6.00

# phases on (x + 11) (x + 8) (x + 6) / 7.2 from -11 dBm up: zero at P1dB
test extract-6 {a level past P1dB does not count} -body {
    set r [run_extract [drive_levels {0 0 0 0 0 0 2.5 30}]]
    format %.2f [dict get $r ampm_deg]
} -result 0.00

test extract-7 {PAE and supply power at P1dB} -body {
    set r [run_extract [drive_levels {0 0 0 0 0 0 0 0}]]
    list [format %.2f [dict get $r pae_pct]] [format %.2f [dict get $r pdc_mw]]
} -result {15.15 40.00}

test extract-8 {P1dB not bracketed fails} -body {
    run_extract [drive_levels {0 0 0 0 0 0 0 0} {15 15 15 15 15 14.8 14.5 14.2}]
} -returnCodes error -match glob -result {*not bracketed*}

test extract-9 {lowest level too close to P1dB fails} -body {
    run_extract [drive_levels {0 0 0 0 0 0 0 0}] -backoff 25
} -returnCodes error -match glob -result {*below the input P1dB*}

test extract-10 {wrong level count fails} -body {
    run_extract [drive_levels {0 0 0 0 0 0 0 0}] -levels 7
} -returnCodes error -match glob -result {*found 8 drive levels*}

test extract-11 {falling drive levels fail} -body {
    set path [makeFile {} drive.dat]
    synth::drive $path [lreverse [drive_levels {0 0 0 0 0 0 0 0}]]
    extract::levels [wave::load $path] {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50}
} -returnCodes error -match glob -result {*do not rise*}

test extract-12 {phase sign: an output leading the source is positive} -body {
    set path [makeFile {} drive.dat]
    synth::drive $path [drive_levels {10 10 10 10 10 10 10 10}]
    set rows [extract::levels [wave::load $path] {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50}]
    format %.2f [dict get [lindex $rows 0] phase_deg]
} -result 10.00

test extract-13 {missing file fails} -body {
    extract::main [list [file join [temporaryDirectory] absent.dat] -levels 8 -frequency 2.4e9]
} -returnCodes error -match glob -result {*cannot read*}

test extract-14 {truncated file fails} -body {
    set path [makeFile {} drive.dat]
    synth::drive $path [drive_levels {0 0 0 0 0 0 0 0}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string range $text 0 end-30]
    close $channel
    extract::main [list $path -levels 8 -frequency 2.4e9]
} -returnCodes error -match glob -result {*fields*}

test extract-15 {garbled number fails} -body {
    set path [makeFile "time env emf out pdc\n0 1 0 0 0.04\n1e-12 1 x 0 0.04\n2e-12 1 0 0 0.04\n" drive.dat]
    extract::main [list $path -levels 8 -frequency 2.4e9]
} -returnCodes error -match glob -result {*not a number*}

test extract-16 {missing column fails} -body {
    set path [makeFile "time env emf pdc\n0 1 0 0.04\n1e-12 1 0 0.04\n2e-12 1 0 0.04\n" drive.dat]
    extract::main [list $path -levels 8 -frequency 2.4e9]
} -returnCodes error -match glob -result {*no column 'out'*}

test extract-17 {unknown option fails} -body {
    extract::main [list x.dat -levels 8 -frequency 2.4e9 -cycle 4]
} -returnCodes error -match glob -result {*unknown option*}

test extract-18 {stress columns give vmax at the top level} -body {
    set levels {}
    foreach pin {-30 -24 -18 -14 -11 -8 -5 -2} gain {15 15 15 14.9 14.7 14.4 13.8 12.5} stress {1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7} {
        lappend levels [dict create pin_dbm $pin gain_db $gain phase_deg 0 pdc_mw 40 stress_m2 $stress stress_m1 0.5]
    }
    set path [makeFile {} drive.dat]
    synth::drive $path $levels -extra {stress_m2 stress_m1}
    set rows [extract::levels [wave::load $path] {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50}]
    format %.2f [dict get [extract::summary $rows {-backoff 20}] vmax_v]
} -result 1.70

test extract-19 {saturation margin is the least up to P1dB, either device} -body {
    set results {}
    foreach order {{0.3 0.1} {0.1 0.3}} {
        lassign $order first second
        set levels {}
        foreach pin {-30 -24 -18 -14 -11 -8 -5 -2} gain {15 15 15 15 15 14.4 13.8 13.2} margin {0.5 0.5 0.5 0.4 0.3 0.2 -0.4 -0.9} {
            lappend levels [dict create pin_dbm $pin gain_db $gain phase_deg 0 pdc_mw 40 \
                min_sat_n [expr {$margin + $first}] min_sat_p [expr {$margin + $second}]]
        }
        set path [makeFile {} drive.dat]
        synth::drive $path $levels -extra {min_sat_n min_sat_p}
        set rows [extract::levels [wave::load $path] {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50}]
        lappend results [format %.3f [dict get [extract::summary $rows {-backoff 20}] sat_margin_v]]
    }
    set results
} -result {-0.100 -0.100}

test extract-20 {the command exits 1 with its message on a missing file} -body {
    set tool [file join $here .. tools extract.tcl]
    list [catch {exec [info nameofexecutable] $tool [file join [temporaryDirectory] absent.dat] -levels 8 -frequency 2.4e9} message] $message
} -match glob -result {1 *cannot read*}

# Rapp compression of smoothness 2 with its input P1dB at ip1db, the phase rising as the drive
# amplitude to the 1.5 with 4 deg at P1dB, and the supply power rising with the output swing
proc rapp_levels {pins ip1db} {
    set knee [expr {$ip1db - 5 * log10(10 ** 0.2 - 1)}]
    set levels {}
    foreach pin $pins {
        set compression [expr {5 * log10(1 + 10 ** (($pin - $knee) / 5.0))}]
        lappend levels [dict create pin_dbm $pin gain_db [expr {15 - $compression}] \
            phase_deg [expr {4 * 10 ** (1.5 * ($pin - $ip1db) / 20.0)}] \
            pdc_mw [expr {30 + 20 * 10 ** (($pin - $compression - $ip1db + 1) / 20.0)}]]
    }
    return $levels
}

# P1dB, AM-PM, PAE and supply power against the analytic curve
proc rapp_errors {pins ip1db} {
    set r [run_extract [rapp_levels $pins $ip1db] -levels [llength $pins]]
    set ampm [expr {4 - 4 * 10 ** (1.5 * ([lindex $pins 0] - $ip1db) / 20.0)}]
    set pae [expr {100 * (10 ** (($ip1db + 14) / 10.0) - 10 ** ($ip1db / 10.0)) / 50}]
    list [near [dict get $r ip1db_dbm] $ip1db 0.05] [near [dict get $r op1db_dbm] [expr {$ip1db + 14}] 0.05] \
        [near [dict get $r ampm_deg] $ampm 0.05] [near [dict get $r pae_pct] $pae 0.1] \
        [near [dict get $r pdc_mw] 50 0.1]
}

test extract-21 {smooth compression, P1dB 1.3 dB above a level} -body {
    rapp_errors {-30 -24 -19 -15 -11 -8 -5 -2} -6.7
} -result {1 1 1 1 1}

test extract-22 {smooth compression, P1dB 0.6 dB above the next to top level} -body {
    rapp_errors {-30 -24 -19 -15 -11 -8 -5 -2} -4.4
} -result {1 1 1 1 1}

test extract-23 {eleven levels 3 dB apart} -body {
    rapp_errors {-32 -29 -26 -23 -20 -17 -14 -11 -8 -5 -2} -5.8
} -result {1 1 1 1 1}

test extract-24 {a level count that is not a whole number fails} -body {
    run_extract [drive_levels {0 0 0 0 0 0 0 0}] -levels 8.5
} -returnCodes error -match glob -result {*whole number*}

# five stages from emf to out, each {phase at the lowest level, change at P1dB}, the change
# straight in drive level so that any interpolation reads it exactly at -6 dBm
set stage_shifts {input {-40 0.6} pre {178.5 3.0} xfmr {-85 -1.2} out {150 2.4} balun {95 -0.9}}

proc stage_run {shifts waves} {
    set levels {}
    foreach level [drive_levels {0 0 0 0 0 0 0 0}] {
        set fraction [expr {([dict get $level pin_dbm] + 30) / 24.0}]
        set node 0.0
        dict for {stage shift} $shifts {
            lassign $shift start change
            dict set level ph_${stage}_in [list 0.3 $node]
            set node [expr {$node + $start + $change * $fraction}]
            dict set level ph_${stage}_out [list 0.5 $node]
        }
        dict set level phase_deg $node
        lappend levels $level
    }
    set path [makeFile {} drive.dat]
    synth::drive $path $levels -waves $waves
    set options {-levels 8 -frequency 2.4e9 -cycles 8 -settle 0 -source 50 -load 50 -backoff 20}
    return [extract::summary [extract::levels [wave::load $path] $options] $options]
}

proc stage_columns {shifts} {
    concat {*}[lmap stage [dict keys $shifts] {list ph_${stage}_in ph_${stage}_out}]
}

test extract-25 {each stage's phase change at P1dB, signed, adding up to the total} -body {
    set r [stage_run $stage_shifts [stage_columns $stage_shifts]]
    lmap name {phase_input_deg phase_pre_deg phase_xfmr_deg phase_out_deg phase_balun_deg phase_p1db_deg ampm_deg} {
        format %.2f [dict get $r $name]
    }
} -result {0.60 3.00 -1.20 2.40 -0.90 3.90 3.90}

test extract-26 {a stage without its output column fails} -body {
    stage_run $stage_shifts [lsearch -all -inline -not -exact [stage_columns $stage_shifts] ph_xfmr_out]
} -returnCodes error -match glob -result {*stage 'xfmr' has no column 'ph_xfmr_out'*}

test extract-27 {stages that leave a gap between emf and out fail} -body {
    stage_run $stage_shifts [stage_columns [dict remove $stage_shifts xfmr]]
} -returnCodes error -match glob -result {*stage phases at level 1 add up to*}

test extract-28 {a brace in a line fails} -body {
    set path [makeFile "time env emf out pdc\n0 1 0 0 0.04\n1e-12 1 {0 0} 0.04\n2e-12 1 0 0 0.04\n" drive.dat]
    extract::main [list $path -levels 8 -frequency 2.4e9]
} -returnCodes error -match glob -result {*line 3 holds a brace*}

cleanupTests
