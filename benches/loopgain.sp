loopgain: whole driver at its operating point without RF, around the bias loops that tools/loopgain.tcl breaks
.include spice/coils.spice
.include spice/thrum_top.spice
.include benches/socket.spice

vdd vdd 0 {vdd}
ven enable 0 {vdd}
vtest test 0 0
rsource rfin 0 50
rload rfout 0 50
.end
