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
