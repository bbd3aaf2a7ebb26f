Results by corner
=================

Every figure below was printed by ``signoff sim signoff/hurdlefree_gm.toml BENCH --corner
CORNER`` on the schematic, one bench at one corner a run, on the same tree as the README's
results table. The corners are those of the locked limits.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R, C
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

Trim and common-mode sweep
--------------------------

The trim bench searches the code at VDD/2 at each corner's own temperature, then sweeps the
common mode from 0.1 V to VDD-0.1 V by .dc continuation, up and then down, at the picked code.
Gaps and headroom are in mV, Gm in uS, current in uA.

.. list-table:: trim
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 22
     - 18
     - 29
     - 13
     - 26
   * - gm_mid_us
     - 40.01
     - 40.31
     - 39.77
     - 39.68
     - 40.17
   * - gm_ratio
     - 1.050
     - 1.101
     - 1.084
     - 1.169
     - 1.059
   * - gm_min_us
     - 39.54
     - 40.00
     - 37.83
     - 39.17
     - 39.44
   * - gm_max_us
     - 41.52
     - 44.05
     - 41.02
     - 45.77
     - 41.74
   * - gm_code0_us
     - 25.53
     - 27.11
     - 22.75
     - 29.32
     - 24.18
   * - gm_code63_us
     - 64.08
     - 70.03
     - 57.75
     - 75.74
     - 60.21
   * - gap_trim_mv
     - 564
     - 226
     - 492
     - 511
     - 809
   * - gap_code63_mv
     - 546
     - 178
     - 447
     - 539
     - 819
   * - sp_minus_dp1_low_mv
     - 404
     - 623
     - 367
     - 467
     - 214
   * - sn_low_mv
     - 220
     - 117
     - 160
     - 338
     - 365
   * - dn1_minus_sn_high_mv
     - 520
     - 599
     - 471
     - 583
     - 457
   * - vdd_minus_sp_high_mv
     - 117
     - 115
     - 113
     - 144
     - 127
   * - idd_max_ua
     - 40.8
     - 39.7
     - 41.5
     - 39.9
     - 42.1
   * - gm_hysteresis_us
     - 1.3e-4
     - 4.8e-5
     - 2.9e-4
     - 1.2e-3
     - 1.1e-3

The trim range covers 40 uS with room at both ends: code 0 gives at most 29.3 uS (ff_cold)
and code 63 at least 57.8 uS (ss_hot). The smallest gap between the switch thresholds is
178 mV, at ss_cold and code 63. The up and down sweeps agree to 1.2 nS, so no latched branch
was seen.

Loop figures
------------

.. list-table:: openloop and follower, worst of codes 0, 32 and 63
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_db
     - 63.9
     - 62.4
     - 63.5
     - 63.5
     - 63.5
   * - output resistance, code 0 to 63 (MOhm)
     - 61 to 67
     - 49 to 59
     - 66 to 70
     - 51 to 56
     - 62 to 71
   * - pm_deg
     - 84.5
     - 85.9
     - 85.0
     - 83.9
     - 83.2
   * - unity-gain frequency, code 0, 32, 63 (MHz)
     - 0.77, 1.38, 1.92
     - 0.73, 1.35, 1.89
     - 0.61, 1.11, 1.55
     - 0.99, 1.82, 2.54
     - 0.81, 1.46, 2.01

Low-pass and start-up
---------------------

.. list-table:: lpf and startup
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - lpf code
     - 22
     - 18
     - 29
     - 13
     - 26
   * - f3db_mhz
     - 1.276
     - 1.126
     - 1.140
     - 1.411
     - 1.455
   * - idd_error_pct, worst
     - 0.0037
     - 0.018
     - 0.0040
     - 0.0030
     - 0.0039

f_3dB moves with the MIM capacitor's corner (high C at ss, low C at ff) while Gm stays
trimmed.

Typical only
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value at tt
   * - offset
     - vos_mv sigma of 50 samples at 0.3, 0.9 and 1.5 V
     - 2.44, 2.26 and 2.61 mV
   * - power
     - power_uw over the common-mode plateaus at code 32
     - 85.9 to 95.5 uW
   * - noise
     - vn_nv at 100 kHz as a follower, code 24 (stretch)
     - 106 nV/rtHz, unmet
   * - hd3
     - hd3_dbc at 100 mVpp, 10 kHz, code 24 (stretch)
     - -36.2 dBc, unmet
   * - drift
     - Gm at code 32 at -40, 27 and 85 C
     - 51.9, 46.2 and 42.5 uS (drift_pct -20.4)

The offset figures were taken after the N pair was resized to 18 um^2. Before that, at
2 um^2, the sigma at 1.5 V was 6.34 mV.

Gm at a fixed code falls with temperature because the reference current is fixed and the
pairs' gm per current follows 1/T near weak inversion. Trim at each corner's own
temperature takes this out of the trimmed figures.
