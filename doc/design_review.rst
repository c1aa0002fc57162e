Design review
=============

The plan was reviewed twice before design work, by readers who had only the specification and the
plan. They worked cases by hand and simulated nothing. Each finding below was checked against the
plan's own numbers, and the design carries the fix. No limit of the specification was eased.

The last column says whether the covering test or run exists in this release. Where it does, it runs in
CI through ``signoff run`` or the tcltest suite.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - An output stage of 9 mA at P1dB gives at most 7.1 mA of fundamental per side, 4.5 to 5.8 dBm
       at RFOUT, below the 6 dBm row. A 0.95 V swing into 170 ohm needs a 10.5 mA loop current, about
       15 mA of DC.
     - blocks op1db
     - Output stage budgeted at 15 mA at P1dB. Supply power 43 mW, PAE 16% and P1dB 8.5 dBm at
       typical.
     - ``drive`` prints the output-stage current and drain swing at P1dB at every corner.
     - yes
   * - 2
     - A self-biased inverter leaves saturation once its output swing passes about A Vt/(1 + A),
       roughly 0.3 V. At Gi = 1.75 and 33 ohm the primary needed 0.63 V at 9 dBm, Cgd then grows past
       what Cn cancels, and 3.5% more input capacitance gives 5 deg at a loaded Q of 2.5.
     - blocks ampm, op1db
     - Primary swing 0.3 V or less at P1dB: Gi 1.2 to 1.5, Zin,CG + Req 15 to 20 ohm, predriver at
       least 3.5 mA per inverter at the slow corners.
     - ``drive`` prints each predriver device's least Vds - Vdsat at every level, held at tt and
       ss_hot by the project's row saturation.
     - yes
   * - 3
     - With Rf setting the match, the shunt-feedback stage's output resistance is near Zin, so only
       44 to 48% of the inverter current reaches the primary. Gain falls 1 to 1.5 dB.
     - degrades gain
     - A ``res_high_po`` shunt across the gates sets the gate-side resistance. Rf is 10 kohm or more
       and sets only the bias.
     - ``pre`` prints the output resistance over Zin and the share of the inverters' current that
       reaches the transformer, held by the project's rows output_resistance and current_share.
     - yes
   * - 4
     - The impedance-inverter relations hold only while Zin,CG is small against w L2. An exact solve
       for a MOS stage gave a real Zin only at 20% efficiency.
     - blocks gain
     - ``tools/xfmr.tcl`` starts from the relations, solves the lumped two-port exactly and reports
       the efficiency against the two-coil bound.
     - tcltest compares ``xfmr.tcl`` with an ngspice ``.ac`` of the same network at two turns
       ratios.
     - yes
   * - 5
     - ``pfet_01v8_lvt`` starts at L = 0.35 um. A pMOS with half the predriver's gm then adds 1.7 to
       2.1 pF per side, a loaded Q of 3.2 to 4.4 against 2.5.
     - degrades ampm, gain
     - Gate side 200 ohm differential. The pMOS flavour and Wp/Wn come from Cgg(V) and headroom
       sweeps, with the pMOS capacitance counted in the Q budget.
     - ``pre`` prints the input capacitance at small signal and at the P1dB swing. ``drive`` gives
       AM-PM at five corners.
     - yes
   * - 6
     - The phase at the interpolated P1dB is an end point. Phases of 0, 0.3, 1.5, 4.0, 5.8, 3.0 and
       0.6 deg give 0.6 deg while the excursion is 5.8. A signed test-mode error of -2.5 dB passes a
       1.5 dB maximum.
     - false pass
     - ampm_deg is the largest deviation from the lowest level's phase over every level up to P1dB.
       err_db is the largest absolute error.
     - tcltests extract-2, extract-3 (expect 5.8) and testmode-2, testmode-3 (expect 2.5).
     - yes
   * - 7
     - A settling time against the final value passes a dead reference whose leakage follows VDD.
     - false pass
     - The reference current must end above an absolute minimum. A dead reference, or a node still
       moving at the end of the watch, is held to the whole 3 us watch, so the 2 us row fails with a
       figure rather than a missing one, and the planted fault counts as caught.
     - tcltests settle-4, settle-5 and settle-5b, and the planted fault no_startup, which fails
       spec:startup at every corner.
     - yes
   * - 8
     - mu comes from the RFIN to RFOUT two-port, and the baluns pass no common mode, so a
       common-mode oscillation of the cascode changes no row.
     - stability unseen
     - settle_us watches vg1, vg2, vhdr and the drain and source common-mode voltages as well as the
       reference, over 3 us.
     - ``startup`` bench. The run with a negative resistor in the vg2 decoupling is not made yet.
     - partly
   * - 9
     - A clocked power-up sequencer needs a clock that a tester with one CW source does not have.
     - blocks test mode
     - No clocked logic. EN and TEST_EN are static pins and the stages follow the reference.
     - ``startup`` prints the output-stage current's peak against its final value, held to 1.2 by
       the project's row startup_overshoot.
     - yes
   * - 10
     - With vg2 = VDD - 0.4 V at ff_hot, a cut-off side's M2 sees about 2.03 V at the top level.
     - device stress
     - The plan raised vg2 from VDD - 0.4 V at 1.62 V to VDD - 0.25 V at 1.98 V. Once the gain rose,
       that still left 2.05 to 2.2 V, so vg2 now sits 0.15 V below VDD at every supply. A project row
       holds vmax_v to 1.98 V.
     - ``drive`` prints vmax_v at every corner, held by the project's row stress.
     - yes
   * - 11
     - The first plan's runs added up to 12,000 to 13,000 CPU seconds.
     - CI risk
     - Shorter benches, no logic flow, the model half of a fault at tt only.
     - The README records the CPU time of each bench and the wall time of one CI run.
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - 1
     - Gain, P1dB and AM-PM are specified after extraction, but ``sp`` and ``drive`` simulate the
       schematic, so a drawn core that loses 1 dB in its wiring still passes.
     - false pass
     - Once ``thrum_pre`` and ``thrum_out`` are drawn, both benches take their extracted netlists
       and fail on a missing or stale one, and the figures are labelled as extracted.
     - Not built yet; listed as pending until the layout exists.
     - no
   * - 2
     - err_db judges only the levels that fall inside -4 to 6 dBm, and nothing makes the levels
       reach either end, so a detector 2 dB wrong at 6 dBm passes at a low-gain corner.
     - false pass
     - The ends are interpolated from the levels either side and count in err_db. A run whose
       levels do not bracket both ends fails.
     - tcltests testmode-5, testmode-6 and testmode-7.
     - yes
   * - 3
     - No bench operates EN, so a reference that does not restart from EN with VDD present, or a
       pull-down on the wrong net, passes.
     - unseen fault
     - ``startup`` holds EN low at settled VDD, reads the off-state supply current, vhdr and vg1,
       raises EN and applies the settling limit to that event too. The worse time is reported.
     - ``startup`` bench, and the project's rows off_current, off_header and off_gate.
     - yes
   * - 4
     - settle_us omits the predriver's own self-biased nodes, whose common mode reaches no output,
       so a common-mode oscillation there is unseen.
     - stability unseen
     - The predriver's gate and output common-mode voltages and its header node are watched too,
       after a small supply step that disturbs every common mode.
     - ``startup`` bench.
     - yes

Changes since the reviews
-------------------------

The first cut met every binding row at tt but missed gain, P1dB and PAE at the slow and hot
corners. The changes below met them, and are recorded in the design notes with their causes. They
move the plan's budgets and the bias block's structure, and have not been through a review of their
own. The next review takes them with the drawn cores.

- The interstage current gain is 0.96, not 1.2 to 1.5, because a plain common-gate stage keeps
  Zin,CG at 21 ohm or more. The predriver carries the gain instead.
- vhdr comes from a loop around a replica of the header and one inverter. The header caps above
  the replica's current and is fully on below it. The cap takes most of its current from the
  constant-gm core, so it rises with temperature, and the predriver draws 7.0 mA at ss_cold and
  16.4 mA at ff_hot, above the planned 10 mA cap.
- vg2 is 0.15 V below VDD at every supply.
- vg1's replica current falls as VDD rises, so M1 carries 1.9 to 2.4 mA per side over the corners.
- The predriver pMOS bulks sit at VDD, and a pull-up from the header node to each gate holds the
  gates about 70 mV above the drains.
