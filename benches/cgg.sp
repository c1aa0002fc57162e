cgg: gate and drain capacitance of the predriver's devices against bias and swing, at five width ratios

* one inverter of thrum_pre on half the header, self-biased as in the predriver, and copies of
* its devices driven from ideal sources at that operating point
.subckt inverter_probe vdd vhdr swing drive ramp vss wn=300 wp=600 wh=300 cn=5.5
.param nfn={wn / 5} nfp={wp / 5} nfh={wh / 5}

* self-bias copy
xmh vdi vhdr vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w={wh} nf={nfh}
+ ad={int((nfh + 1) / 2) * 1.45} as={int((nfh + 2) / 2) * 1.45} pd={2 * int((nfh + 1) / 2) * 5.29}
+ ps={2 * int((nfh + 2) / 2) * 5.29} nrd={0.29 / wh} nrs={0.29 / wh} sa=0 sb=0 sd=0
xmp d g vdi vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf={nfp}
+ ad={int((nfp + 1) / 2) * 1.45} as={int((nfp + 2) / 2) * 1.45} pd={2 * int((nfp + 1) / 2) * 5.29}
+ ps={2 * int((nfp + 2) / 2) * 5.29} nrd={0.29 / wp} nrs={0.29 / wp} sa=0 sb=0 sd=0
xmn d g vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf={nfn}
+ ad={int((nfn + 1) / 2) * 1.45} as={int((nfn + 2) / 2) * 1.45} pd={2 * int((nfn + 1) / 2) * 5.29}
+ ps={2 * int((nfn + 2) / 2) * 5.29} nrd={0.29 / wn} nrs={0.29 / wn} sa=0 sb=0 sd=0
xrf d g vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xrup g vdi vss sky130_fd_pr__res_high_po w=0.69 l=195
bsupply si vss v = v(vdi)

* gate swing, drain held
bga ga vss v = v(g) + v(swing)
vgan ga gan 0
vgap ga gap 0
bda da vss v = v(d)
xman da gan vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf={nfn}
+ ad={int((nfn + 1) / 2) * 1.45} as={int((nfn + 2) / 2) * 1.45} pd={2 * int((nfn + 1) / 2) * 5.29}
+ ps={2 * int((nfn + 2) / 2) * 5.29} nrd={0.29 / wn} nrs={0.29 / wn} sa=0 sb=0 sd=0
xmap da gap si vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf={nfp}
+ ad={int((nfp + 1) / 2) * 1.45} as={int((nfp + 2) / 2) * 1.45} pd={2 * int((nfp + 1) / 2) * 5.29}
+ ps={2 * int((nfp + 2) / 2) * 5.29} nrd={0.29 / wp} nrs={0.29 / wp} sa=0 sb=0 sd=0

* drain swing, gate held
bgb gb vss v = v(g)
bdb db vss v = v(d) + v(swing)
vdbn db dbn 0
vdbp db dbp 0
xmbn dbn gb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf={nfn}
+ ad={int((nfn + 1) / 2) * 1.45} as={int((nfn + 2) / 2) * 1.45} pd={2 * int((nfn + 1) / 2) * 5.29}
+ ps={2 * int((nfn + 2) / 2) * 5.29} nrd={0.29 / wn} nrs={0.29 / wn} sa=0 sb=0 sd=0
xmbp dbp gb si vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf={nfp}
+ ad={int((nfp + 1) / 2) * 1.45} as={int((nfp + 2) / 2) * 1.45} pd={2 * int((nfp + 1) / 2) * 5.29}
+ ps={2 * int((nfp + 2) / 2) * 5.29} nrd={0.29 / wp} nrs={0.29 / wp} sa=0 sb=0 sd=0

* both swing, the drain in antiphase, with the pair's neutralising caps to the other side
bgc gc vss v = v(g) + v(swing)
vgc gc gcx 0
bdc dc vss v = v(d) + v(drive)
vdc dc dcx 0
bgo go vss v = v(g) - v(swing)
bdo do vss v = v(d) - v(drive)
xmcn dcx gcx vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf={nfn}
+ ad={int((nfn + 1) / 2) * 1.45} as={int((nfn + 2) / 2) * 1.45} pd={2 * int((nfn + 1) / 2) * 5.29}
+ ps={2 * int((nfn + 2) / 2) * 5.29} nrd={0.29 / wn} nrs={0.29 / wn} sa=0 sb=0 sd=0
xmcp dcx gcx si vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf={nfp}
+ ad={int((nfp + 1) / 2) * 1.45} as={int((nfp + 2) / 2) * 1.45} pd={2 * int((nfp + 1) / 2) * 5.29}
+ ps={2 * int((nfp + 2) / 2) * 5.29} nrd={0.29 / wp} nrs={0.29 / wp} sa=0 sb=0 sd=0
xcngate gcx do sky130_fd_pr__cap_mim_m3_1 w={cn} l={cn}
xcndrain dcx go sky130_fd_pr__cap_mim_m3_1 w={cn} l={cn}

* gate ramp, drain held
vgrn ramp grn 0
vgrp ramp grp 0
bdr dr vss v = v(d)
xmrn dr grn vss vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w={wn} nf={nfn}
+ ad={int((nfn + 1) / 2) * 1.45} as={int((nfn + 2) / 2) * 1.45} pd={2 * int((nfn + 1) / 2) * 5.29}
+ ps={2 * int((nfn + 2) / 2) * 5.29} nrd={0.29 / wn} nrs={0.29 / wn} sa=0 sb=0 sd=0
xmrp dr grp si vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w={wp} nf={nfp}
+ ad={int((nfp + 1) / 2) * 1.45} as={int((nfp + 2) / 2) * 1.45} pd={2 * int((nfp + 1) / 2) * 5.29}
+ ps={2 * int((nfp + 2) / 2) * 5.29} nrd={0.29 / wp} nrs={0.29 / wp} sa=0 sb=0 sd=0
.ends

* bias block for vhdr
xbias en vg1 vg2 vhdr vbdet vdd 0 thrum_bias
cvhdr vhdr 0 20f
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

* the predriver's nMOS width, its header width and the side of its Cn; the pMOS at 1 to 3 times
.param wn=400 header=800 cn=6.35
xr10 vdd vhdr swing drive ramp 0 inverter_probe wn={wn} wp={wn} wh={header / 2} cn={cn}
xr15 vdd vhdr swing drive ramp 0 inverter_probe wn={wn} wp={1.5 * wn} wh={header / 2} cn={cn}
xr20 vdd vhdr swing drive ramp 0 inverter_probe wn={wn} wp={2 * wn} wh={header / 2} cn={cn}
xr25 vdd vhdr swing drive ramp 0 inverter_probe wn={wn} wp={2.5 * wn} wh={header / 2} cn={cn}
xr30 vdd vhdr swing drive ramp 0 inverter_probe wn={wn} wp={3 * wn} wh={header / 2} cn={cn}

* nine swings of four cycles each, the drain at the predriver's gain near P1dB in the pair
.param freq=2.4e9 start=1n cycle={1 / freq} dwell={4 / freq} gain=2.1
.param a1=0.01 a2=0.05 a3=0.1 a4=0.15 a5=0.2 a6=0.25 a7=0.3 a8=0.35 a9=0.4
.func at(k) {start + (k - 1) * dwell}
venv env 0 pwl(0 0 {start} 0
+ {at(1) + cycle} {a1} {at(2)} {a1} {at(2) + cycle} {a2} {at(3)} {a2} {at(3) + cycle} {a3} {at(4)} {a3}
+ {at(4) + cycle} {a4} {at(5)} {a4} {at(5) + cycle} {a5} {at(6)} {a5} {at(6) + cycle} {a6} {at(7)} {a6}
+ {at(7) + cycle} {a7} {at(8)} {a7} {at(8) + cycle} {a8} {at(9)} {a8} {at(9) + cycle} {a9} {at(10)} {a9})
bswing swing 0 v = v(env) * sin(2 * pi * freq * time)
bdrive drive 0 v = -gain * v(swing)
vramp ramp 0 pwl(0 0 {start} 0 {at(10)} {vdd})

.control
set num_threads=1

* operating point of each self-bias copy
op
foreach r 10 15 20 25 30
  let vg = v(xr{$r}.g)
  let vd = v(xr{$r}.d)
  let vdi = v(xr{$r}.vdi)
  let id_ma = 1e3 * @m.xr{$r}.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
  let gmn_ms = 1e3 * @m.xr{$r}.xmn.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp_ms = 1e3 * @m.xr{$r}.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo "vg_r$r = $&vg"
  echo "vd_r$r = $&vd"
  echo "vdi_r$r = $&vdi"
  echo "id_ma_r$r = $&id_ma"
  echo "gmn_ms_r$r = $&gmn_ms"
  echo "gmp_ms_r$r = $&gmp_ms"
end

save env swing drive ramp
foreach r 10 15 20 25 30
  save v.xr{$r}.vgan#branch v.xr{$r}.vgap#branch v.xr{$r}.vdbn#branch v.xr{$r}.vdbp#branch
  save v.xr{$r}.vgc#branch v.xr{$r}.vdc#branch v.xr{$r}.vgrn#branch v.xr{$r}.vgrp#branch
end
tran 1p 16n 0 1p

* currents into each device's gate or drain
set columns = ( env swing drive ramp )
foreach r 10 15 20 25 30
  let gaten_r$r = v.xr{$r}.vgan#branch
  let gatep_r$r = v.xr{$r}.vgap#branch
  let drainn_r$r = v.xr{$r}.vdbn#branch
  let drainp_r$r = v.xr{$r}.vdbp#branch
  let pairgate_r$r = v.xr{$r}.vgc#branch
  let pairdrain_r$r = v.xr{$r}.vdc#branch
  let rampn_r$r = v.xr{$r}.vgrn#branch
  let rampp_r$r = v.xr{$r}.vgrp#branch
  set columns = ( $columns gaten_r$r gatep_r$r drainn_r$r drainp_r$r pairgate_r$r pairdrain_r$r rampn_r$r rampp_r$r )
end
linearize $columns
set wr_singlescale
set wr_vecnames
wrdata cgg.dat $columns
.endc
.end
