source [file join [file dirname [info script]] wave.tcl]

namespace eval multitone {
    variable usage "multitone.tcl -name NAME -plus NODE -minus NODE -power DBM ?-tones N? ?-spacing HZ? ?-frequency HZ? ?-source OHM? ?-seed N? ?-ramp S?"
    variable defaults {-name "" -plus "" -minus "" -power "" -tones 20 -spacing 5e6 -frequency 2.4e9 -source 50 -seed 1 -ramp 0}
    variable pi [expr {acos(-1)}]
}

# tones on whole multiples of the spacing, so the sum repeats every 1/spacing
proc multitone::plan {options} {
    set tones [dict get $options -tones]
    set spacing [dict get $options -spacing]
    set frequency [dict get $options -frequency]
    if {![string is integer -strict $tones] || $tones < 1} {
        error "multitone: the tone count is a whole number of at least 1, not '$tones'"
    }
    foreach {name value} [list spacing $spacing frequency $frequency] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "multitone: the $name is a positive number of Hz, not '$value'"
        }
    }
    set centre [expr {round($frequency / $spacing)}]
    if {abs($centre * $spacing - $frequency) > 1e-9 * $frequency} {
        error "multitone: $frequency Hz is not a multiple of the $spacing Hz spacing"
    }
    set first [expr {$centre - $tones / 2}]
    if {$first < 1} {
        error "multitone: the lowest of $tones tones falls to 0 Hz or below"
    }
    return [dict create first $first tones $tones spacing [expr {double($spacing)}] \
        period [expr {1.0 / $spacing}]]
}

# per tone {frequency emf_amplitude phase_rad}
proc multitone::tones {options} {
    variable pi
    set plan [plan $options]
    set power [dict get $options -power]
    set resistance [dict get $options -source]
    set seed [dict get $options -seed]
    if {![string is double -strict $power] || abs($power) == Inf} {
        error "multitone: the power is a number of dBm, not '$power'"
    }
    if {![string is double -strict $resistance] || !($resistance > 0) || $resistance == Inf} {
        error "multitone: the source resistance is a positive number of ohms, not '$resistance'"
    }
    if {![string is integer -strict $seed]} {
        error "multitone: the seed is a whole number, not '$seed'"
    }

    # total available power N A^2 / 8R for N tones of emf amplitude A
    set count [dict get $plan tones]
    set watts [expr {1e-3 * 10 ** ($power / 10.0)}]
    set amplitude [expr {sqrt(8 * $resistance * $watts / $count)}]

    # phases are random so that the tones' peaks spread like a modulated signal's instead of
    # adding to N times one tone's amplitude, and seeded so that every run drives the same waveform
    expr {srand($seed)}
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set frequency [expr {([dict get $plan first] + $k) * [dict get $plan spacing]}]
        lappend result [list $frequency $amplitude [expr {2 * $pi * rand()}]]
    }
    return $result
}

# SPICE lines of one B-source, the emf of every tone summed
proc multitone::lines {options} {
    set name [dict get $options -name]
    if {![regexp -nocase {^b\S*$} $name]} {
        error "multitone: a B-source's name begins with b, not '$name'"
    }
    foreach side {-plus -minus} {
        if {![regexp {^\S+$} [dict get $options $side]]} {
            error "multitone: '[dict get $options $side]' is not a node name"
        }
    }
    set ramp [dict get $options -ramp]
    if {![string is double -strict $ramp] || $ramp < 0 || $ramp == Inf} {
        error "multitone: the ramp is a time of 0 s or more, not '$ramp'"
    }
    set tones [tones $options]
    set terms [lmap tone $tones {
        lassign $tone frequency amplitude phase
        format "%.10g * sin(2 * pi * %.12g * time + %.10g)" $amplitude $frequency $phase
    }]

    # a ramp holds the emf at zero at the operating point, which coupling capacitors would
    # otherwise charge to the sum's value at time zero and carry into the run
    if {$ramp > 0} {
        set head "[format {min(time / %.6g, 1)} $ramp] * ("
        set tail ")"
    } else {
        set head ""
        set tail ""
    }
    set low [lindex $tones 0 0]
    set high [lindex $tones end 0]
    set lines [list [format "* %d tones %.6g MHz apart, %.6g to %.6g MHz, %.6g dBm available from %.6g ohm, seed %d" \
        [llength $tones] [expr {[dict get $options -spacing] / 1e6}] [expr {$low / 1e6}] [expr {$high / 1e6}] \
        [dict get $options -power] [dict get $options -source] [dict get $options -seed]]]
    lappend lines "$name [dict get $options -plus] [dict get $options -minus] v = $head[lindex $terms 0] +"
    foreach term [lrange $terms 1 end-1] {
        lappend lines "+ $term +"
    }
    if {[llength $terms] > 1} {
        lappend lines "+ [lindex $terms end]$tail"
    } else {
        lset lines end [string range [lindex $lines end] 0 end-2]$tail
    }
    return [join $lines \n]
}

proc multitone::main {arguments} {
    variable usage
    variable defaults
    puts [lines [wave::options $arguments $defaults $usage]]
}

if {[info script] eq $::argv0} {
    wave::run multitone::main
}
