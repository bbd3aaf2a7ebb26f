CPU time record
===============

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

The startup row was timed after its .dc continuation was made to end at the parked voltage,
and the other rows before, on decks and cells that the change left as they were. Before the
change the startup bench was timed at 892 CPU seconds over the five corners, and the cause of
the difference was not traced. The sum is about 1730 CPU seconds (29 CPU minutes). The startup
bench takes 30% of it, most at ff, where its 20 us transients with a 20 ns step limit run six
times. The offset bench's 150 samples run in parallel, so its 644 CPU seconds took 116 s of
wall time.

Faults, extracted netlists, the model and the logic and flow benches are not built yet, so
their share of the plan's budget is not measured.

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

The signoff run inside the ccaa85f run took 270 s of wall time on 8 cores and ended SIGNOFF
OPEN with 9 of 15 specification items passed and the 6 others in the pending list. Its
report's worst figure of every row, and its trim, lpf, gain, phase margin and start-up figures
at each corner, agree with the README and the results by corner. It does not run the
drift bench, since no row uses it.
