# Typical figures of the extract section of Magic's sky130A.tech (style ngspice, the first
# variants), which gives ohms per square and ohms per cut in milliohms, and the cut size, spacing
# and border of its cifoutput squares-grid rules, in um.
namespace eval wires {
    variable sheet {li 12.8 metal1 0.125 metal2 0.125 metal3 0.047 metal4 0.047 metal5 0.029}
    variable cut {
        mcon {ohms 9.3 size 0.17 spacing 0.19 border 0}
        via1 {ohms 4.5 size 0.15 spacing 0.17 border 0.055}
        via2 {ohms 3.41 size 0.2 spacing 0.2 border 0.04}
        via3 {ohms 3.41 size 0.2 spacing 0.2 border 0.06}
    }
    variable source "Magic's sky130A.tech, extract style ngspice, typical"
}

proc wires::fail {message} {
    return -code error "wires: $message"
}

proc wires::positive {args} {
    foreach value $args {
        if {![string is double -strict $value] || $value <= 0} {
            fail "not a positive size: '$value'"
        }
    }
}

# ohms of a strip of one or more layers drawn on top of each other
proc wires::strip {layers width length} {
    variable sheet
    positive $width $length
    set conductance 0.0
    foreach layer $layers {
        if {![dict exists $sheet $layer]} {
            fail "no sheet resistance for $layer"
        }
        set conductance [expr {$conductance + 1.0 / [dict get $sheet $layer]}]
    }
    if {$conductance == 0} {
        fail "a strip with no layer"
    }
    return [expr {$length / $width / $conductance}]
}

proc wires::cuts {via width height} {
    variable cut
    if {![dict exists $cut $via]} {
        fail "no cut rule for $via"
    }
    positive $width $height
    dict with cut $via {}
    set count 1
    foreach side [list $width $height] {
        set across [expr {int(floor(($side - 2 * $border + $spacing) / ($size + $spacing) + 1e-9))}]
        if {$across < 1} {
            fail "$via of $width x $height um holds no cut"
        }
        set count [expr {$count * $across}]
    }
    return $count
}

# ohms of one via area, its cuts in parallel
proc wires::via {via width height} {
    variable cut
    set count [cuts $via $width $height]
    return [expr {[dict get $cut $via ohms] / $count}]
}

proc wires::parallel {args} {
    set conductance 0.0
    foreach ohms $args {
        positive $ohms
        set conductance [expr {$conductance + 1.0 / $ohms}]
    }
    if {$conductance == 0} {
        fail "nothing in parallel"
    }
    return [expr {1.0 / $conductance}]
}

# The series resistance that dissipates the same power as a wire whose current falls linearly
# along each segment, given as {ohms share_in share_out}: the shares of the net's current at the
# two ends. One segment {R 1 0} is a line fed at one end with its load spread evenly (R/3).
proc wires::line {segments} {
    set total 0.0
    foreach segment $segments {
        if {[llength $segment] != 3} {
            fail "a segment is {ohms share_in share_out}, not '$segment'"
        }
        lassign $segment ohms in out
        foreach value [list $ohms $in $out] {
            if {![string is double -strict $value] || $value < 0} {
                fail "not a resistance or share: '$value'"
            }
        }
        if {$in > 1 + 1e-9 || $out > 1 + 1e-9} {
            fail "a share above 1 in '$segment'"
        }
        set total [expr {$total + $ohms * ($in * $in + $in * $out + $out * $out) / 3.0}]
    }
    return $total
}

proc wires::uniform {ohmsPerUm x1 x2} {
    return [expr {abs($x2 - $x1) * $ohmsPerUm}]
}

# A bus fed at one point with lumped loads along it, each given as {x share}. The command prefix
# ohms gives the bus's resistance between two places. Each stretch carries the shares of the
# loads beyond it.
proc wires::taps {ohms feed loads} {
    set segments {}
    foreach direction {-1 1} {
        set beyond {}
        foreach load $loads {
            if {[llength $load] != 2} {
                fail "a load is {x share}, not '$load'"
            }
            lassign $load x share
            if {![string is double -strict $x] || ![string is double -strict $share] || $share < 0} {
                fail "not a place and share: '$load'"
            }
            if {($x - $feed) * $direction > 0} {
                lappend beyond [list [expr {abs($x - $feed)}] $share]
            }
        }
        set carried 0.0
        foreach load $beyond { set carried [expr {$carried + [lindex $load 1]}] }
        set here 0.0
        foreach load [lsort -real -index 0 $beyond] {
            lassign $load distance share
            set ohms_here [{*}$ohms [expr {$feed + $direction * $here}] [expr {$feed + $direction * $distance}]]
            lappend segments [list $ohms_here $carried $carried]
            set carried [expr {$carried - $share}]
            set here $distance
        }
    }
    return [line $segments]
}

# A row: net, terminals, ohms, how it was computed. A terminal is a MOS gate (g:MODEL), drain or
# source (sd:MODEL), or a capacitor's plate (p:MODEL).
proc wires::write {path rows} {
    variable source
    set channel [open $path w]
    puts $channel "# wire resistance in series with device terminals, from the drawn geometry"
    puts $channel "# sheet and cut resistances: $source"
    puts $channel "# net terminals ohms how"
    foreach row $rows {
        lassign $row net terminals ohms how
        puts $channel [list $net $terminals [format %.4f $ohms] $how]
    }
    close $channel
}

proc wires::read {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string match {#*} [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4} {
            fail "$path:$number is not {net terminals ohms how}: $line"
        }
        lassign $line net terminals ohms how
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
            fail "$path:$number has no net name: $line"
        }
        if {![string is double -strict $ohms] || $ohms <= 0} {
            fail "$path:$number has no resistance: $line"
        }
        if {![llength $terminals]} {
            fail "$path:$number names no terminal: $line"
        }
        foreach terminal $terminals {
            if {![regexp {^(g|sd|p):\S+$} $terminal]} {
                fail "$path:$number has a terminal that is not g:MODEL, sd:MODEL or p:MODEL: $terminal"
            }
        }
        if {[string trim $how] eq ""} {
            fail "$path:$number does not say how it was computed: $line"
        }
        lappend rows [list $net $terminals $ohms $how]
    }
    if {![llength $rows]} {
        fail "$path holds no row"
    }
    return $rows
}
