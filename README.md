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
cc8f503, which runs `signoff run` on `signoff/comparator.toml` and
`signoff/knisto.toml` at the four corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with 20 mismatch
samples for PSRR and the ripple tone. The comparator, SR latch and
feedforward array are drawn, and every bench that contains them simulates
their Magic extraction (capacitance only). The other blocks are schematics
with estimated wire loads. Both configurations ended SIGNOFF PASS.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| peak_sndr, -6 dBFS near 50 kHz | at least 74 dB | 81.99 | ss_hot | model, extracted quantizer | met |
| dynamic_range, noise of a -60 dBFS input | at least 80 dB | 87.34 | ss_hot | model, extracted quantizer | met |
| model_agreement, RMS of I1 on the transistors' bits | at most 10 % | 1.63 | ss_hot | model and transistors | met |
| ripple_tone, 50 mV at 100 kHz, 20 samples | at most -70 dBFS | -94.84 | ss_cold | model, OTA coupling on schematic | met |
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | transistors, extracted quantizer | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | transistors, extracted quantizer | met |
| int1_swing, held INT1 peak in the DC run | at most 0.8 V | 0.777 | ss_cold | transistors, extracted quantizer | met |
| int2_swing, held INT2 peak in the DC run | at most 0.8 V | 0.416 | ff_cold | transistors, extracted quantizer | met |
| int1_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int2_linear_swing | at least 0.8 V | 0.834 | ss_hot | schematic | met |
| power at tt | at most 5 mW | 4.59 | tt | transistors, extracted quantizer | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 69.24 | ss_cold | schematic | met |
| comparator_resolve, 2 mV (both configurations) | at most 3 ns | 2.23 | ss_cold | extracted | met |
| int1_stability | at least 60 deg | 61.7 | ss_cold | schematic | met |
| int2_stability | at least 60 deg | 63.6 | ss_cold | schematic | met |
| int1_cm_stability | at least 45 deg | 74.5 | ff_cold | schematic | met |
| int2_cm_stability | at least 45 deg | 67.9 | ff_cold | schematic | met |
| clock_gap | at least 0.2 ns | 0.244 | ff_cold | transistors, extracted quantizer | met |
| clock_lag | at least 0.1 ns | 0.140 | ff_cold | transistors, extracted quantizer | met |

Both stretch rows are met: peak SNDR 81.99 dB against 77 dB, and the
ripple tone -94.84 dBFS against -80 dBFS. signoff's table labels every row
of the models configuration "met on the schematic", and the source column
says what was simulated. The model takes every parameter from block
simulations at its corner (gain curves, step errors, .noise, mismatch
samples and the extracted comparator), and its OTA noise is an estimate
from `.noise`, because ngspice has no periodic noise analysis. All four
planted faults were caught: P1 no longer waiting for the summing reset
(clock_gap), a DAC filter half copied from the other (comparator_resolve),
OTA1's input wire load returned to VDD (ripple_tone, -58.7 dBFS at worst),
and one array unit on the wrong bottom plate (LVS of `comparator.toml`).

Model figures of the same run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| SNDR at -6 dBFS, worst of 5 mismatch samples (dB) | 82.15 | 83.22 | 81.99 | 82.84 |
| in-band noise at -60 dBFS (dBFS) | -88.63 | -90.15 | -87.34 | -89.03 |
| OTA1 .noise estimate in band (dBFS) | -91.90 | -93.16 | -90.85 | -93.13 |
| RMS of I1: transistors, model on their bits, free model (V) | 0.338, 0.340, 0.342 | 0.342, 0.346, 0.341 | 0.324, 0.330, 0.346 | 0.342, 0.342, 0.342 |
| OTA1 error of the largest P2 step at 6.5 ns (%) | 0.27 | 0.39 | 0.47 | 0.25 |
| OTA1 DC gain, and at 0.9 V output (dB) | 58.6, 56.3 | 57.7, 54.0 | 57.1, 46.6 | 59.1, 58.0 |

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

The long model records (`make records` at commit ef0e383, outside CI) give
a peak SNDR of 82.4 to 83.2 dB at -5 or -4 dBFS over the four corners, and
recovery from 100 cycles at +3 dBFS within 4 to 11 cycles.
`doc/datasheet.rst` has the spectra, SNDR against amplitude, the layout and
the changes from the published design.

![layout of the comparator, SR latch and feedforward array](doc/quantizer_layout.png)

Every block bench was also run once at four crossing corners outside CI
(`make crossings`), and every row held there. `doc/crossings.rst` has the
figures.

Run time of that CI run: 954 s of wall time on 8 cores and 99 CPU-minutes
in all (5883 s user, 77 s system). Most of it is the eight whole-modulator
transients, four in the dc bench and four in the model bench (465 to
568 CPU-s each, one thread each); the model bench's block simulations add
103 to 157 CPU-s a corner.

## Getting started

On a fresh machine with the tools below, from the project root:

| command | what it does |
|---|---|
| `make dc` | the main job: the whole modulator at tt, DC input at a quarter of the reference |
| `make test` | the tests: unit tests, `signoff run` on every configuration, then `signoff/pending` |

`make sim BENCH=comparator CORNER=ss_hot` runs one bench at one corner.
`make layout` draws the comparator, SR latch and feedforward array into
`build/layout/`, and every simulation target builds it first. Outside CI,
`make crossings` runs each block's shortest bench at the crossing corners
of `crossings/knisto.toml`, `make records` runs the long model records
(SNDR against amplitude, 2^20-point spectra, overload) at every corner into
`build/records/`, `make plots` draws the datasheet's curves from them, and
`make picture` renders the layout picture.
Benches are dc, model, int1_loop, int2_loop, psrr, comparator, clockgen,
ron and ripple. Corners are tt, ss_cold, ss_hot and ff_cold.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A),
Python 3, Magic, netgen and KLayout (for `make picture`), and `signoff`,
the sign-off command installed on the machine. Both commands install NumPy,
SciPy and the klayout module from PyPI first, and `make plots` installs
matplotlib. `make test` takes about 16 minutes on 8 cores, most of it the eight whole-modulator transients. `signoff run` judges every row of the specification
and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that all that failed is listed in `signoff/pending`,
which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `int1`, `int2` and `knisto` are the parents |
| `layout/` | the klayout.db script that draws the quantizer, and the picture script |
| `benches/` | ngspice decks, one a bench, the dc bench's post script, and the model and ripple command benches |
| `model/` | the Python model of the loop, its block simulations, spectrum figures and long records |
| `records/` | the configuration and script of the long model records, outside CI |
| `signoff/` | both configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `tests/` | unit tests of the project's own measurement code and the model, their cases, and the planted faults |
| `doc/` | the datasheet, capacitor sizing, the design review table, the design notes and the crossings |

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
