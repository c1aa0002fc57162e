source [file join [file dirname [info script]] wave.tcl]

namespace eval yield {
    variable usage "yield.tcl DIR -config FILE -corners LIST -samples N -out FILE ?-run COMMAND? ?-note TEXT?"
    variable required {-config -corners -samples -out}
    variable optional {-run "" -note ""}

    # figure, label, unit, and the side that is worst where no row of the configuration sets one
    variable figures {
        sp.gain_db "Small-signal gain at 2.4 GHz" dB least
        sp.gain_band_db "Least gain, 2.400 to 2.4835 GHz" dB least
        drive.op1db_dbm "Output P1dB" dBm least
        drive.ampm_deg "AM-PM to P1dB" deg greatest
        drive.pae_pct "PAE at P1dB" % least
        drive.pdc_mw "Supply power at P1dB" mW greatest
        test.err_db "Test-mode estimate error" dB greatest
        drive.vmax_v "Output-stage device stress" V greatest
        drive.sat_margin_v "Predriver Vds - Vdsat to P1dB" V least
        startup.settle_us "Start-up settling" us greatest
        drive.avg_ipre_ma_p1db "Predriver current at P1dB" mA least
        drive.avg_iout_ma_p1db "Output-stage current at P1dB" mA least
    }
}

# the subset of TOML that signoff's configurations use
proc yield::toml {path} {
    if {![file readable $path]} {
        error "yield: cannot read '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set tables [list [list {} [dict create]]]
    set pending ""
    set number 0
    foreach line $lines {
        incr number
        if {$pending ne ""} {
            append pending " " [uncomment $line]
            if {[depth $pending] > 0} {
                continue
            }
            set line $pending
            set pending ""
        }
        set line [string trim [uncomment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name] || [regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            lappend tables [list $name [dict create]]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key text]} {
            error "yield: '$path' line $number is not a key, value or table: $line"
        }
        if {[depth $text] > 0} {
            set pending $line
            continue
        }
        if {[catch {value $text 0} parsed]} {
            error "yield: '$path' line $number: $parsed"
        }
        lassign $parsed value next
        if {[string trim [string range $text $next end]] ne ""} {
            error "yield: '$path' line $number has more after its value: $line"
        }
        lassign [lindex $tables end] name table
        if {[dict exists $table $key]} {
            error "yield: '$path' line $number sets '$key' twice"
        }
        dict set table $key $value
        lset tables end [list $name $table]
    }
    if {$pending ne ""} {
        error "yield: '$path' ends inside a value"
    }
    return $tables
}

# the text with every quoted character blanked, so that # and brackets inside strings do not count
proc yield::unquoted {text} {
    set plain ""
    set quote ""
    for {set i 0} {$i < [string length $text]} {incr i} {
        set c [string index $text $i]
        if {$quote ne ""} {
            if {$c eq "\\" && $quote eq "\""} {
                append plain "  "
                incr i
                continue
            }
            if {$c eq $quote} {
                set quote ""
            }
            append plain " "
        } elseif {$c eq "\"" || $c eq "'"} {
            set quote $c
            append plain " "
        } else {
            append plain $c
        }
    }
    return $plain
}

# the line without its comment, keeping a # inside quotes
proc yield::uncomment {line} {
    set at [string first # [unquoted $line]]
    if {$at < 0} {
        return $line
    }
    return [string range $line 0 $at-1]
}

# open brackets and braces outside quotes
proc yield::depth {text} {
    set plain [unquoted $text]
    set opened [regexp -all {[\[\{]} $plain]
    set closed [regexp -all {[\]\}]} $plain]
    return [expr {$opened - $closed}]
}

# index of the next character that is not a space, from i
proc yield::skip {text i} {
    while {$i < [string length $text] && [string is space [string index $text $i]]} {
        incr i
    }
    if {$i >= [string length $text]} {
        error "a value is missing or not closed"
    }
    return $i
}

# one value from index i: {value next}, arrays as lists and inline tables as dicts
proc yield::value {text i} {
    set i [skip $text $i]
    set rest [string range $text $i end]
    set c [string index $rest 0]
    if {$c eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest whole inner]} {
            error "a string is not closed"
        }
        return [list [subst -nocommands -novariables $inner] [expr {$i + [string length $whole]}]]
    }
    if {$c eq "'"} {
        if {![regexp {^'([^']*)'} $rest whole inner]} {
            error "a string is not closed"
        }
        return [list $inner [expr {$i + [string length $whole]}]]
    }
    if {$c eq "\[" || $c eq "\{"} {
        set close [expr {$c eq "\[" ? "\]" : "\}"}]
        set items {}
        set i [skip $text [expr {$i + 1}]]
        while {[string index $text $i] ne $close} {
            if {$c eq "\{"} {
                if {![regexp {^([A-Za-z0-9_]+)\s*=} [string range $text $i end] whole name]} {
                    error "an inline table has no key at '[string range $text $i end]'"
                }
                lappend items $name
                incr i [string length $whole]
            }
            lassign [value $text $i] item i
            lappend items $item
            set i [skip $text $i]
            set next [string index $text $i]
            if {$next eq ","} {
                set i [skip $text [expr {$i + 1}]]
            } elseif {$next ne $close} {
                error "a list or table is not closed"
            }
        }
        return [list $items [expr {$i + 1}]]
    }
    if {![regexp {^[-+0-9A-Za-z_.:]+} $rest word]} {
        error "'$rest' is not a value"
    }
    set next [expr {$i + [string length $word]}]
    if {$word in {true false}} {
        return [list [expr {$word eq "true"}] $next]
    }
    if {![string is double -strict $word] || [string match -nocase *n* $word]} {
        error "'$word' is not a value"
    }
    return [list $word $next]
}

# every [[spec]] row of a configuration and of the files that it includes, from the project's root
proc yield::specs {path} {
    return [dict get [configuration $path] specs]
}

proc yield::configuration {path {seen {}}} {
    if {$path in $seen} {
        error "yield: '$path' includes itself"
    }
    lappend seen $path
    set tables [toml $path]
    set root [lindex $tables 0 1]
    set rows {}
    set corners {}
    if {[dict exists $root include]} {
        set includes [dict get $root include]
        if {[llength $includes] == 1} {
            set includes [list $includes]
        }
        foreach include $includes {
            set included [configuration $include $seen]
            lappend rows {*}[dict get $included specs]
            lappend corners {*}[dict get $included corners]
        }
    }
    foreach table [lrange $tables 1 end] {
        lassign $table name row
        if {$name eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    error "yield: a row of '$path' has no $key"
                }
            }
            lappend rows $row
        } elseif {$name eq "corner"} {
            if {![dict exists $row name]} {
                error "yield: a corner of '$path' has no name"
            }
            lappend corners [dict get $row name]
        }
    }
    return [dict create specs $rows corners $corners]
}

# the bounds that hold for a figure at a corner at its own supply: rows run at other conditions
# (at) and stretch rows are left out, and the tightest of the rest is taken
proc yield::limits {specs figure corner} {
    set result [dict create rows {}]
    foreach row $specs {
        if {[dict get $row figure] ne $figure || [dict exists $row at]} {
            continue
        }
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            continue
        }
        if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
            continue
        }
        if {[dict exists $row min]} {
            if {![dict exists $result min] || [dict get $row min] > [dict get $result min]} {
                dict set result min [dict get $row min]
            }
        }
        if {[dict exists $row max]} {
            if {![dict exists $result max] || [dict get $row max] < [dict get $result max]} {
                dict set result max [dict get $row max]
            }
        }
        dict lappend result rows [dict get $row name]
    }
    return $result
}

# the worst side of a figure from any of its rows, else the fallback
proc yield::side {specs figure fallback} {
    set sides {}
    foreach row $specs {
        if {[dict get $row figure] eq $figure} {
            if {[dict exists $row min] && "least" ni $sides} {
                lappend sides least
            }
            if {[dict exists $row max] && "greatest" ni $sides} {
                lappend sides greatest
            }
        }
    }
    if {[llength $sides] == 1} {
        return [lindex $sides 0]
    }
    return $fallback
}

# figures printed as "name = number" in a run's logs; a wanted name on a line that does not
# parse fails, and so does one printed twice with two values
proc yield::logs {folder names} {
    set found [dict create]
    foreach log {post.log run.log} {
        set path [file join $folder $log]
        if {![file exists $path]} {
            continue
        }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set number 0
        foreach line $lines {
            incr number
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$} $line -> name rest] || $name ni $names} {
                continue
            }
            set value [lindex [regexp -inline {\S+} $rest] 0]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "yield: '$path' line $number is garbled: $line"
            }
            if {[dict exists $found $name] && [dict get $found $name] != $value} {
                error "yield: '$folder' prints $name twice, as [dict get $found $name] and $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "yield: '$folder' prints no $name"
        }
    }
    return $found
}

# each sample's figures of one bench at one corner, samples 1 to count in order
proc yield::samples {runs bench corner count names} {
    if {![string is integer -strict $count] || $count < 2} {
        error "yield: the sample count must be a whole number of at least 2, not '$count'"
    }
    set base [file join $runs spec $bench]
    set present {}
    foreach folder [glob -nocomplain -types d -directory $base ${corner}_sample_*] {
        if {[regexp "^[quotemeta $corner]_sample_(\\d+)\$" [file tail $folder] -> n]} {
            lappend present [scan $n %d]
        }
    }
    set extra {}
    foreach n $present {
        if {$n < 1 || $n > $count} {
            lappend extra $n
        }
    }
    if {[llength $extra]} {
        error "yield: '$base' holds samples [lsort -integer $extra] of $corner, beyond the $count asked"
    }
    set result {}
    for {set n 1} {$n <= $count} {incr n} {
        set folder [file join $base ${corner}_sample_$n]
        if {![file isdirectory $folder]} {
            error "yield: '$folder' is missing; $corner has [llength $present] of $count samples of $bench"
        }
        lappend result [logs $folder $names]
    }
    return $result
}

proc yield::quotemeta {text} {
    return [regsub -all {[][\\.*+?(){}|^$]} $text {\\&}]
}

# count, mean, sample standard deviation and the worst sample (numbered from 1)
proc yield::statistics {values side} {
    set n [llength $values]
    if {$n < 2} {
        error "yield: $n samples give no sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($n - 1))}]
    set worst [lindex $values 0]
    set where 1
    set index 0
    foreach value $values {
        incr index
        if {($side eq "least" && $value < $worst) || ($side eq "greatest" && $value > $worst)} {
            set worst $value
            set where $index
        }
    }
    if {$side ni {least greatest}} {
        error "yield: the worst side must be least or greatest, not '$side'"
    }
    return [dict create count $n mean $mean sigma $sigma worst $worst sample $where]
}

# samples past the bounds, their numbers, and the mean's distance to the nearer bound in sigma,
# positive inside
proc yield::judge {values stats bounds} {
    set past {}
    set index 0
    foreach value $values {
        incr index
        if {([dict exists $bounds min] && $value < [dict get $bounds min]) ||
            ([dict exists $bounds max] && $value > [dict get $bounds max])} {
            lappend past $index
        }
    }
    set mean [dict get $stats mean]
    set sigma [dict get $stats sigma]
    set distances {}
    if {[dict exists $bounds min]} {
        lappend distances [expr {$mean - [dict get $bounds min]}]
    }
    if {[dict exists $bounds max]} {
        lappend distances [expr {[dict get $bounds max] - $mean}]
    }
    if {![limited $bounds]} {
        return [dict create past $past margin {}]
    }
    set distance [tcl::mathfunc::min {*}$distances]
    if {$sigma > 0} {
        set margin [expr {$distance / $sigma}]
    } elseif {$distance > 0} {
        set margin Inf
    } elseif {$distance < 0} {
        set margin -Inf
    } else {
        set margin 0.0
    }
    return [dict create past $past margin $margin]
}

# the netlist of each cell as the runs' cells.spice files name it; every sample must agree
proc yield::netlists {runs bench corner count} {
    set first ""
    for {set n 1} {$n <= $count} {incr n} {
        set path [file join $runs spec $bench ${corner}_sample_$n cells.spice]
        if {![file readable $path]} {
            error "yield: cannot read '$path', so the netlists of the run are unknown"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set defined [lmap {whole name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {set name}]
        set cells [dict create]
        foreach line [split $text \n] {
            if {[regexp {^\* ([A-Za-z0-9_]+), (.+)$} $line -> cell how] && $cell in $defined} {
                if {![string match "extracted*" $how]} {
                    error "yield: '$path' names an unknown netlist for $cell: $how"
                }
                dict set cells $cell extracted
            } elseif {[regexp {^\* ([A-Za-z0-9_]+)$} $line -> cell] && $cell in $defined && ![dict exists $cells $cell]} {
                dict set cells $cell schematic
            }
        }
        if {![dict size $cells]} {
            error "yield: '$path' names no cell"
        }
        if {$first eq ""} {
            set first $cells
        } elseif {$cells ne $first} {
            error "yield: the samples of $bench at $corner ran different netlists"
        }
    }
    return $first
}

proc yield::limited {bounds} {
    return [expr {[dict exists $bounds min] || [dict exists $bounds max]}]
}

proc yield::number {value {digits 5}} {
    if {$value eq ""} {
        return ""
    }
    if {[string is double -strict $value] && ($value == Inf || $value == -Inf)} {
        return [expr {$value > 0 ? "inf" : "-inf"}]
    }
    return [format %.${digits}g $value]
}

proc yield::bound {bounds} {
    set parts {}
    if {[dict exists $bounds min]} {
        lappend parts ">= [dict get $bounds min]"
    }
    if {[dict exists $bounds max]} {
        lappend parts "<= [dict get $bounds max]"
    }
    if {![llength $parts]} {
        return none
    }
    return [join $parts ", "]
}

# simple reStructuredText table from a header row and rows
proc yield::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    foreach row [linsert $rows 0 $header] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $cells " "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

# one corner: a row of the table for each figure, and the samples past a bound
proc yield::corner {runs corner count specs figures} {
    set benches {}
    foreach {figure label unit fallback} $figures {
        lassign [split $figure .] bench name
        dict lappend benches $bench $name
    }
    set data [dict create]
    dict for {bench names} $benches {
        dict set data $bench [samples $runs $bench $corner $count $names]
    }
    set rows {}
    set misses {}
    foreach {figure label unit fallback} $figures {
        lassign [split $figure .] bench name
        set values [lmap sample [dict get $data $bench] {dict get $sample $name}]
        set stats [statistics $values [side $specs $figure $fallback]]
        set bounds [limits $specs $figure $corner]
        set verdict [judge $values $stats $bounds]
        set past [dict get $verdict past]
        lappend rows [list $label $unit [bound $bounds] [dict get $stats count] \
            [number [dict get $stats mean]] [number [dict get $stats sigma] 3] \
            [number [dict get $stats worst]] [dict get $stats sample] \
            [expr {[limited $bounds] ? [llength $past] : ""}] \
            [number [dict get $verdict margin] 3]]
        foreach n $past {
            lappend misses "$label, sample $n: [lindex $values $n-1] $unit"
        }
    }
    return [list $rows $misses [dict keys $benches]]
}

proc yield::report {runs options figures} {
    set configuration [configuration [dict get $options -config]]
    set specs [dict get $configuration specs]
    set count [dict get $options -samples]
    set corners [split [dict get $options -corners] ,]

    # a run at another supply or temperature is named after its corner, but other rows hold there
    foreach corner $corners {
        if {$corner ni [dict get $configuration corners]} {
            error "yield: '$corner' is not a corner of [dict get $options -config]"
        }
    }
    set sections {}
    set used [dict create]
    foreach corner $corners {
        lassign [corner $runs $corner $count $specs $figures] rows misses benches
        foreach bench $benches {
            set cells [netlists $runs $bench $corner $count]
            dict for {cell how} $cells {
                dict set used $how $cell 1
            }
        }
        set text "$corner\n[string repeat - [expr {max(4, [string length $corner])}]]\n\n"
        append text [table {Figure Unit Limit Count Mean Sigma Worst Sample Past Margin} $rows] \n\n
        if {[llength $misses]} {
            append text "Samples past a limit at $corner:\n\n"
            foreach miss $misses {
                append text "- $miss\n"
            }
        } else {
            append text "No sample is past a limit at $corner.\n"
        }
        lappend sections $text
    }
    return [document $runs $options $used $sections $benches]
}

proc yield::document {runs options used sections benches} {
    set words [list tclsh tools/yield.tcl $runs]
    foreach name {-config -corners -samples -out -run -note} {
        if {[dict exists $options $name] && [dict get $options $name] ne ""} {
            lappend words $name [dict get $options $name]
        }
    }
    set lines [list ".. generated by tools/yield.tcl; do not edit" ".. command: [shell $words]" ""]
    lappend lines "Mismatch yield" "==============" ""
    set run [string trim [dict get $options -run]]
    set text "This file is generated by ``tools/yield.tcl``, with the command in its first lines,"
    if {$run ne ""} {
        append text " from the runs of ``$run``"
    } else {
        append text " from the runs in ``$runs``"
    }
    append text ". Each corner ran [dict get $options -samples] fixed-seed mismatch samples of\
        [words [lmap bench [lsort $benches] {string cat ``$bench``}]]."
    lappend lines {*}[wrap $text] ""
    set note [string trim [dict get $options -note]]
    if {$note ne ""} {
        lappend lines {*}[wrap $note] ""
    }
    set parts {}
    foreach how {extracted schematic} {
        if {[dict exists $used $how]} {
            set cells [lsort [dict keys [dict get $used $how]]]
            set names [words [lmap cell $cells {string cat ``$cell``}]]
            lappend parts [expr {$how eq "extracted" ? "$names from their extracted layouts" : "$names from their schematics"}]
        }
    }
    lappend lines {*}[wrap "Every sample simulated [join $parts " and "], as the runs' cell netlists\
        (``cells.spice``) name them."] ""
    lappend lines {*}[wrap "Each limit is the tightest bound of the ``\[\[spec\]\]`` rows of\
        ``[dict get $options -config]`` and the files that it includes which hold the figure at that\
        corner at its own supply. Rows with their own supply (``at``) and stretch rows are left out.\
        Sigma is the sample standard deviation. The worst sample is the least for a lower limit and\
        the greatest for an upper one. A figure with no row at a corner keeps the side of its rows\
        elsewhere, and the currents, which have no row, show their least sample. Count is the\
        number of samples and Past the number outside the limit. Margin is the distance from the mean to the limit in sigma,\
        positive inside."] ""
    foreach section $sections {
        lappend lines {*}[split [string trimright $section] \n] ""
    }
    return [join $lines \n]
}

proc yield::words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] ", "] and [lindex $items end]"
}

proc yield::wrap {text {width 100}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

# DIR, then options: returns {dir options}
proc yield::command {arguments} {
    variable usage
    variable required
    variable optional
    if {[llength $arguments] < 1 || [llength $arguments] % 2 == 0} {
        error "usage: $usage"
    }
    set options $optional
    foreach {name value} [lrange $arguments 1 end] {
        if {$name ni $required && ![dict exists $optional $name]} {
            error "unknown option '$name'; usage: $usage"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name] || [dict get $options $name] eq ""} {
            error "option $name is required; usage: $usage"
        }
    }
    return [list [lindex $arguments 0] $options]
}

# a command line as a shell reads it
proc yield::shell {words} {
    return [join [lmap word $words {
        expr {[regexp {^[-A-Za-z0-9_./,=+:]+$} $word] ? $word : "'[string map [list ' {'\''}] $word]'"}
    }] " "]
}

proc yield::main {arguments} {
    variable figures
    lassign [command $arguments] runs options
    if {![file isdirectory [file join $runs spec]]} {
        error "yield: '$runs' holds no signoff runs (no spec folder)"
    }
    set text [report $runs $options $figures]
    set channel [open [dict get $options -out] w]
    puts $channel $text
    close $channel
    puts "yield: wrote [dict get $options -out]"
}

if {[info script] eq $::argv0} {
    wave::run yield::main
}
