package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools merge.tcl]

set wire_rows {# net terminals ohms how
g {g:sky130_fd_pr__nfet_01v8} 0.25 {met2 1 um by 6 um}
}

proc merged {text {wires ""}} {
    if {$wires eq ""} {
        set wires $::wire_rows
    }
    set in [makeFile $text merge_in.spice]
    set table [makeFile $wires merge_in.wires]
    set out [file join [temporaryDirectory] merge_out.spice]
    merge::run $in $table $out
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
} -result {{XM0 d g_wire s vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=3 ad=2.25 as=3 pd=15.9 ps=21.2}}

test merge-2 {a dummy is left out, every other line is kept in place} -body {
    set lines [merged $fingers]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lsearch -glob $lines X3*]
} -result {9 {XM0 d g_wire s vss sky130_fd_pr__nfet_01v8 w=15 l=0.18 nf=3 ad=2.25 as=3 pd=15.9 ps=21.2} {X4 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {Cw0 d s 1.5e-15} -1}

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
    lsearch -inline -all [merged {X0 d g s vss sky130_fd_pr__nfet_01v8 ad=750m pd=5.3 as=0.75 ps=1.25k w=5 l=0.18
.ends}] XM*
} -result {{XM0 d g_wire s vss sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=0.75 as=0.75 pd=5.3 ps=1250}}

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
    merge::run /nonexistent/in.spice [makeFile $wire_rows merge_in.wires] [file join [temporaryDirectory] merge_out.spice]
} -returnCodes error -result {merge: cannot read /nonexistent/in.spice}

test merge-8 {a continuation line with nothing above fails} -body {
    merged {+ w=5 l=0.18}
} -returnCodes error -match glob -result {merge: a continuation line opens*}

set wired {.subckt cell in out vdd vss
X0 out g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X1 vss g out vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.15
X2 out g vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=5 l=0.35
X3 g in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 g vss 1e-13
.ends cell
}

test merge-10 {a wire row moves its terminals behind a resistor of its ohms, with its source named} -body {
    merged $wired {# net terminals ohms how
g {g:sky130_fd_pr__pfet_01v8_lvt g:sky130_fd_pr__nfet_01v8_lvt} 0.125 {met2 2 um by 2 um}
out {sd:sky130_fd_pr__nfet_01v8_lvt} 2.5 {met1}
}
} -result {{.subckt cell in out vdd vss} {XM0 out_wire g_wire vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2 as=2 pd=2 ps=2} {XM1 out g_wire vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1 as=1 pd=1 ps=1} {X3 g in sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {Cw0 g vss 1e-13} {* g to gates of sky130_fd_pr__pfet_01v8_lvt, gates of sky130_fd_pr__nfet_01v8_lvt:} {* 0.125 ohm from merge_in.wires, met2 2 um by 2 um} {Rwire_g g g_wire 0.125} {* out to drains or sources of sky130_fd_pr__nfet_01v8_lvt:} {* 2.5 ohm from merge_in.wires, met1} {Rwire_out out out_wire 2.5} {.ends cell}}

test merge-11 {a missing wires file fails} -body {
    merge::run [makeFile $wired merge_in.spice] /nonexistent/cell.wires [file join [temporaryDirectory] merge_out.spice]
} -returnCodes error -result {wires: cannot read /nonexistent/cell.wires}

test merge-12 {a garbled wires line fails} -body {
    merged $wired {g {g:sky130_fd_pr__pfet_01v8_lvt} 0.125}
} -returnCodes error -match glob -result {wires: *merge_in.wires:1 is not {net terminals ohms how}*}

test merge-13 {a resistance that is not a number fails} -body {
    merged $wired {g {g:sky130_fd_pr__pfet_01v8_lvt} 0.l25 {met2}}
} -returnCodes error -match glob -result {wires: *merge_in.wires:1 has no resistance*}

test merge-14 {a net that the netlist does not hold fails} -body {
    merged $wired {gate {g:sky130_fd_pr__pfet_01v8_lvt} 0.125 {met2}}
} -returnCodes error -match glob -result {merge: *merge_in.wires names gate, which is not in the netlist}

test merge-15 {a terminal that the net does not feed fails} -body {
    merged $wired {in {g:sky130_fd_pr__pfet_01v8_lvt} 0.125 {met2}}
} -returnCodes error -match glob -result {merge: *names g:sky130_fd_pr__pfet_01v8_lvt on in, which the netlist does not hold}

test merge-16 {a terminal of another model is left on its net} -body {
    merged $wired {g {g:sky130_fd_pr__nfet_01v8} 0.125 {met2}}
} -returnCodes error -match glob -result {merge: *names g:sky130_fd_pr__nfet_01v8 on g, which the netlist does not hold}

test merge-17 {a wires file with no row fails} -body {
    merged $wired "# net terminals ohms how\n"
} -returnCodes error -match glob -result {wires: *merge_in.wires holds no row}

test merge-18 {a terminal kind other than g or sd fails} -body {
    merged $wired {g {b:sky130_fd_pr__pfet_01v8_lvt} 0.125 {met2}}
} -returnCodes error -match glob -result {wires: *not g:MODEL, sd:MODEL or p:MODEL*}

test merge-19 {a second row on one net gets a node of its own, and a capacitor plate moves} -body {
    lrange [merged $wired {# net terminals ohms how
g {g:sky130_fd_pr__pfet_01v8_lvt} 0.5 {met2}
g {p:sky130_fd_pr__cap_mim_m3_1} 2.0 {met4}
}] 1 end-1
} -result {{XM0 out g vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2 as=2 pd=2 ps=2} {XM1 out g_wire vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1 as=1 pd=1 ps=1} {X3 g_wire2 in sky130_fd_pr__cap_mim_m3_1 l=10 w=10} {Cw0 g vss 1e-13} {* g to gates of sky130_fd_pr__pfet_01v8_lvt:} {* 0.5 ohm from merge_in.wires, met2} {Rwire_g g g_wire 0.5} {* g to plates of sky130_fd_pr__cap_mim_m3_1:} {* 2.0 ohm from merge_in.wires, met4} {Rwire_g_2 g g_wire2 2.0}}

test merge-20 {a plate that is not on the net fails} -body {
    merged $wired {out {p:sky130_fd_pr__cap_mim_m3_1} 2.0 {met4}}
} -returnCodes error -match glob -result {merge: *names p:sky130_fd_pr__cap_mim_m3_1 on out, which the netlist does not hold}

file delete [file join [temporaryDirectory] merge_out.spice]
cleanupTests
