CPU time record
===============

Each bench's CPU time (user plus system, in seconds) was taken by ``/usr/bin/time`` around
``signoff sim signoff/hurdlefree_gm.toml BENCH --corner CORNER`` on this machine (8 cores,
one ngspice thread a run). A signoff run repeats SKY130's .lib read for every run, which
``signoff sim`` avoids, so a whole run costs somewhat more than the sum below. The whole CI
run is timed by .ci/run itself.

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
     - 142
     - 66
     - 101
     - 279
     - 304
     - 892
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

The sum is about 2100 CPU seconds (35 CPU minutes). The startup bench takes 42% of it, most
at ff, where its 20 us transients with a 20 ns step limit run six times. The offset bench's
150 samples run in parallel, so its 644 CPU seconds took 116 s of wall time.

Faults, extracted netlists, the model and the logic and flow benches are not built yet, so
their share of the plan's budget is not measured.

Whole CI run
------------

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
     - Wall
   * - CI_RUN
     - CI_CPU
     - CI_WALL
