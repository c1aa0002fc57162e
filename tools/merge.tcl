# tclsh tools/merge.tcl IN WIRES OUT
# Joins the fingers of each drawn MOS into one instance of the kit's device. Magic extracts every
# finger as a device of its own, which makes the benches several times slower. Fingers in parallel
# (same model, gate, body, length and finger width, with drain and source either way round) become
# one instance with w the sum and nf the count, and their junction areas and perimeters add. A
# dummy, whose four terminals are one net, carries no current and is left out. Every other line,
# the extracted capacitance included, is copied as it is. The extraction holds no resistance, so
# each row of the cell's wires file then puts its resistor between a net and the terminals that
# the net feeds.

source [file join [file dirname [info script]] wires.tcl]

namespace eval merge {
    variable scale {{} 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

proc merge::fail {message} {
    return -code error "merge: $message"
}

proc merge::lines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # continuation lines join the line above
    set joined {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            if {![llength $joined]} {
                fail "a continuation line opens $path"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

proc merge::is_mos {words} {
    return [regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]
}

proc merge::parameters {line words} {
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp -nocase {^([a-z]+)=([-+0-9.e]+)(meg|[tgkmunpf])?$} $word -> key value suffix]
                || ![string is double -strict $value]} {
            fail "cannot read parameter '$word' in: $line"
        }
        dict set values $key [expr {$value * [dict get $merge::scale [string tolower $suffix]]}]
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $values $key]} {
            fail "no $key in: $line"
        }
    }
    if {[dict exists $values nf] && [dict get $values nf] != 1} {
        fail "a device of several fingers already: $line"
    }
    return $values
}

# the joined netlist, a list of {text LINE} and {device XMn drain gate source body model parameters}
proc merge::fingers {lines} {
    set devices [dict create]
    set kept {}

    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6 || ![is_mos $words]} {
            lappend kept [list text $line]
            continue
        }
        lassign $words name drain gate source body model
        set values [parameters $line $words]

        if {$drain eq $gate && $gate eq $source && $source eq $body} {
            continue
        }

        set width [dict get $values w]
        set length [dict get $values l]
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $body $length $width {*}$pair]
        if {![dict exists $devices $key]} {
            lappend kept [list device $key]
            dict set devices $key [dict create drain $drain source $source nf 0 ad 0 as 0 pd 0 ps 0]
        }
        set device [dict get $devices $key]

        # a finger drawn the other way round brings its source side to the drain
        if {$drain eq [dict get $device drain]} {
            set sides {ad ad as as pd pd ps ps}
        } else {
            set sides {ad as as ad pd ps ps pd}
        }
        foreach {mine theirs} $sides {
            dict set device $mine [expr {[dict get $device $mine] + [dict get $values $theirs]}]
        }
        dict incr device nf
        dict set devices $key $device
    }

    set joined {}
    set count 0
    foreach entry $kept {
        lassign $entry kind key
        if {$kind eq "text"} {
            lappend joined [list text $key]
            continue
        }
        lassign $key model gate body length width
        set device [dict get $devices $key]
        set nf [dict get $device nf]
        lappend joined [list device XM$count [dict get $device drain] $gate [dict get $device source] $body $model \
            [format "w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
                [expr {$width * $nf}] $length $nf \
                [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]]
        incr count
    }
    return $joined
}

# moves the terminals that each row names from its net to a node of their own, and puts the row's
# resistor between the two before the end of the subcircuit
proc merge::wire {joined rows origin} {
    set nodes [dict create]
    foreach entry $joined {
        if {[lindex $entry 0] eq "device"} {
            foreach node [lrange $entry 2 5] { dict set nodes $node 1 }
            continue
        }
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} [lindex $entry 1]] *=*]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt { set found [lrange $words 2 end] }
            x* { set found [lrange $words 1 end-1] }
            [crl]* { set found [lrange $words 1 2] }
            default { set found {} }
        }
        foreach node $found { dict set nodes $node 1 }
    }

    set resistors {}
    set count [dict create]
    foreach row $rows {
        lassign $row net terminals ohms how
        if {![dict exists $nodes $net]} {
            fail "$origin names $net, which is not in the netlist"
        }
        dict incr count $net
        set suffix [expr {[dict get $count $net] > 1 ? [dict get $count $net] : ""}]
        set node ${net}_wire$suffix
        if {[dict exists $nodes $node]} {
            fail "$origin would add $node, which the netlist already holds"
        }
        dict set nodes $node 1

        foreach terminal $terminals {
            lassign [split $terminal :] kind model
            set moved 0
            for {set i 0} {$i < [llength $joined]} {incr i} {
                set entry [lindex $joined $i]
                if {$kind eq "p"} {
                    # a plate of a kit capacitor, on a line copied as it was extracted
                    set words [regexp -all -inline {\S+} [lindex $entry 1]]
                    set plain [lsearch -all -not $words *=*]
                    if {[lindex $entry 0] ne "text" || ![string match -nocase x* [lindex $words 0]] ||
                            [lindex $words [lindex $plain end]] ne $model} {
                        continue
                    }
                    foreach position [lrange $plain 1 end-1] {
                        if {[lindex $words $position] eq $net} {
                            lset words $position $node
                            incr moved
                        }
                    }
                    lset joined $i [list text [join $words " "]]
                    continue
                }
                if {[lindex $entry 0] ne "device" || [lindex $entry 6] ne $model} {
                    continue
                }
                foreach position [expr {$kind eq "g" ? {3} : {2 4}}] {
                    if {[lindex $entry $position] eq $net} {
                        lset entry $position $node
                        incr moved
                    }
                }
                lset joined $i $entry
            }
            if {!$moved} {
                fail "$origin names $terminal on $net, which the netlist does not hold"
            }
        }
        set names [lmap terminal $terminals {
            string map {g: {gates of } sd: {drains or sources of } p: {plates of }} $terminal
        }]
        lappend resistors "* $net to [join $names {, }]:" "* $ohms ohm from [file tail $origin], $how" \
            "Rwire_$net[expr {$suffix eq "" ? "" : "_$suffix"}] $net $node $ohms"
    }

    set lines {}
    set placed 0
    foreach entry $joined {
        if {[lindex $entry 0] eq "device"} {
            lappend lines [join [lrange $entry 1 end] " "]
            continue
        }
        set line [lindex $entry 1]
        if {!$placed && [string match -nocase .ends* [string trim $line]]} {
            lappend lines {*}$resistors
            set placed 1
        }
        lappend lines $line
    }
    if {!$placed} {
        fail "no .ends to put the wire resistors before"
    }
    return $lines
}

proc merge::run {in wires out} {
    set rows [wires::read $wires]
    set joined [fingers [lines $in]]
    set lines [wire $joined $rows $wires]

    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    return [llength [lsearch -all -index 0 $joined device]]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/merge.tcl IN WIRES OUT"
        exit 1
    }
    lassign $argv in wires out
    if {[catch {merge::run {*}$argv} result]} {
        puts stderr $result
        file delete $out
        exit 1
    }
    puts "merge: $result devices in [file tail $out]"
}
