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

This is release 0.2: the whole driver over the corners, the crossings of the specification's
ranges and the fixed-seed mismatch samples, with the predriver and output-stage core drawn and
simulated from their extracted netlists. The behavioural model does not exist yet.

## Results

Every figure below comes from `signoff run signoff/thrum.toml` with `thrum_pre` and `thrum_out`
simulated from their extracted layouts (capacitance only, fingers joined) and the bias and the
detector from their schematic netlists, with junction areas and estimated wire loads. signoff
labels such runs "met on the schematic", because two cells are not drawn. The five corners are
those of the limits file (tt at 1.8 V and 27 C, ss at 1.62 V and ff at 1.98 V, each at -40 and
85 C, with resistors and MIM high at ss and low at ff). The typical column is the tt run. The worst
column is the worst of the five corners, or of the eight or sixteen fixed-seed mismatch samples at
each of the five corners for the mismatch rows. The margin is the distance from the worst figure
to the limit.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Small-signal gain at 2.4 GHz | at least 12 dB | 15.00 dB | 13.08 dB | ss_hot | 1.08 dB | `sp` |
| Output P1dB into 50 ohm | at least 6 dBm | 8.55 dBm | 7.87 dBm | ss_cold | 1.87 dB | `drive` |
| AM-PM from 20 dB back-off to P1dB | at most 5 deg | 1.24 deg | 3.56 deg | ss_hot | 1.44 deg | `drive` |
| PAE at P1dB | at least 10% | 14.2% | 11.8% | ff_hot | 1.8 points | `drive` |
| Supply power at P1dB drive (tt only) | at most 50 mW | 48.5 mW | | | 1.5 mW | `drive` |
| Test-mode estimate error, -4 to 6 dBm | at most 1.5 dB | 0.32 dB | 0.49 dB | ff_cold | 1.01 dB | `test` |
| Test-mode error with mismatch, 16 samples | at most 1.5 dB | | 0.67 dB | ff_hot sample 13 | 0.83 dB | `test` |
| AM-PM with mismatch, 8 samples | at most 5 deg | | 3.92 deg | ss_hot sample 6 | 1.08 deg | `drive` |
| Model against transistors, AM-PM at P1dB | at most 1 deg | not built | | | | |
| Whole circuit from power-up, -10 dBm in | at least 1 dBm | 4.61 dBm | 2.78 dBm | ss_hot | 1.78 dB | `chip` |
| Least mu, 0.1 to 40 GHz | at least 1 | 1.00007 | 1.00005 | ss_cold, at 40 GHz | | `sp` |
| Output with no RF after power-up | at most -50 dBm | -133.4 dBm | -133.4 dBm | tt | 83 dB | `chip` |
| Start-up settling, supply ramp, EN and supply step | at most 2 us | 0.16 us | 0.35 us | ss_cold | 1.65 us | `startup` |
| AM-PM at tt, stretch | at most 2 deg | 1.24 deg, met | | | 0.76 deg | `drive` |
| ACPR, 20 tones at 6 dB back-off, stretch | at most -30 dBc | not built | | | | |

mu falls toward 1 at the top of the sweep at every corner, because S21 vanishes and S22
approaches 1 there. Below 12 GHz the least mu is 1.01 or more.

The project's own rows hold budgets of the plan, cases of its design reviews and the crossings of
the specification's ranges.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Output-stage device stress at the top drive level | at most 1.98 V | 1.74 V | 1.91 V | ss_cold | 0.07 V | `drive` |
| Predriver Vds - Vdsat up to P1dB (tt, ss_hot) | at least 0 V | 0.094 V | 0.021 V | ss_hot | 0.021 V | `drive` |
| The same with mismatch, 8 samples | at least 0 V | | 0.016 V | ss_hot sample 1 | 0.016 V | `drive` |
| Output P1dB with mismatch, 8 samples | at least 6 dBm | | 6.24 dBm | ss_cold sample 7 | 0.24 dB | `drive` |
| PAE with mismatch, 8 samples | at least 10% | | 11.3% | ff_hot sample 7 | 1.3 points | `drive` |
| Share of the inverters' current into the transformer | at least 0.67 | 0.78 | 0.71 | ff_hot | 0.04 | `pre` |
| Predriver output resistance over transformer input resistance | at least 2 | 3.57 | 2.48 | ff_hot | 0.48 | `pre` |
| Supply current with EN low | at most 20 uA | 0.54 uA | 11.8 uA | ff_hot | 8.2 uA | `startup` |
| Header gate below VDD with EN low | at most 10 mV | 0.013 mV | 0.021 mV | ss_cold | | `startup` |
| vg1 with EN low | at most 10 mV | 0.005 mV | 0.119 mV | ff_hot | | `startup` |
| Output-stage current peak over final after a start | at most 1.2 | 1.01 | 1.02 | ff_cold | 0.18 | `startup` |
| The same during a 100 us supply ramp, EN high | at most 1.2 | 1.00 | 1.08 | ss_cold | 0.12 | `ramp` |
| Least phase margin of the bias loops | at least 45 deg | 66.4 deg | 63.8 deg | ff_cold | 18.8 deg | `loop` |
| Least gain margin of the bias loops | at least 10 dB | 21.0 dB | 20.3 dB | ff_cold | 10.3 dB | `loop` |
| Constant-gm core's loop gain | at most 0.8 | 0.59 | 0.62 | ff_hot | 0.18 | `loop` |
| res_high_po noise over 4kTR, two sizes | 0.95 to 1.05 | 1.000 | 1.000 | | | `resnoise` |
| Gain, slow devices at 1.98 V, fast at 1.62 V | at least 12 dB | | 13.92 dB | ff_hot, 1.62 V | 1.92 dB | `sp` |
| P1dB, the same crossings | at least 6 dBm | | 6.92 dBm | ss_cold, 1.98 V | 0.92 dB | `drive` |
| AM-PM, the same crossings | at most 5 deg | | 2.90 deg | ss_hot, 1.98 V | 2.10 deg | `drive` |
| PAE, the same crossings | at least 10% | | 10.7% | ss_cold, 1.98 V | 0.7 points | `drive` |
| Stress, the same crossings | at most 1.98 V | | 1.89 V | ss_cold, 1.98 V | 0.09 V | `drive` |
| Test-mode error and start-up, the same crossings | 1.5 dB, 2 us | | 0.52 dB, 0.35 us | ff_cold 1.62 V, ss_cold | | `test`, `startup` |

The supply rows run every corner at both 1.62 and 1.98 V. `signoff/thrum_cross.toml` holds gain,
mu, P1dB, AM-PM, PAE, stress, test mode and start-up with resistors and MIM high against fast
devices and low against slow ones, at both supplies, on the same netlists. In
`signoff run signoff/thrum_cross.toml` its worst figures at the crossings at the corners' own
supply are 12.84 dB of gain, 7.02 dBm of P1dB, 2.13 deg of AM-PM, 10.97% of PAE and 1.94 V of
stress. At the other supply the gain is 12.23 dB at ff, 85 C, 1.62 V with resistors high, and the
stress is 2.04 V at ss, -40 C, 1.98 V with resistors low, which stays open in `signoff/pending`.
The design notes give every crossing figure.

### The drawn cells

| Cell | Size | Area | RF nets, capacitance to all in `signoff extract` | Row of its own configuration, in its `signoff run` |
|---|---|---|---|---|
| `thrum_pre` | 177 x 152 um | 26,965 um2 | outp, outn 248, 255 fF; gp, gn 389 fF; inp, inn 227 fF | gain into the transformer, at least 4 dB: 4.35 dB worst (ff_cold) |
| `thrum_out` | 160 x 74 um | 11,837 um2 | sp, sn 110, 123 fF; dp, dn 68, 73 fF; ap, an 77 fF | current gain, at least 0.85: 0.88 worst (ss_hot) |

![thrum_pre](doc/thrum_pre.png)

![thrum_out](doc/thrum_out.png)

`signoff run signoff/thrum_pre.toml` and `signoff run signoff/thrum_out.toml` each end in SIGNOFF
PASS: zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS matched, and the
cell's own row at the five corners on signoff's finger-by-finger extraction. Those two rows run without
mismatch. Against the
schematic of release 0.2 part one, the drawn core moved the worst gain from 12.92 to 13.08 dB, P1dB
from 7.77 to 7.87 dBm and AM-PM from 3.38 to 3.56 deg, after the retune that the design notes
describe. The thinnest margins are P1dB with mismatch at ss_cold (0.24 dB), the predriver's
saturation margin with mismatch at ss_hot (16 mV) and the stress at ss_cold (0.07 V). In CI
mismatch runs at the five corners, on `drive` and `test`; the bias benches (`startup`, `ramp`,
`loop`) run without mismatch.

Once, outside CI, the 8 and 16 mismatch samples ran at three crossings on the extracted core
(`signoff sim` on a copy of `signoff/thrum_cross.toml` that adds the samples). At ss, -40 C,
1.98 V with resistors and MIM high, sample 7 misses P1dB (5.81 dBm) and PAE (9.26%), and a second
sample PAE (9.98%). That sample's header cap sits about 13% low, so the predriver's current sets
its compression. This is open in `signoff/pending` as crossing_mismatch. At ff, 85 C, 1.98 V with
resistors high and at ss, -40 C, 1.62 V with resistors low every row holds: the worst are
6.97 dBm of P1dB, 10.27% of PAE, 2.43 deg of AM-PM, 1.96 V of stress and 0.58 dB of test-mode
error. On the schematic the same three crossings held, at 6.78 dBm and 10.8% at worst.

### What is open

`signoff/pending`, which CI prints, lists what is not met or not built: the model and ACPR
benches, the circuit fault that must move a model figure and the tester procedure (all release
0.3), the stress at one double crossing, and P1dB and PAE with mismatch at one crossing. The planted faults no_startup (start-up device's
drain on the wrong net) and pmos_half (predriver pMOS at half width, in the schematic and the
layout) are patches in `tests/cases/` that `signoff run signoff/thrum.toml` applies to a copy,
and each must fail its row. The layout fault swapped_drains (the output stage's cascode drains
crossed between the sides) must fail LVS in `signoff run signoff/thrum_out.toml`.

### Run time

One run of each bench at tt on the extracted core takes the CPU seconds below on this machine,
from `signoff sim ... --corner tt --samples 0 -j 1`, less about 11 s that each such command
spends holding the extracted netlists to the schematic, divided by the runs it made (the supply
rows add runs at 1.62 and 1.98 V). In `signoff/thrum_pre.toml` DRC takes 24 s, LVS 10 s,
extraction 9 s and the `stage` rows 14 s; in `signoff/thrum_out.toml` 16, 4, 4 and 6 s, and its
planted fault 10 s. One `.ci/run` on a clean clone took 11.5 minutes of wall time on 8 cores:
452 s for the rows of `signoff/thrum.toml`, 84 s for its planted faults, 86 s for
`signoff/thrum_cross.toml` and about a minute for the two cell configurations.

| Bench | What runs | CPU s |
|---|---|---|
| `sp` | S-parameters, 0.1 to 40 GHz | 1.7 |
| `drive` | stepped drive, 8 levels of 25 ns | 32 |
| `test` | test mode, 7 levels of 20 ns | 18 |
| `chip` | power-up, a -10 dBm burst, then no RF | 6 |
| `startup` | supply ramp, EN cycle, 50 mV supply step | 3.4 |
| `ramp` | 100 us supply ramp with EN high | 6 |
| `pre` | predriver input capacitance, output resistance, current share | 6 |
| `loop` | loop gain of each bias loop, broken at a gate | 5 |
| `resnoise` | noise of two res_high_po resistors | 2.5 |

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

`.ci/run` installs what it uses, netlists the schematics, draws and extracts the two cells and
runs `make test`.

## Tools

The project needs ngspice, xschem, Magic, Netgen, KLayout, tclsh with tcltest, GNU make and
the SKY130A PDK under `$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of
`signoff/thrum.limits.toml` and the project's own rows in `signoff/thrum.toml` and
`signoff/thrum_cross.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf schematics, netlisted into `build/` |
| `layout/` | the Magic scripts that draw `thrum_pre` and `thrum_out` into `build/layout/` |
| `spice/thrum_top.spice` | the IP's top level, with estimated wire loads on the bias and detector routes |
| `spice/coils.spice` | the input match and balun, interstage transformer and output balun |
| `benches/` | the ngspice benches that `signoff` runs, and the loop list of the loop-gain bench |
| `tools/` | the transformer sizing script, the measurements that the benches call, the loop-gain bench, the finger merge of the extracted netlists and the layout plot script |
| `tests/` | tcltest suites, and the planted faults as patches in `tests/cases/` |
| `signoff/` | the sign-off configurations (`thrum.toml`, the resistor crossings in `thrum_cross.toml`, and the drawn cells alone in `thrum_pre.toml` and `thrum_out.toml`), the benches and cells that the first two share (`thrum.benches.toml`), the corners and bench that the last two share (`drawn.benches.toml`), the locked limits and the pending list |
| `doc/` | the design review, the design notes and the layout plots (generated by `make plots`) |
