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

This is release 0.1: the whole driver as schematic transistors, with the transformer sizing
script and the stepped-drive extractor. No block is drawn yet. The inverters' width ratio does not
yet sit at the point where the two capacitance swings cancel: halving the pMOS lowers AM-PM, as
the design notes record, so the ratio is still to be set.

## Results

Every figure below comes from one `signoff run signoff/thrum.toml` on the schematic netlists,
with junction areas and estimated wire loads, at the five corners of the limits file (tt at
1.8 V and 27 C, ss and ff at 1.62 V and 1.98 V, -40 and 85 C). No block is drawn, so no figure
comes from an extracted layout, and the behavioural model does not exist yet. The typical column
is the tt run. The worst column is the worst of the five corners, or of the fixed-seed mismatch
samples at tt for the two mismatch rows.

| Row | Limit | Typical | Worst | Where | Bench |
|---|---|---|---|---|---|
| Small-signal gain at 2.4 GHz | at least 12 dB | 13.65 dB | 12.69 dB | ss_hot | `sp` |
| Output P1dB into 50 ohm | at least 6 dBm | 8.54 dBm | 6.27 dBm | ss_cold | `drive` |
| AM-PM from 20 dB back-off to P1dB | at most 5 deg | 3.54 deg | 4.64 deg | ss_hot | `drive` |
| PAE at P1dB | at least 10% | 14.6% | 11.2% | ff_hot | `drive` |
| Supply power at P1dB drive (tt only) | at most 50 mW | 46.3 mW | | | `drive` |
| Test-mode estimate error, -4 to 6 dBm | at most 1.5 dB | 0.32 dB | 0.46 dB | ff_cold | `test` |
| Test-mode error with mismatch, 16 samples | at most 1.5 dB | | 0.50 dB | tt | `test` |
| AM-PM with mismatch, 8 samples | at most 5 deg | | 4.49 deg | tt | `drive` |
| Model against transistors, AM-PM at P1dB | at most 1 deg | not built | | | |
| Whole circuit from power-up, -10 dBm in | at least 1 dBm | 3.57 dBm | 2.56 dBm | ss_hot | `chip` |
| Least mu, 0.1 to 12 GHz | at least 1 | 1.019 | 1.013 | ss_cold | `sp` |
| Output with no RF after power-up | at most -50 dBm | -135.5 dBm | -132.3 dBm | ss_cold | `chip` |
| Start-up settling, supply ramp, EN and supply step | at most 2 us | 0.32 us | 0.41 us | ss_hot | `startup` |
| AM-PM at tt, stretch | at most 2 deg | 3.54 deg, missed | | | `drive` |
| ACPR, 20 tones at 6 dB back-off, stretch | at most -30 dBc | not built | | | |

The project's own rows hold budgets of the plan and cases of its design reviews.

| Row | Limit | Typical | Worst | Where | Bench |
|---|---|---|---|---|---|
| Output-stage device stress at the top drive level | at most 1.98 V | 1.89 V | 1.97 V | ss_cold | `drive` |
| Predriver Vds - Vdsat up to P1dB (tt, ss_hot) | at least 0 V | 0.056 V | 0.016 V | ss_hot | `drive` |
| Share of the inverters' current into the transformer | at least 0.67 | 0.78 | 0.70 | ff_hot | `pre` |
| Predriver output resistance over transformer input resistance | at least 2 | 3.63 | 2.34 | ff_hot | `pre` |
| Supply current with EN low | at most 20 uA | 0.48 uA | 9.1 uA | ff_hot | `startup` |
| Header gate below VDD with EN low | at most 10 mV | 0.005 mV | 0.008 mV | ss_cold | `startup` |
| vg1 with EN low | at most 10 mV | 0.005 mV | 0.067 mV | ff_hot | `startup` |
| Output-stage current peak over final after a start | at most 1.2 | 1.07 | 1.19 | ff_hot | `startup` |

What is not met or not built is listed in `signoff/pending`, which CI prints: the model and ACPR
benches (0.3), the drawn cores and their extracted benches (0.2), the layout fault swapped_drains
and the model half of the fault pmos_half, the tester procedure, and the AM-PM stretch row at tt.
The planted faults no_startup (start-up device's drain on the wrong net) and pmos_half (predriver
pMOS at half width) are patches in `tests/cases/` that `signoff run` applies to a copy, and each
must fail its row.

One run of each bench at tt takes the CPU seconds below on this machine (measured with
`signoff sim ... --corner tt --samples 0`, which adds about a second of its own). The whole
`signoff run`, with 8 and 16 mismatch samples and the planted fault, took 570 CPU seconds and
79 s of wall time on 8 cores.

| Bench | What runs | CPU s |
|---|---|---|
| `sp` | S-parameters, 0.1 to 12 GHz | 2 |
| `drive` | stepped drive, 8 levels of 25 ns | 24 |
| `test` | test mode, 6 levels of 20 ns | 14 |
| `chip` | power-up, a -10 dBm burst, then no RF | 5 |
| `startup` | supply ramp, EN cycle, 50 mV supply step | 4 |
| `pre` | predriver input capacitance, output resistance, current share | 5 |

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

`.ci/run` installs what it uses, netlists the schematics and runs `make test`.

## Tools

The project needs ngspice, xschem, tclsh with tcltest, GNU make and the SKY130A PDK under
`$PDK_ROOT`. It also needs `signoff`, the sign-off command, which judges every row of
`signoff/thrum.limits.toml` and the project's own rows in `signoff/thrum.toml`. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | the four leaf schematics, netlisted into `build/` |
| `spice/thrum_top.spice` | the IP's top level, with estimated wire loads |
| `spice/coils.spice` | the input match and balun, interstage transformer and output balun |
| `benches/` | the ngspice benches that `signoff` runs |
| `tools/` | the transformer sizing script and the measurements that the benches call |
| `tests/` | tcltest suites, and the planted faults as patches in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
