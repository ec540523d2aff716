Sign-off runs
=============

The figures of the README, the design note and the datasheet come from one ``.ci/run`` in a clean clone of main with an empty HOME and nothing beside the clone, on 8 cores, at commit "Documents: figures of the present circuit, ACK on fast supply ramps, the sequencer's clock", and from the runs below where a document names them. It exited 0 after 28 min 49 s: the Python environment, ``make layout``, 265 tests in 23 s, then the three configurations below, side by side. With no lock folder beside the clone, the lock check had nothing to compare. ``doc/datasheet.rst`` and its plots were written by ``scripts/datasheet.py`` from that run's ``build/signoff``. The commit "Documents: ACK's ramp bound withdrawn, the datasheet without the earlier circuit's ripple sweep" then changed the generator's wording and took that sweep out. That commit's own ``.ci/run`` (a clean clone, as above) exited 0 after 55 min 20 s with the verdicts and item counts of the table below, on a slower host: ``make bench``, run there as in the table of runs outside CI, took 8 min 55 s. ``make datasheet`` from that run's ``build/signoff`` writes the committed datasheet and plots byte for byte. The same run on the commit before it ("Design note: rails sized for area, ...", the same circuit and benches) exited 0 after 28 min 31 s with the same values.csv in all three configurations. The project's CI then failed on "Runs record: the CI run of the ramp-bound and ripple-sweep commit, on a slower host" (exit 1 after 4404 s, in the main configuration's spec check), most likely on the 30-minute time-out of one run (failures, "CI time-out of the settle bench"). ``.ci/run`` now runs the main configuration on six cores of eight and the other two, one after another, on two. At commit "CI: six cores for the main configuration and two for the others" it exited 0 after 58 min 20 s in a clean clone placed beside the lock folder (so the lock check compared and passed), with an empty HOME: 267 tests, the main configuration 3441 s, dogts_core 912 s, dogts_crossings 1986 s, with the verdicts and item counts of the table below. The split of five and three before it exited 0 after 82 min 15 s. Both runs' values.csv are the same in all three configurations, and ``make datasheet`` from the later run writes the committed datasheet and plots byte for byte.

.. list-table:: Configurations in that run
   :header-rows: 1

   * - Configuration
     - Verdict
     - Wall time
     - Longest part
   * - ``signoff/dogts.toml``
     - SIGNOFF OPEN: 54 of 56 spec items; op_enabled and op_enabled_current give no value, because ngspice's ordinary operating point fails at ss_cold, and stand in ``signoff/pending`` as 'tool:' rows. The stretch rows untrimmed_error (50.5 C at tt) and mismatch_untrimmed (38.6 C at ss_cold, 3 sigma) are missed. 3 of 3 faults caught.
     - 1693 s (spec 1522 s, faults 169 s)
     - the model bench's 93 runs, the settle bench and the co-simulation
   * - ``signoff/dogts_core.toml``
     - SIGNOFF PASS
     - 580 s
     - core_temp with the extracted core, and the two planted layout faults
   * - ``signoff/dogts_crossings.toml``
     - SIGNOFF OPEN: 17 of 18 spec items; crossing_unpowered_vddd_current gives no value at sf and ff, 3.6 V, -40 C and stands in ``signoff/pending`` as a 'tool:' row.
     - 675 s
     - temp at three crossings, settle at two, and the operating-point benches at eight

The planted faults were all caught: ``rsil_as_rppd`` moved the model's trimmed error without mismatch to 6.41 to 6.62 C at the three corners (row trimmed_error_nominal), ``settle_count_short`` gave 78 and 86 failed checks in the sequencer bench, ``rz_open`` failed row phase_margin_buffer with no margin printed at tt, because the loop gain had no crossing, and ``tie_implant_swapped`` was caught by the kit's DRC (pSD.c) and by our LU.b measurement. No log of the run holds 'timestep too small' but those of the four failed operating points of the pending rows (one at ss_cold, three at the 3.6 V, -40 C crossings), where it is ngspice's own last rung.

Outside CI
----------

Each run names its commit. The circuit changed four times after the runs marked "earlier circuit": the bias start-up lost its latch and the multiplier's cascode biases rose to 2 uA, the level shifter's pull-down took EN, the buffer's bias doubled to 2 uA, and the quiet rails were resized for area. Their figures describe that earlier circuit and were not made again.

.. list-table::
   :header-rows: 1

   * - Run
     - What it gave
   * - ``python3 scripts/crossings.py --jobs 5`` (seven crossings, thirteen benches, schematic), at commit "Model: one block reading a temperature, ...", earlier circuit
     - every bench ran at every crossing (91 runs) in 14 min 37 s; figures in ``doc/crossings.csv``. A run on the present circuit was started and not completed.
   * - ``make ripple`` (50 mV of VDDA ripple at 10 kHz, 100 kHz, 1 MHz and 10 MHz at the three corners, and the wells driven alone; schematic), at commit "Supply rejection rows and ripple sweep, ...", earlier circuit
     - at most 0.8 mV peak to peak on the 10 pF (1 MHz, ff_hot) and a mean shift of at most 7 uV; figures in ``doc/ripple_sweep.csv``. On the present circuit the psrr bench of the CI run gives up to 1.9 mV peak to peak at 1 MHz.
   * - ``python3 scripts/rz_sweep.py`` (buffer margin against Rz, buffer at 2 uA), at commit "Operating point from a 40 us transient as a bench of its own ...", present circuit
     - ``doc/rz_sweep.csv`` and ``doc/plots/rz_margin.png``
   * - ``benches/blocks/opamp_poles.sp`` at the three corners (``scripts/spice_run.py``, buffer at 2 uA), same commit, present circuit
     - the poles table of the design note
   * - ``benches/blocks/brownout.sp`` at ss_cold and ff_hot and ``benches/blocks/bias.sp`` at the three corners (``scripts/spice_run.py``), present circuit
     - VOUT within 0.4 mV 6.9 us (ss_cold) and 2.2 us (ff_hot) after a 100 us return ends, after 1 ms at 0.2 V; bias block 7.1 uA at tt
   * - ``benches/blocks/vdet_trip.sp`` at nine corners and crossings and 30 seeds at each sign-off corner, at commit "Design note, failures, review table and sign-off runs for the repaired start-up ..."; dogts_vdet has since gained only three switches that hold its nodes while disabled, and the crossings configuration's detector rows of the CI run agree with it
     - trip table of the design note
   * - 40 MHz co-simulation over 1 ms ramps (the deck of ``make cosim_long``: ``benches/cosim.sp`` with period 25 ns and ramp 1 ms, transient operating point, tt, schematic core, ``scripts/spice_run.py``), earlier circuit
     - ran to the end in 110 min of one core (2.0 million time points). ready rose 25.7 us after req with VOUT within 0.1 uV of its final value, fell 1.2 us into the dip and rose again 25.2 us after VDDA returned, within 1 uV. With req already high, ACK rose at 2.177 V and ready came with 248.5 us of the ramp left, VOUT 10.8 mV off.
   * - ``make bench`` in a fresh clone with an empty HOME and nothing installed by hand (PDK_ROOT as the machine sets it), at commit "Datasheet: the sequencer's clock read from its flow constraints ...", present circuit
     - built build/venv and the core, then every sign-off bench at tt through one ``signoff sim`` on 8 jobs: exit 0 after 5 min 8 s, every row it holds met (no mismatch samples), no log with 'timestep too small'
   * - ``make operating-points`` at commit "Drawn core follows the new forcing-amplifier drive ...", and ``make plots`` at commit "Design note, failures, review table and sign-off runs for the repaired start-up ...", earlier circuits
     - ``doc/operating_points`` and ``doc/plots/loop_gain.png``, ``settle.png``, ``vout_temperature.png`` (schematic)
