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
     - comparator bench (``en_overlap_ns``, ``t_enable_10mv_ns``), dc bench
   * - R2
     - high
     - OTA1 budgeted at 1.2 mS and 0.375 V of slew. The reference kick,
       switch resistance, input capacitance and high MIM leave INT1
       unsettled, giving 48 dB SNDR at ss_hot in the ideal loop.
     - OTA1 gm of at least 2.4 mS and 250 uA of slew current per side at
       ss_hot. DAC and top-plate switch within 700 ohm in series.
       Comparator and gating within 1.1 ns at 10 mV.
     - int1_loop step errors at three sizes, the ``ron`` deck (by hand,
       ``make ron``), comparator bench. The model's use of them is not
       built yet.
   * - R3
     - high
     - At exactly REF/4 the ideal loop ties on 15 of 240 cycles, and the
       free-running RMS of I1 moves 17 % with the tie rule.
     - The model agreement figure drives the model's integrators with the
       transistor bitstream. Ties follow the comparator offset.
     - not built yet (model bench)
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
     - device sizes in ``cells/ota1.spice``. The .noise run is not built
       yet (model bench).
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
     - not built yet (model bench and layout)
