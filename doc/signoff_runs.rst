Sign-off runs
=============

The figures of the README come from the CI run of ``.ci/run`` in a clean clone of main with an empty HOME, on 8 cores. The whole run took 2 min 34 s: the Python environment, 65 tests in 3.6 s, ``signoff run signoff/dogts.toml`` in 92 s (SIGNOFF OPEN, every open item on the pending list) and ``signoff run signoff/dogts_crossings.toml`` in 46 s (SIGNOFF PASS).

.. list-table:: Slowest benches of that run
   :header-rows: 1

   * - Bench
     - Wall time of one corner
     - Why
   * - temp
     - 91 s
     - 34 power-up transients, one for each temperature
   * - line
     - 37 s
     - 13 power-up transients, one for each supply
   * - lshift (crossings)
     - about 45 s
     - 60 us at 1 ns steps, with the VDDD collapse
   * - loop_force
     - 14 s
     - 150 us transient op, two AC sweeps

The corners of a bench run in parallel, so the temp bench sets the length of the main configuration.
