package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools merge.tcl]

proc merged {text} {
    set in [makeFile $text merge_in.spice]
    set out [file join [temporaryDirectory] merge_out.spice]
    merge::run $in $out
    set channel [open $out]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return $lines
}

set fingers {* extracted
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=0.18
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3
+ w=5 l=0.18
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.18
X4 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d s 1.5e-15
.ends cell
}

test merge-1 {fingers either way round become one device, areas add by side} -body {
    lsearch -inline -all [merged $fingers] XM*
} -result {{XM0 d g s vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=3 ad=2.25 as=3 pd=15.9 ps=21.2}}

test merge-2 {a dummy is left out, every other line is kept in place} -body {
    set lines [merged $fingers]
    list [llength $lines] [lindex $lines 2] [lindex $lines end-2] [lindex $lines end-1] [lsearch -glob $lines X3*]
} -result {6 {XM0 d g s vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=3 ad=2.25 as=3 pd=15.9 ps=21.2} {X4 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {Cw0 d s 1.5e-15} -1}

test merge-3 {other lengths, gates and finger widths stay apart} -body {
    llength [lsearch -inline -all [merged {.subckt cell d g h s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.18
X1 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X2 d h s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.18
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.18
X4 d g s vss sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.18
.ends cell}] XM*]
} -result 5

test merge-9 {spice suffixes are read} -body {
    lsearch -inline -all [merged {X0 d g s vss sky130_fd_pr__nfet_01v8 ad=750m pd=5.3 as=0.75 ps=1.25k w=5 l=0.18}] XM*
} -result {{XM0 d g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=0.75 as=0.75 pd=5.3 ps=1250}}

test merge-4 {a garbled parameter fails} -body {
    merged {X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=x ps=5.3 w=5 l=0.18}
} -returnCodes error -match glob -result {merge: cannot read parameter 'as=x'*}

test merge-5 {a missing width fails} -body {
    merged {X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 l=0.18}
} -returnCodes error -match glob -result {merge: no w in*}

test merge-6 {a device that already has fingers fails} -body {
    merged {X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.18 nf=2}
} -returnCodes error -match glob -result {merge: a device of several fingers*}

test merge-7 {a missing file fails} -body {
    merge::run /nonexistent/in.spice [file join [temporaryDirectory] merge_out.spice]
} -returnCodes error -result {merge: cannot read /nonexistent/in.spice}

test merge-8 {a continuation line with nothing above fails} -body {
    merged {+ w=5 l=0.18}
} -returnCodes error -match glob -result {merge: a continuation line opens*}

file delete [file join [temporaryDirectory] merge_out.spice]
cleanupTests
