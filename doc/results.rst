Results by corner
=================

Every figure below was printed by the CI run of commit 9b4d1e2, in which ``signoff run`` ran each configuration in signoff/. In signoff/hurdlefree_gm.toml the whole cell is one netlist extracted flat from its layout (capacitance only), wiring between the blocks included. The last sections give the configurations of kind analog, in which only the named block is extracted, and the whole cell's own. The corners are those of the locked limits. This page is written by ``python3 -m gmcell.results`` from that run's folders.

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
     - 26
     - 20
     - 34
     - 14
     - 22
   * - gm_mid_us
     - 40.17
     - 39.78
     - 40.06
     - 39.7
     - 39.83
   * - gm_ratio
     - 1.126
     - 1.128
     - 1.184
     - 1.118
     - 1.159
   * - gm_min_us
     - 37.9
     - 36.21
     - 35.1
     - 39.02
     - 36.58
   * - gm_max_us
     - 42.67
     - 40.86
     - 41.56
     - 43.62
     - 42.39
   * - gm_code0_us
     - 25.82
     - 26.32
     - 23.01
     - 30.18
     - 28.54
   * - gm_code32_us
     - 43.04
     - 47.88
     - 39.16
     - 50.3
     - 44.31
   * - gm_code63_us
     - 56.12
     - 74.65
     - 51.88
     - 65.43
     - 56.38
   * - gap_trim_mv
     - 513.5
     - 172.2
     - 411.1
     - 486
     - 773.2
   * - gap_code63_mv
     - 469.5
     - 98.94
     - 350.8
     - 488.8
     - 760
   * - sp_minus_dp1_low_mv
     - 397.4
     - 634.6
     - 354.2
     - 469.3
     - 185.5
   * - sn_low_mv
     - 209.2
     - 119.9
     - 162
     - 325.3
     - 350
   * - dn1_minus_sn_high_mv
     - 410
     - 535.8
     - 344
     - 498.4
     - 322.5
   * - vdd_minus_sp_high_mv
     - 122.5
     - 116.7
     - 120.7
     - 142.8
     - 131.8
   * - tail_n_ua
     - 2.524
     - 2.056
     - 2.79
     - 2.054
     - 2.6
   * - tail_p_ua
     - 2.699
     - 2.12
     - 2.957
     - 2.223
     - 2.854
   * - idd_max_ua
     - 36.94
     - 30.39
     - 39.51
     - 31.66
     - 38.35
   * - gm_hysteresis_us
     - 0.0007135
     - 1.02e-05
     - 0.0006231
     - 0.0001025
     - 0.001119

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
     - 57.79 to 59.25
     - 55.34 to 62.93
     - 52.78 to 57.02
     - 57.65 to 59.25
     - 59.47 to 61.07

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
     - 87.03 to 87.64
     - 88.13 to 88.4
     - 87.66 to 87.83
     - 86.65 to 87.84
     - 86.38 to 87.47
   * - unity_code0_mhz
     - 0.7676
     - 0.7046
     - 0.6136
     - 1.009
     - 0.9447
   * - unity_code32_mhz
     - 1.278
     - 1.267
     - 1.04
     - 1.678
     - 1.468
   * - unity_code63_mhz
     - 1.664
     - 1.928
     - 1.368
     - 2.179
     - 1.867
   * - excess_code0_deg
     - 4.004
     - 3.641
     - 4.666
     - 2.933
     - 3.682
   * - excess_code32_deg
     - 2.836
     - 1.722
     - 2.973
     - 2.13
     - 2.778
   * - excess_code63_deg
     - 2.177
     - 1.465
     - 2.059
     - 1.766
     - 2.329

Start-up, code 32
-----------------

Supply current after a 10 us power-up ramp, and after a wake from power-down, with the input parked at VDD/2 and at each half-steered point, against the .dc continuation from VDD/2, in %.

.. list-table:: startup, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_error_pct
     - 0.0001271 to 0.01113
     - 1.853e-05 to 0.0009807
     - 0.0001066 to 0.006628
     - 5.561e-05 to 0.008839
     - 6.281e-05 to 0.01231
   * - idd_dc_ua
     - 32.17 to 36.03
     - 29.71 to 33.16
     - 30.52 to 34.35
     - 33.82 to 37.67
     - 34.93 to 39.33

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
     - 2.168e-05 to 0.006881
     - 5.328e-05 to 0.0004178
     - 5.649e-05 to 0.0008399
     - 8.16e-05 to 0.006412
     - 3.243e-05 to 0.008914
   * - idd_dc_ua
     - 45.45 to 51.21
     - 46.46 to 50.26
     - 42.92 to 48.64
     - 47.76 to 53.49
     - 48.32 to 54.67

Low-pass
--------

The trimmed first-order gm-C low-pass on 5 pF, with gm_trim co-simulated in Icarus and loading the picked code serially before a 20 mV step. lag_deg is the cell's lag at 1.273 MHz at the picked code, against the voltage across its inputs.

.. list-table:: lpf, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 26
     - 20
     - 34
     - 14
     - 22
   * - loaded_code
     - 26
     - 20
     - 34
     - 14
     - 22
   * - lag_deg
     - 2.802
     - 2.741
     - 3.142
     - 2.559
     - 3.053
   * - f3db_mhz
     - 1.26
     - 1.088
     - 1.103
     - 1.383
     - 1.406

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
     - 0.7179
     - 1.135
     - 0.2608
     - 0.7919
     - 0.6066
   * - gm_error_rms_pct
     - 0.2816
     - 0.3649
     - 0.1174
     - 0.3239
     - 0.1805
   * - fit_gm_max_pct
     - 0.7429
     - 1.172
     - 0.4713
     - 0.754
     - 1.147
   * - fit_difference_max_pct
     - 10.04
     - 10.23
     - 13.39
     - 10.56
     - 36.45
   * - k
     - 2
     - 1.939
     - 2.177
     - 2.133
     - 2.021
   * - top_ratio
     - 0.9823
     - 0.9829
     - 0.9812
     - 1.105
     - 0.6994
   * - top_offset
     - 1.25e-06
     - 1.409e-06
     - 1.269e-06
     - 1.319e-06
     - 3.734e-06
   * - r_n
     - 6436
     - 6907
     - 7298
     - 5542
     - 5855
   * - r_p
     - 6436
     - 6907
     - 7298
     - 5542
     - 5855
   * - f_p2
     - 2.746e+07
     - 5.156e+07
     - 2.813e+07
     - 3.338e+07
     - 2.625e+07

Power at typical
----------------

Code 32, common-mode plateaus after a power-up transient.

.. list-table:: power, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - power_uw
     - 75.92 to 90.53

Noise at typical
----------------

Input-referred noise at 100 kHz from .noise as a follower at code 24, and the three largest contributors' shares of the output noise power, grouped by block and model, poly resistors included.

.. list-table:: noise, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - vn_nv
     - 56.82
   * - noise_share1_pct
     - 59.51
   * - noise_share2_pct
     - 16.98
   * - noise_share3_pct
     - 15.8

Third harmonic at typical
-------------------------

Output current held at VDD/2, 100 mVpp differential at 10 kHz.

.. list-table:: hd3, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - hd3_dbc
     - -40.51

Offset at typical
-----------------

Sigma of the offset of 50 mismatch samples at each common mode.

.. list-table:: offset, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt vicm=0.3, sigma of 50 samples
     - 3.976 mV
   * - tt vicm=0.9, sigma of 50 samples
     - 2.912 mV
   * - tt vicm=1.5, sigma of 50 samples
     - 2.845 mV

Switch loop recovery
--------------------

Supply current after a 30 uA pull out of SN and then a 30 uA push into SP, each for 10 us, against its value before, and that value against the .dc continuation from VDD/2, in %, at codes 32 and 63 with the input ramped to 0.1 V (rail=0) or VDD-0.1 V (rail=1). The greatest of the three is shown.

.. list-table:: loop_recovery, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32 rail=0
     - 4.964e-05 %
   * - tt code=32 rail=1
     - 0.003324 %
   * - tt code=63 rail=0
     - 0 %
   * - tt code=63 rail=1
     - 0.002507 %
   * - ss_cold code=32 rail=0
     - 0.0009054 %
   * - ss_cold code=32 rail=1
     - 0.004063 %
   * - ss_cold code=63 rail=0
     - 0.001129 %
   * - ss_cold code=63 rail=1
     - 0.003174 %
   * - ss_hot code=32 rail=0
     - 0.0006506 %
   * - ss_hot code=32 rail=1
     - 0.004324 %
   * - ss_hot code=63 rail=0
     - 0.001227 %
   * - ss_hot code=63 rail=1
     - 0.003381 %
   * - ff_cold code=32 rail=0
     - 2.37e-05 %
   * - ff_cold code=32 rail=1
     - 0.002982 %
   * - ff_cold code=63 rail=0
     - 4.996e-05 %
   * - ff_cold code=63 rail=1
     - 0.002153 %
   * - ff_hot code=32 rail=0
     - 0.0002048 %
   * - ff_hot code=32 rail=1
     - 0.003378 %
   * - ff_hot code=63 rail=0
     - 0.0001959 %
   * - ff_hot code=63 rail=1
     - 0.00236 %

Current in power-down
---------------------

Current from VDD and from the PMOS mirror that feeds IBIAS with PD high, in nA, inputs at VDD/2 and at both rails. The greatest of the inputs is shown.

.. list-table:: pd_idd, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32
     - 0.3733 nA
   * - tt code=63
     - 0.3733 nA
   * - ss_cold code=32
     - 0.291 nA
   * - ss_cold code=63
     - 0.291 nA
   * - ss_hot code=32
     - 0.5584 nA
   * - ss_hot code=63
     - 0.5584 nA
   * - ff_cold code=32
     - 0.3883 nA
   * - ff_cold code=63
     - 0.3883 nA
   * - ff_hot code=32
     - 0.9088 nA
   * - ff_hot code=63
     - 0.9088 nA

OUT current in power-down
-------------------------

Current into OUT with PD high, OUT held at 0.3 V and at VDD-0.3 V, in nA.

.. list-table:: pd_out, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32
     - 0.005894 nA
   * - tt code=63
     - 0.005894 nA
   * - ss_cold code=32
     - 0.004081 nA
   * - ss_cold code=63
     - 0.004081 nA
   * - ss_hot code=32
     - 0.01745 nA
   * - ss_hot code=63
     - 0.01745 nA
   * - ff_cold code=32
     - 0.005525 nA
   * - ff_cold code=63
     - 0.005525 nA
   * - ff_hot code=32
     - 0.04091 nA
   * - ff_hot code=63
     - 0.04091 nA

Wake from power-down
--------------------

Time from PD falling until the supply current stays within 1% of its final value and VREFP, VREFN, SN and SP within 5 mV of theirs, in us, with the input at VDD/2 (park=0) and at the VREFN (park=1) and VREFP (park=2) points.

.. list-table:: pd_wake, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32 park=0
     - 3.376 us
   * - tt code=32 park=1
     - 3.458 us
   * - tt code=32 park=2
     - 3.395 us
   * - tt code=63 park=0
     - 2.379 us
   * - tt code=63 park=1
     - 2.493 us
   * - tt code=63 park=2
     - 2.398 us
   * - ss_cold code=32 park=0
     - 3.89 us
   * - ss_cold code=32 park=1
     - 3.666 us
   * - ss_cold code=32 park=2
     - 4.042 us
   * - ss_cold code=63 park=0
     - 2.966 us
   * - ss_cold code=63 park=1
     - 2.795 us
   * - ss_cold code=63 park=2
     - 3.009 us
   * - ss_hot code=32 park=0
     - 2.75 us
   * - ss_hot code=32 park=1
     - 2.974 us
   * - ss_hot code=32 park=2
     - 3.008 us
   * - ss_hot code=63 park=0
     - 2.266 us
   * - ss_hot code=63 park=1
     - 2.207 us
   * - ss_hot code=63 park=2
     - 2.172 us
   * - ff_cold code=32 park=0
     - 4.673 us
   * - ff_cold code=32 park=1
     - 3.612 us
   * - ff_cold code=32 park=2
     - 3.655 us
   * - ff_cold code=63 park=0
     - 3.04 us
   * - ff_cold code=63 park=1
     - 2.771 us
   * - ff_cold code=63 park=2
     - 2.692 us
   * - ff_hot code=32 park=0
     - 3.769 us
   * - ff_hot code=32 park=1
     - 3.555 us
   * - ff_hot code=32 park=2
     - 4.305 us
   * - ff_hot code=63 park=0
     - 2.639 us
   * - ff_hot code=63 park=1
     - 2.634 us
   * - ff_hot code=63 park=2
     - 3.114 us

Low-pass after a wake
---------------------

Time from PD falling until the first-order low-pass's output, left 0.3 V below its settled value, stays within 1 mV of it, in us, code 32.

.. list-table:: pd_wake_lpf, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt
     - 3.096 us
   * - ss_cold
     - 3.599 us
   * - ss_hot
     - 3.007 us
   * - ff_cold
     - 3.036 us
   * - ff_hot
     - 2.459 us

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
     - 25
     - 20
     - 33
     - 14
     - 22
   * - gm_mid_us
     - 40.06
     - 40.27
     - 40.03
     - 40.16
     - 40.17
   * - gm_ratio
     - 1.125
     - 1.14
     - 1.208
     - 1.112
     - 1.139
   * - tail_n_ua
     - 2.481
     - 2.055
     - 2.748
     - 2.054
     - 2.6
   * - tail_p_ua
     - 2.654
     - 2.12
     - 2.913
     - 2.223
     - 2.854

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
     - 25
     - 20
     - 33
     - 14
     - 22
   * - gm_mid_us
     - 40.22
     - 40.28
     - 40.02
     - 40.28
     - 40.1
   * - gm_ratio
     - 1.11
     - 1.095
     - 1.196
     - 1.122
     - 1.142
   * - gap_trim_mv
     - 514.5
     - 172.2
     - 413.3
     - 486
     - 773.2
   * - gap_code63_mv
     - 469.5
     - 98.94
     - 350.8
     - 488.8
     - 760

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
     - 87.16 to 87.85
     - 88.28 to 88.48
     - 87.73 to 87.98
     - 86.85 to 88.02
     - 86.6 to 87.69
   * - excess_code0_deg
     - 3.615
     - 3.318
     - 4.282
     - 2.642
     - 3.332
   * - excess_code32_deg
     - 2.608
     - 1.682
     - 2.833
     - 1.956
     - 2.565
   * - excess_code63_deg
     - 2.069
     - 1.301
     - 2.018
     - 1.65
     - 2.187

gm_dac drawn alone
------------------

The trim bench with gm_dac extracted and the other blocks as schematics.

.. list-table:: trim, gm_dac
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 25
     - 20
     - 33
     - 14
     - 22
   * - gm_mid_us
     - 40.21
     - 40.25
     - 39.98
     - 40.28
     - 40.1
   * - gm_ratio
     - 1.109
     - 1.097
     - 1.195
     - 1.122
     - 1.142
   * - tail_n_ua
     - 2.486
     - 2.064
     - 2.755
     - 2.058
     - 2.603
   * - tail_p_ua
     - 2.655
     - 2.121
     - 2.914
     - 2.223
     - 2.854

The whole cell in its own configuration
---------------------------------------

The lpf bench on hurdlefree_gm drawn whole and extracted flat, the configuration that judges the whole cell's layout.

.. list-table:: lpf, gm_top
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - code
     - 26
     - none
     - 34
     - 14
     - 22
   * - f3db_mhz
     - 1.26
     - none
     - 1.103
     - 1.383
     - 1.406
   * - lag_deg
     - 2.802
     - none
     - 3.142
     - 2.559
     - 3.053
