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

SIGNOFF_RESULTS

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
Python 3 with NumPy, and `signoff`, the sign-off command installed on the
machine. `signoff run` judges every row of the specification and prints a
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
