set here [file dirname [info script]]
source [file join $here wave.tcl]
source [file join $here deck.tcl]
source [file join $here fit.tcl]
source [file join $here extract.tcl]

namespace eval model {
    variable usage "model.tcl -header FILE -netlist FILE -dir DIR ?-frequency HZ? ?-levels N? ?-cycles N? ?-settle S?"
    variable defaults {-header "" -netlist "" -dir "" -frequency 2.4e9 -levels 8 -cycles 8 -settle 20e-9}
    variable benches [file normalize [file join [file dirname [info script]] .. benches]]
}

# a fixture with the corner's header, the cells and the generated lines ahead of it, run in dir
proc model::run {name fixture generated options} {
    set dir [dict get $options -dir]
    set lines [list "$name: [file tail $fixture] at this corner" \
        ".include [file normalize [dict get $options -header]]" \
        ".include [file normalize [dict get $options -netlist]]" \
        {*}$generated {*}[deck::fixture $fixture keep] .end]
    set path [file join $dir $name.sp]
    deck::write $path [join $lines \n]
    deck::simulate $path $dir $name.log
}

# per level the phasors of the half-differential port voltages and currents, {re im} each
proc model::phasors {path options} {
    set data [wave::load $path {env v1 i1 v2 i2}]
    set times [dict get $data time]
    set frequency [dict get $options -frequency]
    set levels {}
    foreach step [wave::windows $data $options] {
        lassign $step t0 t1
        set level {}
        foreach name {v1 i1 v2 i2} {
            lassign [wave::fundamental $times [dict get $data $name] $frequency $t0 $t1] amplitude phase
            dict set level $name [deck::polar $amplitude $phase]
        }
        lappend levels $level
    }
    return $levels
}

# small-signal y-parameters of both blocks from the two ac runs
proc model::admittances {dir} {
    set result {}
    foreach {file ports} {forward.dat {11 21} reverse.dat {12 22}} {
        set data [wave::load [file join $dir $file] {} frequency]
        foreach block {pre out} {
            foreach port $ports {
                set re [lindex [dict get $data ${block}${port}_re] 0]
                set im [lindex [dict get $data ${block}${port}_im] 0]
                dict set result $block y$port [list $re $im]
            }
        }
    }
    return $result
}

# large-signal input and forward admittance at each level, the linear reverse and output parts
# taken off with the small-signal y12 and y22
proc model::describe {levels y12 y22} {
    set rows {}
    foreach level $levels {
        dict with level {
            set y11 [deck::cdiv [deck::csub $i1 [deck::cmul $y12 $v2]] $v1]
            set y21 [deck::cdiv [deck::csub $i2 [deck::cmul $y22 $v2]] $v1]
            lappend rows [dict create amplitude [deck::cabs $v1] y11 $y11 y21 $y21]
        }
    }
    return $rows
}

# the model's coefficients from the described levels
proc model::coefficients {rows y12 y22 frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set amplitudes [lmap row $rows {dict get $row amplitude}]
    set result {}
    foreach {port conductance charge} {y11 {gin1 gin3 gin5} {cin0 cin2 cin4} y21 {gm1 gm3 gm5} {cm0 cm2 cm4}} {
        set real [lmap row $rows {lindex [dict get $row $port] 0}]
        set imaginary [lmap row $rows {expr {[lindex [dict get $row $port] 1] / $omega}}]
        foreach name $conductance value [fit::odd $amplitudes $real] {
            dict set result $name $value
        }
        foreach name $charge value [fit::charge $amplitudes $imaginary] {
            dict set result $name $value
        }
    }
    dict set result gr [lindex $y12 0]
    dict set result cr [expr {[lindex $y12 1] / $omega}]
    dict set result gout [lindex $y22 0]
    dict set result cout [expr {[lindex $y22 1] / $omega}]
    return $result
}

# largest error of the fitted first harmonic against the described levels, relative to y at
# the lowest level
proc model::residual {rows coefficients frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set worst 0.0
    foreach port {y11 y21} names {{gin1 gin3 gin5 cin0 cin2 cin4} {gm1 gm3 gm5 cm0 cm2 cm4}} {
        lassign [lmap name $names {dict get $coefficients $name}] g1 g3 g5 c0 c2 c4
        set scale [deck::cabs [dict get [lindex $rows 0] $port]]
        foreach row $rows {
            set a [dict get $row amplitude]
            set fitted [list [fit::harmonic [list $g1 $g3 $g5] $a] \
                [expr {$omega * ($c0 + $c2 * $a ** 2 / 4 + $c4 * $a ** 4 / 8)}]]
            set error [deck::cabs [deck::csub $fitted [dict get $row $port]]]
            set worst [expr {max($worst, $error / $scale)}]
        }
    }
    return $worst
}

proc model::card {name coefficients} {
    set pairs [lmap {key value} $coefficients {format "%s=%.6e" $key $value}]
    return ".model $name thrum_stage [join $pairs { }]"
}

# a linear admittance as a model card
proc model::admittance {name y frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    return [card $name [list gin1 [lindex $y 0] cin0 [expr {[lindex $y 1] / $omega}]]]
}

# the fit at this corner: small-signal runs, then each block under stepped drive
proc model::fit {options} {
    variable benches
    set dir [dict get $options -dir]
    set frequency [dict get $options -frequency]

    run model_ac [file join $benches model_ac.sp] {} $options
    set small [admittances $dir]

    # predriver, loaded by the output stage's small-signal input
    set generated [list [admittance cg_input [dict get $small out y11] $frequency]]
    run model_pre [file join $benches model_pre.sp] $generated $options
    set levels [phasors [file join $dir pre.dat] $options]
    set y12 [dict get $small pre y12]
    set y22 [dict get $small pre y22]
    set pre [describe $levels $y12 $y22]
    set result [dict create pre [coefficients $pre $y12 $y22 $frequency]]
    dict set result pre_rows $pre
    dict set result pre_residual [residual $pre [dict get $result pre] $frequency]

    # output stage, driven by the predriver's norton current at the same levels
    set generated [list [admittance pre_output $y22 $frequency]]
    set k 0
    foreach row $pre level $levels {
        incr k
        set current [deck::cabs [deck::cmul [dict get $row y21] [dict get $level v1]]]
        lappend generated [format ".param i%d=%.6e" $k $current]
    }
    run model_out [file join $benches model_out.sp] $generated $options
    set levels [phasors [file join $dir out.dat] $options]
    set y12 [dict get $small out y12]
    set y22 [dict get $small out y22]
    set out [describe $levels $y12 $y22]
    dict set result out [coefficients $out $y12 $y22 $frequency]
    dict set result out_rows $out
    dict set result out_residual [residual $out [dict get $result out] $frequency]
    dict set result small $small
    return $result
}

# phase change from the lowest level at an input power, through the four levels around it
proc model::phase_at {rows pin} {
    set k 1
    while {$k < [llength $rows] - 1 && [dict get [lindex $rows $k] pin_dbm] < $pin} {
        incr k
    }
    set low [expr {max(0, min($k - 2, [llength $rows] - 4))}]
    set window [lrange $rows $low [expr {$low + 3}]]
    set start [dict get [lindex $rows 0] phase_deg]
    return [wave::through $pin [lmap row $window {dict get $row pin_dbm}] \
        [lmap row $window {wave::fold [expr {[dict get $row phase_deg] - $start}]}]]
}

# the stepped drive on the model, then on the transistors
proc model::compare {fitted options} {
    variable benches
    set dir [dict get $options -dir]
    set settings [list -levels [dict get $options -levels] -frequency [dict get $options -frequency] \
        -cycles [dict get $options -cycles] -settle [dict get $options -settle] -source 50 -load 50 -backoff 20]

    set generated [list [card pre_side [dict get $fitted pre]] [card out_side [dict get $fitted out]]]
    deck::write [file join $dir model.cards.spice] [join $generated \n]
    run model_drive [file join $benches model_drive.sp] $generated $options
    set data [wave::load [file join $dir model_drive.dat] {env emf out}]
    file rename -force [file join $dir model_drive.dat] [file join $dir model_full.dat]
    set rows [extract::levels $data $settings]
    set model [extract::summary $rows $settings]

    # each nonlinear term's share of the phase at P1dB, the model run again with that term linear
    # and its phase read at the same drive
    set shares {}
    foreach {label block names} {
        pre_input_charge pre {cin2 cin4} pre_input_conductance pre {gin3 gin5} pre_forward_charge pre {cm2 cm4}
        out_input_charge out {cin2 cin4} out_input_conductance out {gin3 gin5} out_forward_charge out {cm2 cm4}
    } {
        set reduced $fitted
        foreach name $names {
            dict set reduced $block $name 0.0
        }
        set generated [list [card pre_side [dict get $reduced pre]] [card out_side [dict get $reduced out]]]
        run model_$label [file join $benches model_drive.sp] $generated $options
        set data [wave::load [file join $dir model_drive.dat] {env emf out}]
        file rename -force [file join $dir model_drive.dat] [file join $dir model_$label.dat]
        set without [phase_at [extract::levels $data $settings] [dict get $model ip1db_dbm]]
        dict set shares $label [expr {[dict get $model phase_p1db_deg] - $without}]
    }

    run drive [file join $benches drive.sp] {} $options
    set data [wave::load [file join $dir drive.dat] {env emf out pdc}]
    set transistors [extract::summary [extract::levels $data $settings] $settings]
    return [list $rows $model $transistors $shares]
}

proc model::main {arguments} {
    variable usage
    variable defaults
    set options [wave::options $arguments $defaults $usage]
    foreach name {-header -netlist} {
        if {![file readable [dict get $options $name]]} {
            error "model: cannot read [dict get $options $name]"
        }
    }
    dict set options -dir [file normalize [dict get $options -dir]]

    set fitted [fit $options]
    lassign [compare $fitted $options] rows model transistors shares

    foreach block {pre out} {
        puts "$block: amplitude_v  y11_re  y11_im  y21_re  y21_im"
        foreach row [dict get $fitted ${block}_rows] {
            dict with row {
                puts [format "  %.4g  %.4g  %.4g  %.4g  %.4g" $amplitude {*}$y11 {*}$y21]
            }
        }
        puts "  [card ${block}_side [dict get $fitted $block]]"
    }
    extract::report $rows $model
    dict for {label share} $shares {
        puts [format "share_%s_deg = %.4g" $label $share]
    }
    puts [format "fit_residual = %.4g" [expr {max([dict get $fitted pre_residual], [dict get $fitted out_residual])}]]
    foreach name {gain_ss_db op1db_dbm ampm_deg phase_p1db_deg} {
        puts [format "transistor_%s = %.6g" $name [dict get $transistors $name]]
    }
    foreach name {gain_ss_db op1db_dbm ampm_deg} label {gain_db op1db_dbm ampm_deg} {
        puts [format "model_%s = %.6g" $label [dict get $model $name]]
    }
    puts [format "gain_err_db = %.4g" [expr {abs([dict get $model gain_ss_db] - [dict get $transistors gain_ss_db])}]]
    puts [format "op1db_err_db = %.4g" [expr {abs([dict get $model op1db_dbm] - [dict get $transistors op1db_dbm])}]]
    puts [format "ampm_err_deg = %.4g" [expr {abs([dict get $model phase_p1db_deg] - [dict get $transistors phase_p1db_deg])}]]
}

if {[info script] eq $::argv0} {
    wave::run model::main
}
