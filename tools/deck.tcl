namespace eval deck {}

proc deck::slurp {path what} {
    if {![file readable $path]} {
        error "deck: cannot read $what '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# netlist lines with continuations joined
proc deck::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# a bench deck's lines after its title and up to .end, each include made absolute
proc deck::fixture {path {control refuse}} {
    set text [slurp $path "the fixture"]
    set lines {}
    foreach line [lrange [lines $text] 1 end] {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            break
        }
        if {$control ne "keep" && [regexp -nocase {^\s*\.control} $line]} {
            error "deck: the fixture '$path' has a control section of its own"
        }
        if {[regexp -nocase {^\s*(\.include|\.inc)\s+(\S+)\s*$} $line -> keyword file]} {
            set file [string trim $file {"'}]
            if {![file readable $file]} {
                error "deck: the fixture '$path' includes '$file', which cannot be read"
            }
            set line "$keyword [file normalize $file]"
        }
        lappend lines $line
    }
    return $lines
}

# a failed operating point silently becomes a transient one, which is no operating point
proc deck::check {path} {
    set text [slurp $path "the ngspice log"]
    set row 0
    foreach line [split $text \n] {
        incr row
        foreach pattern {{Transient op} {^\s*error} {aborted} {no such vector} {too small} {failed}} {
            if {[regexp -nocase $pattern $line]
                    && ![regexp -nocase {gmin stepping failed|gmin step failed} $line]} {
                error "deck: '$path' line $row: [string trim $line]"
            }
        }
    }
}

# one batch run in dir, its log beside the deck
proc deck::simulate {deck dir log} {
    if {[auto_execok ngspice] eq ""} {
        error "deck: ngspice is not on the path"
    }
    if {![info exists ::env(SPICE_USERINIT_DIR)]
            || ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "deck: no .spiceinit in SPICE_USERINIT_DIR, so the kit's scale would be unset"
    }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$status} {
        error "deck: ngspice failed on $deck: $message"
    }
    check [file join $dir $log]
}

# complex numbers as {re im}
proc deck::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc deck::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "deck: division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc deck::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc deck::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc deck::polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

proc deck::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}
