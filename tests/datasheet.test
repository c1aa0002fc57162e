package require tcltest 2.5
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]
source [file join $here .. tools datasheet.tcl]

set required {pin_dbm pout_dbm phase_deg pdc_mw gain_db}

# the head of a drive post.log: pin 0 dBm (1 mW) to pout 10 dBm (10 mW) on 45 mW is 20%
set drive "level  pin_dbm  pout_dbm  phase_deg  pdc_mw  gain_db  avg_iout_ma
1  -20  -5  126.5  30  15  4.9
2  0  10  127.25  45  10  14
3  3  12  125  60  9  18
op1db_dbm = 8.5
pae_pct = 14.2
"

proc columns {rows names} {
    lmap row $rows {lmap name $names {format %.2f [dict get $row $name]}}
}

test datasheet-1 {a drive table read right, figures after it left out} -body {
    set rows [datasheet::table [makeFile $drive post.log] $::required]
    list [llength $rows] [dict get [lindex $rows 2] avg_iout_ma] [dict get [lindex $rows 1] pdc_mw]
} -result {3 18 45}

test datasheet-2 {PAE per level from pout, pin and that level's supply power} -body {
    set rows [datasheet::drive [datasheet::table [makeFile $drive post.log] $::required]]
    columns $rows {pin_dbm pae_pct}
} -result {{-20.00 1.02} {0.00 20.00} {3.00 23.09}}

test datasheet-3 {AM-PM from the phase at the lowest level, sign kept} -body {
    columns [datasheet::drive [datasheet::table [makeFile $drive post.log] $::required]] ampm_deg
} -result {0.00 0.75 -1.50}

test datasheet-4 {AM-PM across the fold at 180 deg} -body {
    set rows [list [dict create pin_dbm -20 pout_dbm -5 gain_db 15 phase_deg 179 pdc_mw 30] \
        [dict create pin_dbm -10 pout_dbm 5 gain_db 15 phase_deg -179 pdc_mw 30]]
    columns [datasheet::drive $rows] ampm_deg
} -result {0.00 2.00}

test datasheet-5 {a missing column fails and names it} -body {
    datasheet::table [makeFile "level  pin_dbm  pout_dbm  phase_deg  gain_db\n1  -20  -5  126  15\n2  0  10  127  10\n" post.log] $::required
} -returnCodes error -match glob -result {datasheet: '*post.log' has no column 'pdc_mw'}

test datasheet-6 {a row short of a field fails} -body {
    datasheet::table [makeFile [string map {"2  0  10  127.25  45" "2  0  10  45"} $drive] post.log] $::required
} -returnCodes error -match glob -result {*line 3 has 6 fields, not 7}

test datasheet-7 {a field that is no number fails} -body {
    datasheet::table [makeFile [string map {127.25 nan} $drive] post.log] $::required
} -returnCodes error -match glob -result {*line 3: 'nan' is not a number}

test datasheet-8 {a row after the figures fails} -body {
    datasheet::table [makeFile "${drive}4  5  13  124  70  8  20\n" post.log] $::required
} -returnCodes error -match glob -result {*line 7 follows the figures*}

test datasheet-9 {a file without a header fails} -body {
    datasheet::table [makeFile [join [lrange [split $drive \n] 1 end] \n] post.log] $::required
} -returnCodes error -match glob -result {*does not start with a header*}

test datasheet-10 {a table of one row fails} -body {
    datasheet::table [makeFile "backoff_db pout_dbm acpr_dbc\n6 2.5 -31\n" tt.txt] {backoff_db acpr_dbc}
} -returnCodes error -match glob -result {*holds 1 table rows*}

test datasheet-11 {a missing file fails and names it} -body {
    datasheet::table [file join [temporaryDirectory] nothing tt.txt] {backoff_db acpr_dbc}
} -returnCodes error -match glob -result {deck: cannot read the table '*nothing/tt.txt'}

test datasheet-12 {an acpr sweep read right} -body {
    set rows [datasheet::table [makeFile "backoff_db pout_dbm acpr_dbc\n0 8.5 -21\n6 2.5 -31.5\n" tt.txt] {backoff_db acpr_dbc}]
    columns $rows {backoff_db acpr_dbc}
} -result {{0.00 -21.00} {6.00 -31.50}}

test datasheet-13 {drive levels that do not rise fail} -body {
    datasheet::drive [datasheet::table [makeFile [string map {"3  3  12" "3  -1  12"} $drive] post.log] $::required]
} -returnCodes error -result {datasheet: drive levels do not rise at level 3}

test datasheet-14 {no supply power fails} -body {
    datasheet::drive [datasheet::table [makeFile [string map {"127.25  45" "127.25  0"} $drive] post.log] $::required]
} -returnCodes error -result {datasheet: supply power at level 2 is 0 mW}

proc sweep {rows} {
    set path [makeFile {} sp.dat]
    synth::write $path {frequency s11r s11i s12r s12i s21r s21i s22r s22i} $rows
    return [wave::load $path {} frequency]
}

test datasheet-15 {S-parameters in dB, the points outside the band left out} -body {
    set data [sweep {{0.05e9 1 0 0 0 0 0 1 0} {0.1e9 0.1 0 0 0 0 4 0 0.5} {12e9 0 0.01 0 0 0.5 0 1 0} {13e9 1 0 0 0 0 0 1 0}}]
    columns [datasheet::sparameters $data 0.1e9 12e9] {frequency_ghz s11_db s21_db s22_db}
} -result {{0.10 -20.00 12.04 -6.02} {12.00 -40.00 -6.02 0.00}}

test datasheet-16 {a sweep that stops short of the band fails} -body {
    datasheet::sparameters [sweep {{0.1e9 0.1 0 0 0 1 0 0.1 0} {10e9 0.1 0 0 0 1 0 0.1 0}}] 0.1e9 12e9
} -returnCodes error -match glob -result {*runs from 1e+08 to 1e+10 Hz, not over 1e+08 to 1.2e+10 Hz}

test datasheet-17 {a sweep that starts above the band fails} -body {
    datasheet::sparameters [sweep {{0.2e9 0.1 0 0 0 1 0 0.1 0} {12e9 0.1 0 0 0 1 0 0.1 0}}] 0.1e9 12e9
} -returnCodes error -match glob -result {*runs from 2e+08 to 1.2e+10 Hz*}

test datasheet-18 {a detector reading of zero fails} -body {
    set rows [datasheet::table [makeFile "level pout_dbm reading_mv estimate_dbm error_db\n1 -8 14.7 -7.7 0.4\n2 -4 0 -3.7 0.3\n" post.log] {pout_dbm reading_mv}]
    datasheet::detector $rows
} -returnCodes error -result {datasheet: the detector reads 0 mV at level 2}

test datasheet-19 {a detector table without readings fails} -body {
    datasheet::table [makeFile "level pout_dbm estimate_dbm error_db\n1 -8 -7.7 0.4\n2 -4 -3.7 0.3\n" post.log] {pout_dbm reading_mv}
} -returnCodes error -match glob -result {*has no column 'reading_mv'}

cleanupTests
