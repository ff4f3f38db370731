# Knisto

Knisto is the analog-to-digital modulator of a dual-standard GSM/WCDMA
receiver on SKY130. It samples at 64 MHz and runs from 1.8 V (1.62 to
1.98 V) over -40 to 85 C. Full scale is a 1.0 V peak differential sine, set
by the reference REFP - REFN.

- In GSM mode a second-order, 1-bit, low-distortion feedforward
  switched-capacitor stage runs alone over a 200 kHz channel (oversampling
  ratio 160). This stage is signed off.
- In WCDMA mode a second stage of the same form joins it as a 2-2 cascade
  over a 2 MHz channel (oversampling ratio 16), and synthesised
  cancellation logic combines the two bitstreams into one word. The stage
  runs on transistors at every corner, and a cascade model built from its
  block simulations judges it in its band. The layout of its summing array
  is still open (`signoff/pending`).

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

| headline figure, worst over corners and mismatch samples | GSM mode | WCDMA mode |
|---|---|---|
| channel, oversampling ratio | 200 kHz, 160 | 2 MHz, 16 |
| dynamic range, noise of a -60 dBFS input (model) | 87.80 dB (at least 80) | 64.66 dB (at least 63) |
| SNDR at -6 dBFS, near 50 kHz and near 1 MHz (model) | 80.01 dB (at least 74) | 57.17 dB (at least 57) |
| whole-circuit power at tt (transistors) | 4.68 mW (at most 5) | 5.70 mW (at most 6) |
| sign-off | SIGNOFF PASS | SIGNOFF PASS, second summing array not drawn |

Each figure is from the clean-clone CI run at commit 3ddbb91 (below). The
models take every parameter from block simulations of the transistors at
their corner, with the drawn quantizer extracted.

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
3ddbb91, which runs `signoff run` on `signoff/wcdma.toml`,
`signoff/knisto.toml` and `signoff/comparator.toml` side by side at the four
corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C)
and ff_cold (1.98 V, -40 C), with 20 mismatch samples for PSRR and the
ripple tone. All three configurations ended SIGNOFF PASS. The comparator,
SR latch and first summing array are drawn, and every bench that contains
them simulates their Magic extraction (capacitance only). The other
blocks, the second summing array among them, are schematics with estimated
wire loads.

signoff's table labels every row of a models configuration "met on the
schematic", and the source column says what was simulated. Each model takes
every parameter from block simulations at its corner, and its OTA noise is
an estimate from `.noise` of the virtual ground, because ngspice has no
periodic noise analysis.

### GSM mode

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| peak_sndr, -6 dBFS near 50 kHz | at least 74 dB | 80.01 | ss_cold | model, extracted quantizer | met |
| dynamic_range, noise of a -60 dBFS input | at least 80 dB | 87.80 | ss_hot | model, extracted quantizer | met |
| model_agreement, RMS of I1, free-running model | at most 10 % | 4.52 | ss_hot | model and transistors | met |
| ripple_tone, 50 mV at 100 kHz, 20 samples | at most -70 dBFS | -94.84 | ss_cold | model, OTA coupling on schematic | met |
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | transistors, extracted quantizer | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | transistors, extracted quantizer | met |
| int1_swing, held INT1 peak in the DC-input run | at most 0.8 V | 0.775 | ss_cold | transistors, extracted quantizer | met |
| int2_swing, held INT2 peak in the DC-input run | at most 0.8 V | 0.415 | ss_hot | transistors, extracted quantizer | met |
| int1_linear_swing | at least 0.8 V | 0.832 | ss_hot | schematic | met |
| int2_linear_swing | at least 0.8 V | 0.835 | ss_hot | schematic | met |
| power at tt, first stage in the DC-input run | at most 5 mW | 4.60 | tt | transistors, extracted quantizer | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 69.24 | ss_cold | schematic | met |
| comparator_resolve, 2 mV (both GSM configurations) | at most 3 ns | 2.21 | ss_cold | extracted | met |
| int1_stability | at least 60 deg | 61.7 | ss_cold | schematic | met |
| int2_stability | at least 60 deg | 63.6 | ss_cold | schematic | met |
| int1_cm_stability | at least 45 deg | 74.5 | ff_cold | schematic | met |
| int2_cm_stability | at least 45 deg | 67.9 | ff_cold | schematic | met |
| clock_gap | at least 0.2 ns | 0.249 | ff_cold | transistors, extracted quantizer | met |
| clock_lag | at least 0.1 ns | 0.140 | ff_cold | transistors, extracted quantizer | met |

Both stretch rows are met: peak SNDR 80.01 dB against 77 dB, and the
ripple tone -94.84 dBFS against -80 dBFS. The model bench runs the
DC-input transient of the whole first stage (input at a quarter of the
reference, 50 ps step limit), with the second stage's devices on the first
stage's nets (INT3's sampling switches, the second summing network's I2
switches and clkgen2's gate load) held off and the MODE pin low. The DC rows
and the first stage's power come from that run.

| model bench figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| SNDR at -6 dBFS, worst of 5 mismatch samples (dB) | 82.67 | 80.01 | 82.09 | 82.79 |
| dynamic range, noise of a -60 dBFS input (dB) | 88.81 | 90.21 | 87.80 | 89.35 |
| OTA1 noise in band, sampled virtual ground (dBFS) | -92.48 | -93.87 | -92.01 | -93.32 |
| RMS of I1: transistors, free-running model (V) | 0.332, 0.338 | 0.347, 0.348 | 0.328, 0.343 | 0.331, 0.324 |
| bits equal, free-running model (%) | 59 | 69 | 82 | 73 |
| RMS of I2: transistors, free-running model (V) | 0.158, 0.165 | 0.170, 0.174 | 0.156, 0.166 | 0.158, 0.162 |
| first stage's power in the DC-input run (mW) | 4.60 | 3.99 | 4.08 | 5.16 |
| CPU of the DC-input transient (s) | 610 | 592 | 545 | 686 |

### WCDMA mode

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| wcdma_model_dynamic_range, noise of a -60 dBFS input in 2 MHz (the project's own) | at least 63 dB | 64.66 | ff_cold | cascade model, extracted quantizers | met |
| wcdma_model_sndr, -6 dBFS near 1 MHz (the project's own) | at least 57 dB | 57.17 | ff_cold | cascade model, extracted quantizers | met |
| interstage_gain, 100 abs(1 - gain) of the interstage fit (the project's own) | at most 5 % | 3.85 | ss_hot | transistors, extracted quantizers | met |
| wcdma_dc_tt, second-stage mean error at tt | at most 2 %FS | 0.210 | tt | transistors, extracted quantizers | met |
| wcdma_dc, same at every corner | at most 2 %FS | 0.560 | ss_hot | transistors, extracted quantizers | met |
| int3_swing, held INT3 peak from the first running cycle | at most 0.8 V | 0.431 | tt | transistors, extracted quantizers | met |
| int4_swing, held INT4 peak from the first running cycle | at most 0.8 V | 0.284 | ss_cold | transistors, extracted quantizers | met |
| stage2_startup, cycles from MODE rising | at most 40 | 18 | ss_cold | transistors, extracted quantizers | met |
| wcdma_model_agreement, RMS of I3 from cycle 41 | at most 10 % | 4.36 | ss_hot | model and transistors | met |
| int3_linear_swing | at least 0.8 V | 0.830 | ss_hot | schematic | met |
| int4_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int3_stability | at least 60 deg | 77.5 | ff_cold | schematic | met |
| int4_stability | at least 60 deg | 78.5 | ff_cold | schematic | met |
| int3_cm_stability | at least 45 deg | 77.5 | ff_cold | schematic | met |
| int4_cm_stability | at least 45 deg | 68.3 | tt | schematic | met |
| power_wcdma_mode, whole circuit at tt (the project's own) | at most 6 mW | 5.70 | tt | transistors, extracted quantizers | met |
| power_gsm_mode, whole circuit at tt (the project's own) | at most 5 mW | 4.68 | tt | transistors, extracted quantizers | met |
| cancel_bench, words that differ from the cascade model | 0 | 0 | RTL | Icarus | met |
| cancel_coverage, checked cycles | at least 20000 | 24000 | RTL | Icarus | met |
| cancel_reset, unknown output bits after reset | 0 | 0 | RTL | Icarus | met |
| flow_route, violations after detailed routing | 0 | 0 | routed | OpenROAD | met |
| flow_setup_slow, 64 MHz, 5 % derate | at least 0 ns | 4.13 | ss_n40C_1v60 | OpenSTA, routed with parasitics | met |
| flow_hold_slow | at least 0 ns | 0.63 | ss_100C_1v60 | OpenSTA, routed with parasitics | met |
| flow_setup_fast | at least 0 ns | 4.40 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |
| flow_hold_fast | at least 0 ns | 0.19 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |

Both planted faults of this configuration were caught in the same run: the
logic switching back to the GSM word one cycle late after EN2 falls, on
cancel_bench, and INT4's integrating capacitors drawn at twice their size,
on wcdma_model_sndr at every corner (53.0 to 54.2 dB in the patched copy,
read in the clean-clone run at 3049ecc, which has the same cells). The drawn second summing array still
stands in `signoff/pending`.

The cascade model (wcdma_model bench) runs both stages' block simulations
at the corner and the 2-2 cascade over 2^16 samples, with five fixed
mismatch samples, and forms the word as `rtl/cancel.sv` does. The dynamic
range and noise figures are those of the worst sample. Noise by source is
the in-band part of each source's own run, so the parts do not add up to
the total exactly.

| wcdma_model figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dynamic range, noise of a -60 dBFS input (dB) | 65.84 | 65.79 | 65.90 | 64.66 |
| SNDR at -6 dBFS near 1 MHz, worst of 5 samples (dB) | 59.53 | 58.37 | 58.93 | 57.17 |
| peak SNDR over -12 to -2 dBFS, worst sample (dB, at dBFS) | 60.88, -4 | 60.70, -3 | 60.48, -4 | 58.81, -3 |
| quantization (dBFS) | -66.26 | -66.27 | -66.19 | -64.92 |
| leakage of the first stage's error (dBFS) | -83.79 | -81.35 | -81.51 | -81.54 |
| kT/C of the first stage (dBFS) | -83.30 | -84.92 | -83.06 | -83.84 |
| OTA1 (dBFS) | -82.47 | -83.90 | -82.04 | -83.29 |
| second stage (dBFS) | -95.64 | -97.30 | -95.38 | -96.20 |
| INT3 and INT4 charge transfer a cycle, clocked block runs | 0.2491, 0.4961 | 0.2494, 0.4939 | 0.2495, 0.4937 | 0.2461, 0.4926 |

The plan puts the ideal cascade at 66.2 dB of dynamic range and 59.7 dB
of SNDR at -6 dBFS, and the model's unit tests hold its ideal cascade
within 0.5 dB of both. The SNDR row holds at ff_cold by 0.17 dB, which is less than the
spread of that figure between cells that differ only in their bias and
drivers (0.4 dB), and `doc/design_notes.rst` says what is known of the
1.2 dB of extra quantization noise there.

| wcdma bench figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| whole-circuit power, WCDMA / GSM mode (mW) | 5.70 / 4.68 | 4.90 / 4.05 | 5.02 / 4.14 | 6.42 / 5.24 |
| second stage in WCDMA mode: INT3 + INT4 + bias2 (mW) | 0.67 | 0.60 | 0.61 | 0.75 |
| clock generators, comparators and SR latches, WCDMA (mW) | 1.06 | 0.77 | 0.84 | 1.30 |
| DAC gating and summing logic of both stages, WCDMA (mW) | 0.27 | 0.19 | 0.22 | 0.33 |
| interstage gain of the whole run | 0.9616 | 0.9765 | 0.9615 | 0.9733 |
| RMS of I3: transistors, model driven by the run's bits (V) | 0.178, 0.178 | 0.165, 0.170 | 0.158, 0.165 | 0.162, 0.158 |
| INT3 gain: whole run's fit, clocked block run | 0.2488, 0.2491 | 0.2352, 0.2494 | 0.2349, 0.2495 | 0.2502, 0.2461 |
| INT4 gain: whole run's fit, clocked block run | 0.4791, 0.4961 | 0.4532, 0.4939 | 0.4430, 0.4937 | 0.4899, 0.4926 |
| INT4 leak a cycle: whole run's fit, clocked block run (%) | 2.08, 0.16 | 3.14, 0.10 | 4.43, 0.14 | 0.66, 0.16 |
| first stage's static error in the cascaded word (%FS) | 0.0002 | 0.0022 | 0.00004 | 0.0200 |
| static CM offset of INT3, INT4 (mV) | -3.0, -3.2 | -5.2, -7.9 | -1.4, -2.3 | -3.1, -3.3 |
| CPU of the whole-circuit transient (s) | 1399 | 1464 | 1202 | 1884 |

Power is a row at tt only. The whole run reads the held states 50 ps before
CLK falls, while the outputs still recover from the loads that P1 lands on
them, so its fits of INT4 read low and leaky where the clocked block runs,
read at the ends of the phases, do not (`doc/design_notes.rst`,
"Cancellation and the second stage's coefficients"). The cascaded word's
windowed DC error reads only the first stage's static gain and offset
error: with any second stage the cancelled word equals the first stage's
effective input. Cancellation is judged by the interstage fit and by the
cascade model. CLK falling to DOUT reads 1.52, 3.34, 2.24 and 1.15 ns at
tt, ss_cold, ss_hot and ff_cold, and the logic's input delay takes 3.4 ns.

![layout of the comparator, SR latch and feedforward array](doc/quantizer_layout.png)

The long model records of the GSM stage (`make records` at commit ef0e383,
outside CI, before the model repairs of this version) gave a peak SNDR of
82.4 to 83.2 dB at -5 or -4 dBFS, and recovery from 100 cycles at +3 dBFS
within 4 to 11 cycles. The GSM blocks were run at four crossing corners at
commit a60862d (`doc/crossings.rst`). Neither was run again for the
dual-mode circuit, and the second stage has no crossing runs yet.
`doc/datasheet.rst` has the GSM stage's spectra, SNDR against amplitude and
the changes from the published design, `doc/design_review.rst` the review
findings and their fixes, and `doc/design_notes.rst` the failures met.

## Run time of CI

`bash .ci/run` at commit 3ddbb91 took 2675 s of wall time on an 8-core
machine (AMD EPYC, 23 GiB) and 252 CPU-minutes in all (249.7 minutes user,
2.8 minutes system, as `times` prints them). The three configurations run
side by side with five, three and one workers for wcdma, knisto and
comparator. The table gives each bench's longest run and the CPU time of
all its runs, read by sampling every process of the run every 5 s, so runs
shorter than that are missing and the sum is 10 minutes below the total.
psrr, ripple and ron were timed alone at tt after the run
(`signoff sim signoff/knisto.toml BENCH --corner tt`).

| bench or fault | configuration | runs | longest run, wall (s) | CPU of all runs (s) | minutes a run |
|---|---|---|---|---|---|
| wcdma, whole-circuit transient and block runs | wcdma | 4 | 1998 | 6222 | 120 |
| model, GSM block runs, DC-input transient and model | knisto | 4 | 896 | 3128 | 60 |
| wcdma_model | wcdma | 4 | 386 | 1349 | 30 |
| int3_loop | wcdma | 4 | 160 | 550 | 30 |
| int4_loop | wcdma | 4 | 155 | 509 | 30 |
| clockgen | knisto | 4 | 85 | 318 | 30 |
| comparator | comparator | 4 | 80 | 237 | 30 |
| comparator | knisto | 4 | 55 | 202 | 30 |
| int2_loop | knisto | 4 | 35 | 116 | 30 |
| int1_loop | knisto | 4 | 30 | 106 | 30 |
| flow | wcdma | 1 | 60 | 31 | 30 |
| ripple, 20 samples (alone at tt) | knisto | 4 | 8 | 39 at tt | 30 |
| psrr, 20 samples (alone at tt) | knisto | 4 | 4 | 10 at tt | 30 |
| ron (alone at tt) | knisto | 4 | 3 | 2 at tt | 30 |
| fault: INT4's capacitors drawn double, wcdma_model | wcdma | 4 | 641 for all four | 1201 | 30 |
| fault: P1 ignores reset, clockgen | knisto | 4 | 305 for all four | 299 | 30 |
| fault: DAC filter copied at half, comparator | knisto | 4 | 220 for all four | 208 | 30 |
| fault: OTA1 input load on VDD, ripple | knisto | 4 | 180 for all four | 44 | 30 |
| fault: late switch of the logic, cancel | wcdma | 1 | under 5 | not sampled | - |
| fault: array unit on the wrong plate, LVS | comparator | 1 | 4 | not sampled | - |

| aim | measured | status |
|---|---|---|
| wall time on 8 cores at most 30 minutes | 44.6 minutes | missed |
| CPU time at most 200 minutes | 252 minutes | missed |
| no transient over 20 CPU-minutes | whole-circuit transients 20.0 to 31.4, DC-input transients 9.1 to 11.4 | missed at three corners |
| every bench's minutes at least three times its wall time | the longest run against its limit is 33 of 120 minutes | met |

The wall and CPU aims are missed after three recorded attempts, each in
`doc/design_notes.rst`:

1. The second stage's control and bias2 moved out of stage1 into clkgen2
   beside it, and the DC-input run happens once a corner, in the model
   bench. The GSM DC-input transient at tt went from 954 to 631 CPU-s, and
   the four runs of the dc bench are gone.
2. The step-limit study against a 20 ps reference set the DC-input run at
   50 ps and the whole-circuit run at 100 ps, which took the latter from
   3484 to 1576 CPU-s at tt. Its CPU time does not fall above 100 ps.
3. The whole-circuit run's lead-in and GSM preamble were cut from 500 to
   300 ns and from 40 to 16 cycles. The cascade model keeps 2^16 samples,
   whose ideal figures lie within 0.2 dB of those at 2^17, while 2^14 and
   2^15 move the noise by up to 0.7 dB.

CI came down from 3666 s and 433 CPU-minutes at commit dca52e5 to 2675 s
and 252 CPU-minutes. A second clean-clone run at 3049ecc, which changes
only documents, gave the same figures in 2513 s and 235 CPU-minutes. What is left over the aims is mostly the four
whole-circuit transients, 104 of the 252 CPU-minutes. Their time points are
set by the clock edges of both stages over 256 cycles rather than by the
step limit, and their 200 used cycles feed the interstage fit, the
agreement and the start-up figure. On a 2-core machine the same CPU time
would need over two hours, so CI would not land there.

## Getting started

On a fresh machine with the tools below, from the project root:

| command | what it does |
|---|---|
| `make` | the main job: the whole dual-mode circuit at tt, 16 cycles in GSM mode, then MODE rising and 240 cycles in WCDMA mode, DC input at a quarter of the reference |
| `make test` | the tests: unit tests, `signoff run` on every configuration side by side, then `signoff/pending` |

`make sim BENCH=comparator CORNER=ss_hot` runs one bench at one corner.
`make dc` runs the model bench at tt, which holds the GSM DC-input transient. `make cancel` and `make flow` run
the logic's bench and its OpenROAD flow. `make layout` draws the comparator,
SR latch and feedforward array into `build/layout/`, and every simulation
target builds it first. Outside CI, `make crossings` runs each GSM block's
shortest bench at the crossing corners of `crossings/knisto.toml`, `make
records` runs the long model records of the GSM stage into
`build/records/`, `make plots` draws the datasheet's curves from them, and
`make picture` renders the layout picture.

GSM benches (`signoff/knisto.toml`) are model, int1_loop, int2_loop, psrr,
comparator, clockgen, ron and ripple. WCDMA benches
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
