Records outside CI
==================

These runs are too long for CI and were made once, by the make targets named below. The
first cut's crossings and the mismatch run simulated the schematic, the later records the core
extracted from its layout, and the latest the whole cell. Each section names the tree that it
ran on.

Power-down
----------

``make powerdown-records`` runs two decks of benches/powerdown/records.toml on the whole cell
extracted flat from its layout. They ran on the tree of 706ca06, with gm_dac's units at
W = 1 um, L = 2 um. wake_charge holds OUT at VDD/2 at code 32 with the input at VDD/2 and
integrates the current into OUT from PD falling, less the settled output current. The running
charge swings out and back as VBNC, VBPC and the tails settle, so its largest value is the one
that a 5 pF capacitor would see.

.. list-table:: Charge into OUT at wake, whole cell extracted, tree of 706ca06
   :header-rows: 1

   * - Corner
     - Largest charge
     - On 5 pF
     - Charge at the end
     - Current peaks
   * - tt
     - 1.819 pC
     - 364 mV
     - 1.537 pC
     - +4.47 uA, -4.34 uA
   * - ss_cold
     - 1.986 pC
     - 397 mV
     - 1.758 pC
     - +4.25 uA, -3.74 uA
   * - ss_hot
     - 1.781 pC
     - 356 mV
     - 1.562 pC
     - +3.92 uA, -3.03 uA
   * - ff_cold
     - 1.838 pC
     - 368 mV
     - 1.497 pC
     - +5.01 uA, -5.91 uA
   * - ff_hot
     - 1.518 pC
     - 304 mV
     - 1.177 pC
     - +4.24 uA, -4.90 uA

droop runs the first-order low-pass on 5 pF awake at code 32 with the input at VDD/2, raises PD
at 1 us and holds it for 100 us. At ff_hot OUT steps by -15.0 mV as PD rises, then droops by
17.5 mV over 100 us, 3.4 mV of it in the second 50 us, since the floating nodes of the summing
stage settle first.

Third revision
--------------

The Gm-against-code record was run again on the whole cell drawn and extracted, with gm_dac's
units at W = 1 um, L = 2 um, by ``signoff sim benches/curves/curves.toml gm_code --corner
CORNER`` at each corner on the tree of 9b4d1e2. Gm rises at every one of the 63 steps at every
corner.

.. list-table:: gm_code, whole cell extracted, tree of 9b4d1e2
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 63
     - Smallest step
     - Largest step
   * - tt
     - 25.82 uS
     - 56.12 uS
     - 0.69%
     - 2.41%
   * - ss_cold
     - 26.31 uS
     - 74.25 uS
     - 1.41%
     - 2.65%
   * - ss_hot
     - 22.99 uS
     - 51.84 uS
     - 0.73%
     - 2.49%
   * - ff_cold
     - 30.30 uS
     - 65.53 uS
     - 0.67%
     - 2.39%
   * - ff_hot
     - 28.56 uS
     - 56.53 uS
     - 0.63%
     - 1.99%

The records below ran on the tree of 492c121 with the core extracted.

``make curves``:

.. list-table:: curve benches, core extracted, tree of 492c121
   :header-rows: 1

   * - Bench
     - Corners
     - Figures
   * - gm_code, Gm at VDD/2 at every code
     - all five
     - code 0: 22.94 to 30.24 uS, code 63: 51.75 to 73.33 uS. Largest step from one code
       to the next 2.00% (ff_hot) to 2.65% (ss_cold), smallest 0.63% to 1.36%
   * - gain_out, open-loop gain against output voltage, codes 32 and trimmed
     - tt, ss_hot, ff_cold
     - at VDD/2 59.3, 56.5 and 59.3 dB at code 32. At least 50 dB from 0.35 V to 1.10 V
       (tt), 0.41 V to 0.91 V (ss_hot) and 0.34 V to 1.34 V (ff_cold), on a 50 mV grid
   * - cin_cm, capacitance into INP against common mode, code 32
     - tt
     - 324 fF at VDD/2, 527 fF at most
   * - drift_temp, Gm at code 32 from -40 C to 85 C
     - tt
     - 42.97 uS at 27 C, drift -12.4% (as the drift bench)

``make crossings`` (trim, follower, both start-up decks and loop_recovery at the six crossings
of benches/crossings/corners.toml, core extracted):

.. list-table:: trim bench at the crossings, tree of 492c121
   :header-rows: 1

   * - Crossing
     - Gm after trim
     - Gm ratio
     - VREFP - VREFN at code 63
   * - sf_cold
     - 39.98 uS
     - 1.119
     - 101 mV
   * - fs_cold
     - 40.09 uS
     - 1.096
     - 286 mV
   * - ff_hot_low
     - 40.04 uS
     - 1.155
     - 555 mV
   * - ss_cold_lowrc
     - 40.28 uS
     - 1.089
     - 112 mV
   * - ff_cold_highrc
     - 40.19 uS
     - 1.184
     - 474 mV
   * - ss_cold_high
     - 40.02 uS
     - 1.106
     - 307 mV

Every row that these benches carry is met at every crossing. The phase margin is at least 86.7
deg (ff_hot_low), the start-up error at most 0.016% (code 32, ff_hot_low) and 0.022% (code 63,
fs_cold), and loop_recovery at most 0.0039% (ss_cold_lowrc, code 32, VDD-0.1 V). The smallest
gap between the switch references at code 63 is 101 mV at sf_cold, against the 50 mV that the
hand-over needs.
Second revision
---------------

The records below ran on the tree of f165433 (the curves on that of 3b86ffa, whose cells and
benches equal f165433's but for the mirror record), with gm_inputs, gm_switch and gm_sum
extracted and gm_dac as its schematic. The sections after this one ran on the first cut and
were not run again, except where this section says so: the mismatch of the hand-over and
the code step were not rerun on the second revision.

.. list-table:: Records of the second revision
   :header-rows: 1

   * - Record
     - Command
     - Figures
   * - crossings
     - ``make crossings`` (trim, follower and both start-up decks at sf_cold, fs_cold,
       ff_hot_low, ss_cold_lowrc, ff_cold_highrc and ss_cold_high)
     - every row met at all six: gm_mid 39.78 uS to 40.28 uS, gm_ratio at most 1.192
       (ff_cold_highrc), smallest switch gap 138.4 mV (sf_cold, code 63), phase margin at
       least 85.97 deg (ff_hot_low), start-up error at most 0.0091% (code 32) and 0.0048%
       (code 63)
   * - bottom mirror's transfer
     - ``make mirror`` (benches/curves/mirror.sp, code 63, OUT held at VDD/2)
     - lag at 1.273 MHz 1.91 deg at tt and 1.59 deg at ff_cold, largest magnitude 1.002 (no
       peaking), -3 dB at 63 MHz and 77 MHz. The first cut's mirror peaked to 1.30 near
       32 MHz (design review DR15)
   * - model HD3 against amplitude
     - ``make records-model`` (records-hd3), tt, code 24
     - HD3 -64.4, -48.6, -36.8, -30.3 and -25.8 dBc at 20, 50, 100, 150 and 200 mVpp, against
       -38.05 dBc from the hd3 bench at 100 mVpp (CI run of f165433)
   * - model code map
     - ``make records-model`` (records-map), tt
     - Gm at VDD/2 25.69 uS at code 0 and 58.83 uS at code 63 (transistors 25.35 uS and
       59.48 uS), Gm ratio 1.147 at code 24 (transistors 1.150) and at most 1.201 (code 63)
   * - model low-pass
     - ``make records-model`` (records-lowpass), tt
     - f_3dB 0.786 MHz at code 0, 1.852 MHz at code 63, 1.241 MHz at code 24 (lpf bench
       1.257 MHz)
   * - datasheet curves
     - ``make curves``
     - first code step at most 2.66% of Gm (ff_cold), output range with 50 dB gain 0.35 V to
       1.20 V at tt and 0.36 V to 0.96 V at ss_hot, Cin 317 fF at VDD/2 and 533 fF at most,
       Gm drift -13.6% from -40 C to 85 C at code 32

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

Records on the model
--------------------

``make records-model`` fits the model at tt with the model bench (``make model-fit``, the
core extracted) and runs the compiled model in ngspice. It ran on the tree of a2b0ddd. The
fit picked code 22 and gave a largest Gm error of 1.26% at the trimmed code, as in the CI run.

.. list-table:: HD3 and HD2 of the model's output current, tt, code 24, 10 kHz, OUT at VDD/2
   :header-rows: 1

   * - Amplitude
     - HD3
     - HD2
   * - 20 mVpp
     - -62.7 dBc
     - -96.3 dBc
   * - 50 mVpp
     - -46.9 dBc
     - -80.6 dBc
   * - 100 mVpp
     - -35.2 dBc
     - -69.2 dBc
   * - 150 mVpp
     - -28.7 dBc
     - -63.3 dBc
   * - 200 mVpp
     - -24.4 dBc
     - -59.7 dBc
   * - 300 mVpp
     - -19.1 dBc
     - -56.0 dBc
   * - 400 mVpp
     - -16.0 dBc
     - -54.6 dBc

At 100 mVpp the model gives -35.2 dBc against -36.2 dBc from the hd3 bench on the extracted
core (CI run of a2b0ddd), so the model is 1 dB pessimistic there. Its tanh limit describes
a pair in weak inversion, while the pairs run near an inversion coefficient of 0.2. HD2 was
not compared with the transistors.

Over the code-by-common-mode map (every code, 0.1 V to VDD-0.1 V in 20 mV steps) the model
gives 25.64 uS at code 0 and 63.84 uS at code 63 at VDD/2, against 25.57 uS and 64.15 uS from
the openloop bench. At the trimmed code 22 it gives 40.20 uS and a Gm ratio of 1.046, against
40.06 uS and 1.053 from the trim bench. Its worst ratio over the map is 1.138, at code 0.

The model's first-order low-pass on 5 pF runs from 0.791 MHz at code 0 to 2.061 MHz at code
63. At code 22 it gives 1.263 MHz from the small-signal response and from a 20 mV step,
against 1.268 MHz from the lpf bench.

Code step while the low-pass settles
------------------------------------

``make code-step`` runs the lpf circuit twice at tt with gm_trim co-simulated, each run in
its own ngspice process. In both runs gm_trim loads the trimmed code 22 after reset and a
20 mV step comes at 3 us. In the second run gm_trim then shifts in code 23 and updates it
one time constant (125 ns) after the step, at 3.125 us. The run was made on the tree of
a2b0ddd. OUT differs from the first run by 0.073 mV at most, and by 0.0027 mV at the end of
the record, so a one-step change of the code while the filter settles disturbs the output
by less than 0.4% of the step.

Checkout path with capitals
---------------------------

ngspice lowers the case of a path in a model's arguments, and Icarus hangs on a path that it
cannot open. The lpf bench therefore compiles gm_trim into the run folder and names it there
by a relative, lower-case name. A copy of the working tree at /tmp/CapsTrial/HurdleFree,
before a2b0ddd was committed and with the lpf bench as committed there, ran ``signoff sim
signoff/hurdlefree_gm.toml lpf --corner ss_cold``. gm_trim loaded code 18, and f_3dB was
1.118 MHz, as in the CI run, in 38 s of wall time.

Datasheet curves
----------------

``make curves`` runs the curve benches of benches/curves/curves.toml on the extracted core,
each at the corners that its stretch row names, and ``make datasheet-plots`` draws the
datasheet's plots from them and from the CI run. The curves ran on the tree of a2b0ddd.

.. list-table:: curve benches, core extracted
   :header-rows: 1

   * - Bench
     - Corners
     - Figures
   * - gm_code, Gm at VDD/2 at every code
     - all five
     - code 0: 22.78 to 29.36 uS, code 63: 57.98 to 75.62 uS. Largest step from one code
       to the next 2.70% (tt) to 2.78% (ss_cold), at code 0, smallest 0.85% to 0.89%
   * - gain_out, open-loop gain against output voltage, codes 32 and trimmed
     - tt, ss_hot, ff_cold
     - at VDD/2 69.8, 68.2 and 69.8 dB at code 32. At least 50 dB from 0.25 V to 1.25 V
       (tt), 0.31 V to 1.06 V (ss_hot) and 0.24 V to 1.49 V (ff_cold), on a 50 mV grid
   * - cin_cm, capacitance into INP against common mode, code 32
     - tt
     - 306 fF at VDD/2, 523 fF at most
   * - drift_temp, Gm at code 32 from -40 C to 85 C
     - tt
     - 46.24 uS at 27 C, drift -20.0% (as the drift bench)

The first code step is larger than the plan's budget of 2.5% of Gm at code 0. The failure
notes give the cause and why it stands.
