namespace eval fit {}

# least squares: coefficients of sum c_j x^p_j through the points, by the normal equations
proc fit::polynomial {xs ys powers} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < [llength $powers] + 1} {
        error "fit: [llength $xs] points cannot fit [llength $powers] coefficients with a residual to spare"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]
                || [string match -nocase *n* $x$y]} {
            error "fit: the point ($x, $y) is not a pair of numbers"
        }
    }

    # columns scaled to the largest |x| so that the normal equations stay well conditioned
    set span [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    if {$span == 0} {
        error "fit: every abscissa is zero"
    }
    set n [llength $powers]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach x $xs {
                set u [expr {double($x) / $span}]
                set sum [expr {$sum + $u ** [lindex $powers $i] * $u ** [lindex $powers $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + (double($x) / $span) ** [lindex $powers $i] * $y}]
        }
        lappend vector $sum
    }
    set scaled [solve $matrix $vector]
    return [lmap c $scaled p $powers {expr {$c / double($span) ** $p}}]
}

# gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * max(1.0, abs([lindex $matrix 0 0]))} {
            error "fit: the points do not determine the coefficients"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] - $factor * [lindex $vector $k]}]
        }
    }
    set result [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $result
}

# an odd polynomial g1 v + g3 v^3 + g5 v^5 from its first-harmonic gain at each amplitude,
# g1 + 3/4 g3 a^2 + 5/8 g5 a^4
proc fit::odd {amplitudes gains} {
    lassign [polynomial $amplitudes $gains {0 2 4}] c0 c2 c4
    return [list $c0 [expr {4.0 * $c2 / 3}] [expr {8.0 * $c4 / 5}]]
}

# a charge c0 v + c2 v^3/3 + c4 v^5/5 from its first-harmonic capacitance at each amplitude,
# c0 + c2 a^2/4 + c4 a^4/8
proc fit::charge {amplitudes capacitances} {
    lassign [polynomial $amplitudes $capacitances {0 2 4}] c0 c2 c4
    return [list $c0 [expr {4.0 * $c2}] [expr {8.0 * $c4}]]
}

# first-harmonic gain of the odd polynomial at amplitude a
proc fit::harmonic {coefficients a} {
    lassign $coefficients g1 g3 g5
    return [expr {$g1 + 0.75 * $g3 * $a ** 2 + 0.625 * $g5 * $a ** 4}]
}
