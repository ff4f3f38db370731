# Knisto

Knisto is the GSM path of a GSM/WCDMA receiver's analog-to-digital converter:
a second-order, 1-bit, low-distortion feedforward switched-capacitor
delta-sigma modulator on SKY130. It samples at 64 MHz, runs from 1.8 V
(1.62 to 1.98 V) over -40 to 85 C, and aims at 80 dB of dynamic range over
a 200 kHz channel (oversampling ratio 160). Full scale is a 1.0 V peak
differential sine, set by the reference REFP - REFN.

The input reaches the quantizer directly through a passive summing network,
so the signal transfer function is 1 and the integrators carry only the
shaped quantization error. The noise transfer function is (1 - z^-1)^2.

```
 VINP/VINN ──┬──────────────────────────────────────────────┐ 1 unit
             │                                              │
             └─► INT1 ──── I1 ──┬──► INT2 ──── I2 ─────┐    │
                 0.5 ▲          │    0.5               │    │
                     │          └───────── 4 units ────┼─┐  │
                     │                      4 units ───┘ │  │
                     │                                   ▼  ▼
                     │                     summing switches + MIM array (1:4:4)
                     │                                   │
                 DAC (REFP/REFN) ◄─ ENP/ENN ◄─ gating ◄─ StrongARM ─► SR latch ─► DOUT
                     ▲                        (P2D)
 CLK ─► clock generator: P1, P1D, P2, P2D, P2L, LATCH        IBIAS ─► bias ─► OTAs
```

## Results

All figures below are from transistor schematics in ngspice (none from the
model, none from an extracted layout). They come from `bash .ci/run` on a
clean clone, that is `signoff run signoff/knisto.toml`, run at commit
7dd76be,
at the four corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with 20 mismatch samples for
PSRR. The verdict of that run is SIGNOFF OPEN: every row that is not met
is listed in `signoff/pending`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | met |
| int1_swing, held INT1 peak in the DC run | at most 0.8 V | 0.765 | ss_hot | met |
| int2_swing, held INT2 peak in the DC run | at most 0.8 V | 0.410 | ff_cold | met |
| power at tt | at most 5 mW | 4.51 | tt | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 66.7 | ss_cold | met |
| comparator_resolve, 2 mV | at most 3 ns | 1.84 | ss_cold | met |
| int1_stability | at least 60 deg | 67.8 | ss_cold | met |
| int2_stability | at least 60 deg | 60.7 | ss_cold | met |
| clock_gap | at least 0.2 ns | 0.244 | ff_cold | met |
| clock_lag | at least 0.1 ns | 0.140 | ff_cold | met |
| int1_linear_swing | at least 0.8 V | 0.464 | ss_hot | missed, pending |
| int2_linear_swing | at least 0.8 V | 0.467 | ss_hot | missed, pending |
| int1_cm_stability | at least 45 deg | 8.8 | ss_hot | missed, pending |
| int2_cm_stability | at least 45 deg | 11.9 | ss_hot | missed, pending |
| peak_sndr, dynamic_range, model_agreement, ripple_tone | model rows | | | not built, pending |

In the DC run every corner gives a bit mean of exactly 0.25 over cycles 41
to 240, and the RMS of I1 at the quantizer is 0.335 to 0.343 V. The held
INT1 peak (0.76 V) includes the loop's first cycles after start-up. The
continuous INT1 maximum, which includes the reference kick, is 0.97 to
1.03 V. Power is 3.90 mW at ss_cold and 5.07 mW at ff_cold. The power row
holds at tt only.

Other figures of the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparator input of the 2 mV cycles (mV) | 2.04 | 1.93 | 2.10 | 2.34 |
| LATCH to enable at 10 mV (ns) | 0.72 | 1.41 | 1.05 | 0.52 |
| ENP and ENN both high (ns) | 0 | 0 | 0 | 0 |
| summing nodes from 0 V, error after one P2 (mV) | 0.2 | 8.8 | 3.0 | 0.1 |
| OTA1 input-pair gm (mS) | 4.27 | 4.79 | 3.82 | 4.87 |
| OTA1 DC gain (dB) | 62.1 | 63.1 | 61.5 | 60.8 |
| INT1 error of the largest P2 step (%) | 0.20 | 0.18 | 0.26 | 0.24 |
| P2L after P2 (ns) | 4.07 | 5.48 | 5.59 | 3.19 |

The switch deck (`make ron`, run by hand because no row uses it) gives a
largest on-resistance of 321 ohm for sw_int1 and 643 ohm for sw_int2 at
ss_cold, against budgets of 350 and 700 ohm. The DAC switch was swept once
at ss_cold in a scratch deck (306 ohm), which is not part of the project.

Run time of that CI run: 730 s of wall time on 8 cores, 57 CPU-minutes in
all. The dc transient took 656 CPU seconds at tt (642 to 724 s at the other
corners), each on one thread with the four corners running together.

## Getting started

On a fresh machine with the tools below, from the project root:

| command | what it does |
|---|---|
| `make dc` | the main job: the whole modulator at tt, DC input at a quarter of the reference |
| `make test` | the tests: unit tests, `signoff run` on every configuration, then `signoff/pending` |

`make sim BENCH=comparator CORNER=ss_hot` runs one bench at one corner.
Benches are dc, int1_loop, int2_loop, psrr, comparator, clockgen and ron.
Corners are tt, ss_cold, ss_hot and ff_cold.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A),
Python 3, and `signoff`, the sign-off command installed on the machine.
Both commands install NumPy from PyPI first. `make test` takes 12 to 15
minutes on 8 cores, most of it the four dc transients. `signoff run` judges every row of the specification and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is listed in `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `int1`, `int2` and `knisto` are the parents |
| `benches/` | ngspice decks, one a bench, and the dc bench's post script |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests of the project's own measurement code |
| `doc/` | capacitor sizing, the design review table and the design notes |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VINP, VINN | input | differential input around VCM, 0 dBFS = 1.0 V peak differential |
| REFP, REFN | input | DAC reference, VCM + 0.5 V and VCM - 0.5 V |
| VCM | input | common mode, VDD/2 |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 64 MHz, 50 % duty, P1 follows CLK high |
| DOUT | output | bitstream, 1 = +REF, valid within 3 ns after CLK falls |
