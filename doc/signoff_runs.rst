Sign-off runs
=============

The figures of the README, the design note and the datasheet come from the last ``.ci/run`` in a clean clone of main (commit "Model rows at every corner, shorter block transients, the long co-simulation outside sign-off, datasheet generator") with an empty HOME and nothing beside the clone, on 8 cores, and from ``signoff sim`` of single benches where the design note says so. It exited 0 after 22 min 35 s: the Python environment, ``make layout``, 218 tests in 25 s, then the three configurations below, side by side. With no lock folder beside the clone, the lock check had nothing to compare. ``doc/datasheet.rst`` was written by ``scripts/datasheet.py`` from that run's ``build/signoff``.

.. list-table:: Configurations in that run
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
     - Longest part
   * - ``signoff/dogts.toml``
     - SIGNOFF PASS (the stretch row untrimmed_error missed, 75.7 C at tt, 3 sigma)
     - 1308 s (spec 1176 s, faults 132 s)
     - the model's 90 block runs and the mismatch bench's 90 runs, and the co-simulation from ngspice's ordinary operating point (up to 7 min a run)
   * - ``signoff/dogts_core.toml``
     - SIGNOFF PASS
     - 670 s
     - core_temp with the extracted core, and the two planted layout faults
   * - ``signoff/dogts_crossings.toml``
     - SIGNOFF PASS
     - 608 s
     - temp at three crossings, settle at two and the level shifter bench

The planted faults were all caught: ``rsil_as_rppd`` moved the model's trimmed error to 5.8 to 8.5 C in every sample, ``settle_count_short`` gave 78 and 86 failed checks in the sequencer bench, and ``rz_open`` failed row phase_margin_buffer, with no margin printed in two of its three runs because the loop gain had no crossing. The run before it (commit "README: model, sequencer and whole-circuit rows ...", configurations side by side, co-simulation rows last in the file) took 29 min 55 s, which is why the co-simulation's rows now come first.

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
   * - 40 MHz co-simulation over 1 ms ramps (the deck of ``make cosim_long``: ``benches/cosim.sp`` with period 25 ns and ramp 1 ms, transient operating point, tt, schematic core, ``scripts/spice_run.py``)
     - ran to the end in 110 min of one core (2.0 million time points). ready rose 25.7 us after req with VOUT within 0.1 uV of its final value, fell 1.2 us into the dip and rose again 25.2 us after VDDA returned, within 1 uV. With req already high, ACK rose at 2.177 V and ready came with 248.5 us of the ramp left, VOUT 10.8 mV off. An ss_cold run at 625 kHz over a 1 ms ramp gave 10.2 mV in that case.
   * - ``make operating-points``, ``make plots``
     - ``doc/operating_points``, ``doc/plots`` (schematic)

The first run of ``scripts/crossings.py`` on the changed circuit found the failures that ``doc/failures.rst`` lists under the fast cold crossing and the op-amp pole bench; each is now a row of ``signoff/dogts_crossings.toml`` or mended in its bench.
