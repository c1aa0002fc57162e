package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools yield.tcl]

set limits [makeFile {kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 12
unit = "dB"
} limits.toml]
set body {

[[bench]]
name = "drive"
deck = "benches/drive.sp"   # a comment with "quotes"

[[spec]]
name = "stress"
figure = "drive.vmax_v"
max = 1.98
unit = "V"
about = "Stress, # not a comment"

[[spec]]
name = "pdc"
figure = "drive.pdc_mw"
max = 50
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "gain_tight"
figure = "sp.gain_db"
min = 12.5
samples = 8
corners = [
    "ss_hot",
]

[[spec]]
name = "gain_supply"
figure = "sp.gain_db"
min = 20
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "gain_stretch"
figure = "sp.gain_db"
min = 30
stretch = true
}
set config [makeFile "include = \"$limits\"\n$body" yield_config.toml]

set figures {sp.gain_db "Gain" dB least drive.vmax_v "Stress" V least drive.pdc_mw "Power" mW least drive.ipre_ma "Current" mA least}

# run folders of a signoff sim: per bench a list of samples, each a list of log lines
proc runs {benches {corner tt}} {
    set root [file join [temporaryDirectory] yield_runs]
    file delete -force $root
    dict for {bench samples} $benches {
        set n 0
        foreach lines $samples {
            incr n
            set folder [file join $root spec $bench ${corner}_sample_$n]
            file mkdir $folder
            set channel [open [file join $folder post.log] w]
            puts $channel [join $lines \n]
            close $channel
            set channel [open [file join $folder cells.spice] w]
            puts $channel "* The cells of bench $bench\n* core, extracted by the project\n* core\n.subckt core a b\n.ends\n* bias\n.subckt bias a\n* note\n.ends"
            close $channel
        }
    }
    return $root
}

proc values {bench name numbers} {
    dict create $bench [lmap v $numbers {list "$name = $v"}]
}

proc row {root name {corner tt} {count 4}} {
    lassign [yield::corner $root $corner $count [yield::specs $::config] $::figures] rows misses
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            return [lrange $row 2 end]
        }
    }
}

proc drive {numbers} {
    lmap v $numbers {list "vmax_v = $v" "pdc_mw = 40" "ipre_ma = 3"}
}

test yield-1 {known answer of a lower limit} -body {
    set root [runs [dict create sp [lmap v {10 12 14 16} {list "gain_db = $v"}] drive [drive {1 1 1 1}]]]
    row $root Gain
} -result {{>= 12} 4 13 2.58 10 1 1 0.387}

test yield-2 {sigma of a known set is the sample deviation} -body {
    set stats [yield::statistics {2 4 4 4 5 5 7 9} least]
    list [dict get $stats count] [dict get $stats mean] [format %.4f [dict get $stats sigma]]
} -result {8 5.0 2.1381}

test yield-3 {worst of a lower limit, least first or last} -body {
    set first [yield::statistics {11 13 12.5 14} least]
    set last [yield::statistics {14 12.5 13 11} least]
    list [dict get $first worst] [dict get $first sample] [dict get $last worst] [dict get $last sample]
} -result {11 1 11 4}

test yield-4 {worst of an upper limit, greatest first or last, with the count past it} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {2.1 1.9 1.95 1.8}]]]
    set first [row $root Stress]
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {1.8 1.95 1.9 2.1}]]]
    list $first [row $root Stress]
} -result {{{<= 1.98} 4 1.9375 0.125 2.1 1 1 0.34} {{<= 1.98} 4 1.9375 0.125 2.1 4 1 0.34}}

test yield-5 {limits follow corners and leave out supply and stretch rows} -body {
    set specs [yield::specs $config]
    list [yield::limits $specs sp.gain_db tt] [yield::limits $specs sp.gain_db ss_hot] \
        [yield::limits $specs drive.pdc_mw tt] [yield::limits $specs drive.pdc_mw ss_hot]
} -result {{rows gain min 12} {rows {gain gain_tight} min 12.5} {rows pdc max 50} {rows {}}}

test yield-6 {a figure with no limit at the corner keeps its rows' side and has no margin} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1 1}]] ss_hot]
    set folder [file join $root spec drive ss_hot_sample_2 post.log]
    set channel [open $folder w]
    puts $channel "vmax_v = 1\npdc_mw = 45\nipre_ma = 2.5"
    close $channel
    list [row $root Power ss_hot] [row $root Current ss_hot]
} -result {{none 4 41.25 2.5 45 2 {} {}} {none 4 2.875 0.25 2.5 2 {} {}}}

test yield-7 {a missing sample folder fails} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1 1}]]]
    file delete -force [file join $root spec drive tt_sample_3]
    row $root Gain
} -returnCodes error -match glob -result {*tt_sample_3' is missing; tt has 3 of 4 samples of drive*}

test yield-8 {fewer samples than asked fail} -body {
    set root [runs [dict create sp [lmap v {13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1}]]]
    row $root Gain
} -returnCodes error -match glob -result {*tt_sample_4' is missing*}

test yield-9 {more samples than asked fail} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1 1 1}]]]
    row $root Gain
} -returnCodes error -match glob -result {*holds samples 5 of tt, beyond the 4 asked*}

test yield-10 {a missing figure fails} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] \
        drive [lreplace [drive {1 1 1 1}] 1 1 {"vmax_v = 1" "ipre_ma = 3"}]]]
    row $root Gain
} -returnCodes error -match glob -result {*tt_sample_2' prints no pdc_mw*}

test yield-11 {a garbled line fails} -body {
    set root [runs [dict create sp {{"gain_db = 13"} {"gain_db = 1.3.2"} {"gain_db = 13"} {"gain_db = 13"}} drive [drive {1 1 1 1}]]]
    row $root Gain
} -returnCodes error -match glob -result {*tt_sample_2/post.log' line 1 is garbled: gain_db = 1.3.2*}

test yield-12 {a figure of nan fails} -body {
    set root [runs [dict create sp {{"gain_db = 13"} {"gain_db = 13"} {"gain_db = nan"} {"gain_db = 13"}} drive [drive {1 1 1 1}]]]
    row $root Gain
} -returnCodes error -match glob -result {*line 1 is garbled*}

test yield-13 {a figure printed twice with two values fails} -body {
    set root [runs [dict create sp {{"gain_db = 13"} {"gain_db = 13" "gain_db = 14"} {"gain_db = 13"} {"gain_db = 13"}} drive [drive {1 1 1 1}]]]
    row $root Gain
} -returnCodes error -match glob -result {*prints gain_db twice, as 13 and 14*}

test yield-14 {a sample with no cell list fails} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1 1}]]]
    file delete [file join $root spec sp tt_sample_4 cells.spice]
    yield::netlists $root sp tt 4
} -returnCodes error -match glob -result {*cannot read*tt_sample_4/cells.spice*}

test yield-15 {a configuration that does not parse fails} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"x\"\nfigure = sp.gain_db\n" broken.toml]
    yield::specs $path
} -returnCodes error -match glob -result {*line 3*not a value*}

test yield-16 {the document names its command, the netlists and every sample past a limit} -body {
    set root [runs [dict create sp [lmap v {10 12 14 16} {list "gain_db = $v"}] drive [drive {2.1 1.9 1.95 1.8}]]]
    set out [file join [temporaryDirectory] yield.rst]
    set options [list -config $config -corners tt -samples 4 -out $out -run "signoff sim x.toml sp --samples 4" -note "A trial."]
    set text [yield::report $root [dict merge {-run "" -note ""} $options] $figures]
    set flat [regsub -all {\s+} $text " "]
    list [string match ".. generated by tools/yield.tcl*" $text] \
        [regexp {``core`` from their extracted layouts and ``bias`` from their schematics} $flat] \
        [regexp {from the runs of ``signoff sim x.toml sp --samples 4``} $flat] \
        [regexp {A trial\.} $flat] \
        [regexp {\- Gain, sample 1: 10 dB\n\- Stress, sample 1: 2.1 V} $text]
} -result {1 1 1 1 1}

test yield-17 {the command fails with a message on a missing run folder} -body {
    set out [file join [temporaryDirectory] yield.rst]
    set channel [open "|[list [info nameofexecutable] [file join $here .. tools yield.tcl] \
        [file join [temporaryDirectory] none] -config $config -corners tt -samples 4 -out $out] 2>@1"]
    set text [read $channel]
    list [catch {close $channel}] [string trim $text]
} -match glob -result {1 {*holds no signoff runs*}}

test yield-18 {a missing option fails} -body {
    yield::command {dir -config x.toml -corners tt -out y.rst}
} -returnCodes error -match glob -result {*-samples is required*}

test yield-19 {a corner that the configuration does not hold fails} -body {
    set root [runs [dict create sp [lmap v {13 13 13 13} {list "gain_db = $v"}] drive [drive {1 1 1 1}]] tt_vdd_1.98]
    set options [list -config $config -corners tt_vdd_1.98 -samples 4 -out x.rst -run "" -note ""]
    yield::report $root $options $figures
} -returnCodes error -match glob -result {*'tt_vdd_1.98' is not a corner of*}

file delete -force [file join [temporaryDirectory] yield_runs]
cleanupTests
