# side of one MIM unit (um); the layout takes C1 from 11 to 15.5 and Cn from 5 to 7.5
set c1Size 13.0
set cnSize 7.5

proc grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc at {x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y {orient ""}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc device {type args} {
    set parameters [sky130::${type}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    return [magic::gencell_makecell sky130::$type {*}$parameters]
}

# p side on the negative half
proc side_rect {side layer x1 y1 x2 y2} {
    if {$side eq "p"} { rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2 } else { rect $layer $x1 $y1 $x2 $y2 }
}

proc stack {from to x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set vias {via1 via2 via3}
    set metals {metal1 metal2 metal3 metal4}
    for {set level $from} {$level < $to} {incr level} {
        # Widen the via2 and via3 cuts to their minimum; only via1 has to fit a 0.59 um resistor head.
        if {$level > 1} {
            foreach {lo hi} {x1 x2 y1 y2} {
                if {[set $hi] - [set $lo] < 0.4} {
                    set middle [expr {([set $lo] + [set $hi]) / 2.0}]
                    set $lo [expr {$middle - 0.2}]
                    set $hi [expr {$middle + 0.2}]
                }
            }
        }
        rect [lindex $metals [expr {$level - 1}]] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect [lindex $metals $level] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        rect [lindex $vias [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
}

proc tap {kind x1 y1 x2 y2 {metal 1}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$kind eq "n"} { set diff nsubdiff; set contact nsubdiffcont } else { set diff psubdiff; set contact psubdiffcont }
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    if {!$metal} { return }
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc label_port {name index layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

file delete -force thrum_pre.mag
load thrum_pre
drc off
box 0 0 0 0

# devices
# Drain and source stripes carry met1 on opposite halves of each finger, which halves the metal
# coupling between them for 0.2 to 0.4 ohm of li in series with each drain and source.
set header [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 8 guard 0]
set header_dummy [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 2 guard 0]
set pmos_up [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 8 guard 0 topc 0 viadrn +50 viasrc -50]
set pmos_down [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 8 guard 0 botc 0 viadrn -50 viasrc +50]
set pmos_up_dummy [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 2 guard 0 topc 0]
set pmos_down_dummy [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 2 guard 0 botc 0]
set nmos [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 8 guard 0 viadrn -50 viasrc +50]
set nmos_dummy [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 2 guard 0]
set cap_input [device sky130_fd_pr__cap_mim_m3_1 w 22.35 l 22.35]
set cap_supply [device sky130_fd_pr__cap_mim_m3_1 w 25 l 25]
set cap_tune [device sky130_fd_pr__cap_mim_m3_1 w $c1Size l $c1Size]
set cap_cross [device sky130_fd_pr__cap_mim_m3_1 w $cnSize l $cnSize]
set bias_bank [device sky130_fd_pr__res_high_po_0p69 l 19.5 nx 10 guard 0]
set feedback [device sky130_fd_pr__res_high_po_0p69 l 20.1 guard 0]
set shunt [device sky130_fd_pr__res_high_po_5p73 l 2.25 guard 0]

# floorplan
set pitch 6.0
set header_pitch 4.8
set yH 0.0
set yP1 -6.5
# The gap between the two pmos rows holds both gate buses, each met2 and met3 together. They lie
# 2 um apart, because their coupling counts twice against the differential gate.
set busWidth 3.0
set busGap 2.0
set yP2 [expr {$yP1 - 8.1 - 2 * $busWidth - $busGap}]
set yN [expr {$yP2 - 6.5}]
set xOut 12.0
set xGate 42.0
set xRing 88.0
set yRingTop 54.8

# Columns interleave the sides ABBA, and all three rows of a column belong to one side, so each
# column takes its drains down on a stripe of its own and no drain strap crosses the other side.
proc column_side {i} { expr {($i % 4 == 0 || $i % 4 == 3) ? "p" : "n"} }
proc column_x {i} { expr {($i - 9.5) * $::pitch} }
proc outward {x} { expr {$x < 0 ? -1 : 1} }

# gate link beside a same-side column
proc link_x {i} {
    set x [column_x $i]
    expr {$x + [outward $x] * (min($i, 19 - $i) % 2 ? -2.5 : 2.5)}
}

# rows, relative to each row's centre
set drainUp {1.0 1.8}
set drainDown {-1.8 -1.0}
set supplyUp {0.3 1.9}
set supplyDown {-1.9 -0.3}
set sourceUp {0.3 2.3}
proc finger_vias {x0 finger_pitch fingers yc odd even} {
    for {set k 0} {$k <= $fingers} {incr k} {
        set sx [expr {$x0 + $finger_pitch * $k}]
        lassign [expr {$k % 2 ? $odd : $even}] y1 y2
        rect via1 [expr {$sx - 0.13}] [expr {$yc + $y1 + 0.15}] [expr {$sx + 0.13}] [expr {$yc + $y2 - 0.15}]
    }
}

# header row
for {set i 0} {$i < 20} {incr i} {
    set x [expr {($i - 9.5) * $header_pitch}]
    place $header $x $yH
    finger_vias [expr {$x - 1.92}] 0.48 8 $yH {-2.5 -0.2} {0.2 2.5}
}
rect metal1 -48.135 [expr {$yH + 2.705}] 48.135 [expr {$yH + 3.135}]
rect metal1 -48.135 [expr {$yH - 3.6}] 48.135 [expr {$yH - 2.705}]
foreach s {-1 1} {
    rect metal1 [expr {$s * 47.835}] [expr {$yH - 3.6}] [expr {$s * 48.135}] [expr {$yH + 3.135}]
    place $header_dummy [expr {$s * 49.3}] $yH
    rect metal1 [expr {$s * 48.6}] [expr {$yH - 3.0}] [expr {$s * 50.0}] [expr {$yH + 4.2}]
}
rect metal2 -48.2 [expr {$yH + 0.2}] 48.2 [expr {$yH + 5.6}]
rect metal2 -48.2 [expr {$yH - 2.5}] 48.2 [expr {$yH - 0.2}]
rect via1 -48.0 [expr {$yH + 3.65}] 48.0 [expr {$yH + 5.4}]

# supply taps and well
tap n -63.2 [expr {$yH + 3.55}] 63.2 [expr {$yH + 4.15}]
rect metal1 -63.25 [expr {$yH + 3.5}] 63.25 [expr {$yH + 5.6}]
foreach s {-1 1} {
    tap n [expr {$s * 62.6}] [expr {$yP2 - 2.6}] [expr {$s * 63.2}] [expr {$yH + 4.15}]
}
rect nwell -63.6 [expr {$yP2 - 3.3}] 63.6 [expr {$yH + 4.4}]

# The tap between the pmos rows keeps P2 within 15 um of an n-tap (LU.3); it stays on li, in the
# middle between the two gate buses.
set tapMiddle [expr {$yP2 + 4.05 + $busWidth + $busGap / 2.0}]
tap n -62.9 [expr {$tapMiddle - 0.275}] 62.9 [expr {$tapMiddle + 0.275}] 0

# vhdr to the left edge
rect metal2 [expr {-$xRing - 0.1}] [expr {$yH - 3.75}] -46.0 [expr {$yH - 2.85}]
rect via1 -48.0 [expr {$yH - 3.5}] -46.2 [expr {$yH - 2.95}]

# pmos rows
# P1 is contacted below and P2 above, so the two rows share one gate gap; their drains sit on the
# halves away from it.
foreach {cell yc offset drain supply} [list $pmos_up $yP1 -0.18 $drainUp $supplyDown $pmos_down $yP2 0.18 $drainDown $supplyUp] {
    for {set i 0} {$i < 20} {incr i} {
        set x [column_x $i]
        place $cell $x [expr {$yc + $offset}]
        finger_vias [expr {$x - 2.56}] 0.64 8 $yc $drain $supply
        lassign $drain y1 y2
        rect metal2 [expr {$x - 2.1}] [expr {$yc + $y1}] [expr {$x + 2.1}] [expr {$yc + $y2}]
    }
    lassign $supply y1 y2
    rect metal2 -59.7 [expr {$yc + $y1}] 59.7 [expr {$yc + $y2}]
}
foreach s {-1 1} {
    place $pmos_up_dummy [expr {$s * 61.1}] [expr {$yP1 - 0.18}]
    place $pmos_down_dummy [expr {$s * 61.1}] [expr {$yP2 + 0.18}]
    rect metal1 [expr {$s * 60.2}] [expr {$yP2 - 2.5}] [expr {$s * 63.3}] [expr {$yP1 + 2.5}]
}

# pmos gates
# Each column's neck joins its two pmos gate straps and drops onto its own side's bus. It narrows
# to 0.8 um under the other side's bus.
set gateBusN [list [expr {$yP2 + 4.05}] [expr {$yP2 + 4.05 + $busWidth}]]
set gateBusP [list [expr {$yP1 - 4.05 - $busWidth}] [expr {$yP1 - 4.05}]]
set neckWidth 1.6
set neckCrossing 0.8
for {set i 0} {$i < 20} {incr i} {
    set x [column_x $i]
    rect metal1 [expr {$x - 2.4}] [expr {$yP1 - 3.05}] [expr {$x + 2.4}] [expr {$yP1 - 2.705}]
    rect metal1 [expr {$x - 2.4}] [expr {$yP2 + 2.705}] [expr {$x + 2.4}] [expr {$yP2 + 3.05}]
    set neck [expr {$x + 0.76 * ([link_x $i] - $x)}]
    set own [expr {[column_side $i] eq "p" ? $gateBusP : $gateBusN}]
    set other [expr {[column_side $i] eq "p" ? $gateBusN : $gateBusP}]
    lassign $other o1 o2
    rect metal1 [expr {$neck - $neckCrossing / 2}] [expr {$yP2 + 2.705}] [expr {$neck + $neckCrossing / 2}] [expr {$yP1 - 2.705}]
    rect metal1 [expr {$neck - $neckWidth / 2}] [expr {$yP2 + 2.705}] [expr {$neck + $neckWidth / 2}] [expr {$o1 - 0.3}]
    rect metal1 [expr {$neck - $neckWidth / 2}] [expr {$o2 + 0.3}] [expr {$neck + $neckWidth / 2}] [expr {$yP1 - 2.705}]
    lassign $own y1 y2
    rect via1 [expr {$neck - $neckWidth / 2 + 0.2}] [expr {$y1 + 0.15}] [expr {$neck + $neckWidth / 2 - 0.2}] [expr {$y2 - 0.15}]
}
foreach bus [list $gateBusP $gateBusN] {
    lassign $bus y1 y2
    rect metal2 -59.7 $y1 59.7 $y2
    rect metal3 -59.7 $y1 59.7 $y2
    rect via2 -59.5 [expr {$y1 + 0.1}] 59.5 [expr {$y2 - 0.1}]
}

# nmos row
# The 0.15 um fingers are contacted at alternate ends, so each unit ties its lower gate bar to
# the upper one through a side link; a met3 link takes the gate up past P2 to the pmos gate bus.
for {set i 0} {$i < 20} {incr i} {
    set x [column_x $i]
    set outer [outward $x]
    place $nmos $x $yN
    finger_vias [expr {$x - 1.92}] 0.48 8 $yN $drainDown $sourceUp
    lassign $drainDown y1 y2
    rect metal2 [expr {$x - 1.6}] [expr {$yN + $y1}] [expr {$x + 1.6}] [expr {$yN + $y2}]
    set far [expr {$x + $outer * 2.615}]
    set near [expr {$x - $outer * 2.0}]
    rect metal1 $far [expr {$yN + 2.66}] $near [expr {$yN + 3.05}]
    rect metal1 $far [expr {$yN - 3.05}] $near [expr {$yN - 2.66}]
    rect metal1 [expr {$x + $outer * 2.315}] [expr {$yN - 3.05}] $far [expr {$yN + 3.05}]
    rect metal1 [expr {[link_x $i] - 0.3}] [expr {$yN + 2.66}] $near [expr {$yN + 3.05}]
}

# nmos gate links
# Neighbouring columns of one side face each other with their links, so each such pair shares one
# met3 link 2 um wide. It lands below the buses on the joined pmos necks, so no link crosses a bus.
set links {}
for {set i 0} {$i < 20} {incr i} {
    set link [link_x $i]
    if {[llength $links] && [column_side $i] eq [lindex $links end 0] && abs($link - [lindex $links end end]) < 1.5} {
        lset links end [concat [lindex $links end] $link]
    } else {
        lappend links [list [column_side $i] $link]
    }
}
set linkGroups {}
foreach group $links {
    set group [lassign $group side]
    set lo [expr {[tcl::mathfunc::min {*}$group] - 0.5}]
    set hi [expr {[tcl::mathfunc::max {*}$group] + 0.5}]
    # the end columns' links keep 0.4 um from the dummies' ties
    if {[llength $group] == 1} {
        set lo [expr {$lo + ($lo < 0 ? 0.2 : 0)}]
        set hi [expr {$hi - ($hi > 0 ? 0.2 : 0)}]
    }
    lappend linkGroups [list $side $lo $hi [llength $group]]
    rect metal1 $lo [expr {$yN + 2.66}] $hi [expr {$yN + 3.85}]
    stack 1 3 [expr {$lo + 0.1}] [expr {$yN + 3.05}] [expr {$hi - 0.1}] [expr {$yN + 3.75}]
    rect metal3 $lo [expr {$yN + 3.0}] $hi [expr {$yP2 + 3.75}]
    rect metal1 $lo [expr {$yP2 + 2.705}] $hi [expr {$yP2 + 3.85}]
    stack 1 3 [expr {$lo + 0.1}] [expr {$yP2 + 2.95}] [expr {$hi - 0.1}] [expr {$yP2 + 3.65}]
}
foreach s {-1 1} {
    place $nmos_dummy [expr {$s * 61.1}] $yN
    rect metal1 [expr {$s * 60.35}] [expr {$yN - 6.4}] [expr {$s * 61.85}] [expr {$yN + 2.89}]
}

# vss
lassign $sourceUp y1 y2
rect metal2 -59.7 [expr {$yN + $y1}] 59.7 [expr {$yN + $y2}]
tap p -62.0 [expr {$yN - 4.65}] 62.0 [expr {$yN - 4.05}]
rect metal1 -62.0 [expr {$yN - 6.4}] 62.0 [expr {$yN - 3.4}]
rect metal2 -62.0 [expr {$yN - 6.4}] 62.0 [expr {$yN - 3.4}]
rect via1 -61.8 [expr {$yN - 6.3}] 61.8 [expr {$yN - 3.5}]
for {set i 0} {$i < 19} {incr i} {
    set x [expr {($i - 9) * $pitch}]
    if {abs(abs($x) - $xGate) < 1.0} { continue }
    rect metal2 [expr {$x - 0.4}] [expr {$yN - 3.4}] [expr {$x + 0.4}] [expr {$yN + $y1}]
}
foreach s {-1 1} {
    side_rect [expr {$s < 0 ? "p" : "n"}] metal2 59.2 [expr {$yN - 6.4}] [expr {$xRing + 0.3}] [expr {$yN + $y2}]
    side_rect [expr {$s < 0 ? "p" : "n"}] metal3 59.2 [expr {$yN - 6.4}] [expr {$xRing + 0.3}] [expr {$yN + $y2}]
    side_rect [expr {$s < 0 ? "p" : "n"}] via1 60.45 [expr {$yN - 3.4}] 61.75 [expr {$yN + 2.2}]
    side_rect [expr {$s < 0 ? "p" : "n"}] via2 62.5 [expr {$yN - 6.2}] [expr {$xRing - 0.5}] [expr {$yN + 2.1}]
}

# vdi trunks between a p and an n column
# A trunk crosses the gate buses on met4 alone, and stops below the gate feed's funnel.
set vdiTrunks {-30.0 -18.0 -6.0 6.0 18.0 30.0}
set trunkLow [list [expr {$yP2 + 0.3}] [expr {[lindex $gateBusN 0] - 0.3}]]
set trunkHigh [list [expr {[lindex $gateBusP 1] + 0.3}] [expr {$yH - 0.2}]]
foreach x $vdiTrunks {
    foreach range [list $trunkLow $trunkHigh] {
        lassign $range y1 y2
        rect metal3 [expr {$x - 0.7}] $y1 [expr {$x + 0.7}] $y2
    }
    rect metal4 [expr {$x - 0.7}] [expr {$yP2 + 0.3}] [expr {$x + 0.7}] [expr {$yP1 + 1.8}]
    rect via3 [expr {$x - 0.6}] [expr {$yP2 + 2.0}] [expr {$x + 0.6}] [expr {[lindex $trunkLow 1] - 0.1}]
    rect via3 [expr {$x - 0.6}] [expr {$yP1 - 0.3}] [expr {$x + 0.6}] [expr {$yP1 + 1.7}]
    foreach {yc half} [list [expr {$yH - 1.35}] 0.9 [expr {$yP1 - 1.1}] 0.6 [expr {$yP2 + 1.1}] 0.6] {
        rect via2 [expr {$x - 0.6}] [expr {$yc - $half}] [expr {$x + 0.6}] [expr {$yc + $half}]
    }
}

# output stripes and buses
set outputSegments {}

# each row's via3 area grows 0.6 um toward the unit's middle, for six cuts
proc via3_range {range} {
    lassign $range r1 r2
    if {$r1 > 0} {
        return [list [expr {$r1 - 0.6}] $r2]
    }
    return [list $r1 [expr {$r2 + 0.6}]]
}
# Each stretch of a bus is as tall as the current it carries to the spine: 1.5 mA peak per column
# and 0.4 um of met3 per mA, the met2 figure scaled by thickness.
set busOutP [list [expr {$yN - 10.6}] [expr {$yN - 7.0}]]
set busOutN [list [expr {$yN - 14.4}] [expr {$yN - 10.8}]]
for {set i 0} {$i < 20} {incr i} {
    set x [column_x $i]
    if {[column_side $i] eq "p"} {
        set end [expr {[lindex $busOutP 1] - 1.2}]
    } else {
        set end [lindex $busOutN 0]
    }
    rect metal4 [expr {$x - 0.4}] $end [expr {$x + 0.4}] [expr {$yP1 + [lindex $drainUp 1]}]
    foreach {yc range} [list $yP1 $drainUp $yP2 $drainDown $yN $drainDown] {
        lassign [via3_range $range] p1 p2
        lassign $range r1 r2
        rect metal3 [expr {$x - 0.5}] [expr {$yc + $p1}] [expr {$x + 0.5}] [expr {$yc + $p2}]
        rect metal4 [expr {$x - 0.5}] [expr {$yc + $p1}] [expr {$x + 0.5}] [expr {$yc + $p2}]
        rect via2 [expr {$x - 0.4}] [expr {$yc + $r1 + 0.1}] [expr {$x + 0.4}] [expr {$yc + $r2 - 0.1}]
        rect via3 [expr {$x - 0.4}] [expr {$yc + $p1 + 0.1}] [expr {$x + 0.4}] [expr {$yc + $p2 - 0.1}]
    }
    rect metal3 [expr {$x - 0.9}] $end [expr {$x + 0.9}] [expr {$end + 1.2}]
    rect metal4 [expr {$x - 0.8}] $end [expr {$x + 0.8}] [expr {$end + 1.2}]
    rect via3 [expr {$x - 0.7}] [expr {$end + 0.2}] [expr {$x + 0.7}] [expr {$end + 1.0}]
}
foreach {side bus} [list p $busOutP n $busOutN] {
    set tap [expr {$side eq "p" ? -$xOut : $xOut}]
    set columns {}
    for {set i 0} {$i < 20} {incr i} {
        if {[column_side $i] eq $side} { lappend columns [column_x $i] }
    }
    set points [lsort -real [concat $columns $tap]]
    lassign $bus y1 y2
    rect metal3 [expr {$tap - 3.0}] $y1 [expr {$tap + 3.0}] $y2
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set beyond 0
        foreach x $columns {
            if {($a >= $tap && $x >= $b) || ($b <= $tap && $x <= $a)} { incr beyond }
        }
        set height [expr {max(1.2, min($y2 - $y1, 0.4 * 1.5 * $beyond))}]
        dict lappend outputSegments $side [list $a $b $height]
        if {$side eq "p"} {
            rect metal3 [expr {$a - 0.5}] [expr {$y2 - $height}] [expr {$b + 0.5}] $y2
        } else {
            rect metal3 [expr {$a - 0.5}] $y1 [expr {$b + 0.5}] [expr {$y1 + $height}]
        }
    }
}

# cross-axis parts
# RFN shares the height of CNN and RFP that of CNP, so both gate spines end at the same height.
set yRG [expr {[lindex $busOutN 0] - 3.2}]
set yCNN [expr {$yRG - 6.3}]
set yCNP [expr {$yCNN - 9.5}]
set yC1a [expr {$yCNP - 13.1}]
set yC1b [expr {$yC1a - 16.4}]
set yRingBottom [expr {$yC1b - 9.7}]
set cnSizeMax 7.5

# output spines
# Below the n bus each spine is strapped with met3 wherever no gate line crosses it.
set spineStraps [list [expr {[lindex $busOutN 0] - 0.4}] [expr {$yRG + 1.0}] [expr {$yRG - 1.0}] [expr {$yCNN + 1.0}] \
    [expr {$yCNN - 1.0}] [expr {$yCNP + 1.0}] [expr {$yCNP - 1.0}] [expr {$yRingBottom + 2.0}]]
foreach {side bus} [list p $busOutP n $busOutN] {
    lassign $bus y1 y2
    foreach {top bottom} $spineStraps {
        side_rect $side metal3 [expr {$xOut - 2.7}] $bottom [expr {$xOut + 2.7}] $top
        side_rect $side via3 [expr {$xOut - 2.6}] [expr {$bottom + 0.1}] [expr {$xOut + 2.6}] [expr {$top - 0.1}]
    }
    side_rect $side metal4 [expr {$xOut - 3.0}] [expr {$yRingBottom - 0.1}] [expr {$xOut + 3.0}] $y2
    if {$side eq "p"} { set y1 [expr {$y2 - 3.6}] } else { set y2 [expr {$y1 + 3.6}] }
    side_rect $side via3 [expr {$xOut - 2.8}] [expr {$y1 + 0.2}] [expr {$xOut + 2.8}] [expr {$y2 - 0.2}]
    side_rect $side metal4 [expr {$xOut - 3.0}] [expr {$yRingBottom - 0.1}] [expr {$xOut + 4.0}] [expr {$yRingBottom + 4.0}]
}

# gate spines
# The spines take Rf, Cn and Rg up to the buses. Side p crosses the gn bus on met4, as the feed of
# side n crosses the gp bus.
set hopLow [expr {[lindex $busOutN 0] - 1.0}]
set hopHigh [expr {[lindex $busOutP 1] + 1.0}]
set gpLow [lindex $gateBusP 0]
set gpHigh [lindex $gateBusP 1]
set gnLow [lindex $gateBusN 0]
set gnHigh [lindex $gateBusN 1]
foreach side {p n} {
    side_rect $side metal3 [expr {$xGate - 0.6}] [expr {$yCNP - 1.2}] [expr {$xGate + 0.6}] [expr {$hopLow + 0.65}]
    side_rect $side metal4 [expr {$xGate - 0.6}] [expr {$hopLow - 0.1}] [expr {$xGate + 0.6}] [expr {$hopHigh + 0.1}]
    foreach y [list [expr {$hopLow + 0.25}] [expr {$hopHigh - 0.25}]] {
        side_rect $side via3 [expr {$xGate - 0.4}] [expr {$y - 0.2}] [expr {$xGate + 0.4}] [expr {$y + 0.2}]
    }
    if {$side eq "n"} {
        side_rect $side metal3 [expr {$xGate - 0.6}] [expr {$hopHigh - 0.65}] [expr {$xGate + 0.6}] $gnHigh
        continue
    }
    side_rect $side metal3 [expr {$xGate - 0.6}] [expr {$hopHigh - 0.65}] [expr {$xGate + 0.6}] [expr {$gnLow - 0.3}]
    side_rect $side via3 [expr {$xGate - 0.4}] [expr {$gnLow - 1.1}] [expr {$xGate + 0.4}] [expr {$gnLow - 0.4}]
    side_rect $side metal4 [expr {$xGate - 0.6}] [expr {$gnLow - 1.2}] [expr {$xGate + 0.6}] $gpHigh
    side_rect $side via3 [expr {$xGate - 0.4}] [expr {$gpLow + 0.2}] [expr {$xGate + 0.4}] [expr {$gpHigh - 0.2}]
}

# gate feeds
# The input caps feed each bus in its middle. A met3 and met4 spine beside the axis rises through
# the P1 row, and above it a met4 funnel reaches the inner lower cap's top plate, below that cap's
# bottom-plate strip.
set feedInner 0.3
set feedOuter 2.2
set funnelLow [expr {$yP1 + [lindex $drainUp 1] + 0.4}]
set funnelHigh 6.6
set funnelOuter 12.0
set riserInner 6.0
set riserHigh 8.5
# Past the gp bus the feed of side n widens across the axis onto the gn bus, 0.4 um short of the
# centre columns' drain stripes.
set landingHalf 2.2
foreach side {p n} {
    set busLow [expr {$side eq "p" ? $gpLow : $gnLow}]
    set metalLow [expr {$side eq "p" ? $gpLow : $gpHigh + 0.3}]
    side_rect $side metal3 $feedInner $metalLow $feedOuter $yH
    side_rect $side metal4 $feedInner $busLow $feedOuter $funnelLow
    side_rect $side via3 [expr {$feedInner + 0.1}] [expr {$metalLow + 0.1}] [expr {$feedOuter - 0.1}] [expr {$yH - 0.1}]
    if {$side eq "n"} {
        rect metal4 [expr {-$landingHalf}] $gnLow $landingHalf [expr {$gpLow - 0.4}]
        rect via3 [expr {0.1 - $landingHalf}] [expr {$gnLow + 0.2}] [expr {$landingHalf - 0.1}] [expr {$gnHigh - 0.2}]
    }
    side_rect $side metal4 $feedInner $funnelLow $funnelOuter $funnelHigh
    side_rect $side metal4 $riserInner $funnelHigh $funnelOuter $riserHigh
}

# input coupling caps
# Mirror the outer column so both bottom-plate strips face out and the top plates can be bridged in met4.
set capInputX 16.7
set capInputPitch 25.0
set capInputY {18.4 42.0}
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    set inner [expr {$s * $capInputX}]
    set outer [expr {$s * ($capInputX + $capInputPitch)}]
    foreach y $capInputY {
        place $cap_input $inner $y [expr {$side eq "p" ? "" : "h"}]
        place $cap_input $outer $y [expr {$side eq "p" ? "h" : ""}]
        side_rect $side metal4 [expr {$capInputX + 10.0}] [expr {$y - 4.0}] [expr {$capInputX + 15.2}] [expr {$y + 4.0}]
    }
    foreach x [list $capInputX [expr {$capInputX + $capInputPitch}]] {
        side_rect $side metal4 [expr {$x - 3.0}] 29.3 [expr {$x + 3.0}] 31.1
    }
    side_rect $side metal3 [expr {$capInputX + 11.9}] 7.025 [expr {$capInputX + 13.1}] 53.375
    side_rect $side metal3 [expr {$capInputX - 12.105}] 29.7 [expr {$capInputX + $capInputPitch + 12.105}] 30.7
    side_rect $side metal3 [expr {$capInputX + $capInputPitch - 3.0}] 53.3 [expr {$capInputX + $capInputPitch + 3.0}] [expr {$yRingTop + 0.1}]
}

# bias resistors
# An even number of segments leaves both ends at the top: vdi on the inner one, the gate on the outer one.
set yBank -17.5
set xBank 70.6
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    place $bias_bank [expr {$s * $xBank}] $yBank
    # j counts outward from the core
    for {set j 0} {$j < 9} {incr j} {
        set a [expr {$xBank - 5.265 + 1.17 * $j}]
        set b [expr {$a + 1.17}]
        if {$j % 2 == 0} {
            side_rect $side metal1 [expr {$b - 0.295}] [expr {$yBank - 11.8}] [expr {$a + 0.295}] [expr {$yBank - 11.0}]
        } else {
            side_rect $side metal1 [expr {$b - 0.295}] [expr {$yBank + 11.0}] [expr {$a + 0.295}] [expr {$yBank + 11.8}]
        }
    }
    set inner [expr {$xBank - 5.265}]
    set outer [expr {$xBank + 5.265}]
    side_rect $side via1 [expr {$inner - 0.13}] [expr {$yBank + 10.15}] [expr {$inner + 0.13}] [expr {$yBank + 11.6}]
    side_rect $side metal2 59.7 [expr {$yP1 + [lindex $supplyDown 0]}] [expr {$inner + 0.4}] [expr {$yP1 + [lindex $supplyDown 1]}]
    side_rect $side metal2 [expr {$inner - 0.4}] [expr {$yP1 + [lindex $supplyDown 0]}] [expr {$inner + 0.4}] [expr {$yBank + 11.8}]
    set y2 [lindex [expr {$side eq "p" ? $gateBusP : $gateBusN}] 1]
    set y1 [expr {$y2 - 1.0}]
    side_rect $side metal2 59.7 $y1 [expr {$outer + 0.4}] $y2
    side_rect $side metal2 [expr {$outer - 0.4}] $y1 [expr {$outer + 0.4}] [expr {$yBank + 11.8}]
    side_rect $side via1 [expr {$outer - 0.13}] [expr {$yBank + 10.15}] [expr {$outer + 0.13}] [expr {$yBank + 11.6}]
}

# supply decoupling
set yCD [expr {$yP2 - 30.0}]
set xCD 73.0
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    place $cap_supply [expr {$s * $xCD}] $yCD [expr {$side eq "p" ? "h" : ""}]
    lassign $supplyUp y1 y2
    side_rect $side metal2 59.7 [expr {$yP2 + $y1}] 62.4 [expr {$yP2 + $y2}]
    side_rect $side metal4 60.2 [expr {$yP2 + $y1}] 62.2 $yCD
    stack 2 4 [expr {$s * 60.4}] [expr {$yP2 + $y1 + 0.1}] [expr {$s * 62.0}] [expr {$yP2 + $y2 - 0.1}]
    side_rect $side metal3 [expr {$xRing + 0.1}] [expr {$yCD - 3.0}] 86.0 [expr {$yCD + 3.0}]
}

# feedback resistors
foreach {side y} [list p $yCNP n $yCNN] {
    set s [expr {$side eq "p" ? -1 : 1}]
    set center [expr {$s * 27.0}]
    place $feedback $center $y 90
    set gateEnd [expr {$center + $s * 11.05}]
    set outEnd [expr {$center - $s * 11.05}]
    stack 1 3 [expr {$gateEnd - 0.8}] [expr {$y - 0.13}] [expr {$gateEnd + 0.8}] [expr {$y + 0.13}]
    stack 1 4 [expr {$outEnd - 0.8}] [expr {$y - 0.13}] [expr {$outEnd + 0.8}] [expr {$y + 0.13}]
    side_rect $side metal3 [expr {abs($gateEnd)}] [expr {$y - 0.6}] $xGate [expr {$y + 0.6}]
    side_rect $side metal4 $xOut [expr {$y - 0.6}] [expr {abs($outEnd)}] [expr {$y + 0.6}]
}

# shunt
place $shunt 0 $yRG 90
foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    side_rect $side metal3 $xGate [expr {$yRG - 0.6}] 1.2 [expr {$yRG + 0.6}]
    stack 1 3 [expr {$s * 2.95}] [expr {$yRG - 1.0}] [expr {$s * 1.3}] [expr {$yRG + 1.0}]
}

# neutralisation caps
# A MIM's capm sits 0.73 um off the origin of its cell, away from the strip of its bottom plate.
place $cap_cross 0 $yCNN
place $cap_cross 0 $yCNP h
set plateEdge [expr {$cnSizeMax / 2.0 + 0.73}]
set plateInner [expr {$cnSize / 2.0 + 0.73 - 0.7}]
set stripEdge [expr {$cnSize / 2.0 + 0.43}]
foreach {side y} [list p $yCNN n $yCNP] {
    side_rect $side metal3 $xGate [expr {$y - 0.6}] [expr {$plateEdge + 1.5}] [expr {$y + 0.6}]
    side_rect $side via3 [expr {$plateEdge + 1.7}] [expr {$y - 0.8}] [expr {$plateEdge + 2.7}] [expr {$y + 0.8}]
    side_rect $side metal4 [expr {$plateEdge + 2.9}] [expr {$y - 1.0}] $plateInner [expr {$y + 1.0}]
}
foreach {side y} [list n $yCNN p $yCNP] {
    side_rect $side metal4 $xOut [expr {$y - 1.0}] $stripEdge [expr {$y + 1.0}]
}

# tank capacitor
place $cap_tune 0 $yC1a
place $cap_tune 0 $yC1b
set c1Half [expr {$c1Size / 2.0}]
rect metal3 [expr {-$c1Half - 0.93}] [expr {$yC1b + $c1Half}] [expr {$c1Half + 0.93}] [expr {$yC1a - $c1Half}]
foreach y [list $yC1a $yC1b] {
    rect metal4 [expr {-$xOut}] [expr {$y - 3.0}] -5.0 [expr {$y + 3.0}]
    rect metal4 [expr {$c1Half + 0.43}] [expr {$y - $c1Half - 0.14}] $xOut [expr {$y + $c1Half + 0.14}]
}

# substrate ring
set ringWidth 2.0
tap p [expr {-$xRing - 0.3}] [expr {$yRingBottom - 0.3}] [expr {$xRing + 0.3}] [expr {$yRingBottom + 0.3}]
tap p [expr {-$xRing - 0.3}] [expr {$yRingTop - 0.3}] [expr {$xRing + 0.3}] [expr {$yRingTop + 0.3}]
foreach s {-1 1} {
    tap p [expr {$s * $xRing - 0.3}] [expr {$yRingBottom - 0.3}] [expr {$s * $xRing + 0.3}] [expr {$yRingTop + 0.3}]
}
set inside [expr {$ringWidth - 0.35}]
# The top side carries the vss current on to its port, 3 um wide and grown outward, away from the
# input caps; it leaves met2 out under the input ports.
set outside 2.65
rect metal1 [expr {-$xRing - 0.35}] [expr {$yRingTop - 0.35}] [expr {$xRing + 0.35}] [expr {$yRingTop + $outside}]
foreach {x1 x2} {-88.35 -45.2 -38.2 38.2 45.2 88.35} {
    rect metal2 $x1 [expr {$yRingTop - 0.35}] $x2 [expr {$yRingTop + $outside}]
    rect via1 [expr {$x1 + 0.5}] [expr {$yRingTop - 0.15}] [expr {$x2 - 0.5}] [expr {$yRingTop + $outside - 0.2}]
}
foreach layer {metal1 metal2} {
    rect $layer [expr {-$xRing - 0.35}] [expr {$yRingBottom - 0.35}] [expr {$xRing + 0.35}] [expr {$yRingBottom + $inside}]
    foreach s {-1 1} {
        if {$layer eq "metal2" && $s < 0} {
            rect $layer -88.35 [expr {$yRingBottom - 0.35}] [expr {-$xRing + $inside}] [expr {$yH - 4.5}]
            rect $layer -88.35 [expr {$yH - 2.1}] [expr {-$xRing + $inside}] [expr {$yRingTop + 0.35}]
        } else {
            side_rect [expr {$s < 0 ? "p" : "n"}] $layer [expr {$xRing + 0.35}] [expr {$yRingBottom - 0.35}] [expr {$xRing - $inside}] [expr {$yRingTop + 0.35}]
        }
    }
}
foreach s {-1 1} {
    side_rect [expr {$s < 0 ? "p" : "n"}] metal3 [expr {$xRing + 0.35}] [expr {$yRingBottom - 0.35}] [expr {$xRing - $inside}] [expr {$yRingTop - 2.5}]
    side_rect [expr {$s < 0 ? "p" : "n"}] via1 [expr {$xRing + 0.15}] [expr {$yRingBottom + 0.5}] [expr {$xRing - $inside + 0.2}] [expr {$yH - 5.0}]
    side_rect [expr {$s < 0 ? "p" : "n"}] via2 [expr {$xRing + 0.15}] [expr {$yRingBottom + 0.5}] [expr {$xRing - $inside + 0.2}] [expr {$yH - 5.0}]
}
rect via1 [expr {-$xRing + 0.5}] [expr {$yRingBottom - 0.15}] [expr {$xRing - 0.5}] [expr {$yRingBottom + $inside - 0.2}]

# ports
label_port inp 1 metal3 -44.7 [expr {$yRingTop - 0.3}] -38.7 [expr {$yRingTop + 0.1}]
label_port inn 2 metal3 38.7 [expr {$yRingTop - 0.3}] 44.7 [expr {$yRingTop + 0.1}]
label_port outp 3 metal4 -16.0 [expr {$yRingBottom - 0.1}] -12.0 [expr {$yRingBottom + 0.3}]
label_port outn 4 metal4 12.0 [expr {$yRingBottom - 0.1}] 16.0 [expr {$yRingBottom + 0.3}]
label_port vhdr 5 metal2 [expr {-$xRing - 0.1}] [expr {$yH - 3.75}] [expr {-$xRing + 0.5}] [expr {$yH - 2.85}]
label_port vdd 6 metal1 -2.0 [expr {$yH + 3.5}] 2.0 [expr {$yH + 5.6}]
label_port vss 7 metal1 -2.0 [expr {$yRingTop - 0.35}] 2.0 [expr {$yRingTop + 0.35}]

# wire resistance
# Each figure is the series resistance that dissipates the wiring's power, with every load's share
# of its net's current. Gate shares follow gate area, and drain shares give the nmos row the same
# transconductance as both pmos rows together.
source [file join [file dirname [info script]] .. tools wires.tcl]

set gateShare [dict create P1 [expr {0.35 / 0.85}] P2 [expr {0.35 / 0.85}] N [expr {0.15 / 0.85}]]
set drainShare {P1 0.25 P2 0.25 N 0.5}

proc side_columns {side} {
    set columns {}
    for {set i 0} {$i < 20} {incr i} {
        if {[column_side $i] eq $side} { lappend columns $i }
    }
    return $columns
}

proc fmt {ohms} { format %.3f $ohms }

proc gate_wires {side} {
    global gateShare funnelLow funnelHigh funnelOuter riserInner riserHigh feedInner feedOuter landingHalf \
        gpLow gpHigh gnLow gnHigh busWidth neckWidth neckCrossing yP1 yP2 yN linkGroups
    set sign [expr {$side eq "p" ? -1 : 1}]
    lassign [expr {$side eq "p" ? [list $gpLow $gpHigh $gnLow $gnHigh] : [list $gnLow $gnHigh $gpLow $gpHigh]}] \
        own1 own2 other1 other2
    set busMiddle [expr {($own1 + $own2) / 2.0}]
    set spineWidth [expr {$feedOuter - $feedInner}]

    # feed from the input caps
    set riserWidth [expr {$funnelOuter - $riserInner}]
    set feed [expr {[wires::strip metal4 $riserWidth [expr {$riserHigh - $funnelHigh}]] + \
        [wires::strip metal4 [expr {$funnelHigh - $funnelLow}] \
            [expr {($riserInner + $funnelOuter - $feedInner - $feedOuter) / 2.0}]]}]
    if {$side eq "p"} {
        set feed [expr {$feed + [wires::strip {metal3 metal4} $spineWidth [expr {$funnelLow - $busMiddle}]]}]
    } else {
        set crossing [expr {$gpHigh + 0.3}]
        set landing [expr {$gpLow - 0.4}]
        set feed [expr {$feed + [wires::strip {metal3 metal4} $spineWidth [expr {$funnelLow - $crossing}]] + \
            [wires::strip metal4 $spineWidth [expr {$crossing - $landing}]] + \
            [wires::strip metal4 [expr {2 * $landingHalf}] [expr {$landing - $busMiddle}]] + \
            [wires::via via3 [expr {2 * $landingHalf - 0.2}] [expr {$busWidth - 0.4}]]}]
    }

    # bus, one neck a column
    set necks {}
    foreach i [side_columns $side] {
        set x [column_x $i]
        lappend necks [list [expr {$x + 0.76 * ([link_x $i] - $x)}] 0.1]
    }
    set perUm [wires::strip {metal2 metal3} $busWidth 1.0]
    set bus [wires::taps [list wires::uniform $perUm] [expr {$sign * ($feedInner + $feedOuter) / 2.0}] $necks]

    # necks: via1 onto the bus, met1 up to P1 and down to P2, narrow under the other bus
    set columnOhms [wires::via via1 [expr {$neckWidth - 0.4}] [expr {$busWidth - 0.3}]]
    set up [expr {$yP1 - 2.875}]
    set down [expr {$yP2 + 2.875}]
    set upShare [dict get $gateShare P1]
    set downShare [expr {[dict get $gateShare P2] + [dict get $gateShare N]}]
    set narrow [expr {$other2 - $other1 + 0.6}]
    if {$side eq "p"} {
        set upOhms [wires::strip metal1 $neckWidth [expr {$up - $busMiddle}]]
        set downOhms [expr {[wires::strip metal1 $neckCrossing $narrow] + \
            [wires::strip metal1 $neckWidth [expr {$busMiddle - $down - $narrow}]]}]
    } else {
        set upOhms [expr {[wires::strip metal1 $neckCrossing $narrow] + \
            [wires::strip metal1 $neckWidth [expr {$up - $busMiddle - $narrow}]]}]
        set downOhms [wires::strip metal1 $neckWidth [expr {$busMiddle - $down}]]
    }
    set columnOhms [expr {$columnOhms + $upOhms * $upShare ** 2 + $downOhms * $downShare ** 2}]
    set necks [expr {$columnOhms / 10.0}]

    # nmos links, most shared by a pair of columns
    set nmos 0.0
    foreach group $linkGroups {
        lassign $group groupSide lo hi count
        if {$groupSide ne $side} { continue }
        set stack [expr {[wires::via via1 [expr {$hi - $lo - 0.2}] 0.7] + [wires::via via2 [expr {$hi - $lo - 0.2}] 0.7]}]
        set link [wires::strip metal3 [expr {$hi - $lo}] [expr {($yP2 + 3.3) - ($yN + 3.4)}]]
        set share [expr {$count * [dict get $gateShare N] / 10.0}]
        set nmos [expr {$nmos + (2 * $stack + $link) * $share ** 2}]
    }

    set total [expr {$feed + $bus + $necks + $nmos}]
    set how "power-equivalent: feed [fmt $feed] (met4 funnel from the inner lower input cap, met3 and met4 spine\
        [format %.1f $spineWidth] um at x=[format %.2f [expr {$sign * ($feedInner + $feedOuter) / 2.0}]]);\
        bus [fmt $bus] (met2 and met3 [format %.1f $busWidth] um, fed there, 10 necks);\
        necks [fmt $necks] (via1, met1 to the P1 and P2 straps);\
        nmos links [fmt $nmos]; gate shares P1 P2 N [format %.2f $upShare] [format %.2f [dict get $gateShare P2]]\
        [format %.2f [dict get $gateShare N]] by gate area"
    return [list g$side {g:sky130_fd_pr__pfet_01v8_lvt g:sky130_fd_pr__nfet_01v8_lvt} $total $how]
}

proc output_bus_ohms {side x1 x2} {
    global outputSegments
    foreach segment [dict get $outputSegments $side] {
        lassign $segment a b height
        if {abs(min($x1, $x2) - $a) < 1e-6 && abs(max($x1, $x2) - $b) < 1e-6} {
            return [wires::strip metal3 $height [expr {$b - $a}]]
        }
    }
    error "no output bus stretch from $x1 to $x2"
}

proc drain_wires {side} {
    global drainShare yP1 yP2 yN drainUp drainDown busOutP busOutN xOut yRingBottom spineStraps
    set sign [expr {$side eq "p" ? -1 : 1}]

    # each unit's drain stripes, met2 pad, via2 and via3
    set units 0.0
    foreach {row yc range pitch} [list P1 $yP1 $drainUp 0.64 P2 $yP2 $drainDown 0.64 N $yN $drainDown 0.48] {
        lassign $range r1 r2
        set height [expr {$r2 - $r1}]
        set stripes [expr {[wires::via via1 0.26 [expr {$height - 0.3}]] / 4.0}]
        set pad [wires::taps [list wires::uniform [wires::strip metal2 $height 1.0]] 0.0 \
            [list [list [expr {-3 * $pitch}] 0.25] [list [expr {-$pitch}] 0.25] [list $pitch 0.25] [list [expr {3 * $pitch}] 0.25]]]
        lassign [via3_range $range] p1 p2
        set stack [expr {[wires::via via2 0.8 [expr {$height - 0.2}]] + [wires::via via3 0.8 [expr {$p2 - $p1 - 0.2}]]}]
        set drain($row) [expr {$yc + ($r1 + $r2) / 2.0}]
        set units [expr {$units + 10 * ($stripes + $pad + $stack) * ([dict get $drainShare $row] / 10.0) ** 2}]
    }

    # each column's met4 stripe down to its bus
    lassign [expr {$side eq "p" ? $busOutP : $busOutN}] y1 y2
    set end [expr {$side eq "p" ? $y2 - 1.2 : $y1}]
    set column [expr {[wires::strip metal4 0.8 [expr {$drain(P1) - $drain(P2)}]] * ([dict get $drainShare P1] / 10.0) ** 2 + \
        [wires::strip metal4 0.8 [expr {$drain(P2) - $drain(N)}]] * (([dict get $drainShare P1] + [dict get $drainShare P2]) / 10.0) ** 2 + \
        ([wires::strip metal4 0.8 [expr {$drain(N) - $end - 0.6}]] + [wires::via via3 1.4 0.8]) * 0.01}]
    set columns [expr {10 * $column}]

    # tapered met3 bus to the spine, then the met4 spine to the port
    set loads {}
    foreach i [side_columns $side] { lappend loads [list [column_x $i] 0.1] }
    set bus [wires::taps [list output_bus_ohms $side] [expr {$sign * $xOut}] $loads]
    set middle [expr {$side eq "p" ? $y2 - 1.8 : $y1 + 1.8}]
    set strapped 0.0
    set spine [wires::via via3 5.6 3.2]
    foreach {top bottom} $spineStraps {
        set spine [expr {$spine + [wires::strip {metal3 metal4} 6.0 [expr {$top - $bottom}]]}]
        set strapped [expr {$strapped + $top - $bottom}]
    }
    set spine [expr {$spine + [wires::strip metal4 6.0 [expr {$middle - $yRingBottom - $strapped}]]}]

    set total [expr {$units + $columns + $bus + $spine}]
    set how "power-equivalent: units [fmt $units] (finger via1, met2 pad, via2 and via3 of each unit's drains);\
        columns [fmt $columns] (met4 stripes 0.8 um and their via3 onto the bus);\
        bus [fmt $bus] (met3 as tall as its current, fed at x=[format %.1f [expr {$sign * $xOut}]]);\
        spine [fmt $spine] (met4 6 um down to the port, [format %.0f $strapped] um of it strapped with met3); drain shares P1 P2 N [dict get $drainShare P1]\
        [dict get $drainShare P2] [dict get $drainShare N]"
    return [list out$side {sd:sky130_fd_pr__pfet_01v8_lvt sd:sky130_fd_pr__nfet_01v8_lvt} $total $how]
}

# Each load of a distributed supply stripe draws from the trunk nearest to it.
proc nearest_trunks {perUm places share} {
    global vdiTrunks
    set ohms 0.0
    foreach trunk $vdiTrunks {
        set loads {}
        foreach x $places {
            set nearest [lindex [lsort -real -index 1 [lmap t $vdiTrunks {list $t [expr {abs($x - $t)}]}]] 0 0]
            if {$nearest == $trunk} { lappend loads [list $x $share] }
        }
        set ohms [expr {$ohms + [wires::taps [list wires::uniform $perUm] $trunk $loads]}]
    }
    return $ohms
}

# The inverters' sources are the hub of vdi. The header feeds them from above through the trunks,
# and CD from the ends of the P2 stripe.
proc vdi_wires {} {
    global yH yP1 yP2 yCD supplyUp supplyDown vdiTrunks gnLow gpHigh header_pitch
    set columns {}
    for {set i 0} {$i < 20} {incr i} { lappend columns [column_x $i] }
    set trunkShare [expr {1.0 / [llength $vdiTrunks]}]
    lassign $supplyUp up1 up2
    lassign $supplyDown down1 down2
    set low [expr {$gnLow - 0.3}]
    set high [expr {$gpHigh + 0.3}]
    set p2Trunk [expr {[wires::via via2 1.2 1.2] + \
        [wires::strip {metal3 metal4} 1.4 [expr {$low - ($yP2 + 1.1)}]] + [wires::via via3 1.2 [expr {$low - 0.1 - ($yP2 + 2.0)}]] + \
        [wires::strip metal4 1.4 [expr {$high - $low}]] + \
        [wires::via via3 1.2 2.0] + [wires::strip {metal3 metal4} 1.4 [expr {($yP1 - 1.1) - $high}]] + [wires::via via2 1.2 1.2]}]

    # header: drain stripes, its met2 strip to the nearest trunk, trunks down to P1 and on to P2,
    # then the P1 and P2 stripes from the nearest trunk and the pmos source stripes
    set headers {}
    for {set i 0} {$i < 20} {incr i} { lappend headers [expr {($i - 9.5) * $header_pitch}] }
    set header [expr {[wires::via via1 0.26 2.0] / 4 / 20 + \
        [nearest_trunks [wires::strip metal2 2.3 1.0] $headers [expr {1 / 20.0}]]}]
    set trunks [expr {[llength $vdiTrunks] * (([wires::via via2 1.2 1.8] + \
        [wires::strip metal3 1.4 [expr {($yH - 1.35) - ($yP1 + 1.7)}]] + \
        [wires::strip {metal3 metal4} 1.4 [expr {($yP1 + 1.7) - ($yP1 - 1.1)}]]) * $trunkShare ** 2 + \
        $p2Trunk * ($trunkShare / 2) ** 2)}]
    set stripes [expr {[nearest_trunks [wires::strip metal2 [expr {$down2 - $down1}] 1.0] $columns [expr {1 / 40.0}]] + \
        [nearest_trunks [wires::strip metal2 [expr {$up2 - $up1}] 1.0] $columns [expr {1 / 40.0}]] + \
        [wires::via via1 0.26 [expr {$up2 - $up1 - 0.3}]] / 5 / 40}]
    set fromHeader [expr {$header + $trunks + $stripes}]
    set headerRow [list vdi {sd:sky130_fd_pr__pfet_01v8} $fromHeader \
        "power-equivalent, from the header's drains to the inverters' pmos sources: header drains and\
        met2 strip to the nearest trunk [fmt $header]; six trunks, met3 and met4, met4 alone across the gate\
        buses [fmt $trunks]; P1 and P2 stripes, met2 1.6 um from the nearest trunk, and source stripes\
        [fmt $stripes]; half of the current in each row"]

    # CD: two met4 leads onto the P2 stripe, which carries P2's sources and the trunks that feed P1
    set lead [expr {[wires::strip metal4 2.0 [expr {$yP2 + ($up1 + $up2) / 2.0 - $yCD}]] + \
        [wires::via via2 1.6 [expr {$up2 - $up1 - 0.2}]] + [wires::via via3 1.6 [expr {$up2 - $up1 - 0.2}]]}]
    set leads [expr {2 * $lead * 0.25}]
    set perUm [list wires::uniform [wires::strip metal2 [expr {$up2 - $up1}] 1.0]]
    set p2 0.0
    foreach sign {-1 1} {
        set loads {}
        foreach x $columns { if {$x * $sign > 0} { lappend loads [list $x [expr {1 / 40.0}]] } }
        foreach x $vdiTrunks { if {$x * $sign > 0} { lappend loads [list $x [expr {$trunkShare / 2}]] } }
        set p2 [expr {$p2 + [wires::taps $perUm [expr {$sign * 61.2}] $loads]}]
    }
    set up [expr {[llength $vdiTrunks] * $p2Trunk * ($trunkShare / 2) ** 2}]
    set p1 [nearest_trunks [wires::strip metal2 [expr {$down2 - $down1}] 1.0] $columns [expr {1 / 40.0}]]
    set fromCD [expr {$leads + $p2 + $up + $p1}]
    set cdRow [list vdi {p:sky130_fd_pr__cap_mim_m3_1} $fromCD \
        "power-equivalent, from CD to the inverters' pmos sources: two met4 leads 2 um [fmt $leads]; P2\
        stripe, met2 1.6 um from both ends [fmt $p2]; trunks up to P1 [fmt $up]; P1 stripe from the nearest\
        trunk [fmt $p1]; half of the current in each row"]
    return [list $headerRow $cdRow]
}

wires::write thrum_pre.wires [list [gate_wires p] [gate_wires n] [drain_wires p] [drain_wires n] {*}[vdi_wires]]

catch {cellname delete (UNNAMED)}
select top cell
writeall force
gds write thrum_pre
quit -noprompt
