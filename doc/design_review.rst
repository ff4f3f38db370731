Design review
=============

The plan was reviewed twice before any circuit was simulated. Each finding
below is a concrete failing case worked by hand or with the ideal loop
equations. The table keeps the fix we adopted and the bench or run that
shows it. Where that bench is not built yet, the row says so and the item
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - DAC gated by the SR latch, which still holds the last decision while
       the comparator decides. INT1 integrates toward the wrong reference
       on most bit changes, and both references connect while the latch
       flips.
     - ENP and ENN come from the StrongARM outputs gated by P2D. The SR
       latch drives DOUT only.
     - comparator bench (``en_overlap_ns``, ``t_enable_10mv_ns``), the
       model bench's DC-input run
   * - R2
     - high
     - OTA1 budgeted at 1.2 mS and 0.375 V of slew. The reference kick,
       switch resistance, input capacitance and high MIM leave INT1
       unsettled, giving 48 dB SNDR at ss_hot in the ideal loop.
     - OTA1 gm of at least 2.4 mS and 250 uA of slew current per side at
       ss_hot. DAC and top-plate switch within 700 ohm in series.
       Comparator and gating within 1.1 ns at 10 mV.
     - int1_loop step errors at three sizes, the ``ron`` deck (by hand,
       ``make ron``), comparator bench. The model bench reads the step
       errors at 4.5, 5.5 and 6.5 ns and the decision time at each corner;
       row peak_sndr
   * - R3
     - high
     - At exactly REF/4 the ideal loop ties on 15 of 240 cycles, and the
       free-running RMS of I1 moves 17 % with the tie rule.
     - The model agreement figure drives the model's integrators with the
       transistor bitstream. Ties follow the comparator offset.
     - model bench (``int1_rms_error_pct``, free-running figure beside
       it); row model_agreement; tie tests in ``tests/test_loop_figures.py``
   * - R4
     - medium
     - Loop, PSRR and noise benches without a DC operating point run with
       saturated devices.
     - Bench-only paths across each Ci and each CMFB sense capacitor.
       Each bench prints its common modes and drops its figures when the
       operating point is off.
     - int1_loop, int2_loop, psrr (``op_ok``)
   * - R5
     - medium
     - Stability checked in one phase only. In the hold phase the feedback
       factor is higher and the margin lower.
     - Phase margins are the lower of both phases.
     - int1_loop, int2_loop
   * - R6
     - medium
     - The summing nodes were reset 0.2 ns after LATCH rose, during a
       near-tie decision.
     - The summing network's P2 switches wait for ENP or ENN.
     - comparator bench
   * - R7
     - medium
     - A linear range averaged over both sides hides a short side.
     - ``linear_swing_v`` is the smaller side at 6 dB of gain loss.
     - int1_loop, int2_loop
   * - R8
     - medium
     - 1 um NMOS folding devices put OTA1 flicker noise at -83 dBFS.
     - NMOS folding devices L >= 4 um, PMOS sources L >= 2 um.
     - device sizes in ``cells/ota1.spice``; .noise of each OTA from 1 kHz
       to 200 kHz inside the model bench (``int1_noise_dbfs``); row
       dynamic_range
   * - R9
     - medium
     - The whole-modulator transient runs many times and may overrun the
       30-minute CI aim.
     - The dc transient is timed and recorded, dc runs first with
       ``minutes = 45``.
     - CPU time in the README, from the dc run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - The non-overlap gap was measured at P2D, but ENP, ENN and the
       summing reset fall one to two gates later. P1 could then drive the
       input plates while the summing nodes were still tied to VCM, losing
       charge in unequal shares.
     - P1 waits for the summing reset (RST = ENP OR ENN OR P2L, taken at
       the switch gates) to fall. The clockgen bench includes the dac and
       ffsum gating and measures the gap at the switch gates.
     - clockgen bench, ``gap_ns``
   * - S2
     - high
     - The summing nodes were reset only after a decision. Nodes that drift
       low before the clock starts keep the input pair off, no decision
       comes, and the loop stays frozen.
     - A late copy of P2 (P2L) also resets the plates and summing nodes
       every cycle, whatever the decision.
     - comparator bench, start with the summing nodes at 0 V. It prints
       ``lowcm_error_mv`` and withholds ``t_resolve_ns`` above 20 mV, so
       comparator_resolve fails.
   * - S3
     - high
     - Near a tie both StrongARM outputs fall together, and both decision
       gates could read true, connecting both references.
     - A metastability filter passes a decision only once the outputs have
       separated.
     - comparator bench, near-zero input. It prints ``en_overlap_ns`` and
       withholds ``t_resolve_ns`` when it is not 0, so comparator_resolve
       fails.
   * - S4
     - medium
     - Peak SNDR would be judged with the schematic comparator, although
       the row asks for extracted comparator parameters.
     - Once the comparator is drawn, the model takes its parameters from
       the extracted netlist at each corner and fails when it is missing.
     - model bench, which stops when ``$SIGNOFF_NETLIST`` holds no Magic
       extraction of the comparator; ``tests/test_blocks.py``

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its cells, benches and a
clean-clone CI run. The rows below keep the failing case, the repair and
the bench that now shows it. The figures of the repairs are in
``doc/design_notes.rst`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - The CM loop break read 16.6 dB in the hold phase and -4.8 dB in the
       integration phase, with the phase swinging through a turn, so the
       9 to 15 degree margin was read on a loop that hardly existed.
     - Most of it was the bench. Every fixture shared one VCM source and
       one supply, and the 1 A CM injection moved the other fixtures'
       plates. Each fixture now has its own. The gain that is left is
       limited by the tail conductance, seen through the input common
       mode that follows the output through Ci. The OTA's load capacitance
       moved into the CMFB sense capacitors, which lifts the sense divider
       from about 0.36 to 0.65 at no current. A cascoded tail would need an
       input common mode above VCM from a new bias output and was not
       taken, because the rows hold without it.
     - int1_loop and int2_loop print ``cm_gain_p1_db``, ``cm_gain_p2_db``
       beside ``cm_pm_deg``, and a CM charge step (``cm_step_err_*``,
       ``cm_settle_*``). Rows int1_cm_stability, int2_cm_stability.
   * - F2
     - high
     - The OTAs kept their gain over 0.46 V at ss_hot against 0.8 V.
     - Wider sinks, cascodes and top sources for lower vdsat, cascode gate
       biases from triode replicas so the sinks and top sources hold only
       0.06 to 0.10 V above vdsat at every corner, and a slightly lower
       fold current. The DC gain fell from 61.6 to 57.1 dB at ss_hot.
     - Rows int1_linear_swing, int2_linear_swing. ``gain_0v9_db`` for the
       model. One run with the real CMFB in place of the ideal CM loop
       differed by less than 0.01 V.
   * - F3
     - medium
     - The 2 mV cycles reached the comparator at 2.34 mV at ff_cold.
     - The comparator bench trims its drive in a short first run, so the
       weaker 2 mV cycle lands at 1.95 mV on whatever netlist is
       simulated, and it withholds the resolve time above 2.0 mV.
     - comparator bench (``u_min_mv``, ``trim_scale``), on the extraction
       in both configurations
   * - F4
     - medium
     - No planted fault in the logic that acts during the run.
     - A fault puts P2DB on the P1 gate input meant for RST, so P1 no
       longer waits for the summing reset.
     - ``[[fault]]`` on clock_gap in ``signoff/knisto.toml``
   * - F5
     - medium
     - Power at tt was 4.51 mW with no figure showing where it goes.
     - The DC-input run (now in the model bench) prints the power of OTA1,
       OTA2, bias, the clock generator (with the comparator and SR latch),
       the DAC and summing logic and the references.
     - model bench, ``power_*_mw``; row power
   * - F6
     - medium
     - int2 held 60.7 degrees at ss_cold, and the repairs would move it.
     - The wider devices first cost margin (54 degrees). Load was added in
       the sense capacitors rather than current, and OTA1's input pair was
       narrowed from 80 to 50 um. The cost is slower P2 settling (0.39 to
       0.47 % on the largest step at the slow corners), which the model
       carries. It holds peak_sndr with about 8 dB to spare.
     - Rows int1_stability, int2_stability; the crossings target
   * - F7
     - low
     - The loop benches repeated 330 lines and the margin loop eight times.
     - One fixture (``benches/loop_fixture.inc``) and one margin block
       (``benches/loop_margin.inc``) included by both. The figures at tt
       were the same before and after the split.
     - int1_loop, int2_loop

Review of the landed GSM stage
------------------------------

The signed-off GSM stage was reviewed from its cells, benches and model,
with a clean-clone CI run and scratch runs of the model and of wide-band
.noise. Every row was met. The findings are in the method, and none moved a
row past its limit.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - G1
     - high
     - model_agreement could not fail. Driven by the transistors' bits, the
       model's I1 is the running sum of 0.5 (X - Y) whatever the rest of
       the model does, so a wrong feedforward ratio or a large comparator
       offset agreed as well as the nominal model.
     - The figure is the free-running model's, with the corner's offsets
       and its noise off. The share of equal bits and the RMS of I2 are
       printed beside it, and the driven figure is kept for reference.
     - model bench (``int1_rms_error_pct``, ``int1_bits_equal_pct``,
       ``int2_rms_free_v``); row model_agreement;
       ``tests/test_loop_figures.py`` (``FreeRunningAgreement``: a
       1 : 1 : 1 feedforward reads 14 % free-running and agrees driven)
   * - G2
     - medium
     - The OTA noise was right only because two errors cancelled. Spreading
       the in-band .noise white over fs/2 under-counted the folded thermal
       noise by 13 to 15 dB, and the continuous-time referral over-counted
       it by about 10 dB.
     - The noise deck reads the virtual ground from 1 kHz to 20 GHz. The
       white floor integrated over the whole run gives the variance of one
       sample, and the flicker noise is the in-band excess over that floor.
       Both pass to the integrator input with the charge transfer's in-band
       gain of one.
     - model bench (``int1_noise_dbfs``); row dynamic_range;
       ``tests/test_noise.py`` (one-pole closed loop with a known noise
       bandwidth and flicker corner)
   * - G3
     - low
     - The decision time was clamped below the smallest tested input, so
       near ties, 0.9 % of the cycles, cost INT1 no settling time.
     - Below its smallest input the decision time grows with the log of
       1/u at the slope of the two smallest measured inputs. The settling
       error of a step is clamped at the whole step.
     - row peak_sndr; ``tests/test_loop_figures.py`` (``NearTies``)
   * - G4
     - low
     - The port table promised DOUT within 3 ns after CLK falls, while the
       clock path and a 2 mV decision take about 3.4 ns at ss_cold.
     - CLK falling to DOUT is measured at every corner and stated in the
       port tables. The cancellation logic's input delay takes it.
     - comparator bench (``clk_to_dout_ns``) in both GSM configurations;
       flow bench
   * - G5
     - low
     - The held I1 peak of 0.76 V against the ideal 0.625 V had no stated
       cause.
     - At a quarter of the reference the loop has a family of repeating
       patterns. From random states the ideal loop runs the one with I1
       near 0.75 V, as the transistors do, and the swing budgets take it.
     - ``doc/design_notes.rst``; ``tests/test_loop_figures.py``
       (``QuarterReferencePatterns``)

Review of the WCDMA plan
------------------------

The plan's WCDMA mode and its locked rows were reviewed before any design
work, on the ideal cascade equations and the GSM stage's CI waveforms. The
cascade equation, its timing, the noise budget, OTA2's restore of I2 in P1
and overload recovery held.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - With the published second-stage coefficients (0.5, 0.5, 4, 4) and
       the built stage's held I2, I3 peaks at 0.81 V at tt and up to 1.10 V
       over the REF/4 patterns, and at 1.34 V at -6 dBFS.
     - INT3 gain 0.25, INT4 gain 0.5 and a 1 : 8 : 8 summing array, which
       keep the same bits with I3 and I4 at most 0.55 and 0.37 V at REF/4.
     - rows int3_swing, int4_swing, int3_linear_swing, int4_linear_swing
   * - C2
     - medium
     - With the second stage stopped by the MODE pin and the logic
       switching two flip-flops later, the first frozen word is 8 times a
       GSM word's full scale in about two of three mode changes, with
       VALID high. The raw pin can also cut LATCH2 mid-decision.
     - The clock generator synchronises MODE into EN2, which alone gates
       the second stage's phases through clock-gating latches, so it
       starts and stops on whole cycles. The logic takes EN2 and gives the
       GSM word from the first sample whose DOUT2 is not fresh.
     - cancel bench (mode changes both ways with DOUT2 frozen); row
       cancel_bench; the logic fault on it; clockgen bench
   * - C3
     - high
     - stage2_startup first asked the output common modes to stay within
       20 mV of VCM, which the built stage misses in steady state by
       design, so the row judged the CMFB's static accuracy.
     - Held common modes at phase ends within 15 mV of their own mean over
       the last 100 cycles, counted from MODE rising, with the static
       offset printed beside it.
     - wcdma bench (``startup_cycles``); row stage2_startup
   * - C4
     - medium
     - An agreement figure from the first cycle keeps the second stage's
       start-up error and can miss 10 % on a correct circuit.
     - The model's second stage starts at cycle 41 from the transistors'
       held I3 and I4 and decides its own bits over the 200 cycles.
     - wcdma bench (``int3_rms_error_pct``); row wcdma_model_agreement
   * - C5
     - medium
     - GSM decks holding the whole dual-mode circuit run about 1.7 times
       longer, and CI run one configuration after another reaches about
       44 minutes.
     - The GSM benches keep the first stage with the second stage's
       off-state devices on its nets. The whole circuit runs in GSM mode in
       the wcdma bench's first 40 cycles. The configurations run side by
       side, longest first.
     - the CI run's time in the README

Review of the WCDMA first cut
-----------------------------

The first cut of WCDMA mode was reviewed from its cells, benches, logic and
model, with the ideal cascade equations run beside them and a clean-clone
CI run on a machine of the same kind with slower cores. That run could not
pass, because the GSM DC-input transient and the four whole-circuit
transients reached their benches' time limits. What did run matched the
project's own CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - high
     - The cascaded word's windowed DC error was read as cancellation.
       With ideal integrators the word equals the first stage's effective
       input, so the figure only reads the first stage's static gain and
       offset error (0.0075 %FS for a 0.03 % gain error in the ideal
       equations), and it does not move with INT4's gain.
     - The figure is relabelled as the first stage's static error.
       Cancellation is shown by the interstage fit, the least-squares gain
       of 4 (1 - z^-1)^2 X2 against X - Y1[n-2], held within 5 % of 1.
     - wcdma bench (``interstage_gain``, ``interstage_error_pct``); row
       interstage_gain; tests on the ideal equations with a one-cycle
       slip, a sign error and INT2 at 0.4
   * - W2
     - high
     - No WCDMA row failed on a wrong second-stage loop filter. An array
       of 1 : 16 : 8 or INT4 at 0.25 keeps wcdma_dc under 1.2 % and often
       passes the I3 agreement, and ffcap2's weights were measured nowhere.
     - ffcap2's weights and INT3's and INT4's charge transfer are measured
       in the block simulations at each corner and fed to the cascade
       model, whose SNDR in 2 MHz is a row. The whole run's fitted
       second-stage coefficients are printed beside the block values.
     - wcdma_model bench; rows wcdma_model_sndr and
       wcdma_model_dynamic_range; the second-stage circuit fault
   * - W3
     - high
     - CI took 433 CPU-minutes on 8 cores. On a machine with slower cores
       the GSM DC-input transient and the whole-circuit transients hit
       their time limits, and a 2-core machine would need about 3.6 hours.
     - The second stage's control and bias2 sit in a cell of their own
       beside stage1, so the GSM decks carry only their gate load. The
       DC-input run happens once a corner, in the model bench. The
       transients take the step limit of a recorded study against a 20 ps
       reference. The wcdma run's lead-in and GSM preamble are shorter.
       Each bench's time limit is at least three times its measured time.
       The clean-clone CI run at 3ddbb91 took 2675 s and 252 CPU-minutes
       on 8 cores, still over the 30-minute and 200 CPU-minute aims, which
       the README writes down with their reason.
     - the CI time table in the README; the step-limit study in the
       design notes
   * - W4
     - medium
     - WCDMA mode read 5.89 mW at tt against the project's 6 mW row. The
       second stage's gated clock drivers, comparator2 and DAC2 were
       budgeted nowhere, and sw_int3 looked oversized for its load.
     - The power table carries every block of both modes. sw_int3 is sized
       to Cs3, the second stage's phase drivers are 0.5 to 0.7 of their
       first width, and bias2's VBP column and CMFB reference replica run
       at less current: 5.699 mW at tt in the wcdma bench, 0.301 mW under
       the row (the design notes' WCDMA-mode power). bias2 now turns off
       only after the last enabled cycle's sample has ended.
     - row power_wcdma_mode; the wcdma bench's breakdown; the clockgen
       bench's mode-change measures

Review of the cascade model and lean CI
---------------------------------------

The landed cascade was reviewed from its cells, benches and model, with a
clean-clone CI run on a machine of the same kind with slower cores (green,
2902 s and 280 CPU-minutes on 8 cores). The review found rows that a wrong
second stage could still pass, a second stage that starts from stale
charge, and capacitor ratios that move with the corner.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - high
     - The interstage fit read X2 at the first stage's own I2, 50 ps
       before CLK falls, during OTA2's restore, and never read I3, Y2 or
       DOUT2. INT3 taking I2 a cycle late, or DOUT2 a cycle late, still
       read a gain of 0.96.
     - The row judges 100 abs(1 - G1 b3 / a3). G1 is the old fit with X2
       read where the second stage samples. b3 and a3 come from the run's
       own fit of INT3's step on X2[n-1], X2[n], X2[n+1], Y2[n-1] and Y2[n],
       and the neighbour terms stay under 10 %. The second stage is read
       0.3 ns before P1_2's 50 % fall, before its edge starts to open the
       top plates. Bottom-plate sampling fixes the charge there, and I3
       takes a kick of about 12 % from the opening switches by the time
       P1D_2 falls.
     - rows interstage_transfer and interstage_neighbours; tests on the
       ideal equations (I2 a cycle late reads 100 %, Y2 a cycle late
       reads a3 = 0, a sign error reads 200 %, the correct equations
       exactly 0)
   * - V2
     - high
     - Ci3 and Ci4 had no reset, and the MODE synchroniser could power up
       with EN2 high. The second stage then ran for a cycle and held its
       state until MODE rose. A held I3 of 0.8 V takes I4 past 0.8 V in
       the ideal equations.
     - A pass gate across each side of Ci3 and Ci4 and an nfet from each
       output to VSS, closed while bias2 is off. A power-on clear in
       clkgen2 holds both synchroniser flip-flops and the cycle-enable
       latches at their MODE-low state while the supply comes up.
     - the wcdma bench, which starts with Ci3 and Ci4 charged to 0.8 V of
       opposite signs (rows int3_swing, int4_swing, stage2_startup, and
       the held I3 and I4 at the end of the GSM cycles); the clockgen
       bench's power-on figures
   * - V3
     - high
     - wcdma_model_sndr passed at ff_cold by 0.17 dB on one tone and one
       seed, less than the estimator's spread of about 1 dB between tones.
       The 1.2 dB of extra quantization noise at ff_cold had no cause.
     - Every figure of the wcdma_model bench is the mean over three tones
       near 1 MHz with their own seeds. Setting one group of figures at a
       time to its tt value traced the extra noise to two model errors in
       INT3's settling (a step error extrapolated past its last read-out,
       and a fixture ratio counted on top of the clocked gain). Both are
       repaired, and the SNDR row now holds with over 2 dB of margin.
     - rows wcdma_model_sndr and wcdma_model_dynamic_range; the
       substitution study and the model tests
   * - V4
     - medium
     - The clocked block runs of INT3 and INT4 used tt phase edges at
       every corner and loads of 10 and 5 fF, against about 0.26 and
       0.21 pF in the circuit. At ss_hot the whole run's fit read INT3 at
       0.2349 and INT4 at 0.4430 against the blocks' 0.2495 and 0.4937.
     - The block runs take their phase edges from the clock generators'
       circuit at the corner, drive INT4 and the second summing array as
       loads, and are read where the whole run is read.
     - row stage2_block_gains (block against run within 3 %)
   * - V5
     - medium
     - Cs and Ci were single devices of different sizes, so the kit's
       perimeter term moved Cs3/Ci3 from 0.2504 at tt to 0.2529 at the ss
       corners and 0.2466 at ff_cold.
     - Every Ci is built from copies of its own Cs, so the nominal ratio
       is exact at every corner and only mismatch moves it.
     - the block simulations' ratios (int1_ratio_nominal to
       int4_ratio_nominal) at the four corners
   * - V6
     - high
     - INT1's top-plate switch left input-dependent charge on Cs1, a
       -75.9 dBc third harmonic at tt that the model lacked.
     - sw_top1 with a third of the pfet, 0.2 pF on each top plate.
     - row int1_transfer_distortion, transfer terms in peak_sndr
