CPU time record
===============

Configurations
--------------

CI runs the six configurations side by side on the machine's 8 cores, and ``make signoff``
prints the CPU and wall time of each from ``/usr/bin/time``. The figures below are from the CI
run of 9b4d1e2 on a clean clone with an empty HOME, with the whole cell drawn. In that run each
configuration took signoff's default number of cores, about 30 simulations ran at once, and the
kernel ended gm_top's lpf bench at ss_cold for want of memory (doc/failures.rst). Since then
``make signoff`` runs at most eight simulations at once in signoff/hurdlefree_gm.toml and one in
each of the other five.

.. list-table:: CPU and wall time of each configuration, CI run of 9b4d1e2
   :header-rows: 1

   * - Configuration
     - CPU (user plus system)
     - Wall
     - What runs
   * - gm_dac
     - 445 s
     - 320 s
     - DRC, LVS, extraction, trim at 5 corners
   * - gm_inputs
     - 299 s
     - 261 s
     - DRC, LVS, extraction, trim at 5 corners, the layout fault
   * - gm_switch
     - 532 s
     - 333 s
     - DRC, LVS, extraction, trim at 5 corners
   * - gm_sum
     - 44 s
     - 35 s
     - DRC, LVS, extraction, follower at 5 corners
   * - gm_top
     - 313 s
     - 235 s
     - DRC, LVS, the abstract's check and extraction of the whole cell, lpf at 5 corners (4
       gave a value)
   * - hurdlefree_gm
     - 6511 s
     - 1415 s
     - every bench at its rows' corners on the whole cell extracted flat, five planted faults
       (the spec stage took 852 s and the faults 563 s of wall time)
   * - whole CI run
     - 8207 s (user 7872 s, system 335 s)
     - 1475 s
     - pytest, the layout, the abstract, ``make matching``, the model, the six configurations

On average 5.6 cores were busy. Against the third revision's CI run of 492c121 (6388 CPU-s in
1210 s), with only the core extracted, the whole cell adds gm_dac's 305 devices to every
simulation of signoff/hurdlefree_gm.toml, which took 18% more CPU, and two configurations. The
third revision's figures follow for comparison.

.. list-table:: CPU and wall time of each configuration, CI run of 492c121
   :header-rows: 1

   * - Configuration
     - CPU (user plus system)
     - Wall
   * - gm_inputs
     - 298 s
     - 177 s
   * - gm_switch
     - 459 s
     - 239 s
   * - gm_sum
     - 45 s
     - 26 s
   * - hurdlefree_gm
     - 5527 s
     - 1154 s
   * - whole CI run
     - 6388 s (user 6220 s, system 168 s)
     - 1210 s

In that run 5.3 cores were busy on average. A planted fault without the switch mirrors' clamps
took 2098 s of wall time alone in the CI run of bc27534, which ran 2768 s, so it was withdrawn
(doc/failures.rst). The second revision's figures follow for comparison.

.. list-table:: CPU and wall time of each configuration, CI run of f165433
   :header-rows: 1

   * - Configuration
     - CPU (user plus system)
     - Wall
   * - gm_inputs
     - 288 s
     - 200 s
   * - gm_switch
     - 379 s
     - 238 s
   * - gm_sum
     - 46 s
     - 29 s
   * - hurdlefree_gm
     - 2494 s
     - 577 s
   * - whole CI run
     - 3223 s
     - 590 s

In that run 5.5 cores were busy on average. Against the first cut's CI run of a2b0ddd (5200 CPU-s in
1071 s) the start-up deck now runs as one deck a code, so its two codes run side by side.
gm_switch fell from 714 to 379 CPU-s on the revised cell, and the cause of that fall was not
analysed. The first cut's figures follow for comparison.

.. list-table:: CPU and wall time of each configuration, CI run of a2b0ddd
   :header-rows: 1

   * - Configuration
     - CPU (user plus system)
     - Wall
   * - gm_inputs
     - 505 s
     - 402 s
   * - gm_switch
     - 714 s
     - 423 s
   * - gm_sum
     - 67 s
     - 61 s
   * - hurdlefree_gm
     - 3883 s
     - 1042 s
   * - whole CI run
     - 5200 s
     - 1071 s

The benches that the whole specification added were timed one at a time by
``/usr/bin/time`` around ``signoff sim signoff/hurdlefree_gm.toml BENCH --corner CORNER -j 1``
on the tree of a2b0ddd, with the core extracted. The figures are CPU seconds, user plus
system.

.. list-table:: CPU seconds of the new benches
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Sum
   * - model
     - 55
     - 45
     - 46
     - 95
     - 79
     - 320
   * - lpf, with gm_trim in Icarus
     - 28
     - 30
     - 27
     - 42
     - 38
     - 165
   * - logic, both Icarus benches
     - 1.4
     -
     -
     -
     -
     - 1.4
   * - flow, stock OpenROAD flow on 2 cores
     - 72 (57 s wall)
     -
     -
     -
     -
     - 72

The model fault reruns the model bench at the five corners, about 320 CPU-s more. The plan's
estimate for the model bench was 12 to 16 CPU-minutes, so it takes about a third of that.

First cut, by bench
-------------------

Each bench's CPU time (user plus system, in seconds) was taken by ``/usr/bin/time`` around
``signoff sim signoff/hurdlefree_gm.toml BENCH --corner CORNER`` on this machine (8 cores,
one ngspice thread a run). The whole CI run was timed around .ci/run, which also prints its
own time.

.. list-table:: CPU seconds per bench and corner
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Sum
   * - trim
     - 34
     - 35
     - 20
     - 68
     - 59
     - 216
   * - lpf
     - 31
     - 35
     - 22
     - 48
     - 52
     - 188
   * - startup
     - 90
     - 39
     - 56
     - 164
     - 170
     - 519
   * - openloop
     - 8
     - 8
     - 6
     - 18
     - 15
     - 55
   * - follower
     - 10
     - 12
     - 7
     - 21
     - 14
     - 64
   * - offset (150 samples)
     - 644
     -
     -
     -
     -
     - 644
   * - power
     - 16
     -
     -
     -
     -
     - 16
   * - hd3
     - 20
     -
     -
     -
     -
     - 20
   * - noise
     - 4
     -
     -
     -
     -
     - 4
   * - drift
     - 5
     -
     -
     -
     -
     - 5

These times were taken on the first cut's schematic, before the core was drawn. The startup row was timed after its .dc continuation was made to end at the parked voltage,
and the other rows before, on decks and cells that the change left as they were. Before the
change the startup bench was timed at 892 CPU seconds over the five corners, and the cause of
the difference was not traced. The sum is about 1730 CPU seconds (29 CPU minutes). The startup
bench takes 30% of it, most at ff, where its 20 us transients with a 20 ns step limit run six
times. The offset bench's 150 samples run in parallel, so its 644 CPU seconds took 116 s of
wall time.

The model, lpf, logic and flow benches as built are timed in the first section.

Whole CI run
------------

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
   * - .ci/run on a clean clone of d64fcea, with an empty HOME
     - 1734 s (user 1670 s, system 64 s)
     - 376 s
   * - .ci/run on a clean clone of 9c9b2da, with an empty HOME
     - 1532 s (user 1458 s, system 75 s)
     - 308 s
   * - .ci/run on a clean clone of ccaa85f, with an empty HOME
     - 1347 s (user 1281 s, system 66 s)
     - 275 s
   * - .ci/run on a clean clone of e02d41d, with an empty HOME, core drawn
     - 5086 s (user 5028 s, system 58 s)
     - 980 s
   * - .ci/run on a clean clone of 2843780, with an empty HOME, core drawn
     - 5574 s (user 5511 s, system 64 s), failed
     - 1022 s
   * - .ci/run on a clean clone of 4f0ee47, with an empty HOME, core drawn
     - 5565 s (user 5505 s, system 60 s)
     - 1026 s
   * - .ci/run on a clean clone of a2b0ddd, with an empty HOME, whole specification
     - 5200 s (user 5128 s, system 72 s), failed
     - 1071 s
   * - .ci/run on a clean clone of 6e6b8fe, with an empty HOME, whole specification
     - 4911 s (user 4842 s, system 69 s)
     - 992 s

The signoff run inside the ccaa85f run took 270 s of wall time on 8 cores and ended SIGNOFF
OPEN with 9 of 15 specification items passed and the 6 others in the pending list. Its
report's worst figure of every row, and its trim, lpf, gain, phase margin and start-up figures
at each corner, agree with the README and the results by corner. It does not run the
drift bench, since no row uses it.

The e02d41d run ended SIGNOFF PASS for gm_inputs, gm_switch and gm_sum, and SIGNOFF OPEN for
hurdlefree_gm with 9 of 15 specification items passed, the 6 others in the pending list, and
both planted faults caught. Its worst figures agree with the README and the results by corner.

In the 2843780 run the trim bench of signoff/gm_switch.toml had not finished at ff_cold
after its 10 minutes (see the design failures). With 30 minutes the 4f0ee47 run passed, with
gm_inputs at 787 CPU-s and 556 s of wall time, gm_switch at 1090 CPU-s and 608 s, gm_sum at
70 CPU-s and 64 s, and hurdlefree_gm at 3616 CPU-s and 1025 s, and printed the same figures as
the e02d41d run.

The a2b0ddd run met all 15 specification items of hurdlefree_gm, with only the stretch rows
unmet, and ended SIGNOFF PASS for gm_inputs, gm_switch and gm_sum. It failed because the
planted model fault of that commit gave no value at ff_cold, so signoff did not count it as
caught. The switch-path fault, the layout fault and the logic fault were caught.

The 6e6b8fe run, with the model fault replaced, ended SIGNOFF PASS for all four
configurations and caught the four planted faults: gm_ratio 2.34 at ff_cold for the
switch-path fault, model_gm 5.31% at ss_cold for the replica foot unit, 11 failed checks for
the register fault, and LVS for the layout fault. It printed the same figures as the a2b0ddd
run at every corner. Its configurations took 484 CPU-s and 363 s of wall time (gm_inputs),
669 CPU-s and 382 s (gm_switch), 60 CPU-s and 53 s (gm_sum), and 3668 CPU-s and 963 s
(hurdlefree_gm).
