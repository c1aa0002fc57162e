source [file join [file dirname [info script]] wave.tcl]

namespace eval sparam {
    variable usage "sparam.tcl FILE -frequency HZ ?-top HZ?"
    variable defaults {-frequency "" -top 0}
}

proc sparam::mu {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set conjugate [list [lindex $s11 0] [expr {-[lindex $s11 1]}]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta $conjugate]]] + [cabs [cmul $s12 $s21]]}]
    return [expr {(1 - [cabs $s11] ** 2) / $denominator}]
}

proc sparam::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc sparam::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc sparam::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# transducer gain at one frequency and the least mu over the sweep
proc sparam::measure {data options} {
    set target [dict get $options -frequency]
    set gain {}
    set worst Inf
    set where 0
    set index 0
    foreach frequency [dict get $data frequency] {
        foreach name {s11 s12 s21 s22} {
            set $name [list [lindex [dict get $data ${name}r] $index] [lindex [dict get $data ${name}i] $index]]
        }
        set value [mu $s11 $s12 $s21 $s22]
        if {$value < $worst} {
            set worst $value
            set where $frequency
        }
        if {abs($frequency - $target) <= 1e-6 * $target} {
            set gain [expr {20 * log10([cabs $s21])}]
        }
        incr index
    }
    if {$gain eq ""} {
        error "sparam: the sweep has no point at $target Hz"
    }
    set top [dict get $options -top]
    if {$frequency < $top * (1 - 1e-6)} {
        error "sparam: the sweep ends at $frequency Hz, below $top Hz"
    }
    return [dict create gain_db $gain mu_min $worst mu_min_hz $where]
}

proc sparam::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set data [wave::load $path {s11r s11i s12r s12i s21r s21i s22r s22i} frequency]
    dict for {name value} [measure $data $options] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    wave::run sparam::main
}
