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
   level. vg2 was set 0.15 V below VDD at every supply, and the gate-side resistance about 160 ohm, which
   gives up 0.5 dB of gain. Both moved again later (see "M2 stress with more gain").

Output-stage current follows the resistor
   The resistor-defined reference gave 1.45 times more current at ff than at ss_hot, so PAE at ff_hot
   stayed at 8.7%, and cutting the current raised AM-PM at ss_hot to 7.5 deg. MV2 now takes
   (VDD - Vgs) / RS from the replica against a wider MG1, so M1 carries 1.9 to 2.4 mA over the corners.
   The current then moves 8% for 50 mV of supply, and rises 19% during the supply ramp before it
   settles. This subtraction was later removed (see "Output-stage current fell with the supply").

Output-stage current fell with the supply
   The vg1 replica took MG1's copy of the reference less (VDD - Vgs)/RS, so M1 lost about 1 mA per
   side from 1.62 to 1.98 V. At ff, 85 C, 1.98 V with the resistors high M1 carried 0.82 mA and
   ``sp`` gave 9.56 dB, and with a 100 us supply ramp the output-stage current peaked at 1.87 times
   its final value at tt and 1.94 at ff_hot (``ramp``, schematic). The subtraction is gone and the
   replica takes a copy of the reference current alone, so M1 follows the resistor (2.0 to 2.9 mA
   over the corners) and the ramp gives a peak ratio of 1.00.

Replica ratio moved with the supply
   The replica's M2 fingers have vg1 as their drain, so they sit in triode and the replica M1 sees
   about vg1 as its Vds, while M1 sees vg2 - Vgs2, which follows VDD. At L = 0.15 um DIBL moved
   M1's current over the replica's from 24.8 at ss_hot to 31.4 at ff_hot and 33.5 at ff, 85 C,
   1.98 V with the resistors high. M1 and the replica are now L = 0.18 um, which holds the ratio
   within 23.9 to 25.8 over the corners and crossings. L = 0.25 um held it as well but took away
   the stage's expansion, and P1dB fell 1.2 to 1.4 dB.

Replica too small for its matching
   Ten microns of replica at L = 0.18 um gave M1's current a sigma of about 4.9% on its own. The
   replica is four fingers (20 um) at 200 uA.

M2 stress with more gain
   After the predriver was widened, M2's Vds at the top drive level reached 2.02 V at ss_cold, and
   2.16 V with the cap from the resistor reference alone. vg2 was raised from VDD - 0.15 V to about
   VDD - 0.01 V, which lifts M2's source at the drain peak, and the stress is 1.91 V at ss_cold.

Tanks below the band
   The gain row is at 2.4 GHz, but a 2.4 GHz radio uses 2.400 to 2.4835 GHz. With the MIM high
   every network peaked near 2.30 GHz, and with the wire resistance in, the least gain over the
   band at ff, 85 C, 1.62 V with resistors and MIM high was 10.85 dB (``signoff sim
   signoff/thrum_cross.toml sp --at vdd=1.62``, extracted core). The input network was the
   furthest off, and its balun secondary kept the series loss of an earlier 2.41 nH winding, a Q
   of 8.3 at 2.0 nH. The input match is now 1.345 nH and its secondary halves 1.52 nH, each coil
   at Q = 10, and the output balun's windings are 4% smaller. tt peaks at 2.43 GHz, the MIM-high
   corners at 2.33 GHz and the MIM-low corners at 2.55 GHz, and the least gain over the band at
   that crossing is 12.73 dB. Moving the interstage transformer's windings 9% and the output
   balun's 11% down as well took PAE at ff_hot to 9.0% and P1dB at tt to 7.3 dBm in a run on the
   earlier layout and bias, so the transformer stays where it was. The input network now sits
   on its resonance at the slow corners, which raised AM-PM at ss_hot from 3.74 to 4.16 deg.

Predriver
---------

Standard pMOS does not fit the stack
   A ``pfet_01v8`` at L = 0.15 um passes only 20 uA per 10 um at ss_cold and 1.62 V, because its
   threshold is near 1 V there. The pMOS is ``pfet_01v8_lvt`` at L = 0.35 um, twice the nMOS
   width. Its gate capacitance dominates the input.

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
   ff_cold and 16.4 at ff_hot, above the planned 10 mA cap. The mix is now 65% from the core
   (see "Cap against the corners").

Capped predriver compresses early
   Held at 12 mA by a saturated header, the predriver at ff_hot ran at vdi = 1.19 V and P1dB fell from
   7.1 to 5.3 dBm. The gain curve is soft there, so 0.4 dB more compression at one level moves P1dB by
   1.8 dB. At the fast corners P1dB rises faster with the predriver current than the supply power does,
   so PAE there rises with the cap, which is why ff_hot keeps 16 mA.

AM-PM at typical traded for the corners
   The retuning that met gain, P1dB and PAE at the slow and hot corners raised AM-PM at tt from 1.73
   to 3.54 deg (``signoff run``, schematic), so the 2 deg stretch row is missed there. The binding
   5 deg row holds, at 4.64 deg at ss_hot and 4.49 deg in the worst of eight mismatch samples at tt.
   Once the output stage's current no longer fell with the supply, AM-PM at tt came down to
   1.18 deg, and the stretch row is met.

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
   With the pMOS halved, AM-PM at tt fell from 3.54 to 2.33 deg (release 0.1, ``drive``,
   schematic), so the width ratio did not sit where the nMOS and pMOS swings cancel. The Cgg(V)
   sweep (``make cgg``) puts both devices on the concave side of their Cgg curves, so their
   opposite slopes cancel the first-order term but not the curvature, which sets the
   fundamental. At a 0.16 V gate swing, near P1dB, the input capacitance of the 400 um nMOS with
   its pMOS moves by:

   ======= ======== ======== ======== ======== ========
   Corner  ratio 1  1.5      2        2.5      3
   ======= ======== ======== ======== ======== ========
   tt      -1.33%   -1.95%   -2.21%   -2.19%   -1.98%
   ss_cold -2.51%   -2.18%   -1.51%   -0.71%   +0.13%
   ss_hot  -1.08%   -1.40%   -1.55%   -1.56%   -1.48%
   ======= ======== ======== ======== ======== ========

   No ratio holds every corner. The ratio stays at 2, because a narrower pMOS lowers the current at
   ss_cold, where the header is fully open and P1dB is set.
   The ratio moves only the input-network term, which is +0.4 to +1.4 deg at P1dB. The
   predriver term (primary against gate) does not come from the inverter: copies of one side's
   devices driven with the real gate, drain and vdi voltages showed the device current within
   0.1 deg of the gate at tt, and the primary load's phase moving by +5.6 deg, a susceptance
   change of about 290 fF that the common-gate stage's input, changing with drive, reflects
   through the transformer. The pmos_half fault is therefore caught by the P1dB row.

Predriver too weak at ss_cold
   With the header fully open at ss_cold and 1.62 V the 300 and 600 um inverter drew 7.0 to 8.0 mA,
   and P1dB was 6.27 dBm there, 5.67 dBm once M1 no longer expanded. The inverter is 400 and 800 um
   and the header 800 um, so ss_cold draws 9.4 mA. C1 fell from 0.99 to 0.90 pF and Cn rose from
   64 to 85 fF with the drain and gate-drain capacitance.

Cap against the corners
   The cap sets the gain at ss_hot, the supply power at tt and PAE at ff_hot, where P1dB rises
   faster with the predriver current than the supply power does. The core's current rises 1.46
   times from tt to ff_hot and the resistor reference's 1.13 times, and both fall at ss_hot. Mixes
   tried (``drive``, schematic, five corners):

   ========================== ======================================================
   Cap                        Result
   ========================== ======================================================
   reference only, 13 mA tt   supply power 51.7 mW at tt
   core only, 12.7 mA tt      supply power 50.1 mW at tt, 70 mW at ff_hot
   core 50%, 11.3 mA tt       PAE 10.09% at ff_hot, gain 12.31 dB at ss_hot
   core 70%, 11.2 mA tt       PAE 9.91% at ss_cold and 1.98 V
   core 65%, 11.8 mA tt       every row, with the gate-side resistor 25% longer
   ========================== ======================================================

   The gate-side resistor Rg rose from L = 1.8 to 2.25 um, which adds about 0.4 dB of gain at every
   corner.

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

Header cap spread at one crossing (open)
   At ss, -40 C, 1.98 V with resistors and MIM high, mismatch sample 7 gives 5.81 dBm of P1dB and
   9.26% of PAE, because its header cap sits about 13% low. Three changes of the bias were run at
   that crossing with 8 samples (``signoff sim ... drive --corner ss_cold --at vdd=1.98
   --samples 8``). The local mirror pairs MH2/MH5, MR5/MR6 and MR7/MR8 at four times the area
   gave 6.57 dBm and 10.25%, but the cap rose 3% and supply power at tt reached 49.86 mW. With
   MR6 widened to restore the cap it gave 6.25 dBm and 9.82%. With the header replica MR1 to MR4
   and MR5 doubled as well, and MH3 at four times the area, it gave 6.80 dBm and 10.43%, but the
   stress at ss_cold rose from 1.91 to 1.974 V and the worst PAE fell from 11.8 to 11.2%. None was
   taken, and the row stays open in the pending list.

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
   replica was put under an M2 finger whose gate is vg2. With vg1 as its drain that finger sits in
   triode, so the drain voltage still differs, which the entry "Replica ratio moved with the
   supply" takes up.

Replicas and mirrors too small for mismatch
   With mismatch at ss_hot AM-PM reached 6.47 deg, following the spread of the stage currents. The
   header loop's pMOS mirror is L = 1 um and twice as wide, its sense device and diode twice as
   wide, the cap mirrors L = 2 um, and the M1 replica four fingers. The worst of eight samples is
   now 3.87 deg at ss_hot.

Cap from the constant-gm core follows 1/R squared
   The core's current goes as 1/(mu Cox R^2). With the resistors high the gate-side resistor
   raises the gain by about 1.5 dB at a fixed current, so a share of 1/R^2 holds the gain over the
   resistor spread better than a fixed current does. A third of the cap comes from the resistor
   reference, which rises less at ff_hot.

Bias currents spread with mismatch
   Over 64 samples of release 0.3 (``signoff sim signoff/thrum.toml drive --samples 64``) the
   predriver's and the output stage's currents at P1dB spread 6.1 and 4.7% sigma at tt and 8.3
   and 8.4% at ss_cold, and the stress at ss_cold passed 1.98 V in 7 samples. The header's cap
   passed through a replica inverter, a sense pMOS, two mirrors and a pull-down pair, each a few
   um2, and the vg1 replica was 20 um at L = 0.18 um. The header loop now senses the replica's
   current across a resistor in series with a larger header replica (MR1 to MR3 at 1/24 of the
   predriver), compares that drop with a reference drop on a matched resistor (RS and RT, built
   from copies of the reference currents) in one long-channel amplifier (MK1 to MK5), and drives
   vhdr directly (MK6 against MK7, compensated by RZ and CC). The constant-gm core and the
   reference loop are four to eight times larger, and the vg1 replica is twelve fingers. Over 32
   samples at ss_hot the two currents spread 1.38 and 1.22% sigma (``drive``, earlier layout).

Mismatch contributions read from vth
   A first regression of the stage currents on each device's vth over the samples gave wrong
   shares, because vth also moves with body effect and DIBL. Moving each device's delvto by one
   sigma of its own area on a quiescent deck predicts every sample with a correlation of 0.997 to
   0.999. On release 0.3's bias the three cascaded cap mirrors (MR4, MR6 to MR8) held 49 to 59% of
   the predriver's variance and the core (MC1 to MC3) about 30%, and MG3 and MA6 held 93% of the
   output stage's. On 16 samples the quiescent currents explain 99% or more of the variance of the
   currents, supply power, P1dB and stress at P1dB, so the quiescent ``idle`` bench stands for them.

Replica sense drop at ff_hot
   The replica's current first dropped 0.36 V across RS at ff_hot, which put MR2 at its Vdsat. RS
   is sized for 0.2 V at tt, and the predriver carries 25.0 to 25.8 times the replica over the
   corners.

Header loop oscillated
   With 1.8 pF of Miller capacitance the header loop oscillated at ff_cold, vhdr swinging 0.4 to
   1.2 V. 4.6 pF left 9.5 dB of gain margin, and 7 pF made the start-up at ss_cold 1.76 us. CC is
   3.5 pF with RZ in series and a 40 uA sink MK7.

Amplifier blind with the replica off
   Holding the header off by removing the target fails, because the replica's nodes fall to about
   0 V and the amplifier's nMOS pair turns off, and vdi reached 1.27 V at ss_cold before vg1 rose.
   MQ7 holds vhdr at VDD directly.

Slow start through the mirror gates
   16 pF on oa with a 36 uA core delayed the release by 0.35 us. MA6 and MG1 are L = 2 um and the
   core runs 72 uA a branch. A reference amplifier tail four times larger lowered that loop's
   phase margin to 50 deg and its gain margin to 9.6 dB, so it was not kept.

Cap no longer rose with the supply
   The rebuilt loop first held the cap flat over the supply, which gave 6.10 dBm of P1dB and 9.31%
   of PAE at ss_cold at 1.98 V. RV2, switched by MS9, adds a share that follows the supply and
   recovers 6.95 dBm and 10.5% there.

Header loop slow out of the rail
   At ss, -40 C, 1.62 V with resistors and MIM low the header is fully open, with vhdr at 0 V, and
   the 50 mV supply step of ``startup`` brings the loop out of the rail. vhdr was still moving
   3 us later (``signoff run signoff/thrum_cross.toml``), because the amplifier's 10 uA tail
   slewed CC. The tail MK5 is twice as wide, and vhdr settles in 1.84 us there and within 0.63 us
   at the locked corners (``signoff sim ... startup``), with the loops' least phase margin
   unchanged at 54.4 deg (``loop``).

Header opened before vg1 under RF
   With -2 dBm at RFIN before EN rose, the header opened and the predriver drove about 100 ns
   before vg1 left 0 V. The secondary, unloaded, swung the sources below ground, and M1's Vds
   peaked at 2.016 V at ff_hot. A hold now keeps vhdr at VDD until a copy of M1 at vg1 (MQ4)
   sinks more than a copy of the reference current (MQ3). The inverter MQ5 and MQ6 then turns
   the pull-up MQ7 off. The ``enable`` bench raises and lowers EN and cycles TEST_EN with that
   drive present.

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

Tester read P1dB 1.4 to 4.1 dB low
   The first ``tester`` runs graded good parts as failing at tt and ff_cold. The reading fell
   0.9 dB below square law at 9.6 dBm out at tt and 1.9 dB at ff_cold, so the tester's gain fell
   1 dB well before the part's. With an attenuation of 0.6 the pair's gates swung 0.55 V at P1dB,
   against an overdrive of about 0.1 V, and the load's drop reached 850 mV at the top level. The
   attenuation is now about 0.3, the pair runs at 0.4 uA per square (W = 20, L = 1 um), and the
   load resistors are 32 um long and 4 um wide. The P1dB error is 0.23 to 0.95 dB and the power
   estimate's error from -4 to 6 dBm fell from 0.49 to 0.20 dB at worst.

P1dB error follows the resistor corner
   What is left of the tester's P1dB error comes from vbdet, which follows 1/R of ``res_high_po``
   and gives the pair 7.0 uA at ss_hot and 10.4 uA at ff_cold. The slow corners then read P1dB up
   to 0.89 dB high and the fast corners up to 0.95 dB low. With a constant 8.35 uA in place of
   vbdet (hand-run copies of the ``tester`` deck) the error was 0.41 dB at most. A bias that
   falls with the supply fits only the locked corners' pairing of slow devices with 1.62 V, so it
   was not used. A production limit must leave room for the error, and the datasheet says so.

Layout
------

``layout/thrum_pre.tcl`` and ``layout/thrum_out.tcl`` place Magic's own SKY130 devices and wire
them. ``make layout`` draws both into ``build/layout/``, and ``make extract`` takes signoff's
capacitance extraction of each (``signoff extract`` on the cell's own configuration) and joins the
fingers of each device (``tools/merge.tcl``). The extraction holds no resistance, so each layout
script also computes the resistance of its RF wiring from the drawn widths and lengths and writes it
to ``build/layout/CELL/CELL.wires``. ``tools/merge.tcl`` puts each figure in series between its net
and the device terminals that the net feeds, with a comment that names the file and the
computation. ``tools/wires.tcl`` holds the kit's sheet and cut resistances (the typical figures of
the extract section of Magic's ``sky130A.tech``, for example met2 0.125 ohm a square and 4.5 ohm a
via1 cut) and the helpers that both scripts use. Each figure is the series resistance that
dissipates the wiring's power, with every load's share of the net's current. A bus with its loads
spread evenly gives R/3 fed from one end and R/12 fed from its middle.

========== ======================================= ==============
Net        Terminals behind the resistor           Ohms
========== ======================================= ==============
gp, gn     gates of the inverters' pMOS and nMOS   0.331, 0.467
outp, outn drains of the inverters' pMOS and nMOS  0.805, 0.821
vdi        drain of the header                     0.240
vdi        top plates of CD                        1.863
sp, sn     sources of M1                           0.205, 0.205
dp, dn     drains of M2                            0.212, 0.212
========== ======================================= ==============

The inverters' sources are the hub of vdi: the header feeds them from above through six trunks, and
CD from the two ends of the P2 supply stripe. The input nets feed only the input caps' bottom
plates, 0.02 ohm from their ports. The leads of C1 (0.04 ohm) and Cn (1.6 ohm, against 560 ohm of
reactance) cost no measurable Q, so they are left out, as are the poly and contacts of the fingers,
which the kit's models do not hold either (rgatemod = 0).

The output stage is 160 x 74 um. Each of M1 and M2 is a 2 x 2 crossed quad of 25-finger units,
side p lower left and upper right, with a two-finger dummy at both ends of every column. The
sources leave outward to C2 and the drains into a centre channel to Cd, on lanes that mirror each
other, and Cg1 and Cg2 flank the core. C2 and Cd are each two MIM units turned against each other,
so each side carries one bottom plate. The predriver is 177 x 160 um. Its 20 columns of 8-finger
units keep an A B B A order, each column one side in all three rows (two pMOS rows and the nMOS
row), with the header row above. The gap between the two pMOS rows holds both gate buses, met2 and
met3 together 3 um wide and 2 um apart, and each column's gates join on a neck that drops onto its
own bus. The input caps feed each bus in its middle through a met4 funnel and a met3 and met4 spine
beside the axis. Each column collects its drains on its own met4 stripe into an output bus below
the array. The input caps sit above, the bias resistors and CD at the sides, and Rg, Cn and C1 on
the axis below.

Extracted netlist too slow
   Magic extracts every finger as a device of its own, 216 in the output stage and 656 in
   the predriver. ``drive`` then took 104 CPU s at tt with the output stage alone drawn, against
   26 s on the schematic, which would have put CI well past 30 minutes. ``tools/merge.tcl`` joins
   parallel fingers into one device with their junction areas and perimeters added, leaves out the
   dummies and keeps every extracted capacitor. signoff holds the joined netlist to the schematic
   and to at least half of Magic's capacitance. With the output stage drawn, joining moved gain by
   -0.07 dB, P1dB by -0.06 dB and AM-PM by +0.07 deg at tt (``drive``, extracted). The
   configurations ``signoff/thrum_pre.toml`` and ``signoff/thrum_out.toml`` simulate signoff's own
   finger-by-finger netlists.

Extraction refused before the joined netlist existed
   ``signoff extract signoff/thrum.toml`` fails while the joined netlist that its ``extracted`` key
   names is missing, so the first ``make extract`` stopped. The Makefile extracts each cell through
   its own configuration, which names no such netlist. The first joined netlist of the predriver
   also failed, because Magic writes a dummy's perimeter as ``ps=1.25516k``, and
   ``tools/merge.tcl`` now reads SPICE suffixes (test merge-9).

Device probes lost in the extraction
   ``drive`` read each predriver device's vdsat and the header current from the schematic's
   device names, which extraction renumbers. The bench now holds sense copies of the same sizes
   at the predriver's node voltages through buffers that draw nothing from the driver. Their
   saturation margins read 1 to 2 mV lower than the devices' own on the schematic, and under
   mismatch each copy draws its own sample.

First predriver layout lost 2 dB of gain
   The first cut ran every drain strap along the whole 120 um row, across the other side's
   fingers. The outputs gained 415 and 440 fF, the gates 452 fF, and gain fell to 10.94 dB at
   ss_hot (13.56 dB at tt), against 12.9 dB on the schematic. Taking the extracted capacitance
   off one group of nets at a time gave back 1.6 dB at ss_hot for the gates, 1.0 dB for the
   outputs and 0.3 dB for the inputs. The redrawn cell collects each column's drains on its own
   met4 stripe, puts the finger metal of drain and source on opposite halves, and leaves 248 and
   255 fF on the outputs and 389 fF on each gate. About 185 fF of each gate's total is Magic
   counting met4 over met3 across the input caps' top plates, which sits across those caps.

Output stage first drawn as one row
   The first output stage put each device's four units in one row, A B B A. One side's units
   then sat 39 um apart and the other's 13 um, so side p reached a met4 bar and side n a met3 bar,
   ap's units were joined by a 51 um bridge over an, and sp and sn differed by 11 fF. Each device
   is now a 2 x 2 crossed quad whose lanes mirror each other, and ap and an come out at 76.6 and
   76.5 fF. What remains between sp and sn, and between dp and dn, is the bottom plates of C2 and
   Cd, which the schematic puts on sn and dn.

Vias that drew nothing
   A via2 drawn 0.2 um wide paints no cut in Magic, and neither DRC deck reports it; only LVS
   showed the open nets. Vias are now drawn at least at their minimum, 0.28 um for via2 and
   0.32 um for via3. A 0.6 um via1 on a finger stripe gets two cuts with too little end enclosure
   (via.5a) and failed DRC 1,920 times, so a stripe via is 0.5 um or at least 0.8 um.

Planted pMOS fault no longer simulated
   pmos_half patched the schematic alone. Once the benches simulated the layout, the patched
   schematic no longer matched the extracted netlist, every run of op1db ended in an error, and
   signoff counts an error as no catch. The patch now also leaves the second pMOS row of the
   layout unplaced, so LVS still matches and op1db fails at the slow corners.

Retuned for the drawn core
   The input balun's secondary halves went from 2.41 to 2.0 nH to absorb the gates' wiring, C1
   from 0.90 to 0.69 pF (13 um units) for the outputs' wiring, and Cn from 85 to 118 fF (7.5 um
   units), which the layout allows at most, for 35 fF of same-side gate-drain wiring that Cn did
   not cancel. With C1 at 0.90 pF the drawn core reached 9.3 dBm of P1dB at tt, which drew
   50.6 mW at P1dB drive against the 50 mW row, and 4.0 to 4.5 deg of AM-PM at ss_hot, because the
   predriver's swing at P1dB grew with it. Smaller C1 lowers P1dB and both of those together. At
   0.62 pF the P1dB of mismatch sample 7 at ss_cold fell to 5.90 dBm, because that sample's header
   cap sits 13% low and the predriver compresses first, so C1 is 0.69 pF.

Gate buses fed from one end
   The first predriver fed each 1 um met2 gate bus at x = 42 um from a 1.4 um met4 spine 28 um
   long with two via3 cuts. Computed from that geometry the gate wiring was 3.1 ohm of bus and
   3.6 ohm of feed per side, against about 30 ohm of gate reactance. With 6.8 ohm on each gate
   and the other nets at their first computed figures in the extracted netlist,
   ``signoff sim signoff/thrum.toml sp --corner ss_hot`` gave 11.22 dB of gain against 13.06 dB
   without resistance (3.7 ohm on the gates alone gave 12.11 dB). Each bus is now met2 and met3
   together, 3 um wide, fed in its middle from the input caps, which leaves 0.33 ohm on gp and
   0.47 ohm on gn.

Gate vias shorted to vdi
   The first strapped gp bus ran up to 2.2 um below the P1 row. Its via1s onto the necks painted
   met1 past the neck's end into the P1 devices' source stripes, and LVS found gp, gn and vdi as
   one net. The gp bus now ends 4.05 um below P1, as the gn bus starts 4.05 um above P2.

Strapped buses coupled the two gates
   Two 3 um buses 0.5 um apart, with 1.6 um necks crossing the other side's bus, coupled gp to
   gn with 50 fF against 23 fF before. Coupling between the antiphase gates counts twice, and the
   gain at ss_hot (``sp``, extracted) fell by 0.27 dB on capacitance alone. The buses are now 2 um
   apart and each neck narrows to 0.8 um under the other bus, which leaves 35 fF and costs 0.24 dB
   against the first layout. The n-tap between the pMOS rows had come to lie under the gn bus,
   2.6 fF on gn alone, and now runs in the middle of the gap. Buses 2 um wide would give back
   0.04 dB at the resistor crossing below.

Feed of side n crosses the gp bus
   The feed of side n reaches its bus across the gp bus on met4 alone and through via3, which first
   put 0.26 ohm more on gn than on gp. It now widens to 4.4 um once past the gp bus, with 60 via3
   cuts, and gn stays 0.14 ohm above gp.

Wide-metal spacing
   Met3 and met4 wider than 3 um need 0.4 um to other metal (met3.3d and met4.5b in Magic's rules,
   m3.3cd and m4.5ab in the KLayout deck). The feed's funnel, the gn landing and the met3 straps
   of the output spines each first kept only 0.3 um.

vdi as one resistance
   vdi first carried one resistor, 1.86 ohm of CD's path through the P2 stripe's ends, in series
   with the inverters' sources. It also stood in the header's DC path, and the P1dB at ss_cold
   (``signoff sim signoff/thrum.toml drive --corner ss_cold``, extracted) fell from 7.82 to
   7.24 dBm. The header reaches the sources through 0.24 ohm of trunks and stripes, so the sources
   are now the hub, with the header's drain and CD's plates each behind their own resistor.
   ``tools/merge.tcl`` moves capacitor plates for this (``p:MODEL``).

Drain wiring
   The predriver's drains first computed to 1.22 and 1.24 ohm, most of it in single via3 cuts and
   the 60 um output spines, against 0.093 dB of gain per ohm at ss_hot. Each unit's via3 area now
   holds six cuts, each stripe lands on its bus through six, and the spines are strapped with met3
   wherever no gate line crosses them, which leaves 0.81 and 0.82 ohm.

Bottom plates on one side
   Both C2 units had their bottom plates on sn, and Cd's on dn, so sn carried 122.6 fF of wiring
   against 109.7 fF on sp, and dn 73.3 fF against 68.3 fF on dp. C2's two units are now turned
   against each other (116.2 and 116.1 fF), and Cd is two turned units of 10.08 um, which hold
   the capacitance of one of 14.33 um within 0.04% (75.0 fF on each drain).

Gain at the resistor crossing
   With the wire resistance in, the gain at ff, 85 C, 1.62 V with resistors and MIM high was
   11.74 dB against the 12 dB of ``gain_supply`` in ``signoff/thrum_cross.toml`` (12.22 dB in the
   first layout without resistance), from ``signoff sim signoff/thrum_cross.toml sp`` on the
   extracted core. At ss_hot the resistance cost 0.23 dB and the strapped buses' capacitance
   0.24 dB. The input balun's secondary halves at 1.90 nH instead of 2.0 nH gave 11.94 dB there,
   which was not enough alone. The input match and the output balun were then centred on the
   band (see "Tanks below the band" under Output stage), and the crossing gives 13.35 dB.

Mismatch samples redrawn
   ngspice draws each MIM's mismatch in netlist order, so Cd's second unit moved every later draw
   and gave ``drive`` a new set of eight samples. At ss_cold (``signoff sim signoff/thrum.toml
   drive --corner ss_cold --samples 8``, extracted) its weakest sample reaches 5.75 dBm of P1dB
   against the 6 dBm of ``op1db_mismatch`` (5.89 dBm with no wire resistance at all). The earlier
   set's weakest gave 6.23 dBm, and 6.27 dBm with the redrawn predriver alone. The P1dB spread
   with mismatch at ss_cold is wider than the margin that one set of eight showed.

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

Linear P1dB between levels
   The extractor read P1dB, the phase there and the supply power linearly between levels 3 dB
   apart. On a smooth Rapp curve (p = 2) with P1dB 1.3 dB above a level, that read P1dB 0.3 dB,
   PAE 0.7 points and AM-PM 0.14 deg low. A cubic through the four levels around the crossing
   reads within 0.04 dB and 0.04 deg. Tests extract-1, 5, 6, 7 and 19 had answers that only
   linear interpolation gives on a curved compression, so their levels now compress along a
   straight line across the four levels around P1dB, with the expected answers unchanged.

Fixed levels left the range
   The test mode's six levels from -19 dBm did not bracket -4 dBm out at ff_cold sample 12. The
   test mode steps seven levels from -23 to -2 dBm, and the drive's lowest level is -32 dBm, which
   leaves 3.8 dB over the 20 dB back-off at the lowest input P1dB met (-8.2 dBm, ss_cold at
   1.98 V). The top level stays at -2 dBm, because the stress row is read there. The highest input
   P1dB met is -3.9 dBm.

Least mu at the top of the sweep
   ``sp`` found the least mu at 12 GHz, the top of its sweep, at every corner. Swept to 40 GHz, mu
   falls toward 1 as S22 approaches 1 and S21 vanishes, and the least mu (1.0001) lies at 40 GHz at
   every corner.

Negative resistance in the vg2 decoupling
   With -20 ohm in series with the vg2 decoupling (a copy of release 0.1 and of the widened design,
   ``startup`` and ``sp`` at tt) vg2 runs away after the supply ramp, the transient aborts and the
   start-up row gets no value and fails, while mu_min is unchanged. -5 and -10 ohm left the
   start-up row met, and -15 ohm aborted after EN returned. mu cannot see this, so the start-up
   row stands for it.

Noise rows without a supply
   The first rows on ``resnoise`` ended in an error in ``signoff run``, because the deck never uses
   {vdd}, which every corner sets. A lone resistor has no supply, so each row says so in its reason.

Crossing runs stopped at the first miss
   ``make crossings`` runs ``signoff sim`` with ``--corner``, which also applies the rows held at
   tt alone (pdc, ampm_stretch) at the slow and fast corners, where they can miss. The target
   stopped after the first such run. Each run now goes on, and the figures are read from its
   output, while the crossing rows themselves are held in CI.

Model's output stage fitted without the detector
   The first ``model`` bench drove the output stage into the output balun alone, while in the
   driver the detector's attenuators load each drain with about 37 fF. Once the detector changed,
   the transistors' phase at P1dB at tt moved to +1.30 deg and the model stayed at +1.23 deg. The
   AC and output-stage runs now carry the detector with TEST_EN low, and the error at tt fell
   from 0.07 to 0.04 deg.

Share runs lost their P1dB
   The ``model`` bench reran the model with each reactive term made linear and took that term's
   share as the difference of the phases at each run's own P1dB. At ss_hot the run without the
   output stage's forward charge stayed 0.92 dB short of compression at the top level, so the
   extractor failed and the bench gave no figure at all. Each share is now read at the full
   model's input P1dB, interpolated through the four levels around it, which also compares the
   two runs at the same drive.

Planted fault gave no figure
   The first replica_wide drew the vg1 replica with eight fingers instead of four. At ss_hot and
   ff_hot the output stage then compressed by only 0.83 and 0.69 dB at the top drive level, so
   the ``model`` bench had no P1dB and gave no figure there. ``signoff`` takes a row with a missing
   value as an error, not as a catch, although tt and ss_cold read 6.25 and 10.3 deg. The fault
   now draws six fingers, which leaves P1dB inside the levels at every corner and gives 6.75 deg
   at ss_cold and 9.29 deg at ss_hot.

Poly resistor noise
   ``resnoise`` gives a noise density of 0.9996 to 1.0000 times 4kTR for the Rf and bias sizes of
   ``res_high_po`` at tt, ss_cold and ff_hot, so the resistors make their thermal noise in this
   ngspice. The rows resistor_noise_rf and resistor_noise_bias hold it at every corner.

AM-PM by stage
--------------

``drive`` prints each stage's phase change from the lowest level to P1dB. The stages add up to
the chain's phase at P1dB, and AM-PM is the largest deviation up to there. From
``signoff run signoff/thrum.toml``, with the drawn core extracted, in degrees:

======= ======== ========= =========== ============ ======= =====
Corner  input    predriver transformer output stage total   AM-PM
======= ======== ========= =========== ============ ======= =====
tt      +1.31    +3.85     +0.75       -4.61        +1.30   1.30
ss_cold +0.70    +4.22     +1.07       -4.24        +1.75   1.75
ss_hot  +1.05    +4.66     -0.03       -2.09        +3.60   3.60
ff_cold +1.42    +3.66     +2.08       -7.67        -0.52   0.55
ff_hot  +0.52    +2.46     +0.73       -6.15        -2.44   2.44
======= ======== ========= =========== ============ ======= =====

The detector of release 0.3 adds about 1 fF to each drain, which moved the output-stage term by
+0.03 to +0.07 deg. On the schematic of release 0.2 the predriver gave +4.45 deg at ss_hot and the total was
3.38 deg. The drawn predriver's gate-drain wiring and the larger primary swing at the higher
P1dB add about 0.2 deg there.

The input term is the gate capacitance through the input network, which the width ratio sets.
The predriver term is the primary's load moving with the common-gate stage's input, and the
output-stage term is that stage's own expansion, which more M1 current shrinks. In release 0.1
the predriver term at tt was +5.6 to +6.3 deg near P1dB and the output stage's -3.1 to -4.0 deg.
Holding M1's current over the supply removed the large totals at the crossings. M1's length
trades the two terms: at L = 0.25 um the output stage gave -3.0 deg and the predriver +2.6 deg at
tt, at L = 0.18 um -3.8 and +3.8 deg (``drive``, schematic, before the cap was retuned), because
less expansion puts P1dB at a lower drive, where the predriver has moved less. ss_hot stays the
worst corner because its output-stage term is the smallest and cancels least of the predriver's.

The model's terms
~~~~~~~~~~~~~~~~~

The ``model`` bench gives each reactive term of the behavioural model its share of the phase
change at P1dB, as the change when that term alone is made linear (``signoff run
signoff/thrum.toml``, the model fitted to the extracted core). The terms interact, so the shares
do not add up to the total exactly, and the conductance terms, which the table leaves out, move
the phase by less than 0.3 deg. Each share is read at the full model's P1dB drive.

======= ============ ============ ============ ============ ======= ===========
Corner  predriver    predriver    output stage output stage model   transistors
        input charge fwd. charge  input charge fwd. charge  total   total
======= ============ ============ ============ ============ ======= ===========
tt      +1.08        -0.57        +4.90        -4.99        +1.34   +1.30
ss_cold +0.69        -0.64        +5.42        -4.30        +1.93   +1.75
ss_hot  +0.88        -0.70        +4.60        -3.24        +3.79   +3.60
ff_cold +1.20        -0.24        +5.36        -7.46        -0.55   -0.52
ff_hot  +0.15        -1.34        +4.45        -6.63        -2.56   -2.44
======= ============ ============ ============ ============ ======= ===========

The output stage's input charge is the term that the stage table above books to the predriver,
since a growing Cgs of M1 detunes the primary. Its forward charge is the output stage's own
phase change. The predriver's input charge is what the inverters' width ratio leaves of the
input term.

Crossings
---------

The locked corners pair slow devices with 1.62 V and high resistors and MIM, and fast devices with
1.98 V and low ones. Release 0.1, run at the crossings of those ranges (``sp`` and ``drive``,
schematic), gave 9.56 dB of gain at ff, 85 C, 1.98 V with resistors and MIM high, 11.38 dB and an
unbracketed P1dB at ss, 85 C, 1.98 V, 5.75 dBm of P1dB at ss, -40 C, 1.62 V with resistors and
MIM low, and 9.3 and 10.7 deg of AM-PM at ss, -40 C, 1.98 V and ff, -40 C, 1.98 V with resistors
high. Each came from the output stage's current falling with the supply.

The changed design gives the figures below with the drawn core extracted (bias and detector
schematic). The first three rows come from ``signoff run signoff/thrum.toml`` (the rows named
``*_supply``, at 1.62 and 1.98 V), the others from ``signoff run signoff/thrum_cross.toml``, and
both hold every one of them in CI. The last four are double crossings, the resistor crossings at
the other supply. ``make crossings`` reruns the first seven with every bench printed.

=========================================== ====== ====== ====== ===== ====== ====== ======
Crossing                                    Gain   P1dB   AM-PM  PAE   Stress Test   Start
                                            dB     dBm    deg    %     V      dB     us
=========================================== ====== ====== ====== ===== ====== ====== ======
ss, -40 C, 1.98 V, resistors and MIM high   16.11  6.92   1.81   10.71 1.89   0.34   0.22
ss, 85 C, 1.98 V, resistors and MIM high    13.77  8.08   2.90   11.86 1.74   0.22   0.17
ff, 85 C, 1.62 V, resistors and MIM low     13.92  8.27   2.20   12.73 1.58   0.32   0.14
ff, 85 C, 1.98 V, resistors and MIM high    12.84  7.55   2.13   10.97 1.58   0.22   0.13
ff, -40 C, 1.98 V, resistors and MIM high   15.33  7.02   1.57   11.12 1.74   0.35   0.18
ss, -40 C, 1.62 V, resistors and MIM low    15.81  8.44   0.35   15.33 1.94   0.49   0.29
ss, 85 C, 1.62 V, resistors and MIM low     14.56  9.34   1.57   15.25 1.76   0.42   0.26
ff, 85 C, 1.62 V, resistors and MIM high    12.23  6.90   2.35   12.06 1.50
ss, -40 C, 1.98 V, resistors and MIM low    17.00  9.21   0.56   13.28 2.04
ff, -40 C, 1.62 V, resistors and MIM high   14.63  6.58   1.92   12.85 1.67
ss, 85 C, 1.98 V, resistors and MIM low     15.20  9.87   1.61   13.29 1.84
=========================================== ====== ====== ====== ===== ====== ====== ======

Every row holds at the single crossings. At the double crossings the stress reaches 2.04 V at
ss, -40 C, 1.98 V with resistors low (1.99 V on the schematic), which is listed in
``signoff/pending``, and the gain is 12.23 dB at ff, 85 C, 1.62 V with resistors high. On the
schematic the gate-side resistor traded one against the other: at L = 2.0 um they were 1.970 V
and 11.83 dB. A cap taking 75% from the core left the stress at 1.990 V, because both shares of
the cap rise about equally with the resistors low at -40 C. The gain over the whole range spans
12.2 to 17.0 dB, mostly from temperature and the resistors' effect on the predriver cap. The
schematic figures for the mismatch samples at three crossings, run once outside CI, are 6.78 dBm
of P1dB, 10.8% of PAE, 2.45 deg of AM-PM and 1.96 V of stress, all at ss, -40 C, 1.98 V, and
0.60 dB of test-mode error. On the extracted core the same run gave 5.81 dBm of P1dB and 9.26%
of PAE at ss, -40 C, 1.98 V in sample 7, whose header cap sits about 13% low, with 8.5 mA in
the predriver against 9.8 mA at nominal. The two netlists name and order their devices
differently, and whether a sample number gives the same draws on both was not checked. The other
two crossings held (6.97 dBm,
10.27%, 2.43 deg, 1.96 V and 0.58 dB at worst). The miss is open in ``signoff/pending``.
