#!/usr/bin/env tclsh
# Impedances on the command line are per side. The network is solved
# differentially, at twice those values.

source [file join [file dirname [info script]] wave.tcl]

namespace eval xfmr {
    variable pi 3.14159265358979
    variable usage "xfmr.tcl ?-f HZ? ?-k K? ?-q1 Q? ?-q2 Q? ?-n N? ?-zin OHM? ?-rcg OHM? ?-xcg OHM?"
    variable defaults {
        -f 2.4e9 -k 0.8 -q1 10 -q2 10 -n 0.7 -zin 32 -rcg 26.9 -xcg -2.9
    }
}

# complex numbers as {re im}

proc xfmr::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc xfmr::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc xfmr::cinv {a} {
    lassign $a ar ai
    set m [expr {$ar * $ar + $ai * $ai}]
    if {$m == 0.0} {
        error "xfmr: division by a zero impedance"
    }
    list [expr {$ar / $m}] [expr {-$ai / $m}]
}

proc xfmr::cdiv {a b} {
    cmul $a [cinv $b]
}

proc xfmr::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc xfmr::cpar {a b} {
    cinv [cadd [cinv $a] [cinv $b]]
}

# two-coil bound on efficiency

proc xfmr::bound {k q1 q2} {
    set x [expr {$k * $k * $q1 * $q2}]
    expr {$x / pow(1.0 + sqrt(1.0 + $x), 2)}
}

# exact solve: C1 across the primary port, coils with series loss, C2 and the
# load zl across the secondary; returns the input impedance, the current gain
# from the primary port to the load and the efficiency

proc xfmr::solve {f l1 l2 k q1 q2 c1 c2 zl} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set m [expr {$k * sqrt($l1 * $l2)}]
    set zc1 [list 0.0 [expr {-1.0 / ($w * $c1)}]]
    set zc2 [expr {$c2 > 0 ? [list 0.0 [expr {-1.0 / ($w * $c2)}]] : ""}]

    set z2 [expr {$zc2 eq "" ? $zl : [cpar $zl $zc2]}]
    set loop2 [cadd [list [expr {$w * $l2 / $q2}] [expr {$w * $l2}]] $z2]
    set zm2 [list [expr {$w * $w * $m * $m}] 0.0]
    set zp [cadd [list [expr {$w * $l1 / $q1}] [expr {$w * $l1}]] [cdiv $zm2 $loop2]]
    set zin [cpar $zp $zc1]

    # 1 A into the primary port; i2 leaves the secondary's dotted end
    set i1 [cdiv $zc1 [cadd $zp $zc1]]
    set i2 [cdiv [cmul [list 0.0 [expr {$w * $m}]] $i1] $loop2]
    set il [expr {$zc2 eq "" ? $i2 : [cdiv [cmul $i2 $zc2] [cadd $zl $zc2]]}]

    set gi [cabs $il]
    set eff [expr {$gi * $gi * [lindex $zl 0] / [lindex $zin 0]}]
    dict create zin $zin gi $gi il $il eff $eff
}

# impedance-inverter estimate for a secondary inductance l2 and turns ratio n

proc xfmr::inverter {f l2 n k q1 q2 zl} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set zii [expr {$w * $l2 * (1.0 - $k * $k) / ($n * $k)}]
    set req [expr {$w * $l2 / $q2 * ($k * $k + $q2 / double($q1)) / ($k * $k)}]
    set rl [expr {[lindex $zl 0] + $req}]
    dict create zii $zii req $req zin [expr {$zii * $zii / $rl}] gi [expr {$zii / $rl}]
}

# inverter design for a target input resistance rin: l2 from the quadratic
# zii^2 = rin (rcg + req), then C1 and C2 resonate the leakage inductances
# and C2 gives up the load's own parallel capacitance

proc xfmr::invert_design {f rin n k q1 q2 zl} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set a [expr {pow((1.0 - $k * $k) / ($n * $k), 2)}]
    set c [expr {($k * $k + $q2 / double($q1)) / ($q2 * $k * $k)}]
    set rcg [lindex $zl 0]
    set u [expr {($rin * $c + sqrt($rin * $rin * $c * $c + 4.0 * $a * $rin * $rcg)) / (2.0 * $a)}]
    set l2 [expr {$u / $w}]
    set l1 [expr {$l2 / ($n * $n)}]
    set yl [cinv $zl]
    set c1 [expr {1.0 / ($w * $w * $l1 * (1.0 - $k * $k))}]
    set c2 [expr {1.0 / ($w * $w * $l2 * (1.0 - $k * $k)) - [lindex $yl 1] / $w}]
    dict create l1 $l1 l2 $l2 c1 $c1 c2 $c2
}

# for a given L2 and C2, the L1 and C1 that make the input exactly rin + j0

proc xfmr::tune {f l2 c2 k q1 q2 zl rin} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set z2 [expr {$c2 > 0 ? [cpar $zl [list 0.0 [expr {-1.0 / ($w * $c2)}]]] : $zl}]
    set loop2 [cadd [list [expr {$w * $l2 / $q2}] [expr {$w * $l2}]] $z2]

    # zp = l1 * a, so the input admittance is jwC1 + (1/a)/l1
    set a [cadd [list [expr {$w / $q1}] $w] [cdiv [list [expr {$k * $k * $w * $w * $l2}] 0.0] $loop2]]
    lassign [cinv $a] ga ba
    if {$ga <= 0.0 || $ba >= 0.0} {
        return {}
    }
    set l1 [expr {$ga * $rin}]
    dict create l1 $l1 l2 $l2 c1 [expr {-$ba / ($w * $l1)}] c2 $c2
}

# exact sizing: search L2 and C2 for the best efficiency, each point tuned to rin

proc xfmr::efficiency {f l2 c2 k q1 q2 zl rin} {
    set net [tune $f $l2 $c2 $k $q1 $q2 $zl $rin]
    if {$net eq ""} {
        return -1.0
    }
    dict with net {
        set r [solve $f $l1 $l2 $k $q1 $q2 $c1 $c2 $zl]
    }
    dict get $r eff
}

proc xfmr::golden {script lo hi} {
    set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $lo
    set b $hi
    for {set i 0} {$i < 60} {incr i} {
        set x1 [expr {$b - $g * ($b - $a)}]
        set x2 [expr {$a + $g * ($b - $a)}]
        if {[{*}$script $x1] >= [{*}$script $x2]} {
            set b $x2
        } else {
            set a $x1
        }
    }
    expr {($a + $b) / 2.0}
}

proc xfmr::size {f rin k q1 q2 zl} {
    variable pi
    set w [expr {2.0 * $pi * $f}]
    set zmag [cabs $zl]

    # coarse grid in reactance units, then coordinate refinement in log space
    set best {-1.0 0 0}
    for {set i 0} {$i <= 60} {incr i} {
        set x2 [expr {$zmag * pow(10.0, -1.5 + 3.0 * $i / 60.0)}]
        for {set j 1} {$j <= 60} {incr j} {
            set b2 [expr {pow(10.0, -2.0 + 3.5 * $j / 60.0) / $zmag}]
            set e [efficiency $f [expr {$x2 / $w}] [expr {$b2 / $w}] $k $q1 $q2 $zl $rin]
            if {$e > [lindex $best 0]} {
                set best [list $e [expr {log($x2 / $w)}] [expr {log($b2 / $w)}]]
            }
        }
    }
    if {[lindex $best 0] <= 0.0} {
        error "xfmr: no tuning gives a real input of $rin ohm"
    }
    lassign $best e ll2 lc2
    for {set pass 0} {$pass < 4} {incr pass} {
        set ll2 [golden [list xfmr::by_l2 $f $lc2 $k $q1 $q2 $zl $rin] [expr {$ll2 - 0.2}] [expr {$ll2 + 0.2}]]
        set lc2 [golden [list xfmr::by_c2 $f $ll2 $k $q1 $q2 $zl $rin] [expr {$lc2 - 0.3}] [expr {$lc2 + 0.3}]]
    }
    tune $f [expr {exp($ll2)}] [expr {exp($lc2)}] $k $q1 $q2 $zl $rin
}

proc xfmr::by_l2 {f lc2 k q1 q2 zl rin ll2} {
    efficiency $f [expr {exp($ll2)}] [expr {exp($lc2)}] $k $q1 $q2 $zl $rin
}

proc xfmr::by_c2 {f ll2 k q1 q2 zl rin lc2} {
    efficiency $f [expr {exp($ll2)}] [expr {exp($lc2)}] $k $q1 $q2 $zl $rin
}

# command line

proc xfmr::options {argv} {
    variable defaults
    variable usage
    set opts [wave::options $argv $defaults $usage]
    dict for {key value} $opts {
        # string is double accepts nan and inf, and only those spell an n
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "xfmr: $key needs a number, got '$value'"
        }
    }
    dict with opts {
        if {${-k} <= 0.0 || ${-k} >= 1.0} {
            error "xfmr: -k must lie between 0 and 1, got ${-k}"
        }
        foreach key {-f -q1 -q2 -n -zin -rcg} {
            if {[dict get $opts $key] <= 0.0} {
                error "xfmr: $key must be positive, got [dict get $opts $key]"
            }
        }
    }
    return $opts
}

proc xfmr::report {title net f k q1 q2 zl rin} {
    set r [solve $f [dict get $net l1] [dict get $net l2] $k $q1 $q2 \
        [dict get $net c1] [dict get $net c2] $zl]
    lassign [dict get $r zin] zr zx
    set gi [dict get $r gi]
    puts $title
    puts [format "  L1 %.3f nH  L2 %.3f nH  n %.3f  C1 %.3f pF  C2 %.3f pF" \
        [expr {[dict get $net l1] * 1e9}] [expr {[dict get $net l2] * 1e9}] \
        [expr {sqrt([dict get $net l2] / [dict get $net l1])}] \
        [expr {[dict get $net c1] * 1e12}] [expr {[dict get $net c2] * 1e12}]]
    puts [format "  zin %.2f %+.2fj ohm per side  gi %.3f  load plus loss %.2f ohm per side" \
        [expr {$zr / 2}] [expr {$zx / 2}] $gi [expr {$zr / 2 / ($gi * $gi)}]]
    puts [format "  efficiency %.3f  bound %.3f" [dict get $r eff] [bound $k $q1 $q2]]
}

proc xfmr::main {argv} {
    set opts [options $argv]
    dict with opts {
        set f ${-f}
        set k ${-k}
        set q1 ${-q1}
        set q2 ${-q2}
        set n ${-n}
        set rin [expr {2.0 * ${-zin}}]
        set zl [list [expr {2.0 * ${-rcg}}] [expr {2.0 * ${-xcg}}]]
    }

    set start [invert_design $f $rin $n $k $q1 $q2 $zl]
    set est [inverter $f [dict get $start l2] $n $k $q1 $q2 $zl]
    puts [format "inverter relations at n %.3f" $n]
    puts [format "  z_ii %.2f ohm  req %.2f ohm  zin %.2f ohm  gi %.3f (per side)" \
        [expr {[dict get $est zii] / 2}] [expr {[dict get $est req] / 2}] \
        [expr {[dict get $est zin] / 2}] [dict get $est gi]]
    report "exact solve of that network" $start $f $k $q1 $q2 $zl $rin
    report "exact sizing for a real input" [size $f $rin $k $q1 $q2 $zl] $f $k $q1 $q2 $zl $rin
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {xfmr::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
