Design notes
============

Each entry is a design failure met while the blocks were designed, with its cause and the fix.

Output stage
------------

Common-gate device too narrow
   M1 at 60 um gave Zin,CG of 49 ohm, rising to 57 ohm with drive, and its 21 mA peaks needed a Vgs
   near 1.6 V. The cause is velocity saturation, which holds gm near 29 mS at L = 0.15 um. M1 and
   M2 are now 250 um each (50 fingers of 5 um), and the vg1 replica in the bias is one such finger
   at 1/50 of the quiescent current.

Interstage current gain below its budget
   At 2 to 3 mA per side a plain common-gate stage keeps Zin,CG at 21 ohm or more at any width, so
   Zin,CG + Req is 34.5 ohm per side, not 15 to 20 ohm. The exact solve of ``tools/xfmr.tcl`` then
   gives Gi = 0.96 at a real Zin of 32 ohm, against 1.2 to 1.5 in the plan. The transformer is
   sized for the best efficiency at that Zin (0.78, the two-coil bound), and the predriver carries
   the gain. Cross-coupled M1 gates reach Gi = 1.24 at tt but raise the stage's AM-PM to 3.1 to
   3.5 deg, and change the architecture, so they are not used.

Impedance-inverter relations give the wrong network
   At n = 0.7 the relations' network solves exactly to 38.5 - j31 ohm at 46% efficiency, which is
   the failure that the review predicted. The exact sizing in ``tools/xfmr.tcl`` is used instead.

Stage expands before it compresses
   Zin,CG falls with drive, so the stage alone expands by up to 0.7 dB, and M2's Vds reaches 1.98 V
   at 9.3 dBm out at tt and 7.8 dBm at ss_cold. The stage does not limit its own swing, so the
   predriver's compression must, and ``drive`` holds vmax_v at the top drive level.

Quiescent current off its replica ratio
   The replica's Vds equals its Vgs, while M1 sits at vg2 - Vgs2. DIBL at L = 0.15 um then gives a
   ratio of 44, not 50, at tt, and 1.8 to 3.0 mA per side over the corners.

MIM corners detune both tanks
   The 11% MIM spread moves the drain load to 151 - j37 or 166 + j42 ohm, which raises AM-PM at the
   ss corners.

Tanks tuned low
   Gain peaked at 2.20 to 2.25 GHz at the ss corners, 1.5 dB above the 2.4 GHz figure at ss_hot, and
   at 2.30 GHz at tt. C2 is now 1.22 pF and the output secondary's MIM 1.35 pF, which moves the peak to
   2.30 GHz at ss and 2.40 GHz at tt and adds 1 dB at ss_hot.

Drain stress at the top drive level
   With 2 dB more gain than the row at the cold corners, M2's Vds reached 2.05 to 2.2 V at the top drive
   level. vg2 is now 0.15 V below VDD at every supply, and the gate-side resistance about 160 ohm, which
   gives up 0.5 dB of gain.

Output-stage current follows the resistor
   The resistor-defined reference gave 1.45 times more current at ff than at ss_hot, so PAE at ff_hot
   stayed at 8.7%, and cutting the current raised AM-PM at ss_hot to 7.5 deg. MV2 now takes
   (VDD - Vgs) / RS from the replica against a wider MG1, so M1 carries 1.9 to 2.4 mA over the corners.
   The current then moves 8% for 50 mV of supply, and rises 19% during the supply ramp before it
   settles.

Predriver
---------

Standard pMOS does not fit the stack
   A ``pfet_01v8`` at L = 0.15 um passes only 20 uA per 10 um at ss_cold and 1.62 V, because its
   threshold is near 1 V there. The pMOS is ``pfet_01v8_lvt`` at L = 0.35 um, 3 times the nMOS
   width. Its gate capacitance dominates the input, and 3 times rather than 4 to 5 times keeps Cin
   flattest with drive.

Header drop with the planned vhdr
   With vhdr from a 4 um diode at 200 uA, the 200 um header held the predriver to 2.0 mA per
   inverter at ss_cold and 3.5 mA at tt, with 0.4 to 0.5 V across it. At L = 0.15 um the diode sees
   its whole Vgs as Vds while the header sees half of that, so channel-length modulation alone
   lowers the mirror ratio from 50 to about 34. The header is now 600 um and the diode 8 um, which
   lets 9.4 mA through at tt with 0.43 V across the header. The current at the slow corners was still
   below 3.5 mA per inverter. vhdr now comes from a loop around a 1/20 replica of the header and one
   inverter in the bias, so the header opens below the cap and caps above it.

Inverter too weak at ss_cold
   At ss_cold the header dropped only 0.13 V: the inverter itself carried 2.6 mA at 1.49 V, and would
   carry 4.2 mA with the header fully on. The nMOS is now 300 um, which lowers vm and adds 0.5 to 0.8 dB
   of gain, and the predriver draws 7.0 mA at ss_cold.

Gain falls with temperature
   At one predriver current the gain falls 2.7 dB from -40 to 85 C, as the mobility falls. The cap takes
   85% of its current from the constant-gm core, which rises 1.4 times from cold to hot, and 15% from the
   resistor reference. The predriver draws 7.0 mA at ss_cold, 10.2 at ss_hot, 11.0 at tt, 11.4 at
   ff_cold and 16.4 at ff_hot, above the planned 10 mA cap.

Capped predriver compresses early
   Held at 12 mA by a saturated header, the predriver at ff_hot ran at vdi = 1.19 V and P1dB fell from
   7.1 to 5.3 dBm. The gain curve is soft there, so 0.4 dB more compression at one level moves P1dB by
   1.8 dB. At the fast corners P1dB rises faster with the predriver current than the supply power does,
   so PAE there rises with the cap, which is why ff_hot keeps 16 mA.

AM-PM at typical traded for the corners
   The retuning that met gain, P1dB and PAE at the slow and hot corners raised AM-PM at tt from 1.73
   to 3.54 deg (``signoff run``, schematic), so the 2 deg stretch row is missed there. The binding
   5 deg row holds, at 4.64 deg at ss_hot and 4.49 deg in the worst of eight mismatch samples at tt.

pMOS leaves saturation before P1dB
   In a self-biased inverter each device's Vds equals its Vgs, so its margin at rest is about its
   threshold, and the lvt pMOS ran out first: -0.017 V at tt and -0.028 V at ss_hot at P1dB. The pMOS
   bulks now sit at VDD, so the header drop raises the pMOS threshold, and RUP and RUN from vdi hold
   each gate about 70 mV above its drain through Rf. The replica carries the same pair. The margins
   are +0.056 V at tt and +0.016 V at ss_hot.

Predriver compresses before the output stage
   At 3.5 mA per inverter the predriver compressed by 1.4 to 2.3 dB at the planned 7.8 mA peak
   load current, so the chain's P1dB was 3.4 dBm at tt. The header change above raised the current
   to 9.4 mA, and P1dB to 6.7 dBm.

Inverter off its cancellation point
   With the pMOS halved to 300 um per side, AM-PM at tt falls from 3.54 to 2.33 deg and at ss_hot
   from 4.64 to 3.02 deg (``drive``, schematic), while P1dB at ss_hot falls from 8.30 to 4.99 dBm.
   The 3 to 1 width ratio therefore does not sit where the nMOS and pMOS capacitance swings cancel,
   and the AM-PM that remains comes from elsewhere in the chain. The ratio is to be set again from
   the Cgg(V) sweep with the drive bench. Until then the planted fault pmos_half is caught by the
   P1dB row, not the AM-PM row.

Slow self-bias
   With Rf of 20 kohm the bias loop settled with a 12 ns time constant, and 5 ns drive levels read
   2.8 deg of AM-PM against 0.8 deg settled. Rf is 10 kohm (6 ns), and ``drive`` dwells 25 ns at
   each level.

Over-neutralised gates
   Cn of 160 fF gave a negative conductance at the gates. Cn is 64 fF, at the null of the
   gate-to-output feedback.

First input match
   A 0.8 pF coupling capacitor left S11 at -1.7 dB. The coupling capacitors are 4 pF, about 3 times
   the gate capacitance, and the match was fitted again to one shunt capacitor and the coupled
   coils.

Primary tuning capacitor
   The first predriver carried 0.1 pF across its outputs, sized for a different primary. The
   transformer needs 1.28 pF across outp and outn in all, so C1 is 0.99 pF beside the drains' own
   0.27 pF.

Bias
----

Header loop sense out of step with the replica
   A pMOS copy of the replica inverter feeding vhdr directly lost its Vds at ff_hot, 0.27 V, and the loop
   did not cap. An nMOS copy beside the replica's nMOS saw 1 V more Vds, and DIBL moved its ratio from
   0.49 to 0.91 over the corners. The sense pMOS MR4 now drains into a long nMOS diode whose Vgs sits
   near vmr, so both see one Vds, and the main predriver carries 39 to 40 times the replica.

Standard pMOS in the bias does not fit 1.62 V
   ``pfet_01v8`` at L of 0.35 um or more needs 1.0 to 1.45 V of gate drive. Every pMOS of the bias is
   ``pfet_01v8_lvt``.

Start-up stays on
   The first start-up pull-up overpowered its pull-down, so the start-up device kept injecting and
   the reference reached 16 uA more than designed at ff_cold. The pull-up is 0.42/10 and the
   pull-down 4 um wide.

Core voltage moved with drain voltages
   With L = 1 um core pMOS, their unequal drain voltages moved the core voltage from 0.746 to
   0.814 V over the corners. At L = 4 um it holds within 1.4%.

Constant-gm current spreads too far
   The core's current spreads 0.69 to 1.43 times over the corners, which would put M1 at 1.7 to
   3.6 mA. Every output is now copied from the current that a loop forces through a
   ``res_high_po``, with the core's gate voltage across it, so the spread is that of the resistor,
   about 16%.

Replica without the cascode's drain voltage
   A diode-connected replica gave 1.67 to 2.42 mA in M1, because its Vds differs from M1's. The
   replica is one M1 finger under one M2 finger whose gate is vg2, so it sees M1's drain voltage.

Detector
--------

Detector bias too low for square law
   At 1.5 uA per device the reading grew 15 times over 10 dB, not 10 times. Each device carries
   about 8 uA.

Reading too small at ff_hot
   The reading at -4 dBm was 23 mV at ff_hot. The attenuation was raised to about 0.6 and the load
   resistor raised.

Slow filter
   Only 93 to 95% of a step had settled at 2 ns. The gate bias resistors were cut to about 4.5 kohm
   and the filter capacitors reduced, so 98.7% settles.

Reading falls with power
   The nMOS pair pulls DET down through its load, so DET falls below DETREF as the output power
   rises. A pMOS mirror to turn it round hurt the offset and the 2 ns settling. The test procedure
   reads DETREF - DET instead.

Benches and measurements
------------------------

Power-up bench too slow, then too coarse
   ``chip`` first gave ``tran`` a 10 ps step, which ngspice also takes as the largest step, so the
   3 us power-up alone ran for minutes. With a 1 ns step the truncation-error control left about 10
   points a carrier cycle in the burst, and the output read 0.3 dB low against ``drive``. The bench
   keeps the 1 ns step and sets ``trtol=1``, which gives 26 points a cycle and agrees with ``drive``.

Current share above one
   The first share of the inverters' current was the primary current over the short-circuit
   current, which exceeds one in a tuned tank, since C1's circulating current flows in the primary.
   ``pre`` now divides the transformer's input conductance by the sum of it and the predriver's
   output conductance, which is the share that the review meant.

Settling band for nodes near 0 V
   2% of a final value near 0 V, such as the source common mode, is no band at all, and a first
   floor of 36 mV let vg1 settle to 6% instead of 2%. The floor is 5 mV, so it applies only below
   0.25 V.

Dead reference gave no figure
   ``settle.tcl`` first failed with no value for a dead reference. ``signoff`` counts a missing
   value as an error, not a catch, so the planted fault no_startup was not caught. A node that
   never settles is now held to the whole 3 us watch, and the 2 us row fails.

Peak ratio of a dead stage read zero
   Where the output-stage current never ended above zero, the peak ratio printed 0, which passes a
   maximum. ``settle.tcl`` now fails there instead.
