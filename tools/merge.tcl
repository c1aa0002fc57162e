# tclsh tools/merge.tcl IN OUT
# Joins the fingers of each drawn MOS into one instance of the kit's device. Magic extracts every
# finger as a device of its own, which makes the benches several times slower. Fingers in parallel
# (same model, gate, body, length and finger width, with drain and source either way round) become
# one instance with w the sum and nf the count, and their junction areas and perimeters add. A
# dummy, whose four terminals are one net, carries no current and is left out. Every other line,
# the extracted capacitance included, is copied as it is.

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

proc merge::run {in out} {
    set order {}
    set devices [dict create]
    set kept {}

    foreach line [lines $in] {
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
            lappend order $key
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

    set channel [open $out w]
    set count 0
    foreach entry $kept {
        lassign $entry kind key
        if {$kind eq "text"} {
            puts $channel $key
            continue
        }
        lassign $key model gate body length width
        set device [dict get $devices $key]
        set nf [dict get $device nf]
        puts $channel [format "XM%d %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $count [dict get $device drain] $gate [dict get $device source] $body $model \
            [expr {$width * $nf}] $length $nf \
            [dict get $device ad] [dict get $device as] [dict get $device pd] [dict get $device ps]]
        incr count
    }
    close $channel
    return $count
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/merge.tcl IN OUT"
        exit 1
    }
    lassign $argv in out
    if {[catch {merge::run {*}$argv} result]} {
        puts stderr $result
        file delete $out
        exit 1
    }
    puts "merge: $result devices in [file tail $out]"
}
