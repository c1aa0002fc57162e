source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval loopgain {
    variable usage "loopgain.tcl FIXTURE -loops FILE -cell NAME -header FILE -netlist FILE -dir DIR ?-start HZ? ?-stop HZ? ?-points N?"
    variable defaults {-loops "" -cell "" -header "" -netlist "" -dir "" -start 1 -stop 20e9 -points 50}
    variable terminals {d 1 g 2 s 3 b 4}
    variable floor 0.01
}

# one loop a line: name, device, terminal, negative or positive
proc loopgain::loops {path} {
    variable terminals
    set text [deck::slurp $path "the loop list"]
    set loops {}
    set places {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "loopgain: '$path' line $row has [llength $fields] fields, not 4 (name device terminal feedback)"
        }
        lassign $fields name device terminal feedback
        set name [string tolower $name]
        set terminal [string tolower $terminal]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            error "loopgain: '$path' line $row: '$name' is no loop name"
        }
        if {[dict exists $loops $name]} {
            error "loopgain: '$path' line $row: loop '$name' is listed twice"
        }
        if {![dict exists $terminals $terminal]} {
            error "loopgain: '$path' line $row: terminal '$terminal' is none of [dict keys $terminals]"
        }
        if {$feedback ni {negative positive}} {
            error "loopgain: '$path' line $row: feedback '$feedback' is neither negative nor positive"
        }
        set place [string tolower "$device $terminal"]
        if {$place in $places} {
            error "loopgain: '$path' line $row: $device $terminal is broken twice"
        }
        lappend places $place
        dict set loops $name [dict create device $device terminal $terminal feedback $feedback]
    }
    if {![dict size $loops]} {
        error "loopgain: '$path' lists no loop"
    }
    return $loops
}

# nodes of the probe at one break, all global so that the deck reaches them at any depth
proc loopgain::nodes {name} {
    return [lmap suffix {v i x y s} {format loop_%s_%s $name $suffix}]
}

# the netlist with the cell's subckt broken at every listed place
proc loopgain::rewrite {text cell loops} {
    variable terminals
    set lines [deck::lines $text]
    set start -1
    set end -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq [string tolower $cell]} {
            if {$start >= 0} {
                error "loopgain: the netlist defines $cell twice"
            }
            set start $index
        } elseif {$start >= 0 && $end < 0 && [lindex $fields 0] eq ".ends"} {
            set end $index
        }
        incr index
    }
    if {$start < 0} {
        error "loopgain: the netlist has no subckt $cell"
    }
    if {$end < 0} {
        error "loopgain: subckt $cell has no .ends"
    }

    set body [lrange $lines $start+1 $end-1]
    set names {}
    foreach line $body {
        foreach field [regexp -all -inline {\S+} [string tolower $line]] {
            dict set names $field 1
        }
    }

    set probes {}
    dict for {name loop} $loops {
        set device [dict get $loop device]
        set terminal [dict get $loop terminal]
        if {![dict exists $terminals $terminal]} {
            error "loopgain: loop $name: terminal '$terminal' is none of [dict keys $terminals]"
        }
        foreach node [list {*}[nodes $name] loop_${name}_gate loop_${name}_meter] {
            if {[dict exists $names $node]} {
                error "loopgain: node $node of the probe already exists in $cell"
            }
        }
        set found {}
        set row 0
        foreach line $body {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $device]} {
                lappend found $row
            }
            incr row
        }
        if {![llength $found]} {
            error "loopgain: loop $name: $cell has no device $device"
        }
        if {[llength $found] > 1} {
            error "loopgain: loop $name: $cell has $device [llength $found] times"
        }
        set row [lindex $found 0]
        set line [lindex $body $row]

        # name, four nodes and model come before the first parameter
        if {![regexp -indices {^\s*(\S+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)\s+([^\s=]+)(\s+\S+=|\s*$)} $line -> \
                span(name) span(d) span(g) span(s) span(b) span(model)]} {
            error "loopgain: loop $name: $device is not a four-terminal MOS transistor"
        }
        set model [string range $line {*}$span(model)]
        if {![string match -nocase {[xm]*} $device] || ![string match -nocase *fet* $model]} {
            error "loopgain: loop $name: $device ($model) is not a MOS transistor"
        }
        lassign $span($terminal) first last
        set net [string range $line $first $last]
        if {[string match -nocase loop_* $net]} {
            error "loopgain: loop $name: $device $terminal is broken twice"
        }
        lassign [nodes $name] v i x y s
        set gate loop_${name}_gate
        set meter loop_${name}_meter
        lset body $row [string replace $line $first $last $gate]
        lappend probes \
            "vloop_$name $net $meter dc 0" \
            "eloop_$name $gate $meter $v 0 1" \
            "gloop_$name 0 $net $i 0 1" \
            "eloop_${name}_x $x 0 $net 0 1" \
            "eloop_${name}_y $y 0 $gate 0 1" \
            "hloop_${name}_s $s 0 vloop_$name 1"
    }
    return [join [list {*}[lrange $lines 0 $start] {*}$body {*}$probes {*}[lrange $lines $end end]] \n]
}

proc loopgain::deck {fixture header netlist loops options} {
    set sweep [format "ac dec %d %g %g" [dict get $options -points] [dict get $options -start] [dict get $options -stop]]
    set globals {}
    set sources {}
    set saves {}
    dict for {name loop} $loops {
        lassign [nodes $name] v i x y s
        lappend globals $v $i $x $y $s
        lappend sources "vinject_${name}_v $v 0 dc 0 ac 0" "vinject_${name}_i $i 0 dc 0 ac 0"
        lappend saves $x $y $s
    }
    set lines [list "loopgain: bias loop gains by voltage and current injection at each break" \
        ".global [join $globals]" \
        ".include [file normalize $header]" \
        ".include [file normalize $netlist]" \
        {*}$fixture "" \
        "* injections, all off until their loop's runs" \
        {*}$sources "" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $saves]" op]
    dict for {name loop} $loops {
        lassign [nodes $name] v i x y s
        lappend lines "" "* $name: voltage injection, then current injection" \
            "alter vinject_${name}_v acmag = 1" $sweep \
            "let vx_re = real(v($x))" "let vx_im = imag(v($x))" \
            "let vy_re = real(v($y))" "let vy_im = imag(v($y))" \
            "wrdata $name.voltage.dat vx_re vx_im vy_re vy_im" \
            "alter vinject_${name}_v acmag = 0" \
            "alter vinject_${name}_i acmag = 1" $sweep \
            "let is_re = real(v($s))" "let is_im = imag(v($s))" \
            "wrdata $name.current.dat is_re is_im" \
            "alter vinject_${name}_i acmag = 0"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -vx/vy under 1 V in series and
# Ti = (1 - is)/is under 1 A into the driving net, multiplied through by is so that a gate that
# takes no current (is = 0) gives T = Tv
proc loopgain::combine {vx vy is} {
    set gains {}
    foreach x $vx y $vy s $is {
        set tv [deck::cdiv [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] $y]
        set shunt [deck::cmul $s [deck::cadd $tv {1 0}]]
        set numerator [deck::cadd $tv [list [expr {-[lindex $shunt 0]}] [expr {-[lindex $shunt 1]}]]]
        lappend gains [deck::cdiv $numerator [deck::cadd {1 0} $shunt]]
    }
    return $gains
}

# frequency and complex loop gain from the two data files of one loop
proc loopgain::measured {dir name} {
    set voltage [wave::load [file join $dir $name.voltage.dat] {vx_re vx_im vy_re vy_im} frequency]
    set current [wave::load [file join $dir $name.current.dat] {is_re is_im} frequency]
    set frequencies [dict get $voltage frequency]
    if {$frequencies ne [dict get $current frequency]} {
        error "loopgain: loop $name: the two injections were swept at different frequencies"
    }
    set vx [lmap re [dict get $voltage vx_re] im [dict get $voltage vx_im] {list $re $im}]
    set vy [lmap re [dict get $voltage vy_re] im [dict get $voltage vy_im] {list $re $im}]
    set is [lmap re [dict get $current is_re] im [dict get $current is_im] {list $re $im}]
    return [list $frequencies [combine $vx $vy $is]]
}

# magnitude and phase unwrapped from the lowest frequency, in degrees
proc loopgain::polar {gains} {
    set magnitudes {}
    set phases {}
    set previous ""
    foreach gain $gains {
        lassign $gain re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $wave::pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# unity-gain frequency, phase margin and gain margin of a negative loop; the DC and peak gain of a
# positive one, which is stable while its gain stays below 1 at every frequency
proc loopgain::margins {frequencies gains feedback} {
    variable floor
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $gains]} {
        error "loopgain: [llength $frequencies] frequencies and [llength $gains] gains are no sweep"
    }
    lassign [polar $gains] magnitudes phases
    set peak [tcl::mathfunc::max {*}$magnitudes]
    set low [lindex $magnitudes 0]
    if {$peak < $floor} {
        error [format "loopgain: the loop gain stays below %g (at most %.3g), so the break is on no loop" $floor $peak]
    }
    set inverted [expr {abs([lindex $phases 0]) > 90}]
    if {$feedback eq "positive"} {
        if {!$inverted} {
            error [format "loopgain: the loop gain's phase is %.1f deg at %g Hz, which is negative feedback" \
                [lindex $phases 0] [lindex $frequencies 0]]
        }
        return [dict create gain_dc $low gain_peak $peak note "positive feedback, its gain must stay below 1"]
    }
    if {$inverted} {
        error [format "loopgain: the loop gain's phase is %.1f deg at %g Hz, which is positive feedback" \
            [lindex $phases 0] [lindex $frequencies 0]]
    }
    # a bias loop below unity gain regulates nothing, and a break on no loop reads the same,
    # so this is an error rather than a phase margin of 180 deg
    if {$low <= 1} {
        error [format "loopgain: the loop gain is %.3g at %g Hz and never reaches unity" $low [lindex $frequencies 0]]
    }

    # unity crossings, log magnitude linear in log frequency
    set crossings {}
    set gm ""
    set note ""
    set count [llength $frequencies]
    for {set k 0} {$k < $count - 1} {incr k} {
        set f0 [expr {log10([lindex $frequencies $k])}]
        set f1 [expr {log10([lindex $frequencies $k+1])}]
        set m0 [expr {log10(max([lindex $magnitudes $k], 1e-300))}]
        set m1 [expr {log10(max([lindex $magnitudes $k+1], 1e-300))}]
        set p0 [lindex $phases $k]
        set p1 [lindex $phases $k+1]
        if {($m0 >= 0) != ($m1 >= 0)} {
            set t [expr {-$m0 / ($m1 - $m0)}]
            lappend crossings [list [expr {10 ** ($f0 + $t * ($f1 - $f0))}] [expr {180 + $p0 + $t * ($p1 - $p0)}]]
        }

        # a phase crossing below unity gain gives a negative margin, so a conditionally stable loop fails
        set c0 [expr {floor(($p0 + 180) / 360.0)}]
        set c1 [expr {floor(($p1 + 180) / 360.0)}]
        if {$c0 != $c1} {
            set level [expr {360 * max($c0, $c1) - 180}]
            set t [expr {($level - $p0) / ($p1 - $p0)}]
            set margin [expr {-20 * ($m0 + $t * ($m1 - $m0))}]
            if {$gm eq "" || $margin < $gm} {
                set gm $margin
            }
        }
    }
    if {![llength $crossings]} {
        error [format "loopgain: the loop gain is still %.3g at %g Hz, the end of the sweep" \
            [lindex $magnitudes end] [lindex $frequencies end]]
    }
    set fu [lindex $crossings 0 0]
    set pm [lindex $crossings 0 1]
    foreach crossing [lrange $crossings 1 end] {
        if {[lindex $crossing 1] < $pm} {
            lassign $crossing fu pm
        }
    }

    # with no phase crossing in the sweep the margin is read at its end, a bound while the gain keeps falling
    if {$gm eq ""} {
        set gm [expr {-20 * log10(max([lindex $magnitudes end], 1e-300))}]
        set note [format "phase lag stays below 180 deg up to %g Hz, gain margin read there" [lindex $frequencies end]]
    }
    return [dict create fu $fu pm $pm gm $gm gain_dc $low note $note]
}

proc loopgain::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] path options
    foreach name {-start -stop} {
        if {![string is double -strict [dict get $options $name]] || [dict get $options $name] <= 0} {
            error "loopgain: $name must be a positive number"
        }
    }
    if {![string is integer -strict [dict get $options -points]] || [dict get $options -points] < 10} {
        error "loopgain: -points must be a whole number of at least 10 a decade"
    }
    set dir [file normalize [dict get $options -dir]]
    set loops [loops [dict get $options -loops]]
    set fixture [deck::fixture $path]
    set header [dict get $options -header]
    set source [dict get $options -netlist]
    foreach file [list $header $source] {
        if {![file readable $file]} {
            error "loopgain: cannot read '$file'"
        }
    }
    set channel [open $source]
    set text [read $channel]
    close $channel

    set netlist [file join $dir loopgain.cells.spice]
    set channel [open $netlist w]
    puts $channel [rewrite $text [dict get $options -cell] $loops]
    close $channel
    set deck [file join $dir loopgain.sp]
    set channel [open $deck w]
    puts $channel [deck $fixture $header $netlist $loops $options]
    close $channel
    dict for {name loop} $loops {
        file delete [file join $dir $name.voltage.dat] [file join $dir $name.current.dat]
    }
    deck::simulate $deck $dir loopgain.log

    set figures {}
    set pms {}
    set gms {}
    set peaks {}
    set failures {}
    puts "loop  break  feedback  fu_mhz  pm_deg  gm_db  gain_dc  note"
    dict for {name loop} $loops {
        set place "[dict get $loop device].[dict get $loop terminal]"
        set feedback [dict get $loop feedback]
        if {[catch {margins {*}[measured $dir $name] $feedback} result]} {
            set result [regsub {^loopgain: } $result {}]
            puts "$name  $place  $feedback  -  -  -  -  $result"
            lappend failures "loop $name at $place: $result"
            continue
        }
        if {$feedback eq "positive"} {
            puts [format "%s  %s  positive  -  -  -  %.4g  %s" $name $place [dict get $result gain_dc] [dict get $result note]]
            lappend figures ${name}_gain_dc [dict get $result gain_dc] ${name}_gain_peak [dict get $result gain_peak]
            lappend peaks [dict get $result gain_peak]
            continue
        }
        dict with result {
            puts [format "%s  %s  negative  %.4g  %.2f  %.2f  %.4g  %s" $name $place [expr {$fu / 1e6}] $pm $gm $gain_dc $note]
            lappend figures ${name}_fu_mhz [expr {$fu / 1e6}] ${name}_pm_deg $pm ${name}_gm_db $gm
            lappend pms $pm
            lappend gms $gm
        }
    }
    if {[llength $failures]} {
        error "loopgain: [join $failures {; }]"
    }
    if {![llength $pms]} {
        error "loopgain: the list has no negative loop, so there is no phase margin"
    }
    lappend figures pm_min_deg [tcl::mathfunc::min {*}$pms] gm_min_db [tcl::mathfunc::min {*}$gms]
    if {[llength $peaks]} {
        lappend figures positive_gain_max [tcl::mathfunc::max {*}$peaks]
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info script] eq $::argv0} {
    wave::run loopgain::main
}
