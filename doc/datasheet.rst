Knisto datasheet
================

Knisto is the GSM first stage of a dual-standard GSM/WCDMA modulator on
SKY130: a second-order, 1-bit, low-distortion feedforward switched-capacitor
delta-sigma modulator. It samples at 64 MHz with an oversampling ratio of 160
over a 200 kHz channel, and runs from 1.8 V (1.62 to 1.98 V) over -40 to
85 C. In WCDMA mode a second stage joins it as a 2-2 cascade over 2 MHz,
and the README gives that mode's figures from the same CI run.

Design
------

The input reaches the quantizer directly through a passive summing network,
so the signal transfer function is 1 and the two integrators carry only the
shaped quantization error. With both integrator gains at 0.5 and the summing
array in the ratio 1 : 4 : 4 the loop is

.. code-block:: text

   I1[n+1] = I1[n] + 0.5 (X[n] - Y[n])
   I2[n+1] = I2[n] + 0.5 I1[n]
   Y[n]    = sign(X[n] + 4 I1[n] + 4 I2[n])

which gives NTF = (1 - z^-1)^2. Both integrators are fully differential,
bottom-plate sampled, with Cs1 = 0.5 pF and Ci1 = 1.0 pF per side in the
first and Cs2 = 0.25 pF and Ci2 = 0.5 pF in the second. Each Ci is two
copies of its Cs, so the ratio holds at every corner. INT1's top plates go
to VCM through a transmission gate with a small pfet, and each carries
0.2 pF to VSS, so the charge that the opening switch leaves on a plate does
not follow the input. Their amplifiers are
folded cascodes with an lvt NMOS input pair and switched-capacitor CMFB,
biased from one block with wide-swing cascode references. A StrongARM latch
decides on the summed charge and drives the DAC enables directly, and an SR
latch holds DOUT. The summing network resets only after the decision, and the
clock generator makes two non-overlapping phases with delayed copies.

Every capacitor is the kit's MIM. The comparator, its SR latch and the
feedforward array are drawn, checked with Magic and netgen, and every figure
that contains them comes from their extraction (capacitance only).

Ports
-----

======== ========= ====================================================
port     direction description
======== ========= ====================================================
VDD, VSS supply    1.8 V nominal, 1.62 to 1.98 V
VINP,    input     differential input around VCM, 0 dBFS = 1.0 V peak
VINN               differential
REFP,    input     DAC reference, VCM + 0.5 V and VCM - 0.5 V
REFN
VCM      input     common mode, VDD/2
IBIAS    input     10 uA into the pin
CLK      input     64 MHz, 50 % duty, P1 follows CLK high
DOUT     output    bitstream, 1 = +REF, valid 3.4 ns after CLK falls
                   (CLK to DOUT 1.15 to 3.34 ns, table below), read on
                   CLK rising
MODE     input     0 = GSM, 1 = WCDMA, asynchronous
DOUT2    output    second-stage bitstream, same timing as DOUT
EN2      output    MODE synchronised to CLK, low from power-up for supply
                   ramps up to 1 us; the second stage runs while it is
                   high, and INT3 and INT4 are reset while it is low
======== ========= ====================================================

CLK falling to DOUT at 50 % of both, on the 2 mV cycles of the comparator
bench with the extracted quantizer, from the clean-clone CI run at commit
dca52e5 (the same in ``signoff/knisto.toml`` and ``signoff/comparator.toml``):

========= ====== ======= ====== =======
corner    tt     ss_cold ss_hot ff_cold
========= ====== ======= ====== =======
CLK to    1.52   3.34    2.24   1.15
DOUT (ns)
========= ====== ======= ====== =======

The cancellation logic that follows the modulator in WCDMA mode
(``rtl/cancel.sv``) takes DOUT, DOUT2 and EN2 on CLK rising and gives
YOUT[5:0] one cycle later. Its latencies in cycles of CLK:

================================== =================================
event                              YOUT and VALID
================================== =================================
MODE changes                       EN2 follows after 1 to 2 cycles
samples of rising edge r           their word after edge r + 1
EN2 first high at edge s           cascaded word after edge s + 41
EN2 first low at edge k            GSM word after edge k + 2
RSTN high from edge a              VALID high after edge a + 3
================================== =================================

Operating conditions
--------------------

============================ ======================================
supply                       1.62 to 1.98 V, 1.8 V typical
temperature                  -40 to 85 C
clock                        64 MHz, 50 % duty
reference                    REFP - REFN = 1.0 V, full scale 1.0 V
                             peak differential
bias                         10 uA into IBIAS
signal band                  200 kHz, oversampling ratio 160
============================ ======================================

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with high resistors and
capacitors at the slow corners and low ones at ff_cold.

Performance
-----------

Every row of the specification over the four corners, from ``bash
.ci/run`` on a clean clone at commit 737ed91 (SIGNOFF PASS on all three
configurations). Rows with mismatch give the worst sample at each corner.
The source says what was simulated: the model takes its block figures with
the extracted comparator, SR latch and array, "transistors" is the whole
first stage or a block on transistors with the drawn cells extracted where
the bench contains them, and "schematic" is a block bench without drawn
cells. The DC rows and the power come from the DC-input transient of the
model bench, with the second stage's devices on the first stage's nets
held off.

=================================== ========= ======== ======== ======== ========= ==========================
row                                 limit     min      typ (tt) max      worst at  source
=================================== ========= ======== ======== ======== ========= ==========================
peak SNDR, -6 dBFS near 50 kHz (dB) >= 74     76.62    82.30    82.80    ss_cold   model, extracted quantizer
dynamic range in 200 kHz (dB)       >= 80     86.60    88.82    89.08    ss_cold   model, extracted quantizer
free-running model against          <= 10     0.59     1.78     1.78     tt        model and transistors
transistors, RMS of I1 (%)
ripple tone, 50 mV at 100 kHz,      <= -70    -95.97   -95.69   -94.84   ss_cold   model, OTA coupling on
20 samples (dBFS)                                                                  schematic
DC-input bitstream mean error (%FS) <= 2      0        0        0        every     transistors, extracted
                                                                                   quantizer
INT1 held peak, DC-input run (V)    <= 0.8    0.755    0.755    0.769    ss_hot    transistors, extracted
                                                                                   quantizer
INT2 held peak, DC-input run (V)    <= 0.8    0.387    0.417    0.418    ff_cold   transistors, extracted
                                                                                   quantizer
INT1 linear swing (V)               >= 0.8    0.832    1.063    1.311    ss_hot    schematic
INT2 linear swing (V)               >= 0.8    0.835    1.065    1.314    ss_hot    schematic
power at tt (mW)                    <= 5               4.58                        transistors, extracted
                                                                                   quantizer
OTA1 PSRR at 100 kHz, 20 samples    >= 55     68.83    69.27    69.52    ss_cold   schematic
(dB)
comparator resolves 2 mV (ns)       <= 3      0.57     0.81     2.21     ss_cold   extracted
INT1 phase margin (deg)             >= 60     61.7     66.9     71.5     ss_cold   schematic
INT1 CM phase margin (deg)          >= 45     74.6     75.8     83.0     ff_cold   schematic
INT2 phase margin (deg)             >= 60     63.6     68.7     73.6     ss_cold   schematic
INT2 CM phase margin (deg)          >= 45     68.0     68.2     69.8     ff_cold   schematic
clock non-overlap gap (ns)          >= 0.2    0.247    0.358    0.544    ff_cold   transistors, extracted
                                                                                   quantizer
delayed-phase lag (ns)              >= 0.1    0.139    0.169    0.276    ff_cold   transistors, extracted
                                                                                   quantizer
INT1's input-dependent charge,      >= 80     85.27    103.56   103.56   ss_cold   transistors (transfer
harmonics below a -6 dBFS tone                                                     run), extracted
(dB), the project's own row                                                        quantizer
=================================== ========= ======== ======== ======== ========= ==========================

The peak SNDR stretch row is missed at ss_cold (76.62 dB against 77 dB).
The ripple stretch row is met (-94.84 dBFS against -80 dBFS). Power is a row
at tt only; it reads 3.98, 4.06 and 5.13 mW at ss_cold, ss_hot and
ff_cold. For the ripple and PSRR rows, min and max are taken over the four
corners' worst samples.

Figures of the model bench and the loop benches in the same run:

================================== ======== ======== ======== ========
figure                             tt       ss_cold  ss_hot   ff_cold
================================== ======== ======== ======== ========
in-band noise at -60 dBFS (dBFS)   -88.82   -86.60   -86.98   -89.08
OTA1 noise in band, sampled, at    -93.16   -94.49   -92.64   -94.04
INT1's input (dBFS)
OTA2 noise in band, sampled, at    -93.52   -95.01   -92.98   -94.41
INT2's input (dBFS)
RMS of I1, transistors (V)         0.3338   0.3369   0.3336   0.3375
RMS of I1, model driven by the     0.3361   0.3408   0.3391   0.3379
transistors' bits (V)
RMS of I1, free-running model (V)  0.3398   0.3349   0.3384   0.3324
OTA1 error of the largest P2 step  0.43     0.66     0.88     0.32
at 6.5 ns (%)
OTA1 DC gain (dB)                  58.6     57.7     57.1     59.1
OTA1 gain at 0.9 V output (dB)     56.3     54.1     46.6     58.0
================================== ======== ======== ======== ========

The peak SNDR at each corner is the worst of five mismatch samples on one
tone and one noise seed. At ss_cold the samples span 76.62 to 77.55 dB, and
at the other corners 82.30 to 83.45 dB. A single record moves with the noise
seed and the tone, so the 2.62 dB left on the row at ss_cold is that draw's
margin, not a bound. The free-running model differs from the transistors by
up to 1.8 % (tt), and that is the row. At exactly a quarter of the
reference the loop ties on some cycles, and the way the ties fall moves
the RMS of I1 by 17 % in the ideal loop (0.342 or 0.293 V). Driven by the
transistors' own bits, the model agrees within 1.7 %.

Output spectrum and SNDR
------------------------

.. image:: psd_minus6dbfs.png

.. image:: sndr_vs_amplitude.png

Both plots come from ``make records`` at commit ef0e383 (702 s of wall
time with two workers), drawn by ``make plots`` (``model/plots.py``) at
commit cc8f503. The records take the block figures at
each corner (``records/knisto.toml``, bench ``blocks``) and run the model
with every error at the worst of five fixed mismatch samples:

========== ========== ============== ============ ====================
corner     peak SNDR  at             2^20-point   overload recovery
           (dB)       (dBFS)         SNDR at -6   (cycles)
========== ========== ============== ============ ====================
tt         82.7       -5             82.5         10
ss_cold    83.2       -5             83.4         4
ss_hot     82.4       -5             82.0         4
ff_cold    83.1       -4             83.0         11
========== ========== ============== ============ ====================

SNDR falls to about 48 dB at 0 dBFS, where the loop overloads. The overload
case holds the input at +3 dBFS for 100 cycles inside a -6 dBFS sine, and
counts the cycles until both integrators are back within 1.1 times the
ideal loop's peaks. Both integrators clip at the end of the measured gain
curve (1.05 V at ss_hot, 1.2 to 1.3 V elsewhere) during the overload, and
every corner recovered. The third harmonic near 150 kHz reads -98 to
-103 dBFS in the 2^20-point spectra (92 to 97 dB below the signal, noise in
its bins included). These records predate INT1's transfer terms in the
model and the top-plate repair, and were not run again. In them the third
harmonic could only come from the OTA gain curve and the step-dependent
settling.

The model
---------

The model (``model/loop.py``) runs the loop equations cycle by cycle with
each error where it acts. Every parameter comes from block simulations made
inside the model bench at its corner (``model/blocks.py``), with the same
kit models and the extracted comparator, SR latch and array.

======================== ========================== ===============================
error                    where it acts              source
======================== ========================== ===============================
finite OTA gain and its  static error 1/(beta A)    gain ramp of each OTA in a
fall with swing          and integrator leak at     gain-of-100 fixture; beta from
                         the output level reached   the P2 loop gain at 10 kHz
settling and slew        share of each P2 step      P2 steps at three sizes, read
                         lost, by step size and     4.5, 5.5 and 6.5 ns after the
                         time left                  step, less the static part
decision time            time left for INT1 after   LATCH to ENP/ENN at 2, 10 and
                         the DAC enable             100 mV, extracted comparator
OTA noise                white at each stage input  .noise of each integrator from
                         with the in-band power of  1 kHz to 200 kHz, referred to
                         the .noise estimate        its input
INT1's input-dependent   c2 x^2 + c3 x^3 at INT1's  transfer run of the whole first
charge                   input                      stage on a staircase of -6 dBFS
                                                    levels, fitted cycle by cycle
kT/C                     4kT (Cs + Ct)/Cs^2 per     Cs and the top-plate capacitor
                         sample at each stage input Ct of the parents, corner
                                                    temperature
OTA offset               DC at each stage input     five fixed mismatch seeds
capacitor mismatch       Cs/Ci of both stages and   the same seeds
                         the 1:4:4 array weights
comparator offset and    at the comparator input;   the same seeds on the extracted
hysteresis               a tie goes by the offset   comparator
supply coupling          ripple at each stage       OTA .ac with the supply driven,
                         input                      at each ripple sample
======================== ========================== ===============================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the OTA noise is an estimate from ``.noise`` at the
integration-phase operating point, spread white over the Nyquist band.
Flicker noise below 1 kHz and the comparator's own noise are not in the
model.

INT1's transfer run is a transient of the whole first stage like the
DC-input run, with one level of a -6 dBFS sine a cycle for 152 cycles. A
least-squares fit of the voltage across Ci1 from one cycle to the next
separates the square and cube of the input, with the decisions' in-band part
taken as the input, from the state, the decisions and OTA1's curvature. Row
int1_transfer_distortion holds the harmonics that these terms give a
-6 dBFS sine at least 80 dB below it. The cascade model of WCDMA mode
leaves them out.

The model agrees with the transistors on the RMS of I1 in the DC-input run.
The bench runs the whole modulator at its corner, drives the model's
integrators with that run's bitstream, and compares the RMS of I1 over
cycles 41 to 240. The free-running model is printed beside it.

Power
-----

Power of each block in the DC-input run of the model bench in the same CI
run, cycles 41 to 240 (mW):

===================================== ======= ======= ======= =======
block                                 tt      ss_cold ss_hot  ff_cold
===================================== ======= ======= ======= =======
OTA1                                  1.870   1.687   1.698   2.049
OTA2                                  0.936   0.845   0.850   1.026
bias, with the 10 uA IBIAS feed       0.847   0.765   0.768   0.929
clock generator and drivers,          0.757   0.551   0.603   0.927
comparator and SR latch
DAC gating and summing-network logic  0.132   0.094   0.105   0.164
references (REFP, REFN, VCM)          0.024   0.025   0.026   0.021
total                                 4.577   3.976   4.059   5.129
===================================== ======= ======= ======= =======

The OTA and bias figures sum the drain currents of their devices on VDD.
The clock figure is the rest of the supply current, so it carries the
comparator and SR latch as well.

Layout
------

.. image:: quantizer_layout.png

The comparator, SR latch and feedforward array are drawn by
``layout/draw.py``. The array is a common-centroid pattern of 25 fF units
(1 + 4 + 4 a side) inside a ring of dummies.

========== ========== ====================
cell       area (um2) extracted wiring (fF)
========== ========== ====================
comparator 268.6      52.4
srlatch    280.6      52.9
ffcap      1247.7     159.1
========== ========== ====================

All three pass DRC and LVS in the same CI run. The planted layout fault
(one array unit on the wrong bottom plate) is caught by LVS.

Changes from the published design
---------------------------------

The design follows *Design of a low-power reconfigurable cascaded 2-2
sigma-delta modulator for GSM and WCDMA* (in Persian), whose first stage in
GSM mode is this modulator. The changes and their reasons:

- Only the first stage ships. The second stage of the 2-2 cascade serves
  WCDMA and comes next.
- The 180 nm CMOS process gives way to SKY130 at the same 1.8 V, with the
  supply, bias, references and VCM taken from the chip (10 uA into IBIAS,
  REFP and REFN at VCM +- 0.5 V, VCM at VDD/2 so that the OTA outputs keep
  equal room at 1.62 V).
- The enhanced recycling folded-cascode OTA (Section 3, Table 3) gives way
  to a plain fully differential folded cascode with switched-capacitor CMFB.
  The feedforward path leaves the integrators with only shaped quantization
  error, so the simpler amplifier's gain and swing are enough. Its bias
  uses triode-replica cascode references and a replica for the CMFB level.
- The capacitors are SKY130 MIM, sized again from kT/C for 80 dB: Cs1 =
  0.5 pF keeps INT1's sampling noise near -93 dBFS (``capacitors.rst``).
- The DAC is enabled straight from the regenerated StrongARM outputs, and
  the summing network resets only after the decision, so no reference
  connects before the decision and the comparator input holds still while
  it decides (``design_review.rst``, R1 and R6).
- OTA1 is sized for the settling that the reference kick and the
  comparator's decision time leave (2.4 mS and 250 uA a side at ss_hot), and
  the amplifiers use long folding devices against the kit's NMOS flicker
  noise.
- The published GSM mode reports about 77 dB of SNDR and 2.52 mW
  (Section 4). On Knisto's model the worst of five mismatch samples at -6
  dBFS reads 76.62 dB (ss_cold) to 82.80 dB (ff_cold) over the corners, and
  the first stage takes 4.58 mW at tt, most of it the two OTAs, whose size
  is set by settling over the slow corners with kit MIM.

What was not run
----------------

- Peak SNDR, dynamic range and the ripple tone are model figures. The whole
  first stage runs on transistors in CI with a DC input over 240 cycles and
  with INT1's transfer staircase over 152 cycles, at each corner and without
  mismatch. A -6 dBFS sine at 50 kHz ran on transistors once, at tt
  (``make sine`` at commit 410c295, 1575 cycles): its third harmonic read
  -90.4 dBc, at the -89 to -96 dBc that the same fit reads half-way between
  the harmonics, against -77.0 dBc on the cells before the top-plate
  repair. A fit over one period resolves nothing below that floor, so the
  transfer run gives the model its harmonics.
- No periodic noise analysis. OTA noise is the ``.noise`` estimate above.
  Comparator noise and flicker below 1 kHz are left out.
- Only the comparator, SR latch and array are drawn. The OTAs, CMFB,
  switches, bias, clock generator, DAC gating and summing switches are
  schematics with estimated wire loads. Extraction is capacitance only.
- Mismatch comes from 20 fixed samples for PSRR and the ripple tone and 5
  for the model. The whole-modulator transient was not run under mismatch.
- The ripple reaches the model only through the two OTA fixtures, with the
  switches as 350 ohm resistors and VCM following VDD/2. Ripple through the
  clock drivers, the references and the substrate is not modelled, and the
  ripple bench runs an otherwise ideal loop, because the tone's path from
  each stage input is set by the loop's in-band gain.
- The crossing corners (slow and cold at 1.98 V, fast and hot at 1.62 V,
  passives against transistors) were run on the block benches only, not on
  the model or ripple benches.
- The model reads the comparator's offset and decision time against U/9,
  without the summing network's attenuation at the comparator input.
- Hysteresis of the extracted comparator reads within the 0.03 mV
  resolution of its search at every corner run, so its sign is not known.
