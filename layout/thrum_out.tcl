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
# the bottom-plate contact strip. Each Cd unit sits over two of the four drain lanes, one of each
# side, and the centre channel's lanes land on the top plates.
set c2_x [expr {$column(m1) + $source_outer - 7.675}]
set c2_y [expr {$c2_top - 8.6}]
set cd_size 10.08
set cd_x 8.2
set cd_y [expr {$cd_bottom + $cd_size / 2.0}]
set plate(c2,-1,top) [list [expr {-$c2_x - 7.675}] [expr {-$c2_x + 9.135}]]
set plate(c2,1,top) [list [expr {$c2_x - 9.135}] [expr {$c2_x + 7.675}]]
set plate(cd,-1,top) [list [expr {-$cd_x - $cd_size / 2.0 + 0.925}] [expr {-$cd_x + $cd_size / 2.0 + 0.535}]]
set plate(cd,1,top) [list [expr {$cd_x - $cd_size / 2.0 - 0.535}] [expr {$cd_x + $cd_size / 2.0 - 0.925}]]
# The two units of C2 and of Cd are turned against each other, so each side carries one bottom
# plate.
array set plate_of {
    c2,-1,sp top c2,-1,sn bottom c2,1,sp bottom c2,1,sn top
    cd,-1,dp top cd,-1,dn bottom cd,1,dp bottom cd,1,dn top
}

proc land {x1 x2 y_from edge direction net cap side} {
    global plate plate_of
    set y_stack [expr {$edge - $direction * 1.4}]
    stack $x1 $y_from $x2 $y_stack
    rect m4 $x1 $y_stack $x2 [expr {$edge - $direction * 0.6}]
    if {$plate_of($cap,$side,$net) eq "top"} {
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
# the two bridges between a pair of turned MIM units, one above y and one below it
proc bridges {plate_edge bottom_edge inner y near far} {
    rect m4 [expr {-$plate_edge - 0.2}] [expr {$y + $near}] $inner [expr {$y + $far}]
    rect m3 -$inner [expr {$y + $near}] [expr {$bottom_edge + 0.2}] [expr {$y + $far}]
    stack -$inner [expr {$y + $near}] $inner [expr {$y + $far}]
    rect m3 [expr {-$bottom_edge - 0.2}] [expr {$y - $far}] $inner [expr {$y - $near}]
    rect m4 -$inner [expr {$y - $far}] [expr {$plate_edge + 0.2}] [expr {$y - $near}]
    stack -$inner [expr {$y - $far}] $inner [expr {$y - $near}]
}

# Each bridge leaves one unit's top plate on met4 and reaches the other's bottom plate on met3,
# changing layer in the middle: sp above, sn below.
set plate_edge [expr {$c2_x - 9.135}]
set cap_edge [expr {$c2_x - 9.33}]
set bottom_edge [expr {$c2_x - 9.53}]
set inner [expr {$cap_edge - 1.4}]
bridges $plate_edge $bottom_edge $inner $c2_y 2.0 5.2

# source ports
set c2_bottom [expr {$c2_y - 8.6}]
port_label sp m4 [expr {-$c2_x - 2.5}] $ring_bottom [expr {-$c2_x + 2.5}] [expr {$c2_bottom + 0.6}] 1
stack [expr {-$c2_x - 2.5}] $ring_bottom [expr {-$c2_x + 2.5}] [expr {$c2_bottom - 1.4}]
port_label sn m4 [expr {$c2_x - 2.5}] $ring_bottom [expr {$c2_x + 2.5}] [expr {$c2_bottom + 0.6}] 2
stack [expr {$c2_x - 2.5}] $ring_bottom [expr {$c2_x + 2.5}] [expr {$c2_bottom - 1.4}]

# Cd above the drains
# Two units of 10.08 um hold the capacitance of one of 14.33 um. Their bridges mirror those of C2,
# dp above and dn below.
mim -$cd_x $cd_y $cd_size h
mim $cd_x $cd_y $cd_size
set cd_top [expr {$cd_bottom + $cd_size}]
set cd_plate_edge [expr {$cd_x - $cd_size / 2.0 - 0.535}]
set cd_bottom_edge [expr {$cd_x - $cd_size / 2.0 - 0.93}]
set cd_inner [expr {$cd_x - $cd_size / 2.0 - 0.73 - 1.4}]
bridges $cd_plate_edge $cd_bottom_edge $cd_inner $cd_y 0.4 3.6
port_label dp m4 [expr {-$cd_x - 2.5}] [expr {$cd_top - 0.6}] [expr {-$cd_x + 2.5}] $ring_top 3
stack [expr {-$cd_x - 2.5}] [expr {$cd_top + 1.4}] [expr {-$cd_x + 2.5}] $ring_top
port_label dn m4 [expr {$cd_x - 2.5}] [expr {$cd_top - 0.6}] [expr {$cd_x + 2.5}] $ring_top 4
stack [expr {$cd_x - 2.5}] [expr {$cd_top + 1.4}] [expr {$cd_x + 2.5}] $ring_top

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

# wire resistance
# Each figure is the series resistance that dissipates the wiring's power, with the side's current
# split evenly between its two units. One unit of each side lands on the plate under its own port
# and the other reaches it across the bridge between the two MIMs.
source [file join [file dirname [info script]] .. tools wires.tcl]

proc fmt {ohms} { format %.3f $ohms }

proc source_wires {net} {
    global half_unit lane_width source_outer c2_top c2_bottom ring_bottom plate_edge inner bottom_edge

    # 13 source stripes through via1, the met2 halves through via2, the met3 and met4 column
    set column [expr {[wires::via via1 1.95 0.26] / 13 + [wires::via via2 2.05 12.06] + \
        [wires::strip {metal3 metal4} 3.2 [expr {2 * $half_unit}]] / 3}]

    # the lower unit lands on the top plate under its port, the upper one on the far unit's bottom plate
    set bottom [expr {-7.1 - $half_unit}]
    set near [expr {$column + [wires::strip {metal3 metal4} 3.2 [expr {$bottom - ($c2_top + 1.4)}]] + \
        [wires::strip metal4 3.2 1.4] + [wires::strip metal4 17.2 17.2]}]
    set foot [expr {7.1 - $half_unit}]
    set far [expr {$column + [wires::strip {metal3 metal4} $lane_width [expr {$source_outer - $lane_width / 2 - 1.8}]] + \
        [wires::strip {metal3 metal4} $lane_width [expr {$foot + $lane_width / 2 - ($c2_top + 1.4)}]] + \
        [wires::strip metal3 $lane_width 1.4]}]
    set bridge [expr {[wires::strip metal3 17.2 [expr {$net eq "sp" ? 5.0 : 12.2}]] + \
        [wires::strip metal3 3.2 [expr {$bottom_edge + 0.2 - $inner}]] + [wires::strip {metal3 metal4} 3.2 [expr {2 * $inner}]] + \
        [wires::strip metal4 3.2 [expr {$plate_edge + 0.2 - $inner}]] + [wires::strip metal4 17.2 [expr {$net eq "sp" ? 12.2 : 5.0}]]}]
    set port [expr {[wires::strip {metal3 metal4} 5.0 [expr {$c2_bottom - 1.4 - $ring_bottom}]] + [wires::strip metal4 5.0 1.4]}]

    set total [expr {$port + 0.25 * ($near + $far + $bridge)}]
    set how "power-equivalent: each unit's column [fmt $column] (via1 of 13 stripes, via2, met3 and met4 3.2 um\
        fed from one end, R/3); near unit's lane and plate [fmt [expr {$near - $column}]]; far unit's lanes\
        [fmt [expr {$far - $column}]] and plates and bridge [fmt $bridge]; port [fmt $port]; half the current in each unit"
    return [list $net {sd:sky130_fd_pr__nfet_01v8} $total $how]
}

proc drain_wires {net} {
    global half_unit lane_width lane_inner lane_outer gap_edge cd_bottom cd_top cd_y cd_size ring_top column \
        cd_plate_edge cd_bottom_edge cd_inner

    set column_ohms [expr {[wires::via via1 1.95 0.26] / 13 + [wires::via via2 2.05 11.8] + \
        [wires::strip {metal3 metal4} 3.2 [expr {2 * $half_unit}]] / 3}]

    # the lower unit's lanes cross the cascode joins to the top plate under the port; the upper unit
    # lands on the other Cd unit's bottom plate and crosses the bridge
    set lane [expr {($lane_inner + $lane_outer) / 2.0}]
    set near [expr {$column_ohms + [wires::strip {metal3 metal4} $lane_width [expr {$column(m2) - 1.8 - $lane}]] + \
        [wires::strip metal4 $lane_width [expr {2 * $gap_edge + $lane_width}]] + \
        [wires::strip {metal3 metal4} $lane_width [expr {($cd_bottom - 1.4) - $gap_edge}]] + \
        [wires::strip metal4 $lane_width 1.4] + [wires::strip metal4 $cd_size $cd_size]}]
    set top [expr {7.1 + $half_unit}]
    set band [expr {$net eq "dp" ? 2.0 : -2.0}]
    set far [expr {$column_ohms + [wires::strip {metal3 metal4} 3.2 [expr {($cd_bottom - 1.4) - $top}]] + \
        [wires::strip metal3 3.2 1.4] + [wires::strip metal3 $cd_size [expr {$cd_y + $band - $cd_bottom}]] + \
        [wires::strip metal3 3.2 [expr {$cd_bottom_edge + 0.2 - $cd_inner}]] + [wires::strip {metal3 metal4} 3.2 [expr {2 * $cd_inner}]] + \
        [wires::strip metal4 3.2 [expr {$cd_plate_edge + 0.2 - $cd_inner}]] + \
        [wires::strip metal4 $cd_size [expr {$cd_top - $cd_y - $band}]]}]
    set port [expr {[wires::strip {metal3 metal4} 5.0 [expr {$ring_top - $cd_top - 1.4}]] + [wires::strip metal4 5.0 1.4]}]

    set total [expr {$port + 0.25 * ($near + $far)}]
    set how "power-equivalent: near unit [fmt $near] (via1 of 13 stripes, via2, met3 and met4 column fed from one\
        end, R/3, lanes across the cascode joins, Cd's top plate); far unit [fmt $far] (the same column, the\
        other Cd unit's bottom plate and the bridge); port [fmt $port]; half the current in each unit"
    return [list $net {sd:sky130_fd_pr__nfet_01v8} $total $how]
}

wires::write thrum_out.wires [list [source_wires sp] [source_wires sn] [drain_wires dp] [drain_wires dn]]

writeall force
gds write thrum_out
quit -noprompt
