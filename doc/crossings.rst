Crossings
=========

The four sign-off corners tie supply and temperature to process (slow at
1.62 V, fast at 1.98 V and -40 C) and move the resistors and capacitors with
the transistors. The specification's ranges also allow the crossings below,
which we run outside CI on each block's shortest bench.

Corners
-------

``crossings/knisto.toml`` includes ``signoff/knisto.toml`` and adds four
corners. ``signoff sim --at`` can set the supply and temperature of a corner
but not its process, resistor or capacitor corner, so the crossings need a
configuration of their own. It lives outside ``signoff/`` because CI runs
every configuration there.

============== ======= ====== ====== ======== =======================================
corner         process supply temp   res, cap chosen for
============== ======= ====== ====== ======== =======================================
ss_cold_1v98   ss      1.98 V -40 C  high     slow and cold at the high supply
ff_hot_1v62    ff      1.62 V 85 C   low      fast and hot at the low supply
ss_low_rc      ss      1.62 V 85 C   low      slowest transistors against small
                                              capacitors
ff_high_rc     ff      1.98 V -40 C  high     fastest transistors against large
                                              capacitors
============== ======= ====== ====== ======== =======================================

The two passive crossings keep the supply and temperature of ss_hot and
ff_cold, so they differ from those corners only in the passives:

- At ss_low_rc the smaller MIM loads raise each OTA's crossover while its
  internal poles stay as slow as at ss_hot, which costs phase margin. The
  comparator also resolves slowest there.
- At ff_high_rc the clock generator and the gating are at their fastest
  while the summing nodes, the Cs1 bottom plates and the references settle
  through the largest capacitors, so the timing between logic edges and RC
  settling is shortest.

Running
-------

``make crossings`` runs ``crossings/run.sh``, which calls
``signoff sim crossings/knisto.toml BENCH --corner CORNER`` once for each
bench and corner, two calls at a time (``CROSSING_JOBS``). Each call has its
own folder and log under ``build/crossings/``, and the script prints every
row verdict and exits non-zero when any call misses a row or fails.
``CROSSING_BENCHES`` selects the benches:

=========== ============================================================
bench       blocks
=========== ============================================================
int1_loop   OTA1, its CMFB, bias
int2_loop   OTA2, its CMFB, bias
psrr        OTA1 under mismatch (two samples, the fewest signoff draws)
comparator  comparator, SR latch, DAC gating, summing network
clockgen    clock generator
ron         integrator switches
=========== ============================================================

The whole target makes 24 calls and takes about 7.5 CPU-minutes, or about
4 minutes of wall time with two calls at a time. The comparator bench is the
longest call at 41 to 47 CPU-s, then int2_loop and int1_loop at about 22 s,
clockgen at 20 to 26 s, and psrr and ron at under 2 s. The twelve calls for
comparator, clockgen and ron took 136 s of wall time.

Results
-------

Comparator, clockgen and ron, schematics, ``make crossings
CROSSING_BENCHES="comparator clockgen ron"`` at commit 9bea4f8.

=========================== ============ =========== ========= ==========
figure                      ss_cold_1v98 ff_hot_1v62 ss_low_rc ff_high_rc
=========================== ============ =========== ========= ==========
t_resolve_ns (at most 3)    0.622        0.614       0.953     0.434
u_min_mv                    1.950        1.951       1.950     1.950
t_enable_10mv_ns            0.682        0.756       1.048     0.523
lowcm_error_mv              0.06         0.13        0.50      0.15
gap_ns (at least 0.2)       0.316        0.385       0.536     0.244
lag_ns (at least 0.1)       0.176        0.171       0.231     0.140
p2l_delay_ns                4.16         4.02        5.59      3.19
ron_int1_max_ohm            83           89          154       49
ron_int2_max_ohm            167          179         309       98
=========================== ============ =========== ========= ==========

Every row holds at every crossing. The tightest figures are those of
ff_cold, which ff_high_rc repeats: the clock generator's loads are switch
gates, so the capacitor corner hardly moves its gap and lag.

The OTA benches wait for the OTA redesign. One run of each at ss_low_rc on
the present OTAs (commit 61847dc) read:

================== ========== ================================
row                ss_low_rc  note
================== ========== ================================
int1_stability     66.0 deg   met
int2_stability     59.8 deg   missed, 60.7 deg at ss_cold
int1_cm_stability  11.2 deg   missed, as at the four corners
int2_cm_stability  16.7 deg   missed, as at the four corners
int1_linear_swing  0.464 V    missed, as at the four corners
int2_linear_swing  0.467 V    missed, as at the four corners
psrr               75.4 dB    met, two samples
================== ========== ================================

int2_stability misses only at a crossing. The redesigned OTAs must hold it
at ss_low_rc too, and the whole target is run again once they land.
