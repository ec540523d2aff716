Sign-off runs
=============

The figures of the README, the design note and the datasheet come from the last ``.ci/run`` in a clean clone of main (commit "Runs record: make bench in a fresh clone"; the commits after it change only this record and the design note's wording) with an empty HOME and nothing beside the clone, on 8 cores, and from ``signoff sim`` of single benches where the design note says so. It exited 0 after 23 min 41 s: the Python environment, ``make layout``, 265 tests in 18 s, then the three configurations below, side by side. With no lock folder beside the clone, the lock check had nothing to compare. ``doc/datasheet.rst`` was written by ``scripts/datasheet.py`` from that run's ``build/signoff``.

.. list-table:: Configurations in that run
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
     - Longest part
   * - ``signoff/dogts.toml``
     - SIGNOFF PASS (the stretch rows untrimmed_error, 55.3 C at tt, and mismatch_untrimmed, 42.2 C at ff_hot, 3 sigma, missed)
     - 1392 s (spec 1236 s, faults 155 s)
     - the model bench's 93 runs (block deck and whole circuit in each, about 40 s a run), the settle bench (up to 6 min a corner) and the co-simulation
   * - ``signoff/dogts_core.toml``
     - SIGNOFF PASS
     - 496 s
     - core_temp with the extracted core, and the two planted layout faults
   * - ``signoff/dogts_crossings.toml``
     - SIGNOFF PASS
     - 481 s
     - temp at three crossings, settle at two and the level shifter bench

The planted faults were all caught: ``rsil_as_rppd`` moved the model's trimmed error without mismatch to 6.42 to 6.58 C at the three corners (row trimmed_error_nominal), ``settle_count_short`` gave 78 and 86 failed checks in the sequencer bench, and ``rz_open`` failed row phase_margin_buffer, with no margin printed at tt because the loop gain had no crossing.

The same figures came from the run before it on 8 cores (commit "Largest steps that ran at every corner, crossing and sample ...", 25 min 43 s). Two earlier runs of this work failed and did not land. The first (commit "Model: amplifiers' input errors read at their operating points ...") exited 1 after 36 min: the model bench's whole-circuit run at ff_hot, sample 20, stopped at the enable on 'timestep too small' at Q1 (Design failures, Self-heating NaN at the enable), and ``signoff/dogts.toml`` alone took 2132 s. The benches were then shortened to read 12 us after an enable at 4 us, and the settle bench's second run to 60 us. The next run (commit "Benches read 12 us after an enable at 4 us; ...") was stopped after ``signoff/dogts_core.toml`` failed: its temp bench stopped the same way at ff_hot, -40 C, and sign-off counted the stop although the bench had run the point again. The bench's second try was removed, and the largest steps were set to those that ran everywhere.

Outside CI
----------

.. list-table::
   :header-rows: 1

   * - Run
     - What it gave
   * - ``python3 scripts/crossings.py --jobs 5`` (seven crossings, thirteen benches with the supply-rejection bench, schematic), at commit "Model: one block reading a temperature, ...", with the benches as CI runs them
     - every bench ran at every crossing (91 runs) in 14 min 37 s, beside ``make bench`` in a fresh clone; figures in ``doc/crossings.csv``
   * - ``make ripple`` (50 mV of VDDA ripple at 10 kHz, 100 kHz, 1 MHz and 10 MHz at the three corners, and the wells driven alone; schematic)
     - at most 0.8 mV peak to peak on the 10 pF (1 MHz, ff_hot) and a mean shift of at most 7 uV; figures in ``doc/ripple_sweep.csv``
   * - ``python3 scripts/rz_sweep.py`` (buffer margin against Rz)
     - ``doc/rz_sweep.csv`` and ``doc/plots/rz_margin.png`` in 2 min
   * - ``benches/blocks/brownout.sp`` at ss_cold and ff_hot (``scripts/spice_run.py``)
     - VOUT within 0.4 mV at most 4 us after VDDA stops rising, after 1 ms at 0.2 V
   * - ``benches/blocks/vdet_trip.sp`` at nine corners and crossings and 30 seeds at each sign-off corner
     - trip table of the design note
   * - 40 MHz co-simulation over 1 ms ramps (the deck of ``make cosim_long``: ``benches/cosim.sp`` with period 25 ns and ramp 1 ms, transient operating point, tt, schematic core, ``scripts/spice_run.py``)
     - ran to the end in 110 min of one core (2.0 million time points). ready rose 25.7 us after req with VOUT within 0.1 uV of its final value, fell 1.2 us into the dip and rose again 25.2 us after VDDA returned, within 1 uV. With req already high, ACK rose at 2.177 V and ready came with 248.5 us of the ramp left, VOUT 10.8 mV off. An ss_cold run at 625 kHz over a 1 ms ramp gave 10.2 mV in that case.
   * - ``make bench`` in a fresh clone with an empty HOME (every sign-off bench at tt through ``signoff sim``, at commit "Model: one block reading a temperature, ...")
     - built the Python environment and the core, and every bench ran in 26 min beside the crossings run; every row met but the stretch rows untrimmed_error (55.3 C) and mismatch_untrimmed (41.7 C at tt)
   * - ``make operating-points``, ``make plots``
     - ``doc/operating_points``, ``doc/plots`` (schematic)

The first run of ``scripts/crossings.py`` on the changed circuit found the failures that ``doc/failures.rst`` lists under the fast cold crossing and the op-amp pole bench; each is now a row of ``signoff/dogts_crossings.toml`` or mended in its bench.
