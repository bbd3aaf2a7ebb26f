Results by corner
=================

Every figure below was printed by the CI run of commit 492c121, in which ``signoff run`` ran each configuration in signoff/. In signoff/hurdlefree_gm.toml gm_inputs, gm_switch and gm_sum are netlists extracted from their layouts (capacitance only) and gm_dac is its schematic with estimated wire loads. The last sections give the configurations of kind analog, in which only the named block is extracted. The corners are those of the locked limits. This page is written by ``python3 -m gmcell.results`` from that run's folders.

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
     - 21
     - 34
     - 15
     - 23
   * - gm_mid_us
     - 40.1
     - 40.31
     - 39.98
     - 40.25
     - 40.19
   * - gm_ratio
     - 1.126
     - 1.134
     - 1.183
     - 1.117
     - 1.16
   * - gm_min_us
     - 37.85
     - 36.53
     - 35.07
     - 39.51
     - 36.82
   * - gm_max_us
     - 42.61
     - 41.41
     - 41.49
     - 44.13
     - 42.72
   * - gm_code0_us
     - 25.77
     - 26.25
     - 22.97
     - 30.12
     - 28.42
   * - gm_code32_us
     - 42.97
     - 47.7
     - 39.09
     - 50.21
     - 44.22
   * - gm_code63_us
     - 56.03
     - 73.67
     - 51.79
     - 65.32
     - 56.31
   * - gap_trim_mv
     - 513.6
     - 170.6
     - 411.4
     - 486.3
     - 773.1
   * - gap_code63_mv
     - 469.8
     - 99.42
     - 351.3
     - 488.8
     - 760.1
   * - sp_minus_dp1_low_mv
     - 397.4
     - 635.1
     - 354.1
     - 469.7
     - 185.8
   * - sn_low_mv
     - 209.3
     - 119.8
     - 162
     - 323.6
     - 348.5
   * - dn1_minus_sn_high_mv
     - 410.2
     - 535
     - 344.3
     - 497.2
     - 321.2
   * - vdd_minus_sp_high_mv
     - 122.5
     - 117.5
     - 120.8
     - 142.7
     - 131.8
   * - tail_n_ua
     - 2.518
     - 2.088
     - 2.783
     - 2.093
     - 2.634
   * - tail_p_ua
     - 2.693
     - 2.153
     - 2.95
     - 2.264
     - 2.89
   * - idd_max_ua
     - 36.86
     - 30.8
     - 39.42
     - 32.17
     - 38.79
   * - gm_hysteresis_us
     - 0.0007089
     - 1.049e-05
     - 0.0006214
     - 0.0001079
     - 0.0009665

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
     - 57.81 to 59.25
     - 55.32 to 62.69
     - 52.81 to 57.02
     - 57.64 to 59.25
     - 59.49 to 61.08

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
     - 87.06 to 87.67
     - 88.16 to 88.43
     - 87.68 to 87.86
     - 86.69 to 87.87
     - 86.42 to 87.51
   * - unity_code0_mhz
     - 0.7672
     - 0.7035
     - 0.6132
     - 1.008
     - 0.9423
   * - unity_code32_mhz
     - 1.277
     - 1.264
     - 1.04
     - 1.678
     - 1.468
   * - unity_code63_mhz
     - 1.663
     - 1.909
     - 1.368
     - 2.179
     - 1.867
   * - excess_code0_deg
     - 3.952
     - 3.601
     - 4.611
     - 2.889
     - 3.633
   * - excess_code32_deg
     - 2.8
     - 1.706
     - 2.941
     - 2.102
     - 2.743
   * - excess_code63_deg
     - 2.154
     - 1.393
     - 2.047
     - 1.746
     - 2.305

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
     - 0.0001801 to 0.01317
     - 6.081e-05 to 0.0009984
     - 0.0001052 to 0.009951
     - 7.25e-05 to 0.01091
     - 0.0001537 to 0.01383
   * - idd_dc_ua
     - 32.09 to 35.95
     - 29.61 to 33.05
     - 30.46 to 34.27
     - 33.74 to 37.59
     - 34.84 to 39.23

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
     - 0.0001521 to 0.008087
     - 8.444e-05 to 0.0004599
     - 6.651e-05 to 0.06058
     - 5.343e-05 to 0.007608
     - 2.316e-05 to 0.009616
   * - idd_dc_ua
     - 45.35 to 51.1
     - 46.01 to 50.01
     - 42.83 to 48.53
     - 47.64 to 53.36
     - 48.22 to 54.56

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
     - 21
     - 34
     - 15
     - 23
   * - loaded_code
     - 26
     - 21
     - 34
     - 15
     - 23
   * - lag_deg
     - 2.77
     - 2.683
     - 3.108
     - 2.502
     - 2.996
   * - f3db_mhz
     - 1.257
     - 1.099
     - 1.102
     - 1.401
     - 1.398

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
     - 0.7181
     - 1.191
     - 0.2612
     - 0.8001
     - 0.6942
   * - gm_error_rms_pct
     - 0.282
     - 0.3699
     - 0.1175
     - 0.3279
     - 0.1812
   * - fit_gm_max_pct
     - 0.7425
     - 1.19
     - 0.4708
     - 0.753
     - 1.175
   * - fit_difference_max_pct
     - 10.04
     - 10.4
     - 13.34
     - 10.59
     - 36.38
   * - k
     - 2.001
     - 1.935
     - 2.174
     - 2.136
     - 2.023
   * - top_ratio
     - 0.9824
     - 0.9919
     - 0.9798
     - 1.105
     - 0.7072
   * - top_offset
     - 1.25e-06
     - 1.402e-06
     - 1.268e-06
     - 1.316e-06
     - 3.682e-06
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
     - 2.78e+07
     - 5.183e+07
     - 2.838e+07
     - 3.384e+07
     - 2.66e+07

Power at typical
----------------

Code 32, common-mode plateaus after a power-up transient.

.. list-table:: power, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - power_uw
     - 75.79 to 90.36

Noise at typical
----------------

Input-referred noise at 100 kHz from .noise as a follower at code 24, and the three largest contributors' shares of the output noise power, grouped by block and model, poly resistors included.

.. list-table:: noise, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - vn_nv
     - 56.88
   * - noise_share1_pct
     - 42.75
   * - noise_share2_pct
     - 16.91
   * - noise_share3_pct
     - 16.79

Third harmonic at typical
-------------------------

Output current held at VDD/2, 100 mVpp differential at 10 kHz.

.. list-table:: hd3, hurdlefree_gm
   :header-rows: 1

   * - Figure
     - tt
   * - hd3_dbc
     - -40.49

Offset at typical
-----------------

Sigma of the offset of 50 mismatch samples at each common mode.

.. list-table:: offset, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt vicm=0.3, sigma of 50 samples
     - 4.019 mV
   * - tt vicm=0.9, sigma of 50 samples
     - 2.985 mV
   * - tt vicm=1.5, sigma of 50 samples
     - 2.316 mV

Switch loop recovery
--------------------

Supply current after a 30 uA pull out of SN and then a 30 uA push into SP, each for 10 us, against its value before, and that value against the .dc continuation from VDD/2, in %, at codes 32 and 63 with the input ramped to 0.1 V (rail=0) or VDD-0.1 V (rail=1). The greatest of the three is shown.

.. list-table:: loop_recovery, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32 rail=0
     - 0.0001492 %
   * - tt code=32 rail=1
     - 0.0033 %
   * - tt code=63 rail=0
     - 0.0001047 %
   * - tt code=63 rail=1
     - 0.00227 %
   * - ss_cold code=32 rail=0
     - 0.000688 %
   * - ss_cold code=32 rail=1
     - 0.004109 %
   * - ss_cold code=63 rail=0
     - 0.001015 %
   * - ss_cold code=63 rail=1
     - 0.002961 %
   * - ss_hot code=32 rail=0
     - 0.0007042 %
   * - ss_hot code=32 rail=1
     - 0.004333 %
   * - ss_hot code=63 rail=0
     - 0.001028 %
   * - ss_hot code=63 rail=1
     - 0.003388 %
   * - ff_cold code=32 rail=0
     - 0.0001426 %
   * - ff_cold code=32 rail=1
     - 0.002811 %
   * - ff_cold code=63 rail=0
     - 3.339e-05 %
   * - ff_cold code=63 rail=1
     - 0.002033 %
   * - ff_hot code=32 rail=0
     - 0.0003194 %
   * - ff_hot code=32 rail=1
     - 0.003071 %
   * - ff_hot code=63 rail=0
     - 0.000229 %
   * - ff_hot code=63 rail=1
     - 0.002364 %

Current in power-down
---------------------

Current from VDD and from the PMOS mirror that feeds IBIAS with PD high, in nA, inputs at VDD/2 and at both rails. The greatest of the inputs is shown.

.. list-table:: pd_idd, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt code=32
     - 0.3732 nA
   * - tt code=63
     - 0.3732 nA
   * - ss_cold code=32
     - 0.2911 nA
   * - ss_cold code=63
     - 0.2911 nA
   * - ss_hot code=32
     - 0.5764 nA
   * - ss_hot code=63
     - 0.5764 nA
   * - ff_cold code=32
     - 0.3885 nA
   * - ff_cold code=63
     - 0.3885 nA
   * - ff_hot code=32
     - 0.9282 nA
   * - ff_hot code=63
     - 0.9282 nA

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
     - 0.004082 nA
   * - ss_cold code=63
     - 0.004082 nA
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
     - 5.26 us
   * - tt code=32 park=1
     - 5.26 us
   * - tt code=32 park=2
     - 5.204 us
   * - tt code=63 park=0
     - 4.253 us
   * - tt code=63 park=1
     - 4.193 us
   * - tt code=63 park=2
     - 4.223 us
   * - ss_cold code=32 park=0
     - 5.974 us
   * - ss_cold code=32 park=1
     - 5.74 us
   * - ss_cold code=32 park=2
     - 6.016 us
   * - ss_cold code=63 park=0
     - 4.981 us
   * - ss_cold code=63 park=1
     - 4.848 us
   * - ss_cold code=63 park=2
     - 5.014 us
   * - ss_hot code=32 park=0
     - 4.708 us
   * - ss_hot code=32 park=1
     - 4.785 us
   * - ss_hot code=32 park=2
     - 4.867 us
   * - ss_hot code=63 park=0
     - 4.298 us
   * - ss_hot code=63 park=1
     - 4.283 us
   * - ss_hot code=63 park=2
     - 4.127 us
   * - ff_cold code=32 park=0
     - 6.198 us
   * - ff_cold code=32 park=1
     - 5.513 us
   * - ff_cold code=32 park=2
     - 5.435 us
   * - ff_cold code=63 park=0
     - 4.716 us
   * - ff_cold code=63 park=1
     - 4.581 us
   * - ff_cold code=63 park=2
     - 4.445 us
   * - ff_hot code=32 park=0
     - 5.47 us
   * - ff_hot code=32 park=1
     - 5.232 us
   * - ff_hot code=32 park=2
     - 5.826 us
   * - ff_hot code=63 park=0
     - 4.489 us
   * - ff_hot code=63 park=1
     - 4.147 us
   * - ff_hot code=63 park=2
     - 4.673 us

Low-pass after a wake
---------------------

Time from PD falling until the first-order low-pass's output, left 0.3 V below its settled value, stays within 1 mV of it, in us, code 32.

.. list-table:: pd_wake_lpf, hurdlefree_gm
   :header-rows: 1

   * - Where
     - Value
   * - tt
     - 4.958 us
   * - ss_cold
     - 5.698 us
   * - ss_hot
     - 4.842 us
   * - ff_cold
     - 4.936 us
   * - ff_hot
     - 4.15 us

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
     - 39.99
     - 40.16
     - 39.95
     - 40.08
     - 40.07
   * - gm_ratio
     - 1.124
     - 1.138
     - 1.208
     - 1.113
     - 1.138
   * - tail_n_ua
     - 2.475
     - 2.049
     - 2.741
     - 2.049
     - 2.591
   * - tail_p_ua
     - 2.648
     - 2.113
     - 2.906
     - 2.217
     - 2.844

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
     - 40.15
     - 40.16
     - 39.95
     - 40.2
     - 40
   * - gm_ratio
     - 1.109
     - 1.096
     - 1.195
     - 1.123
     - 1.141
   * - gap_trim_mv
     - 514.6
     - 172.5
     - 413.6
     - 486
     - 773.2
   * - gap_code63_mv
     - 469.8
     - 99.42
     - 351.3
     - 488.8
     - 760.1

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
     - 87.17 to 87.86
     - 88.28 to 88.49
     - 87.74 to 87.99
     - 86.86 to 88.03
     - 86.61 to 87.7
   * - excess_code0_deg
     - 3.605
     - 3.311
     - 4.269
     - 2.635
     - 3.327
   * - excess_code32_deg
     - 2.601
     - 1.68
     - 2.826
     - 1.95
     - 2.558
   * - excess_code63_deg
     - 2.064
     - 1.29
     - 2.011
     - 1.645
     - 2.181
