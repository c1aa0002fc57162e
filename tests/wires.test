package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools wires.tcl]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}
}

test wires-1 {a met2 strip is 0.125 ohm a square} -body {
    near [wires::strip metal2 1.0 120.0] 15.0
} -result 1

test wires-2 {met2 and met3 drawn together are in parallel} -body {
    near [wires::strip {metal2 metal3} 3.0 120.0] [expr {120.0 / 3.0 / (1 / 0.125 + 1 / 0.047)}]
} -result 1

test wires-3 {a line fed at one end with its load spread evenly gives R/3} -body {
    near [wires::line {{15.0 1 0}}] 5.0
} -result 1

test wires-4 {the same line fed in its middle gives R/12} -body {
    near [wires::line {{7.5 0.5 0} {7.5 0.5 0}}] 1.25
} -result 1

test wires-5 {a lumped segment carries its whole share} -body {
    list [near [wires::line {{2.0 1 1}}] 2.0] [near [wires::line {{2.0 0.5 0.5}}] 0.5]
} -result {1 1}

test wires-6 {cuts follow the squares rule of each via} -body {
    list [wires::cuts via1 0.26 0.26] [wires::cuts via1 0.6 0.6] [wires::cuts via2 0.68 0.28] \
        [wires::cuts via2 0.67 0.28] [wires::cuts via3 0.8 3.0]
} -result {1 4 2 1 14}

test wires-7 {a via's cuts are in parallel} -body {
    list [near [wires::via via1 0.6 0.6] 1.125] [near [wires::via via3 0.32 0.32] 3.41]
} -result {1 1}

test wires-8 {a via too small for one cut fails} -body {
    wires::via via2 0.2 0.28
} -returnCodes error -result {wires: via2 of 0.2 x 0.28 um holds no cut}

test wires-9 {an unknown layer fails} -body {
    wires::strip {metal2 metal6} 1.0 1.0
} -returnCodes error -result {wires: no sheet resistance for metal6}

test wires-10 {a garbled size or segment fails} -body {
    list [catch {wires::strip metal1 0 1.0}] [catch {wires::strip metal1 x 1.0}] \
        [catch {wires::line {{1.0 0.5}}}] [catch {wires::line {{1.0 1.5 0}}}] [catch {wires::line {{-1 1 0}}}]
} -result {1 1 1 1 1}

test wires-11 {parallel resistances} -body {
    near [wires::parallel 2.0 2.0 1.0] 0.5
} -result 1

test wires-12 {a written table reads back} -body {
    set path [file join [temporaryDirectory] cell.wires]
    wires::write $path {{gp {g:sky130_fd_pr__pfet_01v8_lvt g:sky130_fd_pr__nfet_01v8_lvt} 0.31234 {bus R/12}}}
    wires::read $path
} -result {{gp {g:sky130_fd_pr__pfet_01v8_lvt g:sky130_fd_pr__nfet_01v8_lvt} 0.3123 {bus R/12}}}

test wires-13 {a row with no how fails} -body {
    wires::read [makeFile {gp {g:model} 0.3 {}} cell.wires]
} -returnCodes error -match glob -result {wires: *cell.wires:1 does not say how*}

test wires-14 {a bus fed at one end with two loads} -body {
    near [wires::taps {wires::uniform 1.0} 0 {{1 0.5} {2 0.5}}] 1.25
} -result 1

test wires-15 {the same loads fed between them} -body {
    near [wires::taps {wires::uniform 1.0} 1.5 {{1 0.5} {2 0.5}}] 0.25
} -result 1

test wires-16 {many even loads fed at one end come near R/3, and fed in the middle near R/12} -body {
    set loads {}
    for {set i 0} {$i < 1000} {incr i} { lappend loads [list [expr {($i + 0.5) / 1000.0}] 0.001] }
    list [expr {abs([wires::taps {wires::uniform 12.0} 0 $loads] - 4.0) < 1e-3}] \
        [expr {abs([wires::taps {wires::uniform 12.0} 0.5 $loads] - 1.0) < 1e-3}]
} -result {1 1}

test wires-17 {a load on the far side of an unequal feed} -body {
    list [near [wires::taps {wires::uniform 2.0} 0 {{-1 0.25} {3 0.75}}] [expr {2 * 0.0625 + 6 * 0.5625}]] \
        [near [wires::taps {wires::uniform 2.0} 0 {{1 0.25} {-3 0.75}}] [expr {2 * 0.0625 + 6 * 0.5625}]]
} -result {1 1}

test wires-18 {a garbled load fails} -body {
    wires::taps {wires::uniform 1.0} 0 {{1 x}}
} -returnCodes error -result {wires: not a place and share: '1 x'}

file delete [file join [temporaryDirectory] cell.wires]
cleanupTests
