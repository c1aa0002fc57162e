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
     - Every bench of ``signoff/thrum.toml`` and ``signoff/thrum_cross.toml`` simulates the
       extracted cells. A missing layout or netlist fails the run, and a netlist that no longer
       matches the schematic or holds under half of Magic's capacitance is refused. The README
       labels each figure as extracted.
     - yes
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

Third review
------------

The third review took the landed 0.1 design across its whole operating range. Cases 1 to 9 were
found by running it or reading it, and cases 10 to 16 by a reader who had no part in the changed
bias and had only the specification, the plan and the bias, predriver and output-stage netlists.
That reader worked cases by hand and with small decks of its own, and did not read the design
notes or the benches.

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
     - With mismatch at ss_hot, AM-PM reached 6.47 deg (sample 3) and tracked the predriver's least
       Vds - Vdsat. Small replicas and mirrors in the bias spread the stage currents, P1dB at
       ss_cold spanned 5.19 to 7.58 dBm and PAE at ff_cold fell to 9.8%.
     - fails ampm_mismatch
     - The M1 replica is four fingers, the header loop's mirrors are L = 1 um and twice as wide,
       the cap mirrors are L = 2 um. The output stage's current is held over the supply, which
       lowered AM-PM at every corner.
     - ``ampm_mismatch`` at five corners, and the project's rows op1db_mismatch, pae_mismatch and
       saturation_mismatch, 8 samples each.
     - yes
   * - 2
     - The vg1 replica current was MG1's copy of the reference less (VDD - Vgs)/RS, so M1 lost
       about 1 mA per side from 1.62 to 1.98 V. At ss, 1.98 V and 85 C ``sp`` gave 11.38 dB, and a
       100 us ramp made the output-stage current peak at 1.87 times its final value.
     - fails gain
     - The subtraction is gone. The replica takes the reference current alone, and M1 is
       L = 0.18 um so that DIBL no longer moves its ratio to the replica with the supply.
     - ``ramp`` bench and the row ramp_overshoot, the rows gain_supply, op1db_supply,
       ampm_supply and pae_supply at 1.62 and 1.98 V.
     - yes
   * - 3
     - At ff, 1.98 V and 85 C with resistors and MIM high, ``sp`` gave 9.56 dB. Run again, the cause
       was mostly M1's current, 0.82 mA there through the supply subtraction of case 2, with the
       predriver cap's 1/R^2 share second.
     - fails gain
     - Case 2's fix, and a cap whose resistor share holds the gain, since the gate-side resistor
       raises the gain as the resistors rise.
     - ``signoff/thrum_cross.toml`` runs ``sp``, ``drive`` and ``startup`` with the resistor and
       MIM corners against the MOS corner.
     - yes
   * - 4
     - The AM-PM budget was not known by stage. Near P1dB at tt the predriver gave +5.6 to +6.3 deg
       and the output stage -3.1 to -4.0 deg.
     - unknown budget
     - ``drive`` prints each stage's phase change at P1dB. The Cgg(V) sweep sets the width ratio.
     - ``drive`` at every corner prints phase_input_deg, phase_pre_deg, phase_xfmr_deg,
       phase_out_deg and phase_balun_deg. ``benches/cgg.sp``.
     - yes
   * - 5
     - The extractor interpolated linearly between levels 3 dB apart. A Rapp curve with p = 2 whose
       P1dB lies 1.3 dB above a level read P1dB 0.3 dB, PAE 0.7 points and AM-PM 0.14 deg low.
     - false margin
     - A cubic through the four levels around the crossing gives P1dB, and the phase and supply
       power there.
     - tcltests extract-21 and extract-22 (within 0.05 dB and 0.05 deg).
     - yes
   * - 6
     - Fixed test and drive levels left the range at a corner or sample with more or less gain. At
       ff_cold, sample 12 of the test mode did not bracket -4 dBm out.
     - fails testmode_mismatch
     - The test mode steps seven levels from -23 to -2 dBm, and the drive from -32 to -2 dBm.
     - ``test`` and ``drive`` at every corner, crossing and sample.
     - yes
   * - 7
     - The stability of the bias loops rested on transients.
     - stability unseen
     - A loop-gain bench breaks each loop at a named gate and prints its phase and gain margin.
     - ``loop`` bench, the rows phase_margin, gain_margin and positive_loop_gain, tcltests
       loopgain-1 to loopgain-31.
     - yes
   * - 8
     - The least mu lay at 12 GHz, the top of the sweep, at every corner.
     - stability unseen
     - ``sp`` sweeps to 40 GHz and prints where the least mu lies.
     - ``sp`` (mu_min_hz). The measurement fails a sweep that ends below 40 GHz (tcltests
       sparam-8 and sparam-9).
     - yes
   * - 9
     - Halving the pMOS lowers AM-PM, so the model half of pmos_half cannot be caught.
     - fault unseen
     - The circuit fault that moves a model figure is a slip that raises AM-PM: the vg1 replica
       in the bias drawn with six fingers instead of four, so the output stage runs at about two
       thirds of its current.
     - The fault replica_wide fails the row model_ampm (the model's own AM-PM, at most 5 deg) in
       ``signoff run signoff/thrum.toml``.
     - yes
   * - 10
     - The replica's M2 fingers sit in triode, since their drain is vg1. The replica M1 sees vg1 as
       its Vds while M1 sees vg2 - Vgs2, which follows VDD, so M1 still rises 8% from 1.62 to
       1.98 V at tt.
     - degrades budget
     - Accepted. L = 0.18 um holds the ratio to 24 to 26 over the corners and crossings, and the
       supply rows hold at both supplies.
     - gain_supply, op1db_supply, ampm_supply, pae_supply.
     - yes
   * - 11
     - M1 carries 1.92 mA at ff, 85 C, 1.62 V with resistors high and 3.04 mA at ss, -40 C, 1.98 V
       with resistors low, outside the plan's 2 to 3 mA.
     - degrades budget
     - Accepted. The rows hold at the resistor crossings.
     - ``signoff/thrum_cross.toml``.
     - yes
   * - 12
     - The replica MG3, then 10 um at L = 0.18 um, alone gave M1's current a 4.9% sigma.
     - degrades mismatch
     - MG3 is 20 um and carries 200 uA.
     - the mismatch rows.
     - yes
   * - 13
     - The predriver cap follows the resistors as about 1/R^1.7. At ss, 85 C, 1.98 V with resistors
       low the predriver draws 18 mA, which may cost PAE.
     - degrades pae
     - None. The resistor crossings hold PAE at 1.62 V, where the slow corners sit. The double
       crossing of supply and resistors was not run.
     - ``signoff/thrum_cross.toml``.
     - partly
   * - 14
     - The vg2 amplifier's load MB4 leaves saturation at ss, -40 C, 1.62 V, so sb - vn reaches 27 mV.
     - degrades vg2
     - Accepted, since vg2 moves only 1.8 mV.
     - none
     - no
   * - 15
     - With a 100 us ramp, vg2 and the drain common mode follow VDD and settle only once VDD passes
       98%, so a settling time from VDD at 90% cannot pass a slow ramp.
     - test gap
     - The slow ramp holds the output-stage current's overshoot only. The settling row stays on the
       1 us ramp.
     - ``ramp`` bench (peak_ratio).
     - yes
   * - 16
     - With EN low at ff, 85 C, 1.98 V the 800 um header leaks 14.3 uA, close to the 20 uA row.
     - margin
     - Accepted. The off-current row runs at every corner with the detector in place.
     - off_current.
     - yes

Layout review
-------------

The drawn cells were read against the rules that a differential RF core needs, from the Magic
scripts, the extracted netlists and the layout plots. The figures come from
``signoff extract`` on each cell (capacitance only).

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
     - Output stage drawn as one row A B B A: one side's units sit 39 um apart and the other's 13 um,
       so side p reached a met4 bar and side n a met3 bar, and the sources differed by 11 fF.
     - mismatch
     - Each device is a 2 x 2 crossed quad (side p lower left and upper right). Every lane and jog
       of one side mirrors the other's, and ap and an are equal at 76.6 and 76.5 fF.
     - ``lvs`` and ``pex`` of ``signoff/thrum_out.toml``.
     - yes
   * - 2
     - The bottom plates of C2, Cd and C1 sit on sn, dn and outn, which adds 10.6, 5.4 and 10.7 fF
       to vss on those nets that the other side lacks.
     - mismatch
     - Accepted. The differential pair sees 1 to 4% more capacitance on one side. Splitting each
       capacitor into two units of opposite sense would even it out.
     - ``signoff extract`` of both cells.
     - yes
   * - 3
     - The first predriver ran every drain strap along the whole 120 um row across the other side's
       fingers. Outputs gained 415 and 440 fF and the gates 452 fF, which cost 2 dB of gain at
       ss_hot.
     - blocks gain
     - Each column of the A B B A array is one side in all three rows and collects its drains on its
       own met4 stripe. Finger metal of drain and source lies on opposite halves. Outputs are now
       248 and 255 fF, gates 389 fF.
     - ``sp`` and ``drive`` on the extracted cells.
     - yes
   * - 4
     - Strap widths: the output stage peaks at 25 mA a side, the inverters at about 15 mA, and
       vdd, vdi and vss carry up to 17 mA of DC.
     - reliability
     - Output-stage lanes are 2.8 to 3.2 um of met3 and met4 per 12.5 mA unit, port tabs 5 um.
       Predriver output buses grow with the columns they collect (0.4 um of met3 per mA) to a 6 um
       met4 spine, and the supply straps are 2 to 5.4 um. The predriver's 1 um met2 gate buses
       carry up to 20 mA of gate-charging current and were left narrow, because width adds gate
       capacitance.
     - Read from the scripts; the extraction has no resistance, so no bench checks current density.
     - no
   * - 5
     - Latch-up: the substrate ring alone lies more than 15 um from the middle of the rows (Magic's
       LU.2 and LU.3).
     - drc
     - A p-tap strip runs along each output-stage column and under the predriver's nMOS row, and an
       n-tap strip between the pMOS rows.
     - ``drc`` of both cells.
     - yes
   * - 6
     - Dummies: a row that ends in an active finger etches differently from its middle.
     - mismatch
     - Every array ends in a two-finger dummy at each side, tied to its bulk net, so LVS drops it.
     - ``lvs`` of both cells.
     - yes
   * - 7
     - Crossed cascode drains (the layout fault swapped_drains) pass DRC.
     - false pass
     - LVS of ``thrum_out`` compares every device's terminals.
     - The fault swapped_drains in ``signoff/thrum_out.toml``.
     - yes

Fourth review
-------------

The fourth review took release 0.3 beyond the fixed-seed samples and the capacitance-only
extraction, as a user of the IP would meet it in silicon. Cases 1 to 6 and 15 were found by
running it. Cases 7 to 14 come from a reader who had no part in the rebuilt bias and had only the
specification, the plan and the bias, predriver, output-stage and top-level netlists, read before
the bias's last retune. That reader worked cases by hand and with small decks of its own, and did
not read the design notes or the benches.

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
     - 64 fixed-seed mismatch samples of release 0.3 (signoff sim ... drive --samples 64) gave
       predriver and output-stage currents at P1dB a sigma of 6.1 and 4.7% at tt and 8.3 and 8.4% at
       ss_cold. At ss_cold the output-stage stress exceeded 1.98 V in 7 of 64 samples (worst 2.032
       V), and one sample gave 5.95 dBm of P1dB. At ss_hot AM-PM reached 4.905 deg, 2.6 sigma from
       the limit. Eight samples could not show this.
     - fails stress and op1db at yield
     - The bias was rebuilt (see Changes since the reviews). The header's cap is sensed across a
       resistor in series with a larger header replica and held by an error amplifier, the constant-
       gm core and the reference loop are four to eight times larger, and the vg1 replica is twelve
       fingers.
     - make yield (doc/yield.rst, 64 samples at tt, ss_cold, ss_hot and ff_hot). In CI
       stress_mismatch at the five corners, idle_predriver_spread (16 samples, sigma over mean at
       most 2.5%) and op1db_mismatch, pae_mismatch and stress_mismatch at ss, -40 C, 1.98 V with
       resistors high.
     - yes
   * - 2
     - Each side's predriver gate bus was 1 um of met2 fed near one end. Computed from the drawn
       geometry, 6.8 ohm per side against about 30 ohm of gate reactance, and with it sp at ss_hot
       gave 11.22 dB against 13.06 dB. The extraction is capacitance only, so no bench saw it.
     - blocks gain
     - Each gate bus is met2 and met3 together, 3 um wide, fed in its middle (0.33 and 0.47 ohm).
       Each layout script computes the series resistance of its RF nets, and tools/merge.tcl puts it
       into the netlist that every bench simulates.
     - Every bench on ``build/merged/*.spice`` with the resistance. Tcltests of tools/merge.tcl and
       tools/wires.tcl.
     - yes
   * - 3
     - With -2 dBm at RFIN before EN rose, the header opened and the predriver drove about 100 ns
       before vg1 left 0 V, so the unloaded secondary swung the sources below ground. M1's Vds
       peaked at 2.016 V at ff_hot. The benches toggled EN and the supply without RF only.
     - device stress
     - A hold keeps vhdr at VDD until a copy of the vg1 replica current flows (MQ1 to MQ7 in the
       bias).
     - Bench enable (EN rising and falling and TEST_EN cycling with -2 dBm at RFIN), row
       enable_stress, at most 1.98 V at every corner.
     - yes
   * - 4
     - Supply power at tt rested on 1.5 mW of margin at the nominal part, against a sigma of 2.59 mW
       over 64 samples. 21 of 64 typical parts drew more than 50 mW.
     - fails pdc at yield
     - The rebuilt bias holds the predriver's current within about 1.4% sigma.
     - make yield, supply power at tt with its mean, sigma and count past 50 mW.
     - yes
   * - 5
     - The tester's one-point calibration takes the part's own output power from an RF power meter,
       and the test and tester benches calibrate each corner and sample against the same run's RF
       output. A tester with one CW source and a DC voltmeter alone cannot grade a part.
     - blocks the test mode's purpose
     - None in this release. A zero reading, a differential DC step on the replica pair and a MIM-
       ratio attenuator are planned, so that the estimate uses constants of the design. Listed in
       signoff/pending as testmode_dc.
     - None yet.
     - no
   * - 6
     - The gain row is at 2.4 GHz, but a 2.4 GHz radio uses 2.400 to 2.4835 GHz. With the MIM high
       every network peaked near 2.25 GHz, and at ff, 85 C, 1.62 V with resistors high the least
       gain over the band was 11.31 dB.
     - blocks gain over the band
     - The input match and the output balun are centred on the band, with every input coil at Q =
       10.
     - Rows gain_band and gain_band_supply in both configurations (sp sweeps the band in 0.5 MHz
       steps and prints the least gain and the worst S11).
     - yes
   * - 7
     - vg2 sits about 12 mV below VDD, so at ff_hot, 1.98 V M2 leaves saturation below a 1.246 V
       drain, 0.73 V of downward swing against the 0.95 V budget.
     - degrades op1db
     - None. vg2 near VDD is the fix for M2's stress at the top drive level (design notes, M2 stress
       with more gain), and P1dB at ff_hot is 8.7 dBm.
     - drive at every corner.
     - yes
   * - 8
     - MG2's drain is vg1, so it runs in triode and the replica MG3 sees about vg1 as its Vds while
       M1 sees ap. I(M1)/I(MG3) is 11% high at ff_hot, 1.98 V and 3% low at ss_cold.
     - degrades
     - None in this release. The ratio's spread over the corners is the one recorded in the design
       notes (Replica ratio moved with the supply), and every row holds at every corner.
     - drive at every corner and the supply crossings.
     - yes
   * - 9
     - The header's set point spreads 1.84 times over the corners, 4.36 to 8.0 mA per inverter,
       against the plan's 3.5 to 5 mA window. At ff_hot the predriver draws 17 mA and PAE is 10.7%.
     - degrades pae
     - None in this release. The share from the constant-gm core holds the gain at the resistor
       crossings (design notes, Cap from the constant-gm core follows 1/R squared). PAE at ff_hot is
       the thinnest binding margin.
     - pae at every corner, and its mean and sigma in doc/yield.rst.
     - yes
   * - 10
     - With a 100 ns ramp at ss_cold the predriver current settles within 2% 1.17 us after VDD
       reaches 90%, past the plan's 1 us budget. vhdr slews at about 1.4 V/us, the tail current of
       MK5 into CC.
     - degrades startup
     - None. The specification's row is 2 us and holds at every corner.
     - startup and startup_mismatch at every corner.
     - yes
   * - 11
     - The vg1 replica MG3 (60 um at L = 0.18 um) alone gives the quiescent output-stage current
       about 3% sigma at ss_cold over 32 samples, above the 2.5% aim.
     - degrades
     - None in this release. At P1dB the output-stage current's sigma is read from make yield
       (doc/yield.rst), where the aim is judged.
     - make yield.
     - yes
   * - 12
     - The header replica MR1 to MR3 (about 5 um2 each) gives the quiescent predriver current about
       1.8% of its 2.6% sigma at ss_cold.
     - degrades
     - None. The predriver's spread stays under 2.5% sigma.
     - idle_predriver_spread in CI, and make yield.
     - yes
   * - 13
     - As EN rises, rdy dips for about 1 ns at 8 of 10 corners and hold rises to 1.6 to 2.08 V, 185
       ns before vg1 is up. vhdr stayed at VDD, because MK7 was still off.
     - cosmetic
     - None. The header does not open in that window.
     - enable at every corner.
     - yes
   * - 14
     - The reference loop's tail MA5 runs 10 to 44 mV short of saturation at tt and ff_hot, which
       adds 1.4 mV of offset, 0.2% of the reference current.
     - cosmetic
     - None.
     - None.
     - no
   * - 15
     - EN raised again after falling, with -2 dBm in, overshoots the header loop, taking the output
       stage above 1.98 V at ff_cold and ss, -40 C, 1.98 V.
     - device stress
     - Documented.
     - None. ``enable`` raises EN once.
     - no

Changes since the reviews
-------------------------

The first cut met every binding row at tt but missed gain, P1dB and PAE at the slow and hot
corners, and release 0.1 missed them again at the crossings and with mismatch. The changes below
are recorded in the design notes with their causes. The changed bias was read by the third
review's reader once its structure had changed and before the last retune of the cap mix, the
gate-side resistor and vg2, and its findings are cases 10 to 16 above. The drawn cores were read
against the layout review table above.

- The interstage current gain is 0.96, not 1.2 to 1.5, because a plain common-gate stage keeps
  Zin,CG at 21 ohm or more. The predriver carries the gain instead.
- vhdr comes from a loop around a replica of the header and one inverter. The header caps above
  the replica's current and is fully open below it. The cap takes 65% of its current from the
  constant-gm core and 35% from the resistor reference, so the predriver draws 9.4 mA at ss_cold
  and 16.2 mA at ff_hot, above the planned 10 mA cap.
- The inverters are 400 um nMOS and 800 um pMOS, and the header 800 um.
- vg2 is about 10 mV below VDD at every supply, against VDD - 0.4 to VDD - 0.25 V in the plan.
- M1 takes a copy of the resistor reference through a replica of four fingers at L = 0.18 um, so
  its current no longer falls with the supply (it rises 8% from 1.62 to 1.98 V at tt, through
  the replica's drain voltage). It carries 2.0 to 2.9 mA per side over the
  corners.
- ``thrum_pre`` and ``thrum_out`` are drawn, and every bench simulates their extracted netlists
  with the fingers of each device joined. For the drawn core's wiring the input balun's
  secondary halves went from 2.41 to 2.0 nH, C1 from 0.90 to 0.69 pF and Cn from 85 to 118 fF.
- The detector's attenuation is about 0.3, not 0.6, and its pair runs at 0.4 uA per square, so
  that it stays square law to past P1dB and the tester can grade compression. The tester's P1dB
  still follows the resistor corner by up to 0.95 dB, through vbdet.
- The predriver pMOS bulks sit at VDD, and a pull-up from the header node to each gate holds the
  gates about 70 mV above the drains.
