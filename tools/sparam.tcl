source [file join [file dirname [info script]] wave.tcl]

namespace eval sparam {
    variable usage "sparam.tcl FILE -frequency HZ ?-top HZ? -band FILE -low HZ -high HZ"
    variable defaults {-frequency "" -top 0 -band "" -low "" -high ""}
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

# least transducer gain and largest S11 from low to high, which the sweep must span
proc sparam::band {data low high} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        error "sparam: the band needs a low edge below its high edge, not '$low' and '$high'"
    }
    set frequencies [dict get $data frequency]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $low * (1 + 1e-6) || $last < $high * (1 - 1e-6)} {
        error "sparam: the band sweep runs from $first to $last Hz and does not cover $low to $high Hz"
    }
    set gain Inf
    set where 0
    set reflection -Inf
    set count 0
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $low * (1 - 1e-6) && $frequency <= $high * (1 + 1e-6)} {
            set s21 [list [lindex [dict get $data s21r] $index] [lindex [dict get $data s21i] $index]]
            set s11 [list [lindex [dict get $data s11r] $index] [lindex [dict get $data s11i] $index]]
            set value [expr {20 * log10([cabs $s21])}]
            if {$value < $gain} {
                set gain $value
                set where $frequency
            }
            set reflection [expr {max($reflection, 20 * log10([cabs $s11]))}]
            incr count
        }
        incr index
    }
    if {$count < 2} {
        error "sparam: the band sweep has $count points from $low to $high Hz"
    }
    return [dict create gain_band_db $gain gain_band_hz $where s11_band_db $reflection]
}

proc sparam::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    set columns {s11r s11i s12r s12i s21r s21i s22r s22i}
    set data [wave::load $path $columns frequency]
    set result [measure $data $options]
    set sweep [wave::load [dict get $options -band] $columns frequency]
    set result [dict merge $result [band $sweep [dict get $options -low] [dict get $options -high]]]
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    wave::run sparam::main
}
