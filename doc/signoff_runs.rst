Sign-off runs
=============

The figures of the README and the design note come from ``signoff run`` of each configuration on the circuits as committed, on 8 cores, and from ``signoff sim`` of single benches where the design note says so. ``.ci/run`` runs the same three configurations after ``make test`` (which draws the core and measures its rules).

.. list-table:: Configurations
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
     - Longest part
   * - ``signoff/dogts.toml``
     - SIGNOFF OPEN: every failed item is on the pending list (model, sequencer)
     - 11 min 6 s
     - mismatch, 30 samples at each of three corners, and temp (34 points) with the extracted core
   * - ``signoff/dogts_core.toml``
     - SIGNOFF PASS
     - 4 min 16 s
     - core_temp with the extracted core, about 230 s a corner
   * - ``signoff/dogts_crossings.toml``
     - SIGNOFF PASS
     - 3 min 3 s
     - temp at three crossings and the level shifter bench

The runs of ``signoff/dogts.toml`` above held the mismatch rows at tt only. The rows now hold every corner, and ``signoff sim signoff/dogts.toml mismatch --corner ss_cold,ff_hot`` ran those 60 samples in 4 min on 6 cores. The settle rows were run again with ``signoff sim`` at the three corners after the bench gained its 10 Gohm node shunts.

Outside CI
----------

.. list-table::
   :header-rows: 1

   * - Run
     - What it gave
   * - ``python3 scripts/crossings.py`` (seven crossings, twelve benches, schematic)
     - every bench ran at every crossing in 13 min 31 s on 6 jobs; the settle bench was run again at every crossing after its shunt change; figures in ``doc/crossings.csv``
   * - ``python3 scripts/rz_sweep.py`` (buffer margin against Rz)
     - ``doc/rz_sweep.csv`` and ``doc/plots/rz_margin.png`` in 2 min
   * - ``benches/blocks/brownout.sp`` at ss_cold and ff_hot (``scripts/spice_run.py``)
     - VOUT within 0.4 mV at most 4 us after VDDA stops rising, after 1 ms at 0.2 V
   * - ``benches/blocks/vdet_trip.sp`` at nine corners and crossings and 30 seeds at each sign-off corner
     - trip table of the design note
   * - ``make operating-points``, ``make plots``
     - ``doc/operating_points``, ``doc/plots`` (schematic)

The first run of ``scripts/crossings.py`` on the changed circuit found the failures that ``doc/failures.rst`` lists under the fast cold crossing and the op-amp pole bench; each is now a row of ``signoff/dogts_crossings.toml`` or mended in its bench.
