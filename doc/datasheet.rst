thrum-driver datasheet
======================

thrum-driver is a 2.4 GHz differential PA driver IP for a SKY130 radio transceiver. It takes a
50 ohm single-ended input and delivers 13.9 dB or more of transducer gain and 7.6 dBm or more of
output 1-dB compression into 50 ohm, with AM-PM of at most 4.2 deg up to that point, from a
1.62 to 1.98 V supply. A test mode lets a production tester with one CW source and a DC
voltmeter grade gain and compression, once a one-point calibration has taken the output power of
the same part (see Limits not met).

A pair of CMOS inverters, self-biased in class A through ``res_high_po`` feedback resistors,
drives a common-gate cascode output stage through a doubly-tuned interstage transformer. The nMOS
and pMOS gate capacitances of each inverter swing in opposite directions with drive, so the
input capacitance stays nearly constant. A bias block with a constant-gm core and start-up sets
every stage's current from EN alone. A square-law MOS detector with a DC replica reads the output
drains when TEST_EN is high. EN and TEST_EN are static pins, and the IP holds no clocked logic.

Block diagram
-------------

::

   RFIN - match - balun_in = [thrum_pre] = xfmr = [thrum_out] = balun_out - RFOUT
                             inverters, Rf,        CG + cascode      |
                             Rg, Cn, header                          +- thrum_det - DET, DETREF
   EN ------- thrum_bias ---- vhdr, vg1, vg2, vbdet -----------------+
   TEST_EN ---------------------------------------------------------- thrum_det

``thrum_pre`` and ``thrum_out`` are drawn (see Layout). The bias block and the detector are
schematic cells. The input match, the input balun, the interstage transformer and the output
balun are lumped coils with a Q of 10, outside the drawn core.

Pins
----

=========== ========= ==================================================================
Pin         Direction Description
=========== ========= ==================================================================
RFIN        in        50 ohm single-ended RF input
RFOUT       out       50 ohm single-ended RF output
VDD, VSS    supply    1.62 to 1.98 V
EN          in        driver enable, 1.8 V CMOS, high to run; may rise from power-up and
                      fall with RF present (see Operating conditions)
TEST_EN     in        test mode, high turns the detector on
DET, DETREF out       detector and replica DC outputs, for a voltmeter of 10 Mohm or more
=========== ========= ==================================================================

Operating conditions
--------------------

=========================== ============== ==============================================
Condition                   Range          Note
=========================== ============== ==============================================
Supply VDD                  1.62 to 1.98 V
Temperature                 -40 to 85 C
Carrier frequency           2.400 to       the coils are centred on the band
                            2.4835 GHz
Available input power       up to -2 dBm   the output-stage devices stay at or below
                                           1.98 V of Vds, Vgs and Vgd there, except
                                           just after EN rises again after it has
                                           fallen, which at -2 dBm takes them above
                                           1.98 V at ff_cold and at ss, -40 C, 1.98 V
Source and load             50 ohm
=========================== ============== ==============================================

The process corners checked are tt at 1.8 V and 27 C, and ss at 1.62 V and ff at 1.98 V, each at
-40 and 85 C, with resistors and MIM high at ss and low at ff. Every corner also runs at the
other end of the supply range, and a second configuration pairs resistors and MIM the other way
against the MOS corner. Absolute maximum ratings, ESD and latch-up are not characterised, since
the IP has no pads.

Electrical characteristics
--------------------------

Every figure comes from one ``signoff run signoff/thrum.toml`` inside ``.ci/run`` on a clean clone
of commit 3260674, with ``thrum_pre`` and ``thrum_out`` simulated from their extracted layouts
(capacitance only, with the project's computed wire resistance) and the bias block and the
detector from their schematics. Typical is the tt run. Minimum and maximum span the five corners,
and the mismatch rows span 8 fixed-seed samples at each corner (16 for test mode). The last column
names the bench and the source of the figure. ``doc/yield.rst`` gives the mean and sigma over the
mismatch samples at four corners.

==================================== ======= ======= ======= ====== ==================
Parameter                            Min     Typ     Max     Unit   Bench, source
==================================== ======= ======= ======= ====== ==================
Small-signal gain at 2.4 GHz         13.94   15.69   16.77   dB     ``sp``, extracted
Least gain, 2.400 to 2.4835 GHz      13.31   15.67   16.77   dB     ``sp``, extracted
Output P1dB                          7.65    8.23    8.72    dBm    ``drive``, extracted
Output P1dB, with mismatch           7.45            8.86    dBm    ``drive``, extracted
AM-PM, 20 dB back-off to P1dB        0.42    1.72    4.16    deg    ``drive``, extracted
AM-PM, with mismatch                 0.40            4.52    deg    ``drive``, extracted
PAE at P1dB                          10.7    13.2    15.3    %      ``drive``, extracted
PAE at P1dB, with mismatch           10.6            15.5    %      ``drive``, extracted
Supply power at P1dB drive                   48.7            mW     ``drive``, extracted
Least stability factor mu, to 40 GHz 1.00006 1.00007         --     ``sp``, extracted
Output, no RF, after power-up        -141.7  -133.3  -131.8  dBm    ``chip``, extracted
Start-up settling from supply ramp   0.17    0.24    0.93    us     ``startup``, schematic
Supply current, EN low               0.59    0.64    12.1    uA     ``startup``, schematic
Model AM-PM error at P1dB                    0.05    0.28    deg    ``model``, model and extracted
ACPR, 20 tones, 6 dB back-off        -39.3   -39.3   -37.9   dBc    ``acpr``, model
==================================== ======= ======= ======= ====== ==================

The supply crossings (slow devices at 1.98 V, fast devices at 1.62 V) give at worst 13.94 dB of
gain, 6.83 dBm of P1dB, 4.16 deg of AM-PM and 10.4% of PAE. The resistor crossings give at worst
13.35 dB of gain and 12.73 dB over the band, 6.44 dBm of P1dB, 2.61 deg of AM-PM and 10.97% of
PAE (``signoff sim signoff/thrum_cross.toml drive sp --samples 8``, extracted). The README lists
every row with its margin.

Limits not met
--------------

These figures miss a limit outside the locked corners, and stand open in ``signoff/pending``:

================================= ==================================== ===================
Figure                            Where                                Value and limit
================================= ==================================== ===================
Output-stage device stress        ss, -40 C, 1.98 V, resistors and     2.007 V, at most
                                  MIM low                              1.98 V
PAE at P1dB, with mismatch        ss, -40 C, 1.98 V, resistors and     9.90% in one of 8
                                  MIM high                             samples, at least
                                                                       10%
Tester's P1dB error, mismatch     ss_cold, one run of release 0.3      1.83 dB, at most
                                                                       1.5 dB
================================= ==================================== ===================

The stress row means that the output stage's devices see up to 2.007 V at the top drive level at
that crossing, and more when EN rises again with RF present, so the input drive must stay
below -2 dBm there. The test mode still needs the part's own output power from an RF power
meter for its one-point calibration, so a tester with a DC voltmeter alone cannot yet grade a
part.

Typical performance
-------------------

The curves come from ``make datasheet``, which runs ``drive``, ``sp`` and ``test`` at tt and the
corners named in each plot and draws them with ``tools/datasheet.tcl`` (gnuplot). They were made
for release 0.3 and were not made again for the rebuilt bias and the band-centred coils. They are
transistor runs with the extracted core, except ACPR, which is the model's.

.. image:: datasheet_gain.png

Output power and gain against available input power.

.. image:: datasheet_ampm.png

AM-PM, the output phase against its value at the lowest level.

.. image:: datasheet_pae.png

PAE against output power, all supply power counted.

.. image:: datasheet_sparam.png

S-parameters from 0.1 to 12 GHz.

.. image:: datasheet_detector.png

Test-mode reading DETREF - DET against output power.

.. image:: datasheet_acpr.png

ACPR of the model against back-off from its P1dB, at the five corners.

Test mode and production test
-----------------------------

With TEST_EN high the detector reads the output drains through capacitive attenuators of about
0.3 into a square-law nMOS pair, against a replica pair that sees only VDD. DETREF - DET rises
with the square of the drain swing, so with a one-point calibration the output power is

   P = P_cal + 10 log10(r / r_cal)

where r is DETREF - DET, and P_cal and r_cal are the output power and reading at one level near
2 dBm out, taken with a power meter at the same corner. The attenuators stay on the drains in
both modes, so the output tuning does not move with TEST_EN. The reading settles within 2 ns of a
level step. With TEST_EN low the detector draws no bias current.

``tools/tester.tcl`` grades a part from its readings. The readings file holds one line per CW
level, the available power in dBm and the reading in mV. The lines below are the first of the
``tester`` bench's file at tt, which was calibrated at -14 dBm in with 0.86 dBm out:

::

   # available power in dBm, DETREF - DET in mV
   -18.000  18.8983
   -14.000  46.4728
   -10.000  110.947

::

   tclsh tools/tester.tcl part.txt -calibrate {-14 0.86} ?-gain-min 12? ?-p1db-min 6? ?-low -4?

``-calibrate`` names the level at which the output power was measured and that power. The
procedure estimates the output power at every level, reads the small-signal gain at the lowest
level whose estimate is -4 dBm or more (the detector's trusted range starts there), and finds the
output P1dB where the estimated gain first falls 1 dB below it, interpolated between levels. It
prints a table, ``gain_db`` and ``p1db_dbm``, and a last line ``verdict: PASS`` or
``verdict: FAIL`` with the reasons: gain below the limit, P1dB below the limit, or no 1 dB of
compression within the levels. A failed part exits with status 1, as does a readings file that
cannot be graded (missing, garbled, fewer than four levels, a repeated level, a reading of zero or
less, or a calibration level that was not applied).

=============================================== ======= ======= ====== ===================
Parameter                                       Typ     Max     Unit   Bench, source
=============================================== ======= ======= ====== ===================
Power estimate error, -4 to 6 dBm out           0.00    0.24    dB     ``test``, extracted
Power estimate error, with mismatch                     0.51    dB     ``test``, extracted
Tester's gain error                             0.00    0.17    dB     ``tester``, extracted
Tester's P1dB error                             0.05    0.84    dB     ``tester``, extracted
=============================================== ======= ======= ====== ===================

The ``tester`` bench applies eight levels from -18 to 0 dBm, calibrates at the level nearest
2 dBm out, and compares the tester's gain and P1dB with the same rule on the run's RF output. The
detector's bias follows the poly resistors' corner, so the tester's P1dB error reaches 0.84 dB
(ss_hot) in the sign-off run above. A production limit on P1dB must
carry that error as a guard band. The nominal part passes at every corner. With 8 mismatch samples
at each corner (one run outside CI) the P1dB error reached 1.83 dB and the gain error 0.22 dB, and
every sample passed.

Behavioural model
-----------------

``model/thrum_drv.va`` describes one side of one stage as large-signal y-parameters at the
carrier, compiled by OpenVAF (``make model``) and loaded into ngspice as an OSDI device:

=========== ===================================== =======================================
Port        Current                               Coefficients
=========== ===================================== =======================================
input       f_in(v1) + d/dt q_in(v1) + gr v2      gin1, gin3, gin5; cin0, cin2, cin4;
            + d/dt (cr v2)                        gr, cr
output      f_fw(v1) + d/dt q_fw(v1) + gout v2    gm1, gm3, gm5; cm0, cm2, cm4;
            + d/dt (cout v2)                      gout, cout
=========== ===================================== =======================================

f(v) = g1 v + g3 v^3 + g5 v^5 and q(v) = c0 v + c2 v^3/3 + c4 v^5/5, so their first harmonic at an
amplitude a is g1 + 3/4 g3 a^2 + 5/8 g5 a^4 and c0 + c2 a^2/4 + c4 a^4/8. Four instances, two per
stage, replace ``thrum_pre`` and ``thrum_out`` between the same coils, with every node at ground
potential. The model carries the signal path, not the supply current, so it gives no PAE.

The ``model`` bench fits the coefficients at each corner from block runs of that corner: the
small-signal reverse and output admittances of both cells, the predriver alone under the eight
drive levels with the transformer loaded by the output stage's small-signal input, and the
output stage alone driven by the predriver's Norton current at the same levels. It then runs the
stepped drive on the model and on the transistors. The error of the phase change at P1dB is
0.03 to 0.19 deg at the five corners, 0.46 deg at most at the supply crossings and 0.24 deg at
most at the resistor crossings, against the 1 deg row. Gain agrees within 0.17 dB and P1dB within
0.35 dB. The fitted cards of a run are in its folder as ``model.cards.spice``.

The model's terms give the AM-PM by source. The output stage's input charge gives +4.5 to
+5.4 deg and its forward charge -3.2 to -7.5 deg, and the two nearly cancel. The predriver's
input charge leaves +0.1 to +1.2 deg after the inverters' cancellation. The design notes give
the table.

The ``acpr`` bench drives the model with 20 equal tones 5 MHz apart, with phases drawn from a
fixed seed. The mean input power is the model's output P1dB less 6 dB and less its small-signal
gain, so the mean output lies about 6.5 dB below P1dB. The bench reads the adjacent 100 MHz
channels against the main channel over one 200 ns period. At 6 dB of back-off ACPR is -38.0 to
-39.4 dBc. ``make acpr-sweep`` gives the plot above: ACPR is -30 dBc or less from 4 dB of back-off
at every corner, and -26.0 dBc at ff_hot with no back-off.

Layout
------

============== ============= ========== ==============================================
Cell           Size          Area       Checks
============== ============= ========== ==============================================
``thrum_pre``  177 x 160 um  28,221 um2 DRC clean (KLayout deck and Magic), LVS matched
``thrum_out``  160 x 74 um   11,837 um2 DRC clean (KLayout deck and Magic), LVS matched
============== ============= ========== ==============================================

Each device is split into units that interleave the two sides, with dummies at both ends of
every array, and one substrate ring surrounds each cell. The plots come from ``make plots``.

.. image:: thrum_pre.png

.. image:: thrum_out.png
