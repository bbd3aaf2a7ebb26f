Results by corner
=================

Every figure below was printed by the CI run of commit a2b0ddd, in which ``signoff run`` ran
each configuration in signoff/ on a clean clone with an empty HOME, and again, unchanged, by
that of 6e6b8fe. The benches that this
commit left unchanged printed the same figures as in the CI runs of e02d41d and 4f0ee47. In
signoff/hurdlefree_gm.toml gm_inputs, gm_switch and gm_sum are netlists extracted from their
layouts (capacitance only) and gm_dac is its schematic with estimated wire loads. The last
section gives the figures of the three configurations of kind analog, in which only the named
block is extracted. The corners are those of the locked limits.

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

.. list-table:: trim, core extracted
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
     - 25
   * - gm_mid_us
     - 40.06
     - 40.28
     - 39.86
     - 39.70
     - 39.75
   * - gm_ratio
     - 1.053
     - 1.098
     - 1.081
     - 1.172
     - 1.064
   * - gm_min_us
     - 39.54
     - 39.95
     - 38.00
     - 39.11
     - 38.99
   * - gm_max_us
     - 41.62
     - 43.88
     - 41.06
     - 45.84
     - 41.50
   * - gm_code0_us
     - 25.57
     - 27.13
     - 22.78
     - 29.35
     - 24.26
   * - gm_code32_us
     - 46.24
     - 49.93
     - 41.53
     - 53.99
     - 43.79
   * - gm_code63_us
     - 64.15
     - 69.89
     - 57.96
     - 75.61
     - 60.48
   * - gap_trim_mv
     - 563
     - 224
     - 491
     - 510
     - 809
   * - gap_code63_mv
     - 546
     - 177
     - 446
     - 539
     - 819
   * - sp_minus_dp1_low_mv
     - 408
     - 629
     - 371
     - 472
     - 216
   * - sn_low_mv
     - 220
     - 117
     - 160
     - 338
     - 367
   * - dn1_minus_sn_high_mv
     - 376
     - 472
     - 316
     - 452
     - 296
   * - vdd_minus_sp_high_mv
     - 117
     - 115
     - 113
     - 144
     - 127
   * - idd_max_ua
     - 41.2
     - 40.0
     - 41.8
     - 40.3
     - 42.3
   * - gm_hysteresis_us
     - 2.7e-4
     - 8.0e-5
     - 1.0e-3
     - 1.7e-4
     - 1.1e-3

The trim range covers 40 uS with room at both ends: code 0 gives at most 29.35 uS (ff_cold)
and code 63 at least 57.96 uS (ss_hot). The smallest gap between the switch thresholds is
177 mV, at ss_cold and code 63. The up and down sweeps agree to 1.1 nS, so no latched branch
was seen. The smallest P-pair headroom at 0.1 V is 216 mV (ff_hot), and the N-pair drains keep
at least 296 mV at VDD-0.1 V (ff_hot), down from 457 mV on the first cut's schematic because
the top sources now take 0.37 V of V_SD.

Loop figures
------------

.. list-table:: openloop and follower, core extracted
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_db, worst code
     - 64.5
     - 63.9
     - 63.1
     - 64.1
     - 64.1
   * - output resistance, code 0, 32, 63 (MOhm)
     - 66, 66, 67
     - 58, 60, 64
     - 63, 63, 62
     - 55, 56, 58
     - 66, 69, 71
   * - pm_deg, worst code
     - 84.5
     - 85.9
     - 85.1
     - 83.7
     - 83.2
   * - unity-gain frequency, code 0, 32, 63 (MHz)
     - 0.76, 1.37, 1.90
     - 0.73, 1.33, 1.86
     - 0.61, 1.10, 1.54
     - 0.98, 1.79, 2.51
     - 0.80, 1.45, 1.99
   * - excess phase at 1.273 MHz, code 0, 32, 63 (deg)
     - 4.0, 3.7, 3.7
     - 3.3, 2.9, 2.7
     - 4.6, 4.2, 4.1
     - 3.3, 3.1, 3.1
     - 4.5, 4.3, 4.3

The excess phase is the follower loop gain's lag beyond -90 deg at 1.273 MHz, which comes
mostly from the summing stage's mirror pole.

Low-pass and start-up
---------------------

.. list-table:: lpf and startup, core extracted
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
     - 25
   * - code loaded by gm_trim
     - 22
     - 18
     - 29
     - 13
     - 25
   * - f3db_mhz
     - 1.268
     - 1.118
     - 1.132
     - 1.400
     - 1.425
   * - idd_error_pct, worst
     - 0.0040
     - 0.031
     - 0.0045
     - 0.0032
     - 0.0040

f_3dB moves with the MIM capacitor's corner (high C at ss, low C at ff) while Gm stays
trimmed. In the lpf bench gm_trim, co-simulated in Icarus, is reset, loads the code that the
trim search picked serially at 20 MHz, and drives D0..D5 through the bench's bridges. The
step comes 3 us into the run, and the bench reads the loaded code back from the pins just
before it.

Model
-----

The model bench fits model/hurdlefree_gm.va at each corner from the Gm sweeps at codes 0, 32
and 63, the differential sweeps to 0.4 V, the open-loop gain and the follower's loop gain,
then runs the compiled model at the trimmed code, which the fit never sees, over the
common-mode sweep from 0.1 V to VDD-0.1 V.

.. list-table:: model, against the extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - trimmed code
     - 22
     - 18
     - 29
     - 13
     - 25
   * - gm_error_pct, largest
     - 1.26
     - 0.85
     - 1.10
     - 0.90
     - 1.76
   * - Gm error of the fit itself, rms (%)
     - 0.41
     - 0.31
     - 0.38
     - 0.50
     - 0.60

Trim register
-------------

.. list-table:: logic and flow
   :header-rows: 1

   * - Figure
     - Value
   * - failures, gm_trim_tb in Icarus
     - 0
   * - unknown_outputs after RST_N, gm_trim_reset_tb in Icarus
     - 0
   * - violations (routing DRC, antenna nets, slew, capacitance, fanout, KLayout DRC)
     - 0
   * - setup slack, slow and fast corner, 20 ns clock, 5% derate
     - 13.61 ns and 15.32 ns
   * - hold slack, slow and fast corner
     - 0.991 ns and 0.302 ns
   * - cell area, utilisation
     - 821 um^2, 34% of a 60 um by 60 um block

Typical only
------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value at tt
   * - offset
     - vos_mv sigma of 50 samples at 0.3, 0.9 and 1.5 V
     - 3.67, 3.23 and 2.84 mV
   * - power
     - power_uw over the common-mode plateaus at code 32
     - 86.5 to 96.2 uW
   * - noise
     - vn_nv at 100 kHz as a follower, code 24 (stretch)
     - 71.3 nV/rtHz, unmet
   * - noise
     - largest contributors to the output noise power
     - bottom mirror 66.3%, top sources 16.7%, N pair 12.4%
   * - hd3
     - hd3_dbc at 100 mVpp, 10 kHz, code 24 (stretch)
     - -36.2 dBc, unmet
   * - drift
     - Gm at code 32 at -40, 27 and 85 C
     - 51.8, 46.2 and 42.6 uS (drift_pct -20.0)

The offset rose from 2.44, 2.26 and 2.61 mV on the first cut's schematic, mostly from the lvt
bottom mirror that the noise attempt brought in (doc/failures.rst). The noise bench groups
its contributors by model and block, because each extracted finger is a device of its own. The drift row was printed by ``signoff sim
signoff/hurdlefree_gm.toml drift --corner tt`` on the tree of a2b0ddd, since no row runs that bench
in CI.

Gm at a fixed code falls with temperature because the reference current is fixed and the
pairs' gm per current follows 1/T near weak inversion. Trim at each corner's own
temperature takes this out of the trimmed figures.

Drawn blocks alone
------------------

Each configuration of kind analog extracts its own block and keeps the others as schematics,
and runs the one row that the block sets.

.. list-table:: signoff/gm_inputs.toml, gm_switch.toml and gm_sum.toml
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm_inputs: gm_mid_us
     - 40.06
     - 40.27
     - 39.86
     - 39.69
     - 39.76
   * - gm_inputs: gm_ratio
     - 1.052
     - 1.098
     - 1.081
     - 1.169
     - 1.061
   * - gm_switch: gm_ratio
     - 1.054
     - 1.116
     - 1.083
     - 1.179
     - 1.059
   * - gm_switch: gap_code63_mv
     - 546
     - 177
     - 446
     - 539
     - 819
   * - gm_sum: pm_deg, worst code
     - 84.5
     - 85.9
     - 85.1
     - 83.8
     - 83.3
   * - gm_sum: excess phase at code 32 (deg)
     - 3.66
     - 2.82
     - 4.14
     - 3.04
     - 4.19
