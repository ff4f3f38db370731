# Knisto

Knisto is the analog-to-digital modulator of a dual-standard GSM/WCDMA
receiver on SKY130. It samples at 64 MHz and runs from 1.8 V (1.62 to
1.98 V) over -40 to 85 C. Full scale is a 1.0 V peak differential sine, set
by the reference REFP - REFN.

- In GSM mode a second-order, 1-bit, low-distortion feedforward
  switched-capacitor stage runs alone. It aims at 80 dB of dynamic range
  over a 200 kHz channel (oversampling ratio 160). This stage is signed off.
- In WCDMA mode a second stage of the same form joins it as a 2-2 cascade
  over a 2 MHz channel (oversampling ratio 16), and synthesised
  cancellation logic combines the two bitstreams into one word. This stage
  is a first cut on transistors, working at every corner in CI, with the
  layout of its summing array still open (`signoff/pending`).

The input reaches the first quantizer directly through a passive summing
network, so the signal transfer function is 1 and the integrators carry
only the shaped quantization error. The second integrator then holds the
first stage's scaled quantization error, so the second stage takes I2 as
its input with no extraction circuit:

```
X2[n]   = I2[n]
I3[n+1] = I3[n] + 0.25 (X2[n] - Y2[n])
I4[n+1] = I4[n] + 0.5 I3[n]
Y2[n]   = sign(X2[n] + 8 I3[n] + 8 I4[n])
Y[n]    = Y1[n-2] + 4 (Y2[n] - 2 Y2[n-1] + Y2[n-2])
```

```
 VINP/VINN ──┬──────────────────────────────────────────────┐ 1 unit
             └─► INT1 ── I1 ──┬──► INT2 ── I2 ──┬───────┐    │
                 0.5 ▲        │    0.5          │       │    │
                     │        └──── 4 units ────┼───────┼─┐  │
                     │               4 units ───┼───────┘ ▼  ▼
                     │                          │   summing switches + MIM array (1:4:4)
                 DAC (REFP/REFN) ◄─ ENP/ENN ◄── StrongARM ─► SR latch ─► DOUT ─────────┐
                                                │                                      │
              ┌─────────────────────────────────┘ 1 unit                               │
              └─► INT3 ── I3 ──┬──► INT4 ── I4 ─────┐                                  │
                  0.25 ▲       │    0.5             │                                  │
                       │       └──── 8 units ───────┼─┐                                │
                       │              8 units ──────┘ ▼                                │
                       │                   second summing array (1:8:8)                │
                 DAC2 (REFP/REFN) ◄──── StrongARM ─► SR latch ─► DOUT2 ──────────────┐ │
                                                                                     ▼ ▼
 CLK ─► clkgen (in stage1): P1, P2, their delayed copies, taps ─┐                cancellation
 MODE ─► clkgen2: MODE synchroniser ─► EN2, cycle-enable latches,◄┘                logic ─► YOUT[5:0], VALID
         the second stage's phase gates and drivers, BIAS2_ON
 IBIAS ─► bias (first stage); bias2 (second stage, on while BIAS2_ON is high)
```

In GSM mode the second stage's phases are held low and its bias branch is
off, so the first stage sees only off-state switches and gate inputs. MODE
is synchronised by two flip-flops on CLK falling into EN2, and each of the
second stage's phases goes through its own clock-gating latch, so the
second stage starts and stops on whole cycles. The logic registers DOUT,
DOUT2 and EN2 on CLK rising and gives the GSM word Y1[n-2] until EN2 has
been sampled high 40 times, then the cascaded word. After EN2 falls it
gives the GSM word from the first sample whose DOUT2 is not fresh, so a
frozen DOUT2 never enters a second difference.

## Results

The figures below come from `bash .ci/run` on a clean clone at commit
dca52e5, which runs `signoff run` on `signoff/wcdma.toml`,
`signoff/knisto.toml` and `signoff/comparator.toml` side by side at the four
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C)
and ff_cold (1.98 V, -40 C), with 20 mismatch samples for PSRR and the
ripple tone. The comparator, SR latch and first summing array are drawn,
and every bench that contains them simulates their Magic extraction
(capacitance only). The other blocks, the second summing array among them,
are schematics with estimated wire loads. All three configurations ended SIGNOFF PASS.

signoff's table labels every row of a models configuration "met on the
schematic", and the source column says what was simulated. The model takes
every parameter from block simulations at its corner, and its OTA noise is
an estimate from `.noise` of the virtual ground, because ngspice has no
periodic noise analysis.

### GSM mode

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| peak_sndr, -6 dBFS near 50 kHz | at least 74 dB | 80.82 | ss_cold | model, extracted quantizer | met |
| dynamic_range, noise of a -60 dBFS input | at least 80 dB | 88.18 | ss_hot | model, extracted quantizer | met |
| model_agreement, RMS of I1, free-running model | at most 10 % | 6.23 | ss_hot | model and transistors | met |
| ripple_tone, 50 mV at 100 kHz, 20 samples | at most -70 dBFS | -94.84 | ss_cold | model, OTA coupling on schematic | met |
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | transistors, extracted quantizer | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | transistors, extracted quantizer | met |
| int1_swing, held INT1 peak in the DC run | at most 0.8 V | 0.775 | ss_cold | transistors, extracted quantizer | met |
| int2_swing, held INT2 peak in the DC run | at most 0.8 V | 0.421 | ff_cold | transistors, extracted quantizer | met |
| int1_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int2_linear_swing | at least 0.8 V | 0.834 | ss_hot | schematic | met |
| power at tt, first stage | at most 5 mW | 4.61 | tt | transistors, extracted quantizer | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 69.24 | ss_cold | schematic | met |
| comparator_resolve, 2 mV (both GSM configurations) | at most 3 ns | 2.21 | ss_cold | extracted | met |
| int1_stability | at least 60 deg | 61.7 | ss_cold | schematic | met |
| int2_stability | at least 60 deg | 63.6 | ss_cold | schematic | met |
| int1_cm_stability | at least 45 deg | 74.5 | ff_cold | schematic | met |
| int2_cm_stability | at least 45 deg | 67.9 | ff_cold | schematic | met |
| clock_gap | at least 0.2 ns | 0.249 | ff_cold | transistors, extracted quantizer | met |
| clock_lag | at least 0.1 ns | 0.140 | ff_cold | transistors, extracted quantizer | met |

Both stretch rows are met: peak SNDR 80.82 dB against 77 dB, and the
ripple tone -94.84 dBFS against -80 dBFS. The GSM benches run the first
stage with the second stage's devices on I2 (INT3's sampling switches and
the second summing network's I2 switches) held off, with the MODE pin low.

| model figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| SNDR at -6 dBFS, worst of 5 mismatch samples (dB) | 82.33 | 80.82 | 82.34 | 82.78 |
| dynamic range, noise of a -60 dBFS input (dB) | 88.93 | 89.17 | 88.18 | 89.26 |
| OTA1 noise in band, sampled virtual ground (dBFS) | -92.48 | -93.87 | -92.01 | -93.32 |
| RMS of I1: transistors, free-running model (V) | 0.332, 0.332 | 0.347, 0.346 | 0.326, 0.346 | 0.329, 0.331 |
| bits equal, free-running model (%) | 56 | 67 | 79 | 68 |
| RMS of I2: transistors, free-running model (V) | 0.154, 0.161 | 0.169, 0.169 | 0.154, 0.167 | 0.160, 0.163 |

### WCDMA mode

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| wcdma_dc_tt, second-stage mean error at tt | at most 2 %FS | 0.067 | tt | transistors, extracted quantizers | met |
| wcdma_dc, same at every corner | at most 2 %FS | 0.705 | ff_cold | transistors, extracted quantizers | met |
| int3_swing, held INT3 peak | at most 0.8 V | 0.434 | tt | transistors, extracted quantizers | met |
| int4_swing, held INT4 peak | at most 0.8 V | 0.192 | tt | transistors, extracted quantizers | met |
| stage2_startup, cycles from MODE rising | at most 40 | 23 | ss_cold | transistors, extracted quantizers | met |
| wcdma_model_agreement, RMS of I3 from cycle 41 | at most 10 % | 8.02 | ff_cold | model and transistors | met |
| int3_linear_swing | at least 0.8 V | 0.829 | ss_hot | schematic | met |
| int4_linear_swing | at least 0.8 V | 0.829 | ss_hot | schematic | met |
| int3_stability | at least 60 deg | 77.7 | ff_cold | schematic | met |
| int4_stability | at least 60 deg | 78.6 | ff_cold | schematic | met |
| int3_cm_stability | at least 45 deg | 77.1 | ff_cold | schematic | met |
| int4_cm_stability | at least 45 deg | 67.7 | ff_cold | schematic | met |
| power_wcdma_mode, whole circuit at tt (the project's own) | at most 6 mW | 5.89 | tt | transistors, extracted quantizers | met |
| power_gsm_mode, whole circuit at tt (the project's own) | at most 5 mW | 4.64 | tt | transistors, extracted quantizers | met |
| cancel_bench, words that differ from the cascade model | 0 | 0 | RTL | Icarus | met |
| cancel_coverage, checked cycles | at least 20000 | 24000 | RTL | Icarus | met |
| cancel_reset, unknown output bits after reset | 0 | 0 | RTL | Icarus | met |
| flow_route, violations after detailed routing | 0 | 0 | routed | OpenROAD | met |
| flow_setup_slow, 64 MHz, 5 % derate | at least 0 ns | 4.13 | ss_n40C_1v60 | OpenSTA, routed with parasitics | met |
| flow_hold_slow | at least 0 ns | 0.63 | ss_100C_1v60 | OpenSTA, routed with parasitics | met |
| flow_setup_fast | at least 0 ns | 4.40 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |
| flow_hold_fast | at least 0 ns | 0.19 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |

The planted logic fault (the word switching back to GSM one cycle late
after EN2 falls) was caught on cancel_bench. The cascade model's dynamic
range and SNDR in 2 MHz (the wcdma_model bench) and the second-stage
circuit fault (INT4's integrating capacitors drawn at twice their size)
came after that run, and `doc/design_notes.rst` gives their first figures.
The drawn second summing array still stands in `signoff/pending`.

| wcdma bench figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| whole-circuit power, WCDMA / GSM mode (mW) | 5.89 / 4.64 | 5.07 / 4.02 | 5.19 / 4.11 | 6.64 / 5.20 |
| second stage in WCDMA mode: INT3 + INT4 + bias2 (mW) | 0.78 | 0.70 | 0.70 | 0.86 |
| clock generator, comparators and SR latches, WCDMA (mW) | 1.15 | 0.84 | 0.91 | 1.41 |
| RMS of I3: transistors, model from cycle 41 (V) | 0.169, 0.175 | 0.159, 0.170 | 0.156, 0.159 | 0.172, 0.158 |
| bits equal, model from cycle 41 (%) | 61 | 80 | 63 | 51 |
| cascaded word's windowed DC error, and the first stage's (%FS) | 0.0086, 0.0112 | 0.0211, 0.0179 | 0.0116, 0.0102 | 0.0098, 0.0054 |
| static CM offset of INT3, INT4 (mV) | -2.2, -3.7 | 7.5, 0.6 | 1.1, -2.5 | -4.1, -4.1 |
| CPU of the whole-circuit transient (s) | 2135 | 2072 | 1922 | 2415 |

Power is a row at tt only. At ff_cold the whole circuit draws 6.64 mW in
WCDMA mode and 5.20 mW in GSM mode. The cascaded word's DC error is near
the figure for random second-stage bits (the ideal cascade gives
0.0007 %FS), which `doc/design_notes.rst` traces to INT4's gain. CLK
falling to DOUT reads 1.52, 3.34, 2.24 and 1.15 ns at tt, ss_cold, ss_hot
and ff_cold, and the logic's input delay takes 3.4 ns.

![layout of the comparator, SR latch and feedforward array](doc/quantizer_layout.png)

Run time of that CI run: 3666 s of wall time on 8 cores and 433 CPU-minutes
in all (25796 s user, 158 s system). The three configurations run side by
side, four cores each for the two long ones. Most of it is the four whole-
circuit transients (1920 to 2420 CPU-s each in the run at 40fb573) and the
eight GSM transients of the dc and model benches (810 to 1290 CPU-s each).
That is twice the 30-minute aim, and `doc/design_notes.rst` says where the
time goes.
The long model records of the GSM stage (`make records` at commit ef0e383,
outside CI, before the model repairs of this version) gave a peak SNDR of
82.4 to 83.2 dB at -5 or -4 dBFS, and recovery from 100 cycles at +3 dBFS
within 4 to 11 cycles. The GSM blocks were run at four crossing corners at
commit a60862d (`doc/crossings.rst`). Neither was run again for the
dual-mode circuit, and the second stage has no crossing runs yet.
`doc/datasheet.rst` has the GSM stage's spectra, SNDR against amplitude and
the changes from the published design, `doc/design_review.rst` the review
findings and their fixes, and `doc/design_notes.rst` the failures met.

## Getting started

On a fresh machine with the tools below, from the project root:

| command | what it does |
|---|---|
| `make` | the main job: the whole dual-mode circuit at tt, 40 cycles in GSM mode, then MODE rising and 240 cycles in WCDMA mode, DC input at a quarter of the reference |
| `make test` | the tests: unit tests, `signoff run` on every configuration side by side, then `signoff/pending` |

`make sim BENCH=comparator CORNER=ss_hot` runs one bench at one corner.
`make dc` runs the GSM dc bench at tt. `make cancel` and `make flow` run
the logic's bench and its OpenROAD flow. `make layout` draws the comparator,
SR latch and feedforward array into `build/layout/`, and every simulation
target builds it first. Outside CI, `make crossings` runs each GSM block's
shortest bench at the crossing corners of `crossings/knisto.toml`, `make
records` runs the long model records of the GSM stage into
`build/records/`, `make plots` draws the datasheet's curves from them, and
`make picture` renders the layout picture.

GSM benches (`signoff/knisto.toml`) are dc, model, int1_loop, int2_loop,
psrr, comparator, clockgen, ron and ripple. WCDMA benches
(`signoff/wcdma.toml`) are wcdma, wcdma_model, int3_loop, int4_loop, cancel
and flow.
Corners are tt, ss_cold, ss_hot and ff_cold.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A),
Python 3, Magic, netgen, KLayout (for `make picture`), Icarus Verilog,
Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts under
`$FLOW_HOME` (platform sky130hd), and `signoff`, the sign-off command
installed on the machine. Both commands install NumPy, SciPy and the
klayout module from PyPI first, and `make plots` installs matplotlib.
`signoff run` judges every row of the specification and prints a verdict
as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
all that failed is listed in `signoff/pending`, which CI prints.

## Layout of the project

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `int1` to `int4`, `stage1`, `stage2` and `knisto` are the parents |
| `rtl/` | the cancellation logic in SystemVerilog |
| `flow/` | the logic's flow configuration, constraints and timing script |
| `layout/` | the klayout.db script that draws the quantizer, and the picture script |
| `benches/` | ngspice decks, one a bench, their post scripts, and the command benches (model, ripple, wcdma, wcdma_model, cancel, flow) |
| `model/` | the Python model of both stages, its block simulations, noise and spectrum figures and long records |
| `records/` | the configuration and script of the long model records, outside CI |
| `signoff/` | the three configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration and script of the crossing runs, outside CI |
| `tests/` | unit tests of the project's own measurement code and the model, the Icarus benches, their cases, and the planted faults |
| `doc/` | the datasheet, capacitor sizing, the design review table, the design notes and the crossings |

## Ports

The modulator (`cells/knisto.spice`):

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal, 1.62 to 1.98 V |
| VINP, VINN | input | differential input around VCM, 0 dBFS = 1.0 V peak differential |
| REFP, REFN | input | DAC reference, VCM + 0.5 V and VCM - 0.5 V |
| VCM | input | common mode, VDD/2 |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 64 MHz, 50 % duty, P1 follows CLK high |
| MODE | input | 0 = GSM, 1 = WCDMA, asynchronous |
| DOUT | output | first-stage bitstream, 1 = +REF, valid 3.4 ns after CLK falls (1.15 to 3.34 ns over the corners), read on CLK rising |
| DOUT2 | output | second-stage bitstream, same timing as DOUT |
| EN2 | output | MODE synchronised to CLK after 1 to 2 cycles; the second stage runs while it is high |

The cancellation logic (`rtl/cancel.sv`):

| port | direction | description |
|---|---|---|
| CLK | input | the modulator's clock |
| RSTN | input | active-low reset, asynchronous; YOUT is 0 and VALID low until three edges after RSTN rises |
| DOUT, DOUT2, EN2 | input | from the modulator, registered on CLK rising |
| YOUT[5:0] | output | two's complement word, -17 to +17, one cycle after its samples |
| VALID | output | high once YOUT holds a word of the present mode, and through mode changes |

| event | latency |
|---|---|
| EN2 first sampled high at edge s | cascaded word after edge s + 41 |
| EN2 first sampled low at edge k | GSM word after edge k + 2 |
| RSTN high from edge a | first valid word after edge a + 3 |
