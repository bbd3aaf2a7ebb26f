Records outside CI
==================

These runs are too long for CI and were made once, by the make targets named below, on the
schematic. Each section names the tree that it ran on.

Crossings
---------

``make crossings`` runs each block's shortest bench at the crossings of process, supply,
temperature and passives that the specification's ranges allow beyond the five CI corners: the
trim bench for the pairs and switches, the follower for the summing stage, and the startup
bench for the switch loop. The corners are added by benches/crossings/corners.toml. The run
was made on the cells of commit 332f206, before the summing stage's noise change.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R, C
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - nominal
   * - fs_cold
     - fs
     - 1.62 V
     - -40 C
     - nominal
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_highrc
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high

.. list-table:: Figures at the crossings (gaps and headroom in mV, Gm in uS)
   :header-rows: 1

   * - Figure
     - sf_cold
     - fs_cold
     - ff_hot_low
     - ss_cold_lowrc
     - ff_cold_highrc
     - ss_cold_high
   * - code
     - 16
     - 17
     - 29
     - 18
     - 13
     - 14
   * - gm_mid_us
     - 39.67
     - 39.74
     - 40.01
     - 40.31
     - 39.68
     - 39.90
   * - gm_ratio
     - 1.131
     - 1.117
     - 1.047
     - 1.101
     - 1.169
     - 1.131
   * - gm_min_us
     - 38.52
     - 39.35
     - 39.30
     - 40.00
     - 39.17
     - 39.84
   * - gm_max_us
     - 43.57
     - 43.96
     - 41.16
     - 44.05
     - 45.78
     - 45.07
   * - gm_code0_us
     - 27.85
     - 27.10
     - 22.93
     - 27.11
     - 29.32
     - 28.95
   * - gm_code63_us
     - 69.17
     - 71.21
     - 57.85
     - 70.03
     - 75.74
     - 74.72
   * - gap_trim_mv
     - 231
     - 383
     - 678
     - 226
     - 511
     - 360
   * - gap_code63_mv
     - 177
     - 353
     - 638
     - 178
     - 539
     - 377
   * - sp_minus_dp1_low_mv
     - 685
     - 398
     - 214
     - 623
     - 467
     - 622
   * - sn_low_mv
     - 112
     - 133
     - 168
     - 117
     - 338
     - 314
   * - dn1_minus_sn_high_mv
     - 561
     - 578
     - 417
     - 599
     - 583
     - 637
   * - vdd_minus_sp_high_mv
     - 113
     - 159
     - 126
     - 115
     - 144
     - 114
   * - gm_hysteresis_us
     - 4.6e-5
     - 6.7e-5
     - 6.0e-4
     - 4.8e-5
     - 1.2e-3
     - 7.7e-5
   * - pm_deg, worst of codes 0, 32, 63
     - 85.6
     - 84.9
     - 83.4
     - 84.8
     - 85.1
     - 85.4
   * - idd_error_pct, largest
     - 0.039
     - 0.0026
     - 0.0042
     - 0.018
     - 0.0030
     - 0.0029

Every block works at every crossing and every row that these benches carry is met. sf at
1.62 V and -40 C is as tight as ss_cold for the hand-over, as the plan expected: its gap at
code 63 is 177 mV against 178 mV at ss_cold. ff at 1.62 V and 85 C gives the smallest N-pair
drain headroom at the top of the range (417 mV, against 457 mV at ff_hot) and the same P-pair
headroom at the bottom as ff_hot (214 mV). The largest start-up error, 0.039% at sf_cold, is at
code 32 with the input parked at VDD/2. No crossing missed a row, so none is
added to the CI corners.

Mismatch of the hand-over
-------------------------

``make mismatch`` runs the trim and startup benches over 30 fixed-seed mismatch samples at tt
through benches/mismatch/mismatch.toml, whose rows hold every sample to the binding limits. The
run was made on the cells of commit 332f206, before the summing stage's noise change, which
touches neither the pairs nor the switches.

.. list-table:: 30 mismatch samples at tt
   :header-rows: 1

   * - Figure
     - Worst or range
     - Sample
   * - Gm ratio over common mode at the trimmed code
     - 1.078 largest (limit 1.4)
     - 12
   * - VREFP - VREFN at code 63
     - 400 mV smallest (at least 50 mV)
     - 2
   * - VREFP - VREFN at the trimmed code
     - 395 mV smallest
     -
   * - start-up supply current error
     - 0.035% largest (limit 5%)
     - 27
   * - Gm at VDD/2, code 32, before trim
     - 44.29 to 48.58 uS, sigma 1.09 uS (2.35% of the mean)
     -
   * - Gm at VDD/2 after trim
     - 39.75 to 40.30 uS, sigma 0.20 uS, codes 19 to 25
     -
   * - V(SN) at 0.1 V common mode
     - 119 mV smallest (220 mV without mismatch)
     -
   * - VDD - V(SP) at VDD - 0.1 V
     - 90 mV smallest (117 mV without mismatch)
     -

Every sample holds every row. Mismatch moves the switch thresholds by tens of millivolts, so
the rail headroom of the tails spreads most, and the smallest VDD - V(SP) falls to 90 mV. The
gap between the thresholds never falls below 395 mV at tt, so the switch loop stays far from
latching. The spread of Gm before trim is 2.35% (one sigma), which the trim removes.
