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
         the second stage's phase gates and drivers, BIAS2_ON, CLR2 (INT3 and INT4 reset),
         power-on clear
 IBIAS ─► bias (first stage); bias2 (second stage, on while BIAS2_ON is high)
```

| headline figure, worst over corners and mismatch samples | GSM mode | WCDMA mode |
|---|---|---|
| channel, oversampling ratio | 200 kHz, 160 | 2 MHz, 16 |
| dynamic range, noise of a -60 dBFS input (model) | 86.60 dB (at least 80) | 65.52 dB (at least 63) |
| SNDR at -6 dBFS, near 50 kHz and near 1 MHz (model) | 76.62 dB (at least 74) | 58.74 dB (at least 57) |
| whole-circuit power at tt (transistors) | 4.54 mW (at most 5) | 5.67 mW (at most 6) |
| sign-off | SIGNOFF PASS | SIGNOFF PASS, second summing array not drawn |

Each figure is from the clean-clone CI run at commit 737ed91 (below). The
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
off, so the first stage sees only off-state switches and gate inputs.
While bias2 is off, CLR2 shorts Ci3 and Ci4 and holds the second stage's
outputs at VSS, so every WCDMA session starts from empty integrators. A
power-on clear holds the synchroniser and the cycle-enable latches at EN2
low while the supply comes up. Every Ci is built from copies of its own
Cs, so the integrator gains hold at every corner. MODE
is synchronised by two flip-flops on CLK falling into EN2, and each of the
second stage's phases goes through its own clock-gating latch, so the
second stage starts and stops on whole cycles. The logic registers DOUT,
DOUT2 and EN2 on CLK rising and gives the GSM word Y1[n-2] until EN2 has
been sampled high 40 times, then the cascaded word. After EN2 falls it
gives the GSM word from the first sample whose DOUT2 is not fresh, so a
frozen DOUT2 never enters a second difference.

## Results

The figures below come from `bash .ci/run` on a clean clone at commit
737ed91, which runs `signoff run` on `signoff/wcdma.toml`,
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
| peak_sndr, -6 dBFS near 50 kHz | at least 74 dB | 76.62 | ss_cold | model, extracted quantizer | met |
| dynamic_range, noise of a -60 dBFS input | at least 80 dB | 86.60 | ss_cold | model, extracted quantizer | met |
| model_agreement, RMS of I1, free-running model | at most 10 % | 1.78 | tt | model and transistors | met |
| ripple_tone, 50 mV at 100 kHz, 20 samples | at most -70 dBFS | -94.84 | ss_cold | model, OTA coupling on schematic | met |
| dc_mean_tt, bitstream mean error at tt | at most 2 %FS | 0 | tt | transistors, extracted quantizer | met |
| dc_mean, same at every corner | at most 2 %FS | 0 | all four | transistors, extracted quantizer | met |
| int1_swing, held INT1 peak in the DC-input run | at most 0.8 V | 0.769 | ss_hot | transistors, extracted quantizer | met |
| int2_swing, held INT2 peak in the DC-input run | at most 0.8 V | 0.418 | ff_cold | transistors, extracted quantizer | met |
| int1_linear_swing | at least 0.8 V | 0.832 | ss_hot | schematic | met |
| int2_linear_swing | at least 0.8 V | 0.835 | ss_hot | schematic | met |
| power at tt, first stage in the DC-input run | at most 5 mW | 4.58 | tt | transistors, extracted quantizer | met |
| psrr, OTA1 at 100 kHz, 20 samples | at least 55 dB | 68.83 | ss_cold | schematic | met |
| comparator_resolve, 2 mV (both GSM configurations) | at most 3 ns | 2.21 | ss_cold | extracted | met |
| int1_stability | at least 60 deg | 61.7 | ss_cold | schematic | met |
| int2_stability | at least 60 deg | 63.6 | ss_cold | schematic | met |
| int1_cm_stability | at least 45 deg | 74.6 | ff_cold | schematic | met |
| int2_cm_stability | at least 45 deg | 68.0 | ff_cold | schematic | met |
| clock_gap | at least 0.2 ns | 0.247 | ff_cold | transistors, extracted quantizer | met |
| clock_lag | at least 0.1 ns | 0.139 | ff_cold | transistors, extracted quantizer | met |
| int1_transfer_distortion, harmonics of INT1's input-dependent charge for a -6 dBFS sine (the project's own) | at least 80 dB below the tone | 85.27 | ss_cold | transistors (transfer run), extracted quantizer | met |

The peak SNDR stretch row is missed at ss_cold (76.62 dB against 77 dB).
The ripple stretch row is met (-94.84 dBFS against -80 dBFS). The peak
SNDR is the worst of five mismatch samples on one tone and one noise seed.
At ss_cold the samples span 76.62 to 77.55 dB, and at the other corners
82.30 to 83.45 dB. A single record moves with the noise seed and the tone,
so the 2.62 dB left on the binding row at ss_cold is that draw's margin,
not a bound. At ss_cold the comparator decides latest (2.21 ns), which
leaves INT1 the least time for its P2 step; the model bench prints no split
by source of the gap to the other corners.

The model bench runs the DC-input transient of the whole first stage
(input at a quarter of the reference, 50 ps step limit, KLU), with the
second stage's devices on the first stage's nets (INT3's sampling switches,
the second summing network's I2 switches and clkgen2's gate load) held off
and the MODE pin low. The DC rows and the first stage's power come from
that run. A second transient of the same circuit, INT1's transfer run,
steps its input through the levels of a -6 dBFS sine for 152 cycles, and
its fit gives the input-dependent charge terms that peak_sndr counts and
that row int1_transfer_distortion holds.

| model bench figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| SNDR at -6 dBFS, worst of 5 mismatch samples (dB) | 82.30 | 76.62 | 82.34 | 82.80 |
| dynamic range, noise of a -60 dBFS input (dB) | 88.82 | 86.60 | 86.98 | 89.08 |
| OTA1 noise in band, sampled virtual ground (dBFS) | -93.16 | -94.49 | -92.64 | -94.04 |
| INT1's transfer run: HD2, HD3 of a -6 dBFS sine (dBc) | -107.0, -106.1 | -85.4, -102.3 | -112.2, -91.2 | -104.2, -107.7 |
| INT1's transfer run: fit residual (uV) | 6.4 | 99.8 | 40.2 | 18.6 |
| INT1's top-plate capacitor Ct at the corner (fF) | 202 | 230 | 230 | 176 |
| RMS of I1: transistors, free-running model (V) | 0.334, 0.340 | 0.337, 0.335 | 0.334, 0.338 | 0.338, 0.332 |
| bits equal, free-running model (%) | 88 | 59 | 61 | 61 |
| RMS of I2: transistors, free-running model (V) | 0.157, 0.168 | 0.162, 0.168 | 0.156, 0.167 | 0.161, 0.160 |
| Cs/Ci of INT1 and INT2 at the corner | 0.5000, 0.5000 | 0.5000, 0.5000 | 0.5000, 0.5000 | 0.5000, 0.5000 |
| first stage's power in the DC-input run (mW) | 4.58 | 3.98 | 4.06 | 5.13 |
| CPU of the DC-input transient, the transfer run (s) | 1006, 728 | 984, 720 | 946, 674 | 1270, 965 |

### WCDMA mode

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| wcdma_model_dynamic_range, noise of a -60 dBFS input in 2 MHz (the project's own) | at least 63 dB | 65.52 | ss_cold | cascade model, extracted quantizers | met |
| wcdma_model_sndr, -6 dBFS near 1 MHz (the project's own) | at least 57 dB | 58.74 | ss_cold | cascade model, extracted quantizers | met |
| interstage_transfer, 100 abs(1 - G1 b3 / a3) (the project's own) | at most 5 % | 4.73 | ss_hot | transistors, extracted quantizers | met |
| interstage_neighbours, largest neighbour term of the transfer fit (the project's own) | at most 10 % | 1.73 | ss_cold | transistors, extracted quantizers | met |
| stage2_block_gains, block runs against the whole run's fit (the project's own) | at most 3 % | 1.71 | ff_cold | transistors, extracted quantizers | met |
| wcdma_dc_tt, second-stage mean error at tt | at most 2 %FS | 0.213 | tt | transistors, extracted quantizers | met |
| wcdma_dc, same at every corner | at most 2 %FS | 0.849 | ss_cold | transistors, extracted quantizers | met |
| int3_swing, held INT3 peak from the first running cycle | at most 0.8 V | 0.553 | tt | transistors, extracted quantizers | met |
| int4_swing, held INT4 peak from the first running cycle | at most 0.8 V | 0.472 | ss_cold | transistors, extracted quantizers | met |
| stage2_startup, cycles from MODE rising | at most 40 | 18 | ss_cold | transistors, extracted quantizers | met |
| wcdma_model_agreement, RMS of I3 from cycle 41 | at most 10 % | 4.16 | ff_cold | model and transistors | met |
| int3_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int4_linear_swing | at least 0.8 V | 0.831 | ss_hot | schematic | met |
| int3_stability | at least 60 deg | 77.6 | ff_cold | schematic | met |
| int4_stability | at least 60 deg | 78.5 | ff_cold | schematic | met |
| int3_cm_stability | at least 45 deg | 77.6 | tt | schematic | met |
| int4_cm_stability | at least 45 deg | 68.4 | tt | schematic | met |
| power_wcdma_mode, whole circuit at tt (the project's own) | at most 6 mW | 5.67 | tt | transistors, extracted quantizers | met |
| power_gsm_mode, whole circuit at tt (the project's own) | at most 5 mW | 4.54 | tt | transistors, extracted quantizers | met |
| cancel_bench, words that differ from the cascade model | 0 | 0 | RTL | Icarus | met |
| cancel_coverage, checked cycles | at least 20000 | 24000 | RTL | Icarus | met |
| cancel_reset, unknown output bits after reset | 0 | 0 | RTL | Icarus | met |
| flow_route, violations after detailed routing | 0 | 0 | routed | OpenROAD | met |
| flow_setup_slow, 64 MHz, 5 % derate | at least 0 ns | 4.13 | ss_n40C_1v60 | OpenSTA, routed with parasitics | met |
| flow_hold_slow | at least 0 ns | 0.63 | ss_100C_1v60 | OpenSTA, routed with parasitics | met |
| flow_setup_fast | at least 0 ns | 4.40 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |
| flow_hold_fast | at least 0 ns | 0.19 | ff_n40C_1v95 | OpenSTA, routed with parasitics | met |

The second stage is read 0.3 ns before P1_2's 50 % fall in every cycle,
where Cs3, Cs4 and the second array's plates hold the charge that they
take, before the edge starts to open their top-plate switches. The
interstage row multiplies two fits of the whole run at that instant:

- G1 is the least-squares gain of 4 (X2[n] - 2 X2[n-1] + X2[n-2]) against
  X - Y1[n-2], with a constant. It is 1 when the first stage delivers its
  scaled error with the delay that the logic assumes.
- b3 and a3 are the coefficients of X2[n] and of -Y2[n] in the fit of
  INT3's step I3[n+1] - I3[n] on X2[n-1], X2[n], X2[n+1], Y2[n-1] and
  Y2[n], with a constant, so b3 / a3 is the second stage's in-band signal
  transfer. The other three coefficients, against b3 or a3, make the
  neighbours row.

In the ideal equations the figure is exactly 0, and INT3 taking I2 a cycle
late, its DAC taking the previous Y2, or a sign error each fail it
(`tests/test_wcdma.py`). The block runs of INT3 and INT4 take their phase
edges from the clock generators' circuit at the corner, carry INT4 and the
second summing array as loads, and are read at the same instant, and
stage2_block_gains holds their per-cycle gains within 3 % of the whole
run's.

The wcdma bench starts with Ci3 and Ci4 charged to 0.8 V of opposite signs
(`.ic`), the worst state that an earlier session could leave. The reset
clears it during the 16 GSM cycles, and I3 and I4 read 0.0000 V (the
bench prints four decimals) before MODE rises at every corner. The start-up and swing rows count from
the first running cycle.

Both planted faults of this configuration were caught in the same run: the
logic switching back to the GSM word one cycle late after EN2 falls, on
cancel_bench, and INT4's integrating capacitors drawn at twice their size,
on wcdma_model_sndr at every corner. The drawn second summing array still
stands in `signoff/pending`.

The cascade model (wcdma_model bench) runs both stages' block simulations
at the corner and the 2-2 cascade over 2^16 samples, with five fixed
mismatch samples, and forms the word as `rtl/cancel.sv` does. Each figure
is the mean over three tones near 1 MHz (0.85, 1.0 and 1.15 MHz) with
their own seeds, noise averaged as power, and the rows take the worst
sample of those means. Noise by source is the in-band part of each source's
own run, so the parts do not add up to the total exactly.

| wcdma_model figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| dynamic range, noise of a -60 dBFS input (dB) | 66.06 | 65.52 | 65.76 | 66.28 |
| SNDR at -6 dBFS near 1 MHz, worst of 5 samples (dB) | 59.37 | 58.74 | 59.43 | 59.48 |
| peak SNDR over -12 to -2 dBFS, weakest sample (dB, at dBFS) | 60.80, -4 | 59.95, -3 | 61.32, -4 | 61.02, -4 |
| quantization (dBFS) | -66.43 | -65.96 | -65.78 | -66.19 |
| leakage of the first stage's error (dBFS) | -83.07 | -77.42 | -81.21 | -82.31 |
| kT/C of the first stage (dBFS) | -81.94 | -83.56 | -81.69 | -82.49 |
| OTA1 (dBFS) | -83.17 | -84.54 | -82.69 | -84.03 |
| second stage (dBFS) | -95.65 | -97.31 | -95.39 | -96.22 |
| INT3 and INT4 charge transfer a cycle, clocked block runs | 0.2458, 0.4842 | 0.2371, 0.4561 | 0.2352, 0.4495 | 0.2488, 0.4975 |
| Cs/Ci of INT3 and INT4 at the corner | 0.2500, 0.5000 | 0.2500, 0.5000 | 0.2500, 0.5000 | 0.2500, 0.5000 |

The plan puts the ideal cascade at 66.2 dB of dynamic range and 59.7 dB
of SNDR at -6 dBFS, and the model's unit tests hold its ideal cascade
within 0.5 dB of both. The SNDR row holds with 1.74 dB of margin at its
worst corner. The 1.2 dB of extra quantization noise that the last version
read at ff_cold came from two errors in the model's settling of INT3, both
repaired (`doc/design_notes.rst`, "Extra quantization noise at ff_cold").

| wcdma bench figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| whole-circuit power, WCDMA / GSM mode (mW) | 5.67 / 4.54 | 4.88 / 3.93 | 5.00 / 4.03 | 6.39 / 5.09 |
| INT3, INT4 and bias2 in WCDMA mode (mW) | 0.27, 0.27, 0.13 | 0.24, 0.24, 0.11 | 0.25, 0.25, 0.11 | 0.30, 0.30, 0.14 |
| clock generators, comparators and SR latches, WCDMA (mW) | 1.03 | 0.75 | 0.82 | 1.26 |
| DAC gating and summing logic of both stages, WCDMA (mW) | 0.27 | 0.19 | 0.21 | 0.33 |
| G1, b3, a3 | 0.9649, 0.2485, 0.2459 | 0.9794, 0.2344, 0.2383 | 0.9721, 0.2320, 0.2367 | 0.9842, 0.2530, 0.2489 |
| neighbours X2[n-1], X2[n+1], Y2[n-1] (%) | 0.02, 0.24, 0.04 | 1.73, 0.41, 1.54 | 0.92, 0.51, 0.79 | 0.02, 0.10, 0.02 |
| condition number of the transfer fit | 2.29 | 2.32 | 3.19 | 2.10 |
| INT3 gain: whole run's fit, clocked block run | 0.2488, 0.2458 | 0.2353, 0.2371 | 0.2334, 0.2352 | 0.2532, 0.2488 |
| INT4 gain: whole run's fit, clocked block run | 0.4808, 0.4842 | 0.4532, 0.4561 | 0.4435, 0.4495 | 0.4960, 0.4975 |
| INT4 leak a cycle: whole run's fit, clocked block run (%) | 1.53, 0.67 | 1.53, 1.16 | 3.24, 1.84 | 0.51, 0.18 |
| RMS of I3: transistors, model from cycle 41 (V) | 0.170, 0.168 | 0.157, 0.157 | 0.156, 0.160 | 0.166, 0.173 |
| static CM offset of INT3, INT4 (mV) | -2.9, -3.2 | -5.3, -8.3 | -1.5, -2.3 | -3.3, -3.6 |
| P1_2 rise and fall after CLK rises (ns) | 2.25, 8.65 | 3.70, 9.04 | 3.11, 8.97 | 1.76, 8.48 |
| CPU of the whole-circuit transient, block runs (s) | 1921, 580 | 1958, 600 | 1813, 547 | 2580, 604 |

Power is a row at tt only; GSM-mode power at tt reads 4.54 mW. The INT4
leak of the whole run stays 1.3 to 2.8 times that of the block run, while
the gains agree within 1.71 %. The cascaded word's
windowed DC error reads only the first stage's static gain and offset
error, so cancellation is judged by the interstage rows and by the cascade
model. CLK falling to DOUT reads 1.52, 3.34, 2.24 and 1.15 ns at tt,
ss_cold, ss_hot and ff_cold, and the logic's input delay takes 3.4 ns.

![layout of the comparator, SR latch and feedforward array](doc/quantizer_layout.png)

The long model records of the GSM stage (`make records` at commit ef0e383,
outside CI, before the model's step-error repair, INT1's transfer terms and
its top-plate capacitors) gave a peak SNDR of
82.4 to 83.2 dB at -5 or -4 dBFS, and recovery from 100 cycles at +3 dBFS
within 4 to 11 cycles. The GSM blocks were run at four crossing corners at
commit a60862d (`doc/crossings.rst`). Neither was run again for the
dual-mode circuit, and the second stage has no crossing runs yet.
`doc/datasheet.rst` has the GSM stage's spectra, SNDR against amplitude and
the changes from the published design, `doc/design_review.rst` the review
findings and their fixes, and `doc/design_notes.rst` the failures met.

## Run time of CI

`bash .ci/run` at commit 737ed91 took 6402 s of wall time on an 8-core
machine (Intel Xeon at 2.0 GHz, 23 GiB) and 599 CPU-minutes in all (594.2
minutes user, 4.9 minutes system, as `times` prints them at its end). The
three configurations run side by side with six, three and one workers for
wcdma, knisto and comparator. `make test` prints each configuration's wall
and CPU time (`times` around each `signoff run`), and then each bench's and
fault's run times, read from the run folders that signoff leaves in
build/signoff (`.ci/times.py`, from each run's command file to the last
write of its log). The last column sums the CPU figures that a command
bench prints about its own simulations. The figures below are that run's
own output.

| configuration | wall (s) | CPU, user and system (minutes) |
|---|---|---|
| wcdma | 6143 | 362.0 |
| knisto | 6354 | 228.1 |
| comparator | 621 | 8.1 |

| configuration | bench or fault | runs | longest run, wall (s) | all runs, wall (s) | CPU figures the bench printed, summed over runs (s) | minutes a run |
|---|---|---|---|---|---|---|
| wcdma | wcdma | 4 | 3570 | 12049 | transients 8272, block runs 2330, clocked INT3 runs 555, clocked INT4 runs 422 | 180 |
| wcdma | wcdma_model | 4 | 1246 | 4409 | stage 1 blocks 1388, stage 2 blocks 2274, model 450 | 65 |
| wcdma | int3_loop | 4 | 448 | 1509 | - | 30 |
| wcdma | int4_loop | 4 | 406 | 1419 | - | 30 |
| wcdma | flow | 1 | 135 | 135 | 120 | 30 |
| wcdma | cancel | 1 | 4 | 4 | 0 | 30 |
| wcdma | fault int4_ci_drawn_double (wcdma_model) | 1 | 2245 for all four, 1214 the longest corner | 2245 | - | 65 |
| wcdma | fault cancel_late_switch (cancel) | 1 | 5 | 5 | - | 30 |
| knisto | model | 4 | 2778 | 9737 | DC-input transients 4206, transfer runs 3086, block runs 1366 | 140 |
| knisto | clockgen | 4 | 335 | 1246 | - | 35 |
| knisto | comparator | 4 | 142 | 513 | - | 30 |
| knisto | int2_loop | 4 | 113 | 409 | - | 30 |
| knisto | int1_loop | 4 | 97 | 353 | - | 30 |
| knisto | ripple, 20 samples | 80 | 6 | 297 | - | 30 |
| knisto | psrr, 20 samples | 80 | 2 | 79 | - | 30 |
| knisto | fault p1_ignores_reset (clockgen) | 1 | 1324 for all four, 676 the longest corner | 1324 | - | 35 |
| knisto | fault dac_filter_copied_half (comparator) | 1 | 480 for all four | 480 | - | 30 |
| knisto | fault ota1_input_load_on_vdd (ripple) | 1 | 317 for all four | 317 | - | 30 |
| comparator | comparator | 4 | 306 | 1012 | - | 30 |
| comparator | fault ffcap_unit_on_wrong_plate (LVS) | 1 | 4 | 4 | - | 30 |

| aim | measured | status |
|---|---|---|
| wall time on 8 cores at most 30 minutes | 106.7 minutes | missed |
| CPU time at most 200 minutes | 599 minutes | missed |
| no transient over 20 CPU-minutes | whole-circuit transients 30.2 to 43.0 CPU-minutes, DC-input transients 15.8 to 21.2, transfer runs 11.2 to 16.1 | missed |
| every bench's minutes at least three times its wall time | the longest run against its limit is 59.5 of 180 minutes (wcdma), 46.3 of 140 (model), 20.8 of 65 (wcdma_model), 11.3 of 35 (clockgen, under its fault) | met, with the limits set from this run |

The wall and CPU aims were missed after three recorded attempts
(`doc/design_notes.rst`): the second stage's control moved beside stage1
and the DC-input run once a corner, the step-limit study, and the shorter
lead-in and preamble. On an 8-core AMD EPYC machine, CI at commit
e60eac0, before INT1's transfer run and top-plate capacitors, took 3165 s
and 299 CPU-minutes. The same kinds of simulation took longer here: the
whole-circuit transient at tt took 1921 CPU-s against 1167 there, and the
wcdma bench's block runs at tt 580 against 286. The model bench's transfer
run adds 674 to 965 CPU-s a corner. The bench limits of wcdma, wcdma_model,
model and clockgen, set from the EPYC runs, were under three times this
run's times, and now are three times them (signoff/*.toml). On a 2-core
machine of this speed the CPU time alone would need about 5 hours, over
CI's 2-hour limit, so CI would not land there.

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
`build/records/`, `make plots` draws the datasheet's curves from them,
`make sine CORNER=tt` runs the first stage on transistors with a -6 dBFS
sine and prints its bitstream's harmonics, and `make picture` renders the
layout picture.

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
| MODE | input | 0 = GSM, 1 = WCDMA, asynchronous; held low for 0.5 us after the supply ramp, while the power-on clear holds EN2 low |
| DOUT | output | first-stage bitstream, 1 = +REF, valid 3.4 ns after CLK falls (1.15 to 3.34 ns over the corners), read on CLK rising |
| DOUT2 | output | second-stage bitstream, same timing as DOUT |
| EN2 | output | MODE synchronised to CLK after 1 to 2 cycles, low from power-up for supply ramps up to 1 us; the second stage runs while it is high, and INT3 and INT4 are reset while it is off |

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
