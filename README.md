# thrum-driver

thrum-driver is a 2.4 GHz differential PA driver IP for a SKY130 radio transceiver. A pair of CMOS
inverters, self-biased in class A through `res_high_po` feedback resistors, drives a common-gate
cascode output stage through a doubly-tuned interstage transformer. The nMOS and pMOS gate
capacitances of each inverter swing in opposite directions with drive, so the input capacitance
stays nearly constant and the AM-PM that it would cause through the input network cancels. A bias
block with a constant-gm core and start-up sets every stage's current, and a square-law detector
with a DC replica lets a tester with one CW source and a DC voltmeter grade gain and compression.
EN and TEST_EN are static pins, and the IP holds no clocked logic.

```
RFIN ─ match ─ balun_in ═╤═ [thrum_pre] ═ xfmr ═ [thrum_out] ═ balun_out ─ RFOUT
                         │ (inverters, Rf,        (CG + cascode)     │
                         │  Rg, Cn, header)                          ├─ thrum_det ─ DET, DETREF
EN ── thrum_bias ────────┴── vhdr, vg1, vg2, vbdet ──────────────────┘
TEST_EN ───────────────────────────────────────────────── thrum_det
```

The cells in brackets are drawn. Their layouts are Magic scripts in `layout/`, and every bench
simulates their extracted netlists. The bias, the detector, the coils and the baluns are schematic
or lumped models.

This is release 0.4, part one. It takes the design of release 0.3 beyond its eight fixed-seed
samples and its capacitance-only extraction. The bias is rebuilt so that the predriver's and the
output stage's currents hold over mismatch, the header opens only once vg1 is up so that EN can
rise from power-up and fall with RF present, each layout script computes the resistance of its
RF wiring and the benches simulate it, the coils are centred on the whole 2.400 to 2.4835 GHz
band, and `make yield` turns 64 fixed-seed mismatch samples at four corners into the tables of
`doc/yield.rst`.

## Results

Every figure below comes from one `signoff run signoff/thrum.toml` inside `.ci/run` on a clean
clone of commit 3260674, with `thrum_pre` and `thrum_out` simulated from their extracted layouts
(capacitance only, fingers joined, with the wire resistance that the layout scripts compute) and
the bias and the detector from their schematic netlists, with junction areas and estimated wire
loads. signoff
labels such runs "met on the schematic", because two cells are not drawn. The five corners are
those of the limits file (tt at 1.8 V and 27 C, ss at 1.62 V and ff at 1.98 V, each at -40 and
85 C, with resistors and MIM high at ss and low at ff). The typical column is the tt run. The worst
column is the worst of the five corners, or of the eight or sixteen fixed-seed mismatch samples at
each of the five corners for the mismatch rows. The margin is the distance from the worst figure
to the limit.

After that run the tail of the header loop's amplifier (MK5) was doubled, because the sign-off
run of `signoff/thrum_cross.toml` found vhdr still moving 3 us after the supply step at ss,
-40 C, 1.62 V with resistors and MIM low. With it the start-up settles within 0.63 us at the
locked corners (0.65 us with mismatch) and 1.84 us at that crossing (`signoff sim ... startup`),
and the loops' least phase margin stays 54.4 deg. The start-up figures below are from the run
before that change.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Small-signal gain at 2.4 GHz | at least 12 dB | 15.69 dB | 13.94 dB | ss_hot | 1.94 dB | `sp` |
| Output P1dB into 50 ohm | at least 6 dBm | 8.23 dBm | 7.65 dBm | ss_hot | 1.65 dB | `drive` |
| AM-PM from 20 dB back-off to P1dB | at most 5 deg | 1.72 deg | 4.16 deg | ss_hot | 0.84 deg | `drive` |
| PAE at P1dB | at least 10% | 13.2% | 10.7% | ff_hot | 0.7 points | `drive` |
| Supply power at P1dB drive (tt only) | at most 50 mW | 48.7 mW | | | 1.3 mW | `drive` |
| Test-mode estimate error, -4 to 6 dBm | at most 1.5 dB | 0.00 dB | 0.24 dB | ss_hot | 1.26 dB | `test` |
| Test-mode error with mismatch, 16 samples | at most 1.5 dB | | 0.51 dB | ss_hot sample 11 | 0.99 dB | `test` |
| AM-PM with mismatch, 8 samples | at most 5 deg | | 4.52 deg | ss_hot sample 8 | 0.48 deg | `drive` |
| Model against transistors, AM-PM at P1dB | at most 1 deg | 0.05 deg | 0.28 deg | ss_cold | 0.72 deg | `model` |
| Whole circuit from power-up, -10 dBm in | at least 1 dBm | 5.27 dBm | 3.61 dBm | ss_hot | 2.61 dB | `chip` |
| Least mu, 0.1 to 40 GHz | at least 1 | 1.00007 | 1.0001 | ss_cold | | `sp` |
| Output with no RF after power-up | at most -50 dBm | -133.3 dBm | -131.8 dBm | ss_cold | 82 dB | `chip` |
| Start-up settling, supply ramp, EN and supply step | at most 2 us | 0.24 us | 0.93 us | ss_cold | 1.07 us | `startup` |
| AM-PM at tt, stretch | at most 2 deg | 1.72 deg, met | | | 0.28 deg | `drive` |
| ACPR, 20 tones at 6 dB back-off, stretch, model | at most -30 dBc | -39.3 dBc, met | -37.9 dBc | ss_hot | 7.9 dB | `acpr` |

mu falls toward 1 at the top of the sweep at every corner, because S21 vanishes and S22
approaches 1 there.

The model row compares the behavioural model, fitted at each corner from block runs of the
extracted core, with a transistor run of the whole driver at the same corner. The ACPR row comes
from the model alone. Every other row is a transistor figure.

The project's own rows hold budgets of the plan, cases of its design reviews and the crossings of
the specification's ranges.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Output-stage device stress at the top drive level | at most 1.98 V | 1.75 V | 1.91 V | ss_cold | 0.07 V | `drive` |
| The same with mismatch, 8 samples | at most 1.98 V | | 1.93 V | ss_cold sample 1 | 0.05 V | `drive` |
| The same while EN rises, TEST_EN cycles and EN falls, -2 dBm in | at most 1.98 V | 1.76 V | 1.93 V | ss_cold | 0.05 V | `enable` |
| Predriver Vds - Vdsat up to P1dB (tt, ss_hot) | at least 0 V | 0.103 V | 0.034 V | ss_hot | 0.034 V | `drive` |
| The same with mismatch, 8 samples | at least 0 V | | 0.030 V | ss_hot sample 8 | 0.030 V | `drive` |
| Output P1dB with mismatch, 8 samples | at least 6 dBm | | 7.45 dBm | ss_hot sample 7 | 1.45 dB | `drive` |
| PAE with mismatch, 8 samples | at least 10% | | 10.6% | ff_hot sample 7 | 0.6 points | `drive` |
| Gain at 2.4 GHz with mismatch, 8 samples | at least 12 dB | | 13.78 dB | ss_hot sample 7 | 1.78 dB | `sp` |
| Least gain, 2.400 to 2.4835 GHz | at least 12 dB | 15.67 dB | 13.31 dB | ss_hot | 1.31 dB | `sp` |
| Quiescent predriver current, sigma over mean, 16 samples | at most 2.5% | 1.06% to 1.57% over the corners | 1.57% | ff_cold | 0.93 points | `idle` |
| Start-up settling with mismatch, 8 samples | at most 2 us | | 0.98 us | ss_cold sample 6 | 1.02 us | `startup` |
| Share of the inverters' current into the transformer | at least 0.67 | 0.79 | 0.73 | ff_hot | 0.06 | `pre` |
| Predriver output resistance over transformer input resistance | at least 2 | 3.78 | 2.67 | ff_hot | 0.67 | `pre` |
| Supply current with EN low | at most 20 uA | 0.64 uA | 12.1 uA | ff_hot | 7.9 uA | `startup` |
| Header gate below VDD with EN low | at most 10 mV | 0.064 mV | 0.139 mV | ss_cold | | `startup` |
| vg1 with EN low | at most 10 mV | 0.005 mV | 0.119 mV | ff_hot | | `startup` |
| Output-stage current peak over final after a start | at most 1.2 | 1.03 | 1.06 | ss_cold | 0.14 | `startup` |
| The same during a 100 us supply ramp, EN high | at most 1.2 | 1.00 | 1.01 | ss_cold | 0.19 | `ramp` |
| Least phase margin of the bias loops | at least 45 deg | 56.4 deg | 54.4 deg | ss_cold | 9.4 deg | `loop` |
| Least gain margin of the bias loops | at least 10 dB | 14.0 dB | 13.4 dB | ss_cold | 3.4 dB | `loop` |
| Constant-gm core's loop gain | at most 0.8 | 0.59 | 0.62 | ff_hot | 0.18 | `loop` |
| res_high_po noise over 4kTR, two sizes | 0.95 to 1.05 | 1.000 | 1.000 | | | `resnoise` |
| Gain, slow devices at 1.98 V, fast at 1.62 V | at least 12 dB | | 13.94 dB | ss_hot, 1.62 V | 1.94 dB | `sp` |
| P1dB, the same crossings | at least 6 dBm | | 6.83 dBm | ss_cold, 1.98 V | 0.83 dB | `drive` |
| AM-PM, the same crossings | at most 5 deg | | 4.16 deg | ss_hot, 1.62 V | 0.84 deg | `drive` |
| PAE, the same crossings | at least 10% | | 10.4% | ss_cold, 1.98 V | 0.4 points | `drive` |
| Stress, the same crossings | at most 1.98 V | | 1.91 V | ss_cold, 1.62 V | 0.07 V | `drive` |
| Test-mode error and start-up, the same crossings | 1.5 dB, 2 us | | 0.25 dB, 0.93 us | ss_hot 1.98 V, ss_cold 1.62 V | | `test`, `startup` |
| Tester's gain against the RF output | at most 0.5 dB | 0.00 dB | 0.17 dB | ss_hot | 0.33 dB | `tester` |
| Tester's P1dB against the RF output | at most 1.5 dB | 0.05 dB | 0.84 dB | ss_hot | 0.66 dB | `tester` |
| Tester's verdict on the nominal part | pass | pass | pass | every corner | | `tester` |
| AM-PM of the model itself | at most 5 deg | 1.78 deg | 4.37 deg | ss_hot | 0.63 deg | `model` |
| Model against transistors at the supply crossings | at most 1 deg | | 0.48 deg | ss_cold, 1.98 V | 0.52 deg | `model` |

The supply rows run every corner at both 1.62 and 1.98 V. `signoff/thrum_cross.toml` holds gain,
mu, P1dB, AM-PM, PAE, stress, test mode and start-up with resistors and MIM high against fast
devices and low against slow ones, at both supplies, on the same netlists. In
`signoff run signoff/thrum_cross.toml` its worst figures at the crossings at the corners' own
supply are 12.83 dB of gain, 7.01 dBm of P1dB, 2.16 deg of AM-PM, 10.95% of PAE and 1.94 V of
stress, and the model agrees within 0.24 deg. At the other supply the gain is 12.22 dB at ff,
85 C, 1.62 V with resistors high, and the stress is 2.04 V at ss, -40 C, 1.98 V with resistors low, which stays open in `signoff/pending`.
The design notes give every crossing figure.

### The behavioural model

`model/thrum_drv.va` describes one side of one stage as large-signal y-parameters at the carrier.
Port 1 carries an input conductance and an input charge, and port 2 a transconductance and a
forward charge, each an odd polynomial in the input voltage to the fifth power. The reverse and
output admittances are linear. Four instances (two stages, two sides) take the place of
`thrum_pre` and `thrum_out` between the same coils, with every node at ground potential, so the
model carries the signal and not the supply.

The `model` bench (`tools/model.tcl`) fits the coefficients at its own corner. It first takes
the small-signal y12 and y22 of both cells from an AC run (`benches/model_ac.sp`). It then drives
the predriver alone through the input match at the eight levels of `drive`, with the transformer
loaded by the output stage's small-signal input (`benches/model_pre.sp`). Last, it drives the
output stage alone into the output balun, from the predriver's Norton current at the same levels
beside its output admittance (`benches/model_out.sp`). Each level's input and forward admittance,
less the linear reverse and output parts, gives the polynomials' first-harmonic values, and a
least-squares fit in Tcl (`tools/fit.tcl`) gives the coefficients. The bench then runs the stepped
drive on the model and on the transistors and compares the phase change from the lowest level to
each one's own P1dB.

From `signoff run signoff/thrum.toml` and `signoff/thrum_cross.toml` of release 0.3, before the
bias was rebuilt and the coils centred, in degrees and dB (the results tables above give this
release's worst errors):

| Corner | Phase at P1dB, transistors | Model | Error | Gain error | P1dB error |
|---|---|---|---|---|---|
| tt | +1.30 | +1.34 | 0.04 | 0.08 | 0.21 |
| ss_cold | +1.75 | +1.93 | 0.19 | 0.13 | 0.13 |
| ss_hot | +3.60 | +3.79 | 0.19 | 0.16 | 0.09 |
| ff_cold | -0.52 | -0.55 | 0.03 | 0.02 | 0.04 |
| ff_hot | -2.44 | -2.56 | 0.12 | 0.01 | 0.30 |
| ss, -40 C, 1.98 V | +1.84 | +2.30 | 0.46 | 0.14 | 0.32 |
| ss, 85 C, 1.98 V | +2.93 | +3.07 | 0.14 | 0.16 | 0.10 |
| ff, -40 C, 1.62 V | -0.52 | -0.56 | 0.04 | 0.02 | 0.06 |
| ff, 85 C, 1.62 V | -2.15 | -2.26 | 0.12 | 0.01 | 0.30 |
| ff, -40 C, 1.98 V, resistors and MIM high | +1.60 | +1.84 | 0.24 | 0.15 | 0.25 |
| ff, 85 C, 1.98 V, resistors and MIM high | +2.16 | +2.26 | 0.10 | 0.17 | 0.02 |
| ss, -40 C, 1.62 V, resistors and MIM low | -0.15 | -0.27 | 0.12 | 0.03 | 0.10 |
| ss, 85 C, 1.62 V, resistors and MIM low | -1.50 | -1.68 | 0.17 | 0.02 | 0.34 |

The bench also runs the model once more with each reactive term made linear, and prints the
change of phase at the same drive as that term's share. The output stage's input charge (its
Cgs swinging with drive, which moves the predriver's load) gives +4.5 to +5.4 deg over the five
corners, and the output stage's forward charge gives -3.2 to -7.5 deg. The predriver's input
charge, the term that the width ratio of the inverters cancels, is left at +0.1 to +1.2 deg, and
its forward charge gives -0.2 to -1.3 deg. The conductance terms of the inputs move the phase by
less than 0.3 deg. The design notes list the shares per corner.

The `acpr` bench fits the model the same way and drives it with 20 tones 5 MHz apart, with phases
drawn from a fixed seed (`tools/multitone.tcl`). The mean input power is the model's output P1dB
less 6 dB and less its small-signal gain. `tools/acpr.tcl` takes one whole period of the tones,
200 ns after 100 ns of settling, and gives the power in the adjacent 100 MHz channels against the
main channel. ACPR is -37.9 dBc at ss_hot and -39.3 dBc at tt. `make acpr-sweep` runs 0 to 12 dB
of back-off at the five corners. Its result in the datasheet is from release 0.3 and was not run
again: ACPR is -30 dBc or less from 4 dB
of back-off at every corner, and -26.0 dBc at ff_hot with no back-off.

The planted fault replica_wide draws the vg1 replica in the bias with 18 fingers instead of 12,
so the output stage runs at about two thirds of its current. The model's own AM-PM (row
model_ampm, at most 5 deg) then reads 9.57 deg at ss_hot (`signoff sim` on a patched copy, on the
rebuilt bias before its amplifier's tail was doubled); release 0.3's six-of-four slip read 6.75 deg
at ss_cold and 9.29 deg at ss_hot.

### The drawn cells

| Cell | Size | Area | RF nets, capacitance to all in `signoff extract` | Row of its own configuration, in its `signoff run` |
|---|---|---|---|---|
| `thrum_pre` | 177 x 160 um | 28,221 um2 | outp, outn 268, 273 fF; gp, gn 447, 446 fF; inp, inn 228 fF | gain into the transformer, at least 4 dB: 4.27 dB worst (ff_cold) |
| `thrum_out` | 160 x 74 um | 11,837 um2 | sp, sn 116 fF; dp, dn 75 fF; ap, an 77 fF | current gain, at least 0.85: 0.88 worst (ss_hot) |

![thrum_pre](doc/thrum_pre.png)

![thrum_out](doc/thrum_out.png)

`signoff run signoff/thrum_pre.toml` and `signoff run signoff/thrum_out.toml` each end in SIGNOFF
PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, and the
cell's own row at the five corners on signoff's finger-by-finger extraction. Those two rows run without
mismatch. The thinnest margins of the results tables are PAE at ff_hot (0.7 points, 0.6 with
mismatch), AM-PM with mismatch at ss_hot (0.48 deg) and the stress at ss_cold (0.07 V, 0.05 V with
mismatch). In CI mismatch runs at the five corners on `drive`, `sp`, `test`, `startup` and `idle`;
`ramp` and `loop` run without mismatch.

The extraction holds capacitance only, so each layout script computes the resistance of its RF
wiring from the drawn geometry and the kit's sheet and via resistances, and `make extract` puts it
in series with the device terminals in the netlists that the benches simulate. This resistance is
the project's own estimate, not an extraction (the design notes give the method and every
figure). The gate buses of the predriver are met2 and met3 together and fed in their middle:
0.33 ohm on gp and 0.47 ohm on gn, where the first layout computed to about 6.8 ohm per side. The
finger poly and contacts carry no resistance in these netlists, as in the kit's models. At
ss_hot, on the extracted core with the bias of release 0.3:

| Netlist | Gain (`sp`) | P1dB | AM-PM | PAE |
|---|---|---|---|---|
| first layout, no resistance | 13.06 dB | 7.95 dBm | 3.60 deg | 14.2% |
| first layout, its own computed resistance | 11.22 dB | | | |
| strapped buses, no resistance | 12.82 dB | 7.99 dBm | 3.62 deg | 14.2% |
| strapped buses, with resistance | 12.59 dB | 7.81 dBm | 3.61 deg | 13.8% |

Gain comes from `signoff sim signoff/thrum.toml sp --corner ss_hot`, the rest from
`signoff sim signoff/thrum.toml drive --corner ss_hot --samples 0`. The coils were then centred
on the band, which gives the figures of the results tables.

### Mismatch, enable under RF and the band

The bias was rebuilt so that the stage currents hold over mismatch (the design notes describe it).
`doc/yield.rst` holds, for each of tt, ss_cold, ss_hot and ff_hot, the mean, sigma and worst
sample of every binding row and budget. Its present tables come from the first eight samples of
the sign-off run above, because the 64-sample run of `make yield` was started on this design and
stopped before it finished. From those eight samples the predriver's current at P1dB spreads 1.3
to 2.0% sigma and the output stage's 0.7 to 1.6% over the four corners, against 6.1 and 4.7% at tt
in release 0.3. Supply power at tt is 48.6 mW mean with 0.76 mW sigma. The binding margins in
sigma are least for AM-PM at ss_hot (3.3 sigma) and the stress at ss_cold (4.4 sigma), and
supply power at tt lies 1.8 sigma inside 50 mW.

The header opens only once vg1 is up, so EN may rise from power-up or fall with RF present. The
`enable` bench applies the top drive level (-2 dBm available) before EN rises, cycles TEST_EN and
lowers EN, and the output-stage stress over the whole run is at most 1.93 V (ss_cold), against
2.016 V at ff_hot before the hold. Raised again after it has fallen, with -2 dBm present, EN takes
the stress above 1.98 V at ff_cold and at ss, -40 C, 1.98 V. The `enable` bench raises EN once.

`sp` sweeps 2.400 to 2.4835 GHz in 0.5 MHz steps and prints the least gain and the worst S11 over
the band. The least gain is 13.31 dB at ss_hot, 12.73 dB at the double crossing ff, 85 C, 1.62 V
with resistors and MIM high (`signoff sim signoff/thrum_cross.toml sp`), where it was 11.31 dB
before the coils were centred.

### What is open

`signoff/pending`, which CI prints, lists what is not met:

- the stress at the double crossing ss, -40 C, 1.98 V with resistors and MIM low, 2.007 V (2.037 V
  in release 0.3), whose three recorded attempts were made on the earlier bias;
- PAE with mismatch at ss, -40 C, 1.98 V with resistors and MIM high, 9.90% in one sample of eight
  (P1dB with mismatch there now holds);
- the tester's P1dB error with mismatch, 1.83 dB in one run of release 0.3 outside CI;
- a test mode that grades a part with a DC voltmeter alone, which is not built: the tester still
  calibrates on the part's own output power;
- the 64-sample record of `make yield`, which is not made.

The planted faults no_startup (start-up device's drain on the wrong net), pmos_half (predriver
pMOS at half width, in the schematic and the layout) and replica_wide (the vg1 replica wider than
drawn) are patches in `tests/cases/` that `signoff run signoff/thrum.toml` applies to a copy, and
each must fail its row. The layout fault swapped_drains (the output stage's cascode drains crossed
between the sides) must fail LVS in `signoff run signoff/thrum_out.toml`.

### Run time

One run of each bench at tt on the extracted core takes the CPU seconds below on this machine,
from `signoff sim ... --corner tt --samples 0 -j 1`, less about 11 s that each such command
spends holding the extracted netlists to the schematic, divided by the runs it made (the supply
rows add runs at 1.62 and 1.98 V). In `signoff/thrum_pre.toml` DRC takes 22 s, LVS 10 s,
extraction 9 s and the `stage` rows 14 s; in `signoff/thrum_out.toml` 15, 4, 4 and 6 s, and its
planted fault 6 s. In release 0.3 one `.ci/run` on a clean clone took 22.5 minutes of wall time
on 8 cores. The run of this release shared the machine with a mismatch run, so its times (2736 s
for the rows of `signoff/thrum.toml`, 393 s for its faults, 518 s for `signoff/thrum_cross.toml`)
are not a measure of CI's time. This release adds the `enable` and `idle` benches and the mismatch
rows of `sp`, `startup` and the slow cold crossing.

| Bench | What runs | CPU s |
|---|---|---|
| `sp` | S-parameters, 0.1 to 40 GHz, and 2.400 to 2.4835 GHz in 0.5 MHz steps | 1.7 |
| `drive` | stepped drive, 8 levels of 25 ns | 32 |
| `test` | test mode, 7 levels of 20 ns | 18 |
| `chip` | power-up, a -10 dBm burst, then no RF | 6 |
| `startup` | supply ramp, EN cycle, 50 mV supply step | 3.4 |
| `ramp` | 100 us supply ramp with EN high | 6 |
| `pre` | predriver input capacitance, output resistance, current share | 6 |
| `loop` | loop gain of each bias loop, broken at a gate | 5 |
| `resnoise` | noise of two res_high_po resistors | 2.5 |
| `model` | the model's fit (AC, predriver and output-stage runs), the model's stepped drive and six share runs, and `drive` on the transistors | 109 |
| `acpr` | the same fit, the model's stepped drive and one 20-tone run of 300 ns | 63 |
| `tester` | test mode, 8 levels of 20 ns, and the tester procedure | 26 |
| `enable` | EN rising with -2 dBm in, then TEST_EN cycled and EN falling | not measured |
| `idle` | quiescent stage currents, short transient without RF | not measured |

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | in | 50 ohm single-ended RF input |
| RFOUT | out | 50 ohm single-ended RF output |
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | in | driver enable, 1.8 V CMOS, high to run |
| TEST_EN | in | test mode, high turns the detector on |
| DET, DETREF | out | detector and replica DC outputs, for a DC voltmeter of 10 Mohm or more |

DET falls below DETREF as the output power rises. A tester reads DETREF - DET at each CW level,
calibrates once near 2 dBm out at the same corner, and estimates the output power as
P_cal + 10 log10(reading / reading_cal).

## Use

The stepped-drive bench at typical prints gain, P1dB, AM-PM, PAE and supply power:

    make drive

The tests, the tcltest suite and then `signoff run` on every configuration in `signoff/`:

    make test

The crossings of the supply, temperature, process and resistor ranges, with every bench printed,
and the Cgg sweep of the predriver's devices that sets their width ratio:

    make crossings
    make cgg

The drawn cells, their extracted netlists and the layout plots in `doc/`:

    make layout
    make extract
    make plots

The behavioural model, ACPR against back-off at the five corners (tables in `build/acpr_sweep/`),
and the datasheet's curves in `doc/` (runs `drive`, `sp` and `test` at four corners and the
ACPR sweep, then `tools/datasheet.tcl` with gnuplot):

    make model
    make acpr-sweep
    make datasheet

`make yield` runs 64 fixed-seed mismatch samples of `drive`, `sp`, `test` and `startup` at tt,
ss_cold, ss_hot and ff_hot on 8 cores into `build/yield/`. `tools/yield.tcl` then writes one table
per corner to `doc/yield.rst`, with the mean, sigma, worst sample and samples past the limit of
each binding row and each budget, the limits read from the configuration. `YIELD_SAMPLES`,
`YIELD_CORNERS` and `YIELD_JOBS` change the run:

    make yield

The production test on a file of readings (see the datasheet):

    tclsh tools/tester.tcl part.txt -calibrate {-14 0.86}

`.ci/run` installs what it uses, netlists the schematics, draws and extracts the two cells and
runs `make test`.

## Tools

The project needs ngspice, OpenVAF, xschem, Magic, Netgen, KLayout, tclsh with tcltest, GNU make
and the SKY130A PDK under `$PDK_ROOT`. `make datasheet` also needs gnuplot (Debian's
`gnuplot-nox`), which CI does not use. It also needs `signoff`, the sign-off command, which judges every row of
`signoff/thrum.limits.toml` and the project's own rows in `signoff/thrum.toml` and
`signoff/thrum_cross.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf schematics, netlisted into `build/` |
| `model/` | the Verilog-A model of the two active stages, compiled into `build/` by `make model` |
| `layout/` | the Magic scripts that draw `thrum_pre` and `thrum_out` into `build/layout/` |
| `spice/thrum_top.spice` | the IP's top level, with estimated wire loads on the bias and detector routes |
| `spice/coils.spice` | the input match and balun, interstage transformer and output balun |
| `benches/` | the ngspice benches that `signoff` runs, and the loop list of the loop-gain bench |
| `tools/` | the transformer sizing script, the measurements that the benches call, the loop-gain, model and ACPR benches and the model's fit, the production tester, the mismatch statistics, the finger merge of the extracted netlists with the wire resistance that the layout scripts compute (`tools/merge.tcl`, `tools/wires.tcl`), and the layout and datasheet plot scripts |
| `tests/` | tcltest suites, and the planted faults as patches in `tests/cases/` |
| `signoff/` | the sign-off configurations (`thrum.toml`, the resistor crossings in `thrum_cross.toml`, and the drawn cells alone in `thrum_pre.toml` and `thrum_out.toml`), the benches and cells that the first two share (`thrum.benches.toml`), the corners and bench that the last two share (`drawn.benches.toml`), the locked limits and the pending list |
| `doc/` | the datasheet, the design review, the design notes, the layout plots (generated by `make plots`), the datasheet's curves (generated by `make datasheet`) and the mismatch tables (generated by `make yield`) |
