package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools loopgain.tcl]

# gain / ((1 + jf/p1)(1 + jf/p2)...) at 50 points a decade
proc response {gain poles {start 1} {stop 1e10}} {
    set frequencies {}
    set gains {}
    set count [expr {int(round(50 * log10($stop / $start)))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10 ** ($k / 50.0)}]
        set value [list $gain 0]
        foreach pole $poles {
            set value [deck::cdiv $value [list 1 [expr {$f / $pole}]]]
        }
        lappend frequencies $f
        lappend gains $value
    }
    return [list $frequencies $gains]
}

proc run_margins {gain poles {feedback negative} args} {
    lassign [response $gain $poles {*}$args] frequencies gains
    return [loopgain::margins $frequencies $gains $feedback]
}

proc netlist {} {
    return [join {
        "* made up"
        ".subckt amp in out vdd vss"
        "XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='W * 0.29'"
        "+ as='W * 0.29'"
        "XM2 out out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2"
        "XR1 out vdd vss sky130_fd_pr__res_high_po W=1 L=10"
        ".ends"
        ".subckt other a b"
        "XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1"
        ".ends"
    } \n]
}

proc loop_file {text} {
    return [makeFile $text test.loops]
}

test loopgain-1 {two-pole loop: 786 kHz and 51.9 deg, no phase crossing} -body {
    set result [run_margins 1000 {1e3 1e6}]
    lassign [response 1000 {1e3 1e6}] frequencies gains
    lassign [lindex $gains end] re im
    set end [expr {-20 * log10(hypot($re, $im))}]
    list [format %.3f [expr {[dict get $result fu] / 1e6}]] [format %.1f [dict get $result pm]] \
        [format %.2f [expr {[dict get $result gm] - $end}]] [string match *180* [dict get $result note]]
} -result {0.786 51.9 0.00 1}

test loopgain-2 {three poles at 1 MHz, gain 2: 67.6 deg and 20 log 4 dB} -body {
    set result [run_margins 2 {1e6 1e6 1e6}]
    list [format %.1f [dict get $result pm]] [format %.2f [dict get $result gm]] [dict get $result note]
} -result {67.6 12.04 {}}

test loopgain-3 {three poles at 1 MHz, gain 10: both margins negative} -body {
    set result [run_margins 10 {1e6 1e6 1e6}]
    list [format %.1f [dict get $result pm]] [format %.2f [dict get $result gm]]
} -result {-7.0 -1.94}

test loopgain-4 {positive loop reports its DC and peak gain} -body {
    set result [run_margins -0.6 {1e3} positive]
    list [format %.3f [dict get $result gain_dc]] [format %.3f [dict get $result gain_peak]]
} -result {0.600 0.600}

test loopgain-5 {negative loop below unity fails} -body {
    run_margins 0.5 {1e3}
} -returnCodes error -match glob -result {*never reaches unity*}

test loopgain-6 {a break on no loop fails} -body {
    run_margins 1e-6 {1e3} positive
} -returnCodes error -match glob -result {*on no loop*}

test loopgain-7 {gain above unity at the end of the sweep fails} -body {
    run_margins 1e4 {1e3} negative 1 1e6
} -returnCodes error -match glob -result {*end of the sweep*}

test loopgain-8 {positive feedback listed as negative fails} -body {
    run_margins -5 {1e3}
} -returnCodes error -match glob -result {*which is positive feedback*}

test loopgain-9 {negative feedback listed as positive fails} -body {
    run_margins 0.5 {1e3} positive
} -returnCodes error -match glob -result {*which is negative feedback*}

# two-port: current into the driver a vx + b vy, into the load d vy, so T = b / (a + d)
test loopgain-10 {the two injections give b / (a + d) of a loaded driver} -body {
    set a {1e-4 2e-5}
    set b {5e-3 0}
    set d {0 3e-5}
    set sum [deck::cadd [deck::cadd $a $b] $d]
    set vx [deck::cdiv [list [expr {-[lindex $b 0] - [lindex $d 0]}] [expr {-[lindex $b 1] - [lindex $d 1]}]] $sum]
    set vy [deck::cdiv $a $sum]
    set is [deck::cdiv $d $sum]
    set measured [lindex [loopgain::combine [list $vx] [list $vy] [list $is]] 0]
    set expected [deck::cdiv $b [deck::cadd $a $d]]
    lmap value [concat $measured $expected] {format %.6g $value}
} -result {40 -20 40 -20}

test loopgain-11 {a gate that takes no current gives the voltage loop gain} -body {
    lmap value [lindex [loopgain::combine {{-0.9 0}} {{0.1 0}} {{0 0}}] 0] {format %.6g $value}
} -result {9 0}

test loopgain-12 {the named gate moves to the probe, the other subckt stays} -body {
    set text [loopgain::rewrite [netlist] amp {fb {device XM1 terminal g feedback negative}}]
    set lines [split $text \n]
    list [lindex $lines 2] [lsearch -all -inline -glob $lines {[veghVEGH]loop_*}] [lindex $lines end-1]
} -result {{XM1 out loop_fb_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='W * 0.29'  as='W * 0.29'} {{vloop_fb in loop_fb_meter dc 0} {eloop_fb loop_fb_gate loop_fb_meter loop_fb_v 0 1} {gloop_fb 0 in loop_fb_i 0 1} {eloop_fb_x loop_fb_x 0 in 0 1} {eloop_fb_y loop_fb_y 0 loop_fb_gate 0 1} {hloop_fb_s loop_fb_s 0 vloop_fb 1}} {XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1}}

test loopgain-13 {a drain break and a gate break in one subckt} -body {
    set text [loopgain::rewrite [netlist] amp {one {device xm2 terminal d feedback negative} two {device XM1 terminal g feedback negative}}]
    lsearch -all -inline -glob [split $text \n] XM*
} -result {{XM1 out loop_two_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='W * 0.29'  as='W * 0.29'} {XM2 loop_one_gate out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2} {XM1 a b b b sky130_fd_pr__nfet_01v8 L=0.15 W=1}}

test loopgain-14 {unknown device fails} -body {
    loopgain::rewrite [netlist] amp {fb {device XM9 terminal g feedback negative}}
} -returnCodes error -match glob -result {*amp has no device XM9*}

test loopgain-15 {a resistor is no break} -body {
    loopgain::rewrite [netlist] amp {fb {device XR1 terminal g feedback negative}}
} -returnCodes error -match glob -result {*XR1*not a*MOS*}

test loopgain-16 {missing subckt fails} -body {
    loopgain::rewrite [netlist] bias {fb {device XM1 terminal g feedback negative}}
} -returnCodes error -match glob -result {*no subckt bias*}

test loopgain-17 {a probe node that exists already fails} -body {
    loopgain::rewrite [string map {"XR1 out" "XR1 loop_fb_x"} [netlist]] amp {fb {device XM1 terminal g feedback negative}}
} -returnCodes error -match glob -result {*loop_fb_x*already exists*}

test loopgain-18 {loop list is read, comments skipped} -body {
    loopgain::loops [loop_file "# loop, device, terminal, feedback\nRef  XMA6  G  negative\n\ncgm XMC1 g positive\n"]
} -result {ref {device XMA6 terminal g feedback negative} cgm {device XMC1 terminal g feedback positive}}

test loopgain-19 {garbled loop list fails} -body {
    loopgain::loops [loop_file "ref XMA6 negative\n"]
} -returnCodes error -match glob -result {*3 fields, not 4*}

test loopgain-20 {a loop listed twice fails} -body {
    loopgain::loops [loop_file "ref XMA6 g negative\nref XMB6 g negative\n"]
} -returnCodes error -match glob -result {*listed twice*}

test loopgain-21 {unknown terminal and feedback fail} -body {
    list [catch {loopgain::loops [loop_file "ref XMA6 gate negative\n"]} one] $one \
        [catch {loopgain::loops [loop_file "ref XMA6 g stable\n"]} two] $two
} -match glob -result {1 {*terminal 'gate'*} 1 {*feedback 'stable'*}}

test loopgain-22 {an empty or missing loop list fails} -body {
    list [catch {loopgain::loops [loop_file "# nothing\n"]} one] $one \
        [catch {loopgain::loops [file join [temporaryDirectory] none.loops]} two] $two
} -match glob -result {1 {*lists no loop} 1 {*cannot read*}}

test loopgain-23 {loop gain from the two data files} -body {
    set dir [temporaryDirectory]
    synth::write [file join $dir ref.voltage.dat] {frequency vx_re vx_im vy_re vy_im} {{1 -0.9 0 0.1 0} {10 -0.9 0 0.1 0}}
    synth::write [file join $dir ref.current.dat] {frequency is_re is_im} {{1 0 0} {10 0 0}}
    lassign [loopgain::measured $dir ref] frequencies gains
    list [lmap f $frequencies {format %g $f}] [lmap g $gains {lmap v $g {format %.6g [expr {$v == 0 ? 0 : $v}]}}]
} -result {{1 10} {{9 0} {9 0}}}

test loopgain-24 {garbled data file fails} -body {
    set dir [temporaryDirectory]
    makeFile "frequency vx_re vx_im vy_re vy_im\n1 -0.9 0 0.1\n" ref.voltage.dat
    synth::write [file join $dir ref.current.dat] {frequency is_re is_im} {{1 0 0}}
    loopgain::measured $dir ref
} -returnCodes error -match glob -result {*4 fields, not 5*}

test loopgain-25 {missing data file fails} -body {
    set dir [temporaryDirectory]
    synth::write [file join $dir ref.voltage.dat] {frequency vx_re vx_im vy_re vy_im} {{1 -0.9 0 0.1 0} {10 -0.9 0 0.1 0}}
    file delete [file join $dir ref.current.dat]
    loopgain::measured $dir ref
} -returnCodes error -match glob -result {*cannot read*ref.current.dat*}

test loopgain-26 {missing column and a nan fail} -body {
    set dir [temporaryDirectory]
    synth::write [file join $dir ref.voltage.dat] {frequency vx_re vx_im vy_re vy_im} {{1 -0.9 0 0.1 0} {10 -0.9 0 0.1 0}}
    makeFile "frequency is_re\n1 0\n10 0\n" ref.current.dat
    set one [catch {loopgain::measured $dir ref} first]
    makeFile "frequency is_re is_im\n1 0 nan\n10 0 0\n" ref.current.dat
    list $one $first [catch {loopgain::measured $dir ref} second] $second
} -match glob -result {1 {*no column 'is_im'*} 1 {*not a number*}}

test loopgain-27 {the two injections at different frequencies fail} -body {
    set dir [temporaryDirectory]
    synth::write [file join $dir ref.voltage.dat] {frequency vx_re vx_im vy_re vy_im} {{1 -0.9 0 0.1 0} {10 -0.9 0 0.1 0}}
    synth::write [file join $dir ref.current.dat] {frequency is_re is_im} {{1 0 0} {20 0 0}}
    loopgain::measured $dir ref
} -returnCodes error -match glob -result {*different frequencies*}

test loopgain-28 {a transient operating point fails, gmin stepping passes} -body {
    set good [makeFile "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\n" good.log]
    set bad [makeFile "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" bad.log]
    list [deck::check $good] [catch {deck::check $bad} message] $message
} -match glob -result {{} 1 {*bad.log' line 1: Warning: source stepping failed}}

test loopgain-29 {an ngspice error and a missing log fail} -body {
    set log [makeFile "Error: no such vector loop_fb_x\n" error.log]
    list [catch {deck::check $log} one] $one \
        [catch {deck::check [file join [temporaryDirectory] none.log]} two] $two
} -match glob -result {1 {*no such vector*} 1 {*cannot read*}}

test loopgain-30 {the deck runs one thread, finds the operating point, then both injections per loop} -body {
    set loops {fb {device XM1 terminal g feedback negative}}
    set text [loopgain::deck {"vdd vdd 0 1.8"} header.spice cells.spice $loops {-start 1 -stop 1e10 -points 50}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -all -inline -glob $lines {set num_threads*}] \
        [expr {[lsearch $lines op] < [lsearch $lines {ac dec*}]}] [lsearch -all -inline -glob $lines alter*] \
        [llength [lsearch -all $lines {ac dec 50 1 1e+10}]]
} -result {{loopgain: bias loop gains by voltage and current injection at each break} {.global loop_fb_v loop_fb_i loop_fb_x loop_fb_y loop_fb_s} {{set num_threads=1}} 1 {{alter vinject_fb_v acmag = 1} {alter vinject_fb_v acmag = 0} {alter vinject_fb_i acmag = 1} {alter vinject_fb_i acmag = 0}} 2}

test loopgain-31 {the fixture's includes are made absolute, a control section fails} -body {
    set fixture [makeFile "fixture\n.include [file join [temporaryDirectory] good.log]\nrload out 0 50\n.end\n" fixture.sp]
    set lines [deck::fixture $fixture]
    set control [makeFile "fixture\nrload out 0 50\n.control\nop\n.endc\n.end\n" control.sp]
    list [llength $lines] [string match {.include /*good.log} [lindex $lines 0]] [lindex $lines 1] \
        [catch {deck::fixture $control} message] $message
} -match glob -result {2 1 {rload out 0 50} 1 {*control section*}}

cleanupTests
