drc off
snap internal
# start from an empty cell, not a thrum_out.mag left by an earlier run
file delete -force thrum_out.mag
load thrum_out
cellname delete (UNNAMED)

proc u {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# met3 and met4 together, joined by via3
proc stack {x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    rect via3 [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc generate {generator args} {
    global generated
    set parameters [sky130::${generator}_defaults]
    foreach {key value} $args {
        dict set parameters $key $value
    }
    if {![info exists generated($generator,$args)]} {
        set generated($generator,$args) [magic::gencell_makecell sky130::$generator {*}$parameters]
        load thrum_out
    }
    return $generated($generator,$args)
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

proc mosfet {x y length fingers args} {
    place [generate sky130_fd_pr__nfet_01v8 w 5 l $length nf $fingers guard 0 {*}$args] $x $y 90
}

proc mim {x y size {orient 0} args} {
    place [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size {*}$args] $x $y $orient
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# floor plan
set pitch 0.48
set half_unit 6.13
set unit_y 7.1
set dummy_y 14.4
set gate_end 13.05
set lane_width 2.8
set lane_gap 2.0
set lane_inner [expr {$lane_gap / 2.0}]
set lane_outer [expr {$lane_inner + $lane_width}]
set column(m2) [expr {$lane_outer + $lane_gap + 3.4}]
set column(m1) [expr {$column(m2) + 6.4}]
set source_outer [expr {3.4 + $lane_gap + $lane_width}]
set gap_edge 1.2
set c2_top -19.4
set cd_bottom 16.2
set ring_half_width 79.8
set ring_bottom -39.9
set ring_top 33.9
set ring_width 1.4
set array_inner 31.6
set array_y -2.5
set stack_inner 28.2
set stack_outer 30.0

# units
# Each column holds one device of both sides as a crossed quad, side p in LL and UR and side n in
# UL and LR. The units lie on their side: sources leave the M1 columns outward, drains leave the
# M2 columns into the channel between them.
array set unit_of {LL {-1 -1} UL {-1 1} LR {1 -1} UR {1 1}}
foreach name {LL UL LR UR} {
    lassign $unit_of($name) side row
    mosfet [expr {$side * $column(m1)}] [expr {$row * $unit_y}] 0.18 25 viadrn -50 viasrc +50
    mosfet [expr {$side * $column(m2)}] [expr {$row * $unit_y}] 0.15 25 viadrn -50 viasrc +50
}
foreach side {-1 1} {
    foreach row {-1 1} {
        mosfet [expr {$side * $column(m1)}] [expr {$row * $dummy_y}] 0.18 2
        mosfet [expr {$side * $column(m2)}] [expr {$row * $dummy_y}] 0.15 2
    }
}

# stripe vias and straps
# The generator's 0.23 um stripes are too narrow for via1, which is painted 0.26 um wide over
# them. Stripes with met1 on the left and on the right alternate along the column.
proc stripe_vias {xc yc} {
    global pitch
    for {set k 0} {$k <= 25} {incr k} {
        set y [expr {$yc - 6.0 + $k * $pitch}]
        set side [expr {$k % 2 == 0 ? -1 : 1}]
        rect via1 [expr {$xc + $side * 0.35}] [expr {$y - 0.13}] \
            [expr {$xc + $side * 2.3}] [expr {$y + 0.13}]
    }
}

foreach name {LL UL LR UR} {
    lassign $unit_of($name) side row
    set yc [expr {$row * $unit_y}]
    foreach device {m1 m2} {
        set xc [expr {$side * $column($device)}]
        stripe_vias $xc $yc
        foreach half {-1 1} {
            rect m2 [expr {$xc + $half * 0.2}] [expr {$yc - $half_unit}] \
                [expr {$xc + $half * 2.45}] [expr {$yc + $half_unit}]
        }
    }
}

# gate straps
# Below about L = 0.27 um the generator contacts the gates at alternate ends, so both straps of a
# column are needed; they are joined in the gap between its units.
foreach side {-1 1} {
    foreach {device exit} [list m1 $side m2 [expr {-$side}]] {
        set xc [expr {$side * $column($device)}]
        rect m1 [expr {$xc + $exit * 2.66}] -$gate_end [expr {$xc + $exit * 3.4}] $gate_end
        rect m1 [expr {$xc - $exit * 2.66}] -$gate_end [expr {$xc - $exit * 2.95}] $gate_end
        rect m1 [expr {$xc - 2.8}] -0.1 [expr {$xc + 2.8}] 0.1
    }
}

# cascode nodes
foreach side {-1 1} {
    foreach row {-1 1} {
        set yc [expr {$row * $unit_y}]
        rect m2 [expr {$side * ($column(m1) - 0.2)}] [expr {$yc - $half_unit}] \
            [expr {$side * ($column(m2) + 0.2)}] [expr {$yc + $half_unit}]
    }
}

# cascode joins
# The joins carry only mismatch current, so they are thin. They cross in the middle of the
# channel, ap on met2 under an on met3, and both change layers 0.375 um left of the axis, which
# puts half of each join on met2 and half on met3.
set join_end [expr {$column(m2) + 0.95}]
set lane_low {-0.55 -0.2}
set lane_high {0.2 0.55}
set crossing -1.1
set swap -0.375

proc along {layer x1 x2 lane} {
    rect $layer $x1 [lindex $lane 0] $x2 [lindex $lane 1]
}

proc jog {layer x} {
    rect $layer [expr {$x - 0.175}] -0.55 [expr {$x + 0.175}] 0.55
}

proc lane_via {x lane} {
    set y [expr {([lindex $lane 0] + [lindex $lane 1]) / 2.0}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tabs on the cascode nodes
foreach side {-1 1} {
    set x0 [expr {$side * ($column(m2) + 0.2)}]
    set x1 [expr {$side * $join_end}]
    rect m2 $x0 -0.97 $x1 -0.2
    rect m2 $x0 0.2 $x1 0.97
}

# ap from LL to UR
along m2 -$join_end [expr {$crossing + 0.175}] $lane_low
jog m2 $crossing
along m2 [expr {$crossing - 0.175}] [expr {$swap + 0.2}] $lane_high
lane_via $swap $lane_high
along m3 [expr {$swap - 0.2}] $join_end $lane_high
lane_via [expr {$column(m2) + 0.6}] $lane_high

# an from UL to LR
lane_via [expr {-$column(m2) - 0.6}] $lane_high
along m3 -$join_end [expr {$crossing + 0.175}] $lane_high
jog m3 $crossing
along m3 [expr {$crossing - 0.175}] [expr {$swap + 0.2}] $lane_low
lane_via $swap $lane_low
along m2 [expr {$swap - 0.2}] $join_end $lane_low

# capacitor plates
# A lane lands on a MIM's top plate with met4 alone and on its bottom plate with met3 alone:
# Magic wants 1.34 um between a MIM and any met3 not its own plate, and met4 must stay clear of
# the bottom-plate contact strip. Cd sits so that any of the four drain lanes reaches either plate.
set c2_x [expr {$column(m1) + $source_outer - 7.675}]
set c2_y [expr {$c2_top - 8.6}]
set cd_x -0.73
set cd_y [expr {$cd_bottom + 7.165}]
set plate(c2,-1,top) [list [expr {-$c2_x - 7.675}] [expr {-$c2_x + 9.135}]]
set plate(c2,1,top) [list [expr {$c2_x - 9.135}] [expr {$c2_x + 7.675}]]
set plate(cd,-1,top) [list [expr {$cd_x - 6.24}] [expr {$cd_x + 7.7}]]
set plate(cd,1,top) $plate(cd,-1,top)
array set plate_of {sp top sn bottom dp top dn bottom}

proc land {x1 x2 y_from edge direction net cap side} {
    global plate plate_of
    set y_stack [expr {$edge - $direction * 1.4}]
    stack $x1 $y_from $x2 $y_stack
    rect m4 $x1 $y_stack $x2 [expr {$edge - $direction * 0.6}]
    if {$plate_of($net) eq "top"} {
        lassign $plate($cap,$side,top) left right
        rect m4 [expr {max(min($x1, $x2), $left)}] [expr {$edge - $direction * 0.6}] \
            [expr {min(max($x1, $x2), $right)}] [expr {$edge + $direction * 0.6}]
    } else {
        rect via3 [expr {min($x1, $x2) + 0.1}] [expr {$y_stack - $direction * 0.2}] \
            [expr {max($x1, $x2) - 0.1}] [expr {$edge - $direction * 0.7}]
        rect m3 $x1 $y_stack $x2 $edge
    }
}

# source exits
proc source_lanes {net units} {
    global unit_of column unit_y half_unit c2_top source_outer lane_width
    foreach name $units {
        lassign $unit_of($name) side row
        set xc [expr {$side * $column(m1)}]
        set yc [expr {$row * $unit_y}]
        rect via2 [expr {$xc + $side * 0.3}] [expr {$yc - 6.03}] [expr {$xc + $side * 2.35}] [expr {$yc + 6.03}]
        if {$row < 0} {
            land [expr {$xc + $side * 0.2}] [expr {$xc + $side * 3.4}] [expr {$yc + $half_unit}] \
                $c2_top -1 $net c2 $side
        } else {
            set foot [expr {$yc - $half_unit}]
            stack [expr {$xc + $side * 0.2}] $foot [expr {$xc + $side * 3.4}] [expr {$yc + $half_unit}]
            stack [expr {$xc + $side * 0.2}] $foot [expr {$xc + $side * $source_outer}] [expr {$foot + $lane_width}]
            land [expr {$xc + $side * ($source_outer - $lane_width)}] [expr {$xc + $side * $source_outer}] \
                [expr {$foot + $lane_width}] $c2_top -1 $net c2 $side
        }
    }
}

source_lanes sp {LL UR}
source_lanes sn {UL LR}

# drain exits
# Across the cascode joins a drain lane is met4 alone.
proc drain_lanes {net units} {
    global unit_of column unit_y half_unit gap_edge cd_bottom lane_inner lane_outer lane_width
    foreach name $units {
        lassign $unit_of($name) side row
        set xc [expr {$side * $column(m2)}]
        set yc [expr {$row * $unit_y}]
        if {$row < 0} {
            rect via2 [expr {$xc - $side * 0.3}] [expr {$yc - 6.03}] \
                [expr {$xc - $side * 2.35}] [expr {-$gap_edge - 0.1}]
            stack [expr {$xc - $side * 0.2}] [expr {$yc - $half_unit}] [expr {$xc - $side * 3.4}] -$gap_edge
            stack [expr {$xc - $side * 0.2}] [expr {-$gap_edge - $lane_width}] [expr {$side * $lane_inner}] -$gap_edge
            rect m4 [expr {$side * $lane_outer}] -$gap_edge [expr {$side * $lane_inner}] $gap_edge
            land [expr {$side * $lane_outer}] [expr {$side * $lane_inner}] $gap_edge $cd_bottom 1 $net cd $side
        } else {
            rect via2 [expr {$xc - $side * 0.3}] [expr {$gap_edge + 0.1}] \
                [expr {$xc - $side * 2.35}] [expr {$yc + 6.03}]
            land [expr {$xc - $side * 0.2}] [expr {$xc - $side * 3.4}] $gap_edge $cd_bottom 1 $net cd $side
        }
    }
}

drain_lanes dp {LL UR}
drain_lanes dn {UL LR}

# C2 below the sources
mim -$c2_x $c2_y 17.2 h
mim $c2_x $c2_y 17.2

# bridges between the plates
set plate_edge [expr {$c2_x - 9.135}]
set cap_edge [expr {$c2_x - 9.33}]
set bottom_edge [expr {$c2_x - 9.53}]
set inner [expr {$cap_edge - 1.4}]
rect m4 [expr {-$plate_edge - 0.2}] [expr {$c2_y + 2.0}] [expr {$plate_edge + 0.2}] [expr {$c2_y + 5.2}]
stack -$inner [expr {$c2_y + 2.0}] $inner [expr {$c2_y + 5.2}]
rect m3 [expr {-$bottom_edge - 0.2}] [expr {$c2_y - 5.2}] [expr {$bottom_edge + 0.2}] [expr {$c2_y - 2.0}]
stack -$inner [expr {$c2_y - 5.2}] $inner [expr {$c2_y - 2.0}]

# source ports
set c2_bottom [expr {$c2_y - 8.6}]
port_label sp m4 [expr {-$c2_x - 2.5}] $ring_bottom [expr {-$c2_x + 2.5}] [expr {$c2_bottom + 0.6}] 1
stack [expr {-$c2_x - 2.5}] $ring_bottom [expr {-$c2_x + 2.5}] [expr {$c2_bottom - 1.4}]
port_label sn m4 [expr {$c2_x - 2.5}] $ring_bottom [expr {$c2_x + 2.5}] [expr {$c2_bottom - 0.5}] 2
stack [expr {$c2_x - 2.5}] $ring_bottom [expr {$c2_x + 2.5}] [expr {$c2_bottom - 0.7}]
rect m3 [expr {$c2_x - 2.5}] [expr {$c2_bottom - 0.7}] [expr {$c2_x + 2.5}] $c2_bottom

# Cd above the drains
mim $cd_x $cd_y 14.33 h
set cd_top [expr {$cd_bottom + 14.33}]
port_label dp m4 -6.0 [expr {$cd_top - 0.6}] -1.0 $ring_top 3
stack -6.0 [expr {$cd_top + 1.4}] -1.0 $ring_top
port_label dn m4 1.0 [expr {$cd_top + 0.5}] 6.0 $ring_top 4
stack 1.0 [expr {$cd_top + 0.7}] 6.0 $ring_top
rect m3 1.0 $cd_top 6.0 [expr {$cd_top + 0.7}]

# taps along the M1 columns
# The ring is over 15 um from the middle of the array (LU.2), so a contacted p-tap strip runs
# under the outer gate strap of each M1 column.
set tap_end [expr {$dummy_y + 0.7}]
foreach side {-1 1} {
    set xc [expr {$side * $column(m1)}]
    rect psubdiff [expr {$xc + $side * 3.15}] -$tap_end [expr {$xc + $side * 3.65}] $tap_end
    rect li [expr {$xc + $side * 3.3}] -$tap_end [expr {$xc + $side * 3.5}] $tap_end
    rect psc [expr {$xc + $side * 3.315}] [expr {-$tap_end + 0.1}] [expr {$xc + $side * 3.485}] [expr {$tap_end - 0.1}]
}

# dummies tied to the taps
foreach side {-1 1} {
    set xc [expr {$side * $column(m1)}]
    foreach row {-1 1} {
        set yc [expr {$row * $dummy_y}]
        rect m1 [expr {$xc + $side * 3.6}] [expr {$yc - 0.7}] [expr {$side * ($column(m2) - 2.92)}] [expr {$yc + 0.7}]
        rect li [expr {$xc + $side * 3.2}] [expr {$yc - 0.3}] [expr {$xc + $side * 3.6}] [expr {$yc + 0.3}]
        rect mcon [expr {$xc + $side * 3.315}] [expr {$yc - 0.085}] [expr {$xc + $side * 3.485}] [expr {$yc + 0.085}]
    }
}

# gate feeds below the array
set feed(vg1) {-17.6 -16.8}
set feed(vg2) {-16.4 -15.6}
set reach [expr {$column(m1) + 3.4}]
rect m1 -$stack_outer [lindex $feed(vg1) 0] $reach [lindex $feed(vg1) 1]
rect m1 -$reach [lindex $feed(vg2) 0] $stack_outer [lindex $feed(vg2) 1]

# risers to the outer gate straps
foreach side {-1 1} {
    foreach {device net exit} [list m1 vg1 $side m2 vg2 [expr {-$side}]] {
        lassign $feed($net) y0 y1
        set x0 [expr {$side * $column($device) + $exit * 2.66}]
        set x1 [expr {$side * $column($device) + $exit * 3.4}]
        rect m2 $x0 $y0 $x1 [expr {-$gate_end + 0.5}]
        rect via1 [expr {$x0 + $exit * 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - $exit * 0.1}] [expr {$y1 - 0.1}]
        rect via1 [expr {$x0 + $exit * 0.1}] [expr {-$gate_end + 0.1}] [expr {$x1 - $exit * 0.1}] [expr {-$gate_end + 0.4}]
    }
}

# gate decoupling
# Each array is flipped so that its bottom-plate contacts face the ring and its top plates face
# the gate stacks.
foreach {side net orient index} {-1 vg1 h 5 1 vg2 0 6} {
    set ax [expr {$side * ($array_inner + 22.46)}]
    mim $ax $array_y 20 $orient nx 2 ny 3
    set outer [expr {$side * ($array_inner + 44.92)}]
    rect m3 [expr {$ax - 0.6}] [expr {$array_y - 32.4}] [expr {$ax + 0.6}] [expr {$array_y + 32.4}]
    set top [expr {$array_y + 32.4}]
    foreach strip {-12.52 10.54} {
        if {$side < 0} {
            set x0 [expr {$ax - $strip - 0.52}]
        } else {
            set x0 [expr {$ax + $strip}]
        }
        rect m4 $x0 $top [expr {$x0 + 0.52}] [expr {$top + 1.0}]
    }
    rect m4 [expr {$ax - 12.52}] [expr {$top + 0.3}] [expr {$ax + 12.52}] [expr {$top + 1.0}]
    rect m3 $outer [expr {$array_y - 32.4}] [expr {$side * ($ring_half_width - 2.1)}] [expr {$array_y + 32.4}]

    # gate stack
    set s0 [expr {$side * $stack_inner}]
    set s1 [expr {$side * $stack_outer}]
    set y0 [lindex $feed($net) 0]
    set y1 [expr {$y0 + 1.8}]
    foreach layer {m1 m2 m3 m4} {
        rect $layer $s0 $y0 $s1 $y1
    }
    foreach layer {via1 via2 via3} {
        rect $layer [expr {$side * ($stack_inner + 0.2)}] [expr {$y0 + 0.2}] \
            [expr {$side * ($stack_outer - 0.2)}] [expr {$y1 - 0.2}]
    }
    rect m4 $s0 $y0 $s1 [expr {$array_y + 0.75}]
    port_label $net m4 $s1 [expr {$array_y - 0.75}] [expr {$side * ($array_inner + 1.0)}] \
        [expr {$array_y + 0.75}] $index
}

# substrate ring
set x0 -$ring_half_width
set x1 $ring_half_width
set y0 $ring_bottom
set y1 $ring_top
set w $ring_width
foreach {ax0 ay0 ax1 ay1} [list $x0 $y0 $x1 [expr {$y0 + $w}] $x0 [expr {$y1 - $w}] $x1 $y1 \
        $x0 $y0 [expr {$x0 + $w}] $y1 [expr {$x1 - $w}] $y0 $x1 $y1] {
    rect psubdiff $ax0 $ay0 $ax1 $ay1
}
proc ring_layer {layer inset0 inset1} {
    global x0 x1 y0 y1
    rect $layer [expr {$x0 + $inset0}] [expr {$y0 + $inset0}] [expr {$x1 - $inset0}] [expr {$y0 + $inset1}]
    rect $layer [expr {$x0 + $inset0}] [expr {$y1 - $inset1}] [expr {$x1 - $inset0}] [expr {$y1 - $inset0}]
    rect $layer [expr {$x0 + $inset0}] [expr {$y0 + $inset0}] [expr {$x0 + $inset1}] [expr {$y1 - $inset0}]
    rect $layer [expr {$x1 - $inset1}] [expr {$y0 + $inset0}] [expr {$x1 - $inset0}] [expr {$y1 - $inset0}]
}
ring_layer psc 0.2 0.55
ring_layer li 0.1 1.3
ring_layer mcon 0.85 1.2
ring_layer m1 0.7 1.4
foreach side {-1 1} {
    set edge [expr {$side * $ring_half_width}]
    set a0 [expr {$array_y - 32.4}]
    set a1 [expr {$array_y + 32.4}]
    rect m1 [expr {$edge - $side * 2.8}] $a0 [expr {$edge - $side * 0.7}] $a1
    rect m2 [expr {$edge - $side * 2.8}] $a0 [expr {$edge - $side * 1.3}] $a1
    rect via1 [expr {$edge - $side * 1.9}] $a0 [expr {$edge - $side * 1.4}] $a1
    rect via2 [expr {$edge - $side * 2.7}] $a0 [expr {$edge - $side * 2.2}] $a1
}
port_label vss m1 [expr {$x0 + 0.7}] -5.0 [expr {$x0 + 1.4}] 5.0 7

writeall force
gds write thrum_out
quit -noprompt
