namespace eval wave {
    variable pi [expr {acos(-1)}]
}

# wrdata file with wr_singlescale and wr_vecnames set, scale first
proc wave::load {path {required {}} {scale time}} {
    if {![file readable $path]} {
        error "wave: cannot read '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]
    if {[llength $lines] < 2} {
        error "wave: '$path' holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "wave: '$path' does not start with a $scale column"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row

        # a line read as a list splits many times faster than by regexp; braces, quotes and
        # backslashes would change the split, so such a line is refused first
        if {[regexp {[{}"\\]} $line]} {
            error "wave: '$path' line $row holds a brace, quote or backslash"
        }
        if {[llength $line] != $count} {
            error "wave: '$path' line $row has [llength $line] fields, not $count"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "wave: '$path' line $row: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set previous -Inf
    foreach t [dict get $data $scale] {
        if {$t <= $previous} {
            error "wave: '$path' $scale does not increase at $t"
        }
        set previous $t
    }
    foreach name $required {
        if {![dict exists $data $name]} {
            error "wave: '$path' has no column '$name'"
        }
    }
    return $data
}

# index range of the samples inside [t0, t1], times rising as wave::load checks
proc wave::span {times t0 t1} {
    set first [bound $times $t0 0]
    set last [expr {[bound $times $t1 1] - 1}]
    if {$first >= [llength $times] || $last <= $first} {
        error "wave: no samples between $t0 and $t1"
    }
    return [list $first $last]
}

# index of the first time at or after t, or after t when past is set
proc wave::bound {times t past} {
    set low 0
    set high [llength $times]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        set sample [lindex $times $middle]
        if {$sample < $t || ($past && $sample == $t)} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# samples inside [t0, t1], with the ends interpolated onto t0 and t1
proc wave::clip {times values t0 t1} {
    lassign [span $times $t0 $t1] first last
    set ts [lrange $times $first $last]
    set vs [lrange $values $first $last]
    if {$first > 0 && [lindex $ts 0] > $t0} {
        set ta [lindex $times $first-1]
        set va [lindex $values $first-1]
        set ts [linsert $ts 0 $t0]
        set vs [linsert $vs 0 [between $t0 $ta [lindex $times $first] $va [lindex $values $first]]]
    }
    if {$last < [llength $times] - 1 && [lindex $ts end] < $t1} {
        set tb [lindex $times $last+1]
        set vb [lindex $values $last+1]
        lappend vs [between $t1 [lindex $times $last] $tb [lindex $values $last] $vb]
        lappend ts $t1
    }
    return [list $ts $vs]
}

# fundamental of v over [t0, t1], a whole number of periods: {amplitude phase_deg}
proc wave::fundamental {times values frequency t0 t1} {
    variable pi
    lassign [clip $times $values $t0 $t1] ts vs
    set omega [expr {2 * $pi * $frequency}]
    set a 0.0
    set b 0.0
    set tp [lindex $ts 0]
    set vp [lindex $vs 0]
    set cp [expr {$vp * cos($omega * $tp)}]
    set sp [expr {$vp * sin($omega * $tp)}]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set c [expr {$v * cos($omega * $t)}]
        set s [expr {$v * sin($omega * $t)}]
        set a [expr {$a + 0.5 * ($c + $cp) * ($t - $tp)}]
        set b [expr {$b + 0.5 * ($s + $sp) * ($t - $tp)}]
        set tp $t
        set cp $c
        set sp $s
    }
    set length [expr {[lindex $ts end] - [lindex $ts 0]}]
    set a [expr {2 * $a / $length}]
    set b [expr {2 * $b / $length}]
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180 / $pi}]]
}

# time average of v over [t0, t1]
proc wave::mean {times values t0 t1} {
    lassign [clip $times $values $t0 $t1] ts vs
    set sum 0.0
    foreach ta [lrange $ts 0 end-1] tb [lrange $ts 1 end] va [lrange $vs 0 end-1] vb [lrange $vs 1 end] {
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$sum / ([lindex $ts end] - [lindex $ts 0])}]
}

proc wave::extreme {how times values t0 t1} {
    lassign [span $times $t0 $t1] first last
    return [tcl::mathfunc::$how {*}[lrange $values $first $last]]
}

# flat runs of a stepped envelope, zero excluded: list of {start end level}
proc wave::steps {times envelope {minimum 0}} {
    set peak [tcl::mathfunc::max {*}[lmap v $envelope {expr {abs($v)}}]]
    if {$peak <= 0} {
        error "wave: the drive envelope is zero throughout"
    }
    set tolerance [expr {1e-6 * $peak}]
    set runs {}
    set start [lindex $times 0]
    set previous $start
    set level [lindex $envelope 0]
    foreach t [lrange $times 1 end] v [lrange $envelope 1 end] {
        if {abs($v - $level) > $tolerance} {
            lappend runs [list $start $previous $level]
            set start $t
            set level $v
        }
        set previous $t
    }
    lappend runs [list $start $previous $level]
    set flat {}
    foreach run $runs {
        lassign $run t0 t1 level
        if {abs($level) > $tolerance && $t1 - $t0 >= $minimum} {
            lappend flat $run
        }
    }
    return $flat
}

# the measuring window at the end of each drive level: list of {t0 t1 level}, a whole number of
# carrier cycles after the settling time
proc wave::windows {data options} {
    set window [expr {[dict get $options -cycles] / double([dict get $options -frequency])}]
    set minimum [expr {$window + [dict get $options -settle]}]
    set expected [dict get $options -levels]
    set steps [steps [dict get $data time] [dict get $data env] $minimum]
    if {[llength $steps] != $expected} {
        error "wave: found [llength $steps] drive levels of at least [format %.3g $minimum] s, not $expected"
    }
    return [lmap step $steps {
        lassign $step t0 t1 level
        list [expr {$t1 - $window}] $t1 $level
    }]
}

proc wave::dbm {watts} {
    if {$watts <= 0} {
        error "wave: power $watts W has no level in dBm"
    }
    return [expr {10 * log10($watts * 1e3)}]
}

# linear interpolation of y at x between (x0, y0) and (x1, y1)
proc wave::between {x x0 x1 y0 y1} {
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

# value at x of the polynomial through the points (xs, ys)
proc wave::through {x xs ys} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set weight 1.0
        foreach xj $xs {
            if {$xj != $xi} {
                set weight [expr {$weight * ($x - $xj) / double($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $weight * $yi}]
    }
    return $sum
}

# phase difference folded into (-180, 180]
proc wave::fold {degrees} {
    set d [expr {fmod($degrees, 360.0)}]
    if {$d > 180} {
        set d [expr {$d - 360}]
    } elseif {$d <= -180} {
        set d [expr {$d + 360}]
    }
    return $d
}

# options as a dict, every name checked against the defaults
proc wave::options {arguments defaults usage} {
    set options $defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value; usage: $usage"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name'; usage: $usage"
        }
        dict set options $name $value
    }
    dict for {name value} $options {
        if {$value eq ""} {
            error "option $name is required; usage: $usage"
        }
    }
    return $options
}

# FILE, then options: returns {file options}
proc wave::command {arguments defaults usage} {
    if {[llength $arguments] < 1} {
        error "usage: $usage"
    }
    return [list [lindex $arguments 0] [options [lrange $arguments 1 end] $defaults $usage]]
}

# a tool run from the shell exits 1 with its message on any failure
proc wave::run {main} {
    if {[catch {$main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
