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
RFIN ─ match ─ balun_in ═╤═ thrum_pre ═ xfmr ═ thrum_out ═ balun_out ─ RFOUT
                         │ (inverters, Rf,      (CG + cascode)   │
                         │  Rg, Cn, header)                      ├─ thrum_det ─ DET, DETREF
EN ── thrum_bias ────────┴── vhdr, vg1, vg2, vbdet ──────────────┘
TEST_EN ───────────────────────────────────────────── thrum_det
```

This is release 0.2, part one: the whole driver as schematic transistors, holding every row of
the specification over the corners, the crossings of its ranges and the fixed-seed mismatch
samples. No block is drawn yet, so no figure below comes from an extracted layout, and the
behavioural model does not exist yet.

## Results

Every figure below comes from `signoff run signoff/thrum.toml` on the schematic netlists, with
junction areas and estimated wire loads, at the five corners of the limits file (tt at 1.8 V and
27 C, ss at 1.62 V and ff at 1.98 V, each at -40 and 85 C, with resistors and MIM high at ss and
low at ff). The typical column is the tt run. The worst column is the worst of the five corners,
or of the eight or sixteen fixed-seed mismatch samples at each of the five corners for the
mismatch rows. The margin is the distance from the worst figure to the limit.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Small-signal gain at 2.4 GHz | at least 12 dB | 14.76 dB | 12.92 dB | ss_hot | 0.92 dB | `sp` |
| Output P1dB into 50 ohm | at least 6 dBm | 8.34 dBm | 7.77 dBm | ss_cold | 1.77 dB | `drive` |
| AM-PM from 20 dB back-off to P1dB | at most 5 deg | 1.18 deg | 3.38 deg | ss_hot | 1.62 deg | `drive` |
| PAE at P1dB | at least 10% | 13.8% | 10.8% | ff_hot | 0.8 points | `drive` |
| Supply power at P1dB drive (tt only) | at most 50 mW | 47.3 mW | | | 2.7 mW | `drive` |
| Test-mode estimate error, -4 to 6 dBm | at most 1.5 dB | 0.32 dB | 0.52 dB | ff_cold | 0.98 dB | `test` |
| Test-mode error with mismatch, 16 samples | at most 1.5 dB | | 0.60 dB | ff_cold sample 7 | 0.90 dB | `test` |
| AM-PM with mismatch, 8 samples | at most 5 deg | | 3.89 deg | ss_hot sample 7 | 1.11 deg | `drive` |
| Model against transistors, AM-PM at P1dB | at most 1 deg | not built | | | | |
| Whole circuit from power-up, -10 dBm in | at least 1 dBm | 4.37 dBm | 2.62 dBm | ss_hot | 1.62 dB | `chip` |
| Least mu, 0.1 to 40 GHz | at least 1 | 1.00007 | 1.00005 | ss_cold, at 40 GHz | | `sp` |
| Output with no RF after power-up | at most -50 dBm | -136.2 dBm | -133.4 dBm | ff_hot | 83 dB | `chip` |
| Start-up settling, supply ramp, EN and supply step | at most 2 us | 0.15 us | 0.34 us | ss_cold | 1.66 us | `startup` |
| AM-PM at tt, stretch | at most 2 deg | 1.18 deg, met | | | 0.82 deg | `drive` |
| ACPR, 20 tones at 6 dB back-off, stretch | at most -30 dBc | not built | | | | |

mu falls toward 1 at the top of the sweep at every corner, because S21 vanishes and S22
approaches 1 there. Below 12 GHz the least mu is 1.01 or more.

The project's own rows hold budgets of the plan, cases of its design reviews and the crossings of
the specification's ranges.

| Row | Limit | Typical | Worst | Where | Margin | Bench |
|---|---|---|---|---|---|---|
| Output-stage device stress at the top drive level | at most 1.98 V | 1.74 V | 1.93 V | ss_cold | 0.05 V | `drive` |
| Predriver Vds - Vdsat up to P1dB (tt, ss_hot) | at least 0 V | 0.096 V | 0.030 V | ss_hot | 0.030 V | `drive` |
| The same with mismatch, 8 samples | at least 0 V | | 0.012 V | ss_hot sample 3 | 0.012 V | `drive` |
| Output P1dB with mismatch, 8 samples | at least 6 dBm | | 7.72 dBm | ss_cold sample 7 | 1.72 dB | `drive` |
| PAE with mismatch, 8 samples | at least 10% | | 10.8% | ff_hot sample 7 | 0.8 points | `drive` |
| Share of the inverters' current into the transformer | at least 0.67 | 0.78 | 0.71 | ff_hot | 0.04 | `pre` |
| Predriver output resistance over transformer input resistance | at least 2 | 3.53 | 2.47 | ff_hot | 0.47 | `pre` |
| Supply current with EN low | at most 20 uA | 0.50 uA | 11.8 uA | ff_hot | 8.2 uA | `startup` |
| Header gate below VDD with EN low | at most 10 mV | 0.007 mV | 0.011 mV | ss_cold | | `startup` |
| vg1 with EN low | at most 10 mV | 0.005 mV | 0.118 mV | ff_hot | | `startup` |
| Output-stage current peak over final after a start | at most 1.2 | 1.02 | 1.04 | ff_cold | 0.16 | `startup` |
| The same during a 100 us supply ramp, EN high | at most 1.2 | 1.00 | 1.00 | ff_cold | 0.20 | `ramp` |
| Least phase margin of the bias loops | at least 45 deg | 66.4 deg | 63.8 deg | ff_cold | 18.8 deg | `loop` |
| Least gain margin of the bias loops | at least 10 dB | 21.0 dB | 20.3 dB | ff_cold | 10.3 dB | `loop` |
| Constant-gm core's loop gain | at most 0.8 | 0.59 | 0.62 | ff_hot | 0.18 | `loop` |
| res_high_po noise over 4kTR, two sizes | 0.95 to 1.05 | 1.000 | 1.000 | | | `resnoise` |
| Gain, slow devices at 1.98 V, fast at 1.62 V | at least 12 dB | | 13.48 dB | ff_hot, 1.62 V | 1.48 dB | `sp` |
| P1dB, the same crossings | at least 6 dBm | | 6.91 dBm | ss_cold, 1.98 V | 0.91 dB | `drive` |
| AM-PM, the same crossings | at most 5 deg | | 2.81 deg | ss_hot, 1.98 V | 2.19 deg | `drive` |
| PAE, the same crossings | at least 10% | | 10.9% | ss_cold, 1.98 V | 0.9 points | `drive` |
| Stress, the same crossings | at most 1.98 V | | 1.90 V | ss_cold, 1.98 V | 0.08 V | `drive` |
| Test-mode error and start-up, the same crossings | 1.5 dB, 2 us | | 0.55 dB, 0.34 us | ff_cold 1.62 V, ss_cold | | `test`, `startup` |

The supply rows run every corner at both 1.62 and 1.98 V. `signoff/thrum_cross.toml` holds gain,
mu, P1dB, AM-PM, PAE, stress, test mode and start-up with resistors and MIM high against fast
devices and low against slow ones, at both supplies. In `signoff run signoff/thrum_cross.toml`
(schematic) its worst figures are 12.68 dB of gain, 7.06
dBm of P1dB, 2.03 deg of AM-PM and 10.9% of PAE at the crossings at the corners' own supply.
At the other supply the gain is 12.04 dB at ff, 85 C, 1.62 V with resistors high, and the stress
is 1.99 V at ss, -40 C, 1.98 V with resistors low, which stays open in `signoff/pending`. The
design notes give every crossing figure.

### Margin for the drawn core

The drawn predriver and output stage will add wiring capacitance to the RF nets and detune the
tanks, which is retuned with the MIMs. Against that the schematic keeps 0.92 dB of gain at
ss_hot (0.68 dB at the resistor crossing at ff_hot), 1.7 dB of P1dB at ss_cold (0.9 dB at the
supply crossing), 1.1 deg of AM-PM at the worst mismatch sample, 0.8 points of PAE at ff_hot and
0.05 V of device stress at ss_cold. PAE and stress are the thinnest. The predriver's saturation
margin at ss_hot with mismatch, 12 mV, is the thinnest of the project's rows. In CI mismatch runs at
the five corners, on `drive` and `test`. Once, outside CI, the same 8 and 16 samples ran at three
crossings (ss, -40 C, 1.98 V; ff, 85 C, 1.98 V with resistors high; ss, -40 C, 1.62 V with
resistors low) with `signoff sim` on a copy of `signoff/thrum_cross.toml` that adds the samples:
the worst were 6.78 dBm of P1dB, 10.8% of PAE, 2.45 deg of AM-PM, 1.96 V of stress (all at
ss, -40 C, 1.98 V) and 0.60 dB of test-mode error. The bias benches (`startup`, `ramp`, `loop`)
ran without mismatch.

### What is open

`signoff/pending`, which CI prints, lists what is not met or not built: the model and ACPR
benches (0.3), the drawn cores and their extracted benches (0.2), the layout fault swapped_drains,
the circuit fault that must move a model figure, the tester procedure, and the stress at one
double crossing. The planted faults no_startup (start-up device's drain on the wrong net) and
pmos_half (predriver pMOS at half width) are patches in `tests/cases/` that `signoff run` applies
to a copy, and each must fail its row.

### Run time

One run of each bench at tt takes the CPU seconds below on this machine, from `signoff sim ...
--corner tt --samples 0` divided by the runs it made (the supply rows add runs at 1.62 and
1.98 V). One `.ci/run` on a clean clone took 10 minutes of wall time on 8 cores: 426 s for the
rows of `signoff/thrum.toml`, 43 s for its planted faults and 60 s for `signoff/thrum_cross.toml`.

| Bench | What runs | CPU s |
|---|---|---|
| `sp` | S-parameters, 0.1 to 40 GHz | 1.5 |
| `drive` | stepped drive, 8 levels of 25 ns | 28 |
| `test` | test mode, 7 levels of 20 ns | 18 |
| `chip` | power-up, a -10 dBm burst, then no RF | 7 |
| `startup` | supply ramp, EN cycle, 50 mV supply step | 3 |
| `ramp` | 100 us supply ramp with EN high | 6 |
| `pre` | predriver input capacitance, output resistance, current share | 6 |
| `loop` | loop gain of each bias loop, broken at a gate | 4 |
| `resnoise` | noise of two res_high_po resistors | 2 |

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

`.ci/run` installs what it uses, netlists the schematics and runs `make test`.

## Tools

The project needs ngspice, xschem, tclsh with tcltest, GNU make and the SKY130A PDK under
`$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of
`signoff/thrum.limits.toml` and the project's own rows in `signoff/thrum.toml` and
`signoff/thrum_cross.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf schematics, netlisted into `build/` |
| `spice/thrum_top.spice` | the IP's top level, with estimated wire loads |
| `spice/coils.spice` | the input match and balun, interstage transformer and output balun |
| `benches/` | the ngspice benches that `signoff` runs, and the loop list of the loop-gain bench |
| `tools/` | the transformer sizing script, the measurements that the benches call and the loop-gain bench |
| `tests/` | tcltest suites, and the planted faults as patches in `tests/cases/` |
| `signoff/` | the sign-off configurations (`thrum.toml` and the resistor crossings in `thrum_cross.toml`), the benches and cells they share (`thrum.benches.toml`), the locked limits and the pending list |
| `doc/` | the design review and the design notes |
