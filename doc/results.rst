Results by corner
=================

Every figure below was printed by the CI run of commit f165433 on a clean clone with an empty HOME, in which ``signoff run`` ran each configuration in signoff/. In signoff/hurdlefree_gm.toml gm_inputs, gm_switch and gm_sum are netlists extracted from their layouts (capacitance only) and gm_dac is its schematic with estimated wire loads. The last sections give the configurations of kind analog, in which only the named block is extracted. The corners are those of the locked limits. This page is written by ``python3 -m gmcell.results`` from that run's folders.

Trim and common-mode sweep
--------------------------

The trim bench searches the code at VDD/2 at each corner's own temperature, then sweeps the common mode from 0.1 V to VDD-0.1 V by .dc continuation, up and then down, at the picked code. Gaps and headroom are in mV, Gm in uS, currents in uA. tail_n_ua and tail_p_ua are the two tails at VDD/2 at the picked code.

.. list-table:: trim, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 24
     - 24
     - 33
     - 15
     - 22
   * - gm_mid_us
     - 39.85
     - 40.19
     - 40.09
     - 39.98
     - 39.76
   * - gm_ratio
     - 1.15
     - 1.124
     - 1.164
     - 1.159
     - 1.181
   * - gm_min_us
     - 35.39
     - 35.94
     - 34.69
     - 36.06
     - 34.62
   * - gm_max_us
     - 40.71
     - 40.4
     - 40.39
     - 41.78
     - 40.89
   * - gm_code0_us
     - 25.35
     - 25.24
     - 22.53
     - 28.95
     - 27.45
   * - gm_code32_us
     - 44.22
     - 44.72
     - 39.6
     - 51.33
     - 44.82
   * - gm_code63_us
     - 59.48
     - 60.82
     - 53.56
     - 69.57
     - 58.96
   * - gap_trim_mv
     - 535.9
     - 188.7
     - 446.4
     - 495.4
     - 788.7
   * - gap_code63_mv
     - 506.6
     - 137.6
     - 397.3
     - 511.8
     - 789.3
   * - sp_minus_dp1_low_mv
     - 368
     - 609.7
     - 320.7
     - 446
     - 157.5
   * - sn_low_mv
     - 214.7
     - 117.4
     - 159.7
     - 330
     - 358
   * - dn1_minus_sn_high_mv
     - 377.6
     - 495.9
     - 303.7
     - 468.4
     - 288.8
   * - vdd_minus_sp_high_mv
     - 119.7
     - 116.1
     - 116.8
     - 143.2
     - 129
   * - tail_n_ua
     - 2.234
     - 2.032
     - 2.519
     - 1.922
     - 2.388
   * - tail_p_ua
     - 2.393
     - 2.09
     - 2.674
     - 2.082
     - 2.625
   * - idd_max_ua
     - 30.48
     - 27.7
     - 32.97
     - 27.64
     - 32.8
   * - gm_hysteresis_us
     - 0.0003421
     - 1.656e-05
     - 0.0005835
     - 0.0001669
     - 0.001048

Open-loop gain
--------------

Gain in dB at VDD/2 with the output free, at codes 0, 32 and 63. Where a bench prints a figure once a code, the cell gives the least and the greatest.

.. list-table:: openloop, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_db
     - 61.83 to 63.85
     - 59.02 to 63.66
     - 59.15 to 61.98
     - 60.55 to 63.83
     - 63.38 to 65.1

Follower loop
-------------

Tian loop gain of the unity-gain follower on the 5 pF MIM capacitor at codes 0, 32 and 63. The excess phase is the loop gain's lag beyond -90 deg at 1.273 MHz.

.. list-table:: follower, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - pm_deg
     - 86.5 to 87.52
     - 87.66 to 87.98
     - 86.94 to 87.66
     - 86.18 to 87.61
     - 85.88 to 87.18
   * - unity_code0_mhz
     - 0.7543
     - 0.6773
     - 0.6018
     - 0.9644
     - 0.9047
   * - unity_code32_mhz
     - 1.313
     - 1.196
     - 1.055
     - 1.71
     - 1.482
   * - unity_code63_mhz
     - 1.763
     - 1.619
     - 1.422
     - 2.314
     - 1.948
   * - excess_code0_deg
     - 4.2
     - 3.881
     - 4.935
     - 3.243
     - 4.04
   * - excess_code32_deg
     - 3.031
     - 2.478
     - 3.438
     - 2.394
     - 3.105
   * - excess_code63_deg
     - 2.505
     - 1.757
     - 2.726
     - 2.026
     - 2.672

Start-up, code 32
-----------------

Supply current after a 10 us power-up ramp with the input parked at VDD/2 and at each half-steered point, against the .dc continuation from VDD/2, in %.

.. list-table:: startup, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_error_pct
     - 9.199e-05 to 0.006166
     - 1.823e-05 to 0.0011
     - 0.0002083 to 0.005705
     - 0.0001298 to 0.004502
     - 0.0001463 to 0.006644
   * - idd_dc_ua
     - 28.55 to 31.26
     - 26.09 to 28.41
     - 26.99 to 29.67
     - 30.14 to 32.85
     - 31.16 to 34.26

Start-up, code 63
-----------------

The same at code 63, in its own deck so that the two codes run side by side.

.. list-table:: startup_code63, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_error_pct
     - 5.265e-05 to 0.004585
     - 6.658e-05 to 0.0008854
     - 5.013e-05 to 0.004026
     - 3.874e-05 to 0.003825
     - 0.000118 to 0.005119
   * - idd_dc_ua
     - 40.2 to 44.24
     - 36.8 to 40.18
     - 37.94 to 41.94
     - 42.37 to 46.4
     - 42.85 to 47.32

Low-pass
--------

The trimmed first-order gm-C low-pass on 5 pF, with gm_trim co-simulated in Icarus and loading the picked code serially before a 20 mV step.

.. list-table:: lpf, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 24
     - 24
     - 33
     - 15
     - 22
   * - loaded_code
     - 24
     - 24
     - 33
     - 15
     - 22
   * - f3db_mhz
     - 1.257
     - 1.109
     - 1.128
     - 1.405
     - 1.402

Model
-----

The model bench fits model/hurdlefree_gm.va at each corner and compares its Gm with the transistors' at the trimmed code, which the fit never sees.

.. list-table:: model, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm_error_pct
     - 1.746
     - 1.089
     - 1.12
     - 1.672
     - 1.757
   * - gm_error_rms_pct
     - 0.6057
     - 0.5314
     - 0.5453
     - 0.639
     - 0.8897
   * - fit_gm_max_pct
     - 2.299
     - 1.699
     - 2.968
     - 1.766
     - 2.579
   * - fit_difference_max_pct
     - 10.89
     - 13.72
     - 14.03
     - 12.87
     - 13.63
   * - k
     - 1.315
     - 1.323
     - 1.316
     - 1.322
     - 1.656
   * - top_ratio
     - 0.03673
     - 0.05172
     - 0.01211
     - 0.1228
     - 0.07408
   * - top_offset
     - 7.544e-06
     - 6.163e-06
     - 6.714e-06
     - 7.691e-06
     - 8.171e-06
   * - r_n
     - 2953
     - 3181
     - 3334
     - 2558
     - 2681
   * - r_p
     - 2953
     - 3181
     - 3334
     - 2558
     - 2681
   * - f_p2
     - 2.543e+07
     - 3.264e+07
     - 2.292e+07
     - 3.119e+07
     - 2.417e+07

Power at typical
----------------

Code 32, common-mode plateaus after a power-up transient.

.. list-table:: power, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - power_uw
     - 69.36 to 79.6

Noise at typical
----------------

Input-referred noise at 100 kHz from .noise as a follower at code 24, and the three largest contributors' shares of the output noise power, grouped by block and model, poly resistors included.

.. list-table:: noise, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - vn_nv
     - 54.32
   * - noise_share1_pct
     - 42.15
   * - noise_share2_pct
     - 20.18
   * - noise_share3_pct
     - 17.11

Third harmonic at typical
-------------------------

Output current held at VDD/2, 100 mVpp differential at 10 kHz.

.. list-table:: hd3, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - hd3_dbc
     - -38.05

Offset at typical
-----------------

Sigma of the offset of 50 mismatch samples at each common mode.

.. list-table:: offset, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt vicm=0.3, sigma of 50 samples
     - 3.12 mV
   * - tt vicm=0.9, sigma of 50 samples
     - 2.452 mV
   * - tt vicm=1.5, sigma of 50 samples
     - 2.523 mV

gm_inputs drawn alone
---------------------

The trim bench with gm_inputs extracted and the other blocks as schematics.

.. list-table:: trim, gm_inputs
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 24
     - 23
     - 32
     - 15
     - 22
   * - gm_mid_us
     - 40.15
     - 39.97
     - 39.91
     - 40.32
     - 40.02
   * - gm_ratio
     - 1.112
     - 1.103
     - 1.178
     - 1.123
     - 1.159
   * - tail_n_ua
     - 2.234
     - 1.996
     - 2.481
     - 1.922
     - 2.388
   * - tail_p_ua
     - 2.393
     - 2.054
     - 2.634
     - 2.082
     - 2.625

gm_switch drawn alone
---------------------

The trim bench with gm_switch extracted and the other blocks as schematics.

.. list-table:: trim, gm_switch
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 23
     - 22
     - 32
     - 14
     - 22
   * - gm_mid_us
     - 39.85
     - 39.99
     - 40.17
     - 39.93
     - 40.1
   * - gm_ratio
     - 1.122
     - 1.1
     - 1.164
     - 1.149
     - 1.164
   * - gap_trim_mv
     - 536.4
     - 191.6
     - 448.1
     - 494.8
     - 788.7
   * - gap_code63_mv
     - 506.6
     - 137.6
     - 397.3
     - 511.8
     - 789.3

gm_sum drawn alone
------------------

The follower bench with gm_sum extracted and the other blocks as schematics.

.. list-table:: follower, gm_sum
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - pm_deg
     - 86.69 to 87.73
     - 87.73 to 88.14
     - 87.05 to 87.82
     - 86.4 to 87.81
     - 86.12 to 87.39
   * - excess_code0_deg
     - 3.831
     - 3.552
     - 4.565
     - 2.932
     - 3.695
   * - excess_code32_deg
     - 2.789
     - 2.304
     - 3.229
     - 2.18
     - 2.867
   * - excess_code63_deg
     - 2.334
     - 1.637
     - 2.592
     - 1.86
     - 2.486
