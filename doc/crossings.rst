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

Every bench at every crossing, ``make crossings`` at commit a60862d, with
the repaired OTAs and the extracted comparator, SR latch and ffcap. The
target took 265 s of wall time. Every row held at every crossing.

=========================== ============ =========== ========= ==========
figure                      ss_cold_1v98 ff_hot_1v62 ss_low_rc ff_high_rc
=========================== ============ =========== ========= ==========
int1 pm_deg (at least 60)   66.4         67.2        60.9      74.9
int1 cm_pm_deg (45)         75.7         77.1        81.0      76.3
int1 linear_swing_v (0.8)   1.311        0.825       0.831     1.311
int2 pm_deg (at least 60)   67.0         69.9        63.6      75.9
int2 cm_pm_deg (45)         67.8         68.9        68.0      69.1
int2 linear_swing_v (0.8)   1.313        0.827       0.834     1.313
psrr_db, 2 samples (55)     77.0         76.9        76.3      77.5
t_resolve_ns (at most 3)    0.809        0.822       1.259     0.576
gap_ns (at least 0.2)       0.316        0.385       0.536     0.244
lag_ns (at least 0.1)       0.176        0.171       0.231     0.140
ron_int1_max_ohm            83           89          154       49
ron_int2_max_ohm            167          179         309       98
=========================== ============ =========== ========= ==========

The tightest figure is int1_stability at ss_low_rc (60.9 degrees), where
the small capacitors raise OTA1's crossover against its slow internal
poles. The linear swing is tightest at 1.62 V (0.825 V at ff_hot_1v62).
The clock figures at ff_high_rc repeat those of ff_cold, because the clock
generator's loads are switch gates and hardly move with the capacitor
corner.

An earlier run of the OTA benches at ss_low_rc, on the OTAs before their
repair (commit 61847dc), read 59.8 degrees for int2_stability. The repaired
OTA2 reads 63.6 degrees there.
