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

The figures below come from `bash .ci/run` on a clean clone at commit
a60862d, which runs `signoff run` on `signoff/comparator.toml` and
`signoff/knisto.toml` at the four corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with 20 mismatch
samples for PSRR. The comparator, SR latch and feedforward array are drawn,
and every bench that contains them simulates their Magic extraction
(capacitance only). Every other block is simulated from its schematic with
estimated wire loads. No figure comes from the model, which is not built
yet. The verdicts were SIGNOFF PASS for `comparator.toml` and SIGNOFF OPEN
for `knisto.toml`, whose open rows are all model rows listed in
`signoff/pending`.

| row | limit | worst | where | netlist | status |
|---|---|---|---|---|---|
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | extracted quantizer | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | extracted quantizer | met |
| int1_swing, held INT1 peak in the DC run | at most 0.8 V | 0.777 | ss_cold | extracted quantizer | met |
| int2_swing, held INT2 peak in the DC run | at most 0.8 V | 0.416 | ff_cold | extracted quantizer | met |
| int1_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int2_linear_swing | at least 0.8 V | 0.834 | ss_hot | schematic | met |
| power at tt | at most 5 mW | 4.59 | tt | extracted quantizer | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 69.2 | ss_cold | schematic | met |
| comparator_resolve, 2 mV (both configurations) | at most 3 ns | 2.23 | ss_cold | extracted | met |
| int1_stability | at least 60 deg | 61.7 | ss_cold | schematic | met |
| int2_stability | at least 60 deg | 63.6 | ss_cold | schematic | met |
| int1_cm_stability | at least 45 deg | 74.5 | ff_cold | schematic | met |
| int2_cm_stability | at least 45 deg | 67.9 | ff_cold | schematic | met |
| clock_gap | at least 0.2 ns | 0.244 | ff_cold | extracted quantizer | met |
| clock_lag | at least 0.1 ns | 0.140 | ff_cold | extracted quantizer | met |
| peak_sndr, dynamic_range, model_agreement, ripple_tone | model rows | | | | not built, pending |

signoff's table labels every row of the models configuration "met on the
schematic". The netlist column says which cells were extracted in that run.
Both planted faults of `knisto.toml` (P1 no longer waiting for the summing
reset, and a DAC filter half copied from the other) and the layout fault of
`comparator.toml` (one array unit on the wrong bottom plate) were caught.

Other figures of the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| comparator input of the 2 mV cycles (mV) | 1.94 | 1.93 | 1.94 | 1.94 |
| LATCH to enable at 10 mV (ns) | 0.71 | 1.60 | 1.04 | 0.52 |
| ENP and ENN both high (ns) | 0 | 0 | 0 | 0 |
| summing nodes from 0 V, error after one P2 (mV) | 0.2 | 9.6 | 3.6 | 0.2 |
| OTA1 input-pair gm (mS) | 3.74 | 4.24 | 3.36 | 4.30 |
| OTA1 DC gain (dB) | 58.6 | 57.7 | 57.1 | 59.1 |
| OTA1 gain at 0.9 V differential output (dB) | 56.3 | 54.0 | 46.6 | 58.0 |
| INT1 CM loop gain at 100 kHz, integration and hold (dB) | 22.9, 23.0 | 18.4, 17.9 | 19.8, 19.6 | 23.2, 23.8 |
| INT1 CM charge step, hold phase settling (ns) | 3.9 | 6.1 | 5.8 | 3.0 |
| INT1 error of the largest P2 step (%) | 0.27 | 0.39 | 0.47 | 0.25 |
| RMS of I1 at the quantizer, DC run (V) | 0.338 | 0.342 | 0.324 | 0.342 |
| dc transient (CPU s) | 440 | 438 | 422 | 484 |

Power of each block in the DC run, cycles 41 to 240 (mW):

| block | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| OTA1 | 1.870 | 1.687 | 1.698 | 2.049 |
| OTA2 | 0.936 | 0.845 | 0.850 | 1.026 |
| bias, with the 10 uA IBIAS feed | 0.847 | 0.765 | 0.768 | 0.929 |
| clock generator and drivers, comparator and SR latch | 0.772 | 0.559 | 0.615 | 0.948 |
| DAC gating and summing-network logic | 0.133 | 0.094 | 0.105 | 0.164 |
| references (REFP, REFN, VCM) | 0.023 | 0.025 | 0.025 | 0.020 |
| total (power_mw) | 4.593 | 3.983 | 4.071 | 5.148 |

The OTA and bias figures sum the drain currents of their devices on VDD.
The clock figure is the rest of the supply current, so it also carries the
comparator and SR latch, because device currents read 6 to 24 % high on
switching blocks. The power row holds at tt only.

The drawn cells, from the same run:

| cell | area (um2) | extracted wiring (fF) |
|---|---|---|
| comparator | 268.6 | 52.4 |
| srlatch | 280.6 | 52.9 |
| ffcap | 1247.7 | 159.1 |

![layout of the comparator, SR latch and feedforward array](doc/quantizer_layout.png)

Every bench was also run once at four crossing corners outside CI (`make
crossings`), and every row held there. `doc/crossings.rst` has the figures.

Run time of that CI run: 618 s of wall time on 8 cores and 45 CPU-minutes
in all, most of it the four dc transients (422 to 484 CPU-s each, one
thread each).

## Getting started

On a fresh machine with the tools below, from the project root:

| command | what it does |
|---|---|
| `make dc` | the main job: the whole modulator at tt, DC input at a quarter of the reference |
| `make test` | the tests: unit tests, `signoff run` on every configuration, then `signoff/pending` |

`make sim BENCH=comparator CORNER=ss_hot` runs one bench at one corner.
`make layout` draws the comparator, SR latch and feedforward array into
`build/layout/`, and every simulation target builds it first. `make
crossings` runs each block's shortest bench at the crossing corners of
`crossings/knisto.toml`, outside CI, and `make picture` renders the layout
picture.
Benches are dc, int1_loop, int2_loop, psrr, comparator, clockgen and ron.
Corners are tt, ss_cold, ss_hot and ff_cold.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A),
Python 3, Magic, netgen and KLayout (for `make picture`), and `signoff`,
the sign-off command installed on the machine. Both commands install NumPy
and the klayout module from PyPI first. `make test` takes about 11 minutes
on 8 cores, most of it the four dc transients. `signoff run` judges every row of the specification and prints a
verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is listed in `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `int1`, `int2` and `knisto` are the parents |
| `layout/` | the klayout.db script that draws the quantizer, and the picture script |
| `benches/` | ngspice decks, one a bench, and the dc bench's post script |
| `signoff/` | both configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `tests/` | unit tests of the project's own measurement code, and the planted faults |
| `doc/` | capacitor sizing, the design review table, the design notes and the crossings |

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
