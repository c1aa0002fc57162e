source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval datasheet {
    variable usage "datasheet.tcl RUNS -corners C1,C2,... ?-out DIR? ?-detector BENCH? ?-acpr DIR? ?-low HZ? ?-high HZ?"
    variable defaults {-corners "" -out doc -detector test -acpr build/acpr_sweep -low 0.1e9 -high 12e9}
    variable colours {#1f4e9c #c0392b #27864a #8e44ad #d68910 #555555}
}

# a header of column names, rows of numbers, then "name = value" figures: the rows as dicts
proc datasheet::table {path required} {
    set text [deck::slurp $path "the table"]
    set lines [split [string trimright $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names] || [lsearch -not -regexp $names {^[A-Za-z_]\w*$}] >= 0} {
        error "datasheet: '$path' does not start with a header of column names"
    }
    foreach name $required {
        if {$name ni $names} {
            error "datasheet: '$path' has no column '$name'"
        }
    }
    set count [llength $names]
    set rows {}
    set figures 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^\s*[A-Za-z_]\w*\s*=} $line]} {
            set figures 1
            continue
        }
        if {$figures} {
            error "datasheet: '$path' line $number follows the figures but is not one: '$line'"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "datasheet: '$path' line $number has [llength $values] fields, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "datasheet: '$path' line $number: '$value' is not a number"
            }
        }
        set row [dict create]
        foreach name $names value $values {
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "datasheet: '$path' holds [llength $rows] table rows, not two or more"
    }
    return $rows
}

# per drive level: input and output power, gain, phase change from the lowest level and PAE
proc datasheet::drive {rows} {
    set lowest [dict get [lindex $rows 0] phase_deg]
    set previous -Inf
    set result {}
    set level 0
    foreach row $rows {
        incr level
        foreach name {pin_dbm pout_dbm gain_db phase_deg pdc_mw} {
            set $name [dict get $row $name]
        }
        if {$pin_dbm <= $previous} {
            error "datasheet: drive levels do not rise at level $level"
        }
        if {$pdc_mw <= 0} {
            error "datasheet: supply power at level $level is $pdc_mw mW"
        }
        set pae [expr {100 * (10 ** ($pout_dbm / 10.0) - 10 ** ($pin_dbm / 10.0)) / $pdc_mw}]
        lappend result [dict create pin_dbm $pin_dbm pout_dbm $pout_dbm gain_db $gain_db \
            ampm_deg [wave::fold [expr {$phase_deg - $lowest}]] pae_pct $pae]
        set previous $pin_dbm
    }
    return $result
}

# |S11|, |S21| and |S22| in dB over [low, high], from a sweep that covers it
proc datasheet::sparameters {data low high} {
    set frequencies [dict get $data frequency]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $low * (1 + 1e-6) || $last < $high * (1 - 1e-6)} {
        error "datasheet: the sweep runs from [format %.4g $first] to [format %.4g $last] Hz,\
            not over [format %.4g $low] to [format %.4g $high] Hz"
    }
    set rows {}
    set index -1
    foreach frequency $frequencies {
        incr index
        if {$frequency < $low * (1 - 1e-6) || $frequency > $high * (1 + 1e-6)} {
            continue
        }
        set row [dict create frequency_ghz [expr {$frequency / 1e9}]]
        foreach name {s11 s21 s22} {
            set magnitude [expr {hypot([lindex [dict get $data ${name}r] $index], [lindex [dict get $data ${name}i] $index])}]
            if {$magnitude <= 0} {
                error "datasheet: $name is zero at $frequency Hz"
            }
            dict set row ${name}_db [expr {20 * log10($magnitude)}]
        }
        lappend rows $row
    }
    return $rows
}

# readings for a log axis, so each must be above zero
proc datasheet::detector {rows} {
    set level 0
    foreach row $rows {
        incr level
        set reading [dict get $row reading_mv]
        if {$reading <= 0} {
            error "datasheet: the detector reads $reading mV at level $level"
        }
    }
    return $rows
}

# a datablock, sorted on its first column so that each curve runs left to right
proc datasheet::block {name rows columns} {
    set lines [list "\$$name << EOD"]
    foreach row [lsort -real -index 0 [lmap row $rows {lmap column $columns {dict get $row $column}}]] {
        lappend lines [join [lmap value $row {format %.6g $value}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

# one curve a corner, each its own colour
proc datasheet::curves {corners block x y {axes x1y1} {style linespoints}} {
    set index 0
    set curves {}
    foreach corner $corners {
        incr index
        lappend curves "\$${block}_$index using $x:$y axes $axes with $style linestyle $index title '$corner'"
    }
    return [join $curves ", \\\n    "]
}

proc datasheet::script {corners series options} {
    variable colours
    set out [dict get $options -out]
    set lines [list "# generated by tools/datasheet.tcl from [dict get $options runs]" \
        "set terminal pngcairo size 640,420 font 'DejaVu Sans,10' noenhanced" \
        "set label 99 'generated by tools/datasheet.tcl' at screen 0.995, 0.985 right font ',7' textcolor rgb '#808080'" \
        "set grid" "set key top left Left reverse box opaque" "set tics out nomirror" "set border 3"]
    set index 0
    foreach corner $corners {
        incr index
        lappend lines "set linestyle $index linecolor rgb '[lindex $colours [expr {($index - 1) % [llength $colours]}]]'\
            linewidth 1.5 pointtype 7 pointsize 0.6"
        set data [dict get $series $corner]
        lappend lines [block drive_$index [dict get $data drive] {pin_dbm pout_dbm gain_db ampm_deg}] \
            [block pae_$index [dict get $data drive] {pout_dbm pae_pct}] \
            [block sp_$index [dict get $data sp] {frequency_ghz s11_db s21_db s22_db}] \
            [block detector_$index [dict get $data detector] {pout_dbm reading_mv}] \
            [block acpr_$index [dict get $data acpr] {backoff_db acpr_dbc}]
    }

    # output power and gain
    lappend lines "set output '$out/datasheet_gain.png'" \
        "set multiplot layout 1,2" \
        "set xlabel 'Input power (dBm)'" \
        "set ylabel 'Output power (dBm)'" \
        "plot [curves $corners drive 1 2]" \
        "set ylabel 'Gain (dB)'" \
        "set key bottom left" \
        "plot [curves $corners drive 1 3]" \
        "unset multiplot" "set key top left"

    # am-pm
    lappend lines "set output '$out/datasheet_ampm.png'" \
        "set ylabel 'AM-PM from the lowest level (deg)'" \
        "plot [curves $corners drive 1 4]"

    # pae
    lappend lines "set output '$out/datasheet_pae.png'" \
        "set xlabel 'Output power (dBm)'" \
        "set ylabel 'PAE (%)'" \
        "plot [curves $corners pae 1 2]"

    # s-parameters: transmission, then the two reflections with one dash each
    set reflections {}
    set index 0
    foreach corner $corners {
        incr index
        lappend reflections "\$sp_$index using 1:2 with lines linestyle $index title '$corner'" \
            "\$sp_$index using 1:4 with lines linestyle $index dashtype 2 notitle"
    }
    lappend lines "set output '$out/datasheet_sparam.png'" \
        "set multiplot layout 1,2" \
        "set xrange \[0:[expr {[dict get $options -high] / 1e9}]\]" \
        "set xlabel 'Frequency (GHz)'" \
        "set ylabel '|S21| (dB)'" \
        "set key bottom center" \
        "plot [curves $corners sp 1 3 x1y1 lines]" \
        "set ylabel '|S11|, |S22| (dB)'" \
        "set key bottom right" \
        "plot [join $reflections ", \\\n    "], \\\n\
            keyentry with lines linecolor rgb 'black' title '|S11|', \\\n\
            keyentry with lines linecolor rgb 'black' dashtype 2 title '|S22|'" \
        "unset multiplot" "set key top left" "set autoscale x"

    # detector
    lappend lines "set output '$out/datasheet_detector.png'" \
        "set xlabel 'Output power (dBm)'" \
        "set ylabel 'DETREF - DET (mV)'" \
        "set logscale y" "set autoscale yfix" "set offsets 0, 0, graph 0.05, graph 0.05" "set ytics (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)" \
        "plot [curves $corners detector 1 2]" \
        "unset logscale y" "set autoscale y" "set offsets" "set ytics autofreq"

    # acpr
    lappend lines "set output '$out/datasheet_acpr.png'" \
        "set xlabel 'Back-off (dB)'" \
        "set ylabel 'ACPR (dBc)'" \
        "set key top right" \
        "plot [curves $corners acpr 1 2]" \
        "unset output"
    return [join $lines \n]\n
}

proc datasheet::main {arguments} {
    variable usage
    variable defaults
    lassign [wave::command $arguments $defaults $usage] runs options
    dict set options runs $runs
    set corners [split [dict get $options -corners] ,]
    if {[lsearch $corners ""] >= 0 || [llength [lsort -unique $corners]] != [llength $corners]} {
        error "datasheet: -corners '[dict get $options -corners]' names an empty or repeated corner"
    }
    set bench [dict get $options -detector]

    set series [dict create]
    foreach corner $corners {
        set drive [table [file join $runs spec drive $corner post.log] {pin_dbm pout_dbm phase_deg pdc_mw gain_db}]
        set sp [wave::load [file join $runs spec sp $corner sp.dat] {s11r s11i s21r s21i s22r s22i} frequency]
        set detector [table [file join $runs spec $bench $corner post.log] {pout_dbm reading_mv}]
        dict set series $corner [dict create \
            drive [drive $drive] \
            sp [sparameters $sp [dict get $options -low] [dict get $options -high]] \
            detector [detector $detector] \
            acpr [table [file join [dict get $options -acpr] $corner.txt] {backoff_db acpr_dbc}]]
    }

    # the script beside the runs, so a plot can be remade or changed by hand
    set out [dict get $options -out]
    file mkdir $out
    set path [file join $runs datasheet.gp]
    set channel [open $path w]
    puts -nonewline $channel [script $corners $series $options]
    close $channel
    set names {gain ampm pae sparam detector acpr}
    foreach name $names {
        file delete [file join $out datasheet_$name.png]
    }
    if {[catch {exec gnuplot $path} message]} {
        error "datasheet: gnuplot failed on '$path': $message"
    }
    foreach name $names {
        set png [file join $out datasheet_$name.png]
        if {![file exists $png] || [file size $png] == 0} {
            error "datasheet: gnuplot wrote no '$png'"
        }
        puts [format "%s  %d bytes" $png [file size $png]]
    }
}

if {[info script] eq $::argv0} {
    wave::run datasheet::main
}
