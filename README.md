# thrum-driver

thrum-driver is a 2.4 GHz differential PA driver IP for a SKY130 radio transceiver. A pair of CMOS
inverters, self-biased in class A through `res_high_po` feedback resistors, drives a common-gate
cascode output stage through a doubly-tuned interstage transformer. The nMOS and pMOS gate
capacitances of each inverter swing in opposite directions with drive, so the input capacitance
stays nearly constant and the AM-PM that it would cause through the input network cancels. A
constant-gm reference biases the stages, and a square-law detector with a DC replica lets a tester
with one CW source and a DC voltmeter grade gain and compression. EN and TEST_EN are static pins,
and the IP holds no clocked logic.

```
RFIN ─ match ─ balun_in ═╤═ thrum_pre ═ xfmr ═ thrum_out ═ balun_out ─ RFOUT
                         │ (inverters, Rf,      (CG + cascode)   │
                         │  Rg, Cn, header)                      ├─ thrum_det ─ DET, DETREF
EN ── thrum_bias ────────┴── vhdr, vg1, vg2, vbdet ──────────────┘
TEST_EN ───────────────────────────────────────────── thrum_det
```

This is release 0.1: the whole driver as schematic transistors, with the transformer sizing
script and the stepped-drive extractor. No block is drawn yet.

## Results

RESULTS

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
| `tests/` | tcltest suites, and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
