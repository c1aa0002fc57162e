* thrum_top: the driver, from the RF input pin to the RF output pin

.subckt thrum_top rfin rfout vdd vss en test_en det detref
xmatch rfin inp inn vss thrum_match_in
xpre inp inn outp outn vhdr vdd vss thrum_pre
xxfmr outp outn sp sn vss thrum_xfmr
xout sp sn dp dn vg1 vg2 vss thrum_out
xbalun dp dn rfout vdd vss thrum_balun_out
xbias en vg1 vg2 vhdr vbdet vdd vss thrum_bias
xdet dp dn test_en vbdet det detref vdd vss thrum_det

* wire loads
* estimated from the floorplan for the blocks that are still schematic: about 0.1 fF/um of metal 4
* and 5 over the bias and detector routes. The drawn thrum_pre and thrum_out bring their own
* extracted wiring, so their RF nets carry none here.
cwire_vg1 vg1 vss 20f
cwire_vg2 vg2 vss 20f
cwire_vhdr vhdr vss 20f
cwire_vbdet vbdet vss 20f
cwire_en en vss 10f
cwire_test test_en vss 10f
cwire_det det vss 10f
cwire_detref detref vss 10f
.ends
