set here [file dirname [info script]]
source [file join $here model.tcl]
source [file join $here multitone.tcl]
source [file join $here acpr.tcl]

namespace eval acprbench {
    variable usage "acprbench.tcl -header FILE -netlist FILE -dir DIR ?-backoff DB? ?-table DB,DB,..? ?-tones N? ?-spacing HZ? ?-seed N? ?-settled DB?"
    variable defaults {-header "" -netlist "" -dir "" -backoff 6 -table 6 -tones 20 -spacing 5e6 -seed 1 -settled 0.1
        -frequency 2.4e9 -levels 8 -cycles 8 -settle 20e-9}
}

# the model under the multitone at one back-off from its own P1dB, by its small-signal gain
proc acprbench::point {backoff fitted model options} {
    set dir [dict get $options -dir]
    set power [expr {[dict get $model op1db_dbm] - $backoff - [dict get $model gain_ss_db]}]
    set tones [dict create -name bsource -plus emf -minus 0 -power $power -source 50 \
        -tones [dict get $options -tones] -spacing [dict get $options -spacing] \
        -frequency [dict get $options -frequency] -seed [dict get $options -seed] -ramp 0]
    set generated [list [model::card pre_side [dict get $fitted pre]] [model::card out_side [dict get $fitted out]] \
        [multitone::lines $tones]]
    set name [format "model_acpr_%g" $backoff]
    model::run $name [file join $model::benches model_acpr.sp] $generated $options
    set data [wave::load [file join $dir acpr.dat] {out}]
    file rename -force [file join $dir acpr.dat] [file join $dir $name.dat]

    # a settled run repeats every period, so a window ending 40 ns earlier must read the same
    set plan [dict merge $tones [dict create -column out -load 50 -step auto -end last]]
    set result [acpr::measure $data $plan]
    dict set plan -end [expr {[lindex [dict get $data time] end] - 40e-9}]
    set early [acpr::measure $data $plan]
    set drift [expr {abs([dict get $result acpr_dbc] - [dict get $early acpr_dbc])}]
    if {$drift > [dict get $options -settled]} {
        error [format "acprbench: at %g dB back-off ACPR moved %.3f dB over the last 40 ns, so the run has not settled" $backoff $drift]
    }
    dict set result pin_dbm $power
    return $result
}

proc acprbench::main {arguments} {
    variable usage
    variable defaults
    set options [wave::options $arguments $defaults $usage]
    dict set options -dir [file normalize [dict get $options -dir]]
    set backoffs [list [dict get $options -backoff]]
    foreach value [split [dict get $options -table] ,] {
        if {[string trim $value] ne ""} {
            lappend backoffs [string trim $value]
        }
    }
    foreach value $backoffs {
        if {![string is double -strict $value] || $value < 0} {
            error "acprbench: a back-off is a number of dB of 0 or more, not '$value'"
        }
    }

    set fitted [model::fit $options]
    set settings [list -levels [dict get $options -levels] -frequency [dict get $options -frequency] \
        -cycles [dict get $options -cycles] -settle [dict get $options -settle] -source 50 -load 50 -backoff 20]
    set generated [list [model::card pre_side [dict get $fitted pre]] [model::card out_side [dict get $fitted out]]]
    model::run model_drive [file join $model::benches model_drive.sp] $generated $options
    set data [wave::load [file join [dict get $options -dir] model_drive.dat] {env emf out}]
    set model [extract::summary [extract::levels $data $settings] $settings]

    set rows {}
    foreach backoff [lsort -real -unique $backoffs] {
        lappend rows [list $backoff [point $backoff $fitted $model $options]]
    }
    set table [list "backoff_db  pin_dbm  pout_dbm  acpr_dbc  lower_dbc  upper_dbc"]
    foreach pair $rows {
        lassign $pair backoff result
        lappend table [format "%g  %.3f  %.3f  %.2f  %.2f  %.2f" $backoff [dict get $result pin_dbm] \
            [dict get $result pout_dbm] [dict get $result acpr_dbc] [dict get $result lower_dbc] [dict get $result upper_dbc]]
        if {$backoff == [dict get $options -backoff]} {
            set chosen $result
        }
    }
    deck::write [file join [dict get $options -dir] acpr_table.txt] [join $table \n]
    puts [join $table \n]
    puts [format "model_op1db_dbm = %.4g" [dict get $model op1db_dbm]]
    puts [format "model_gain_db = %.4g" [dict get $model gain_ss_db]]
    puts [format "pout_dbm = %.4g" [dict get $chosen pout_dbm]]
    puts [format "acpr_dbc = %.4g" [dict get $chosen acpr_dbc]]
}

if {[info script] eq $::argv0} {
    wave::run acprbench::main
}
