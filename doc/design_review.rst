Design review
=============

The architecture was reviewed twice before design work, against the requirements alone. The first landing was then read and run outside CI, and the changed plan reviewed again. After the start-up was changed and the VDDA detector added, both were reviewed once more by a reviewer who saw only the specification and the changed plan. The sensor's second landing was read and run outside CI again (findings 19 to 23), the supply-rejection cure of the plan was rebuilt by a reviewer in scratch decks (findings 29 and 30), and the cure as built was reviewed once more, from the specification and a description of the change alone. The table keeps each failing case, its severity, what was done about it and the test or run that covers it. 

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The kit's delta Vbe is not PTAT (nf = 1.018, tnf = 150 ppm/K), so a plain rppd ratio gives 3.15 mV/C, 0.63 C from the best-fit line and about 6 C after the gain trim.
     - serious
     - R1 is 5.5 % rsil, which gives R2/R1 about -160 ppm/K. ``scripts/rsil_section.py`` sizes the share from the simulated delta Vbe.
     - temp bench at every corner (rows slope, linearity, function_typical, function_corners), and the model's rows trimmed_error (30 samples at tt) and trimmed_error_corners (30 samples at ss_cold and ff_hot). The planted fault ``rsil_as_rppd`` (R1's rsil written as rppd) must fail trimmed_error.
   * - Mirror mismatch in weak inversion moves with temperature and survives the trim (1.2 C sigma with 100 um2 devices).
     - serious
     - Mirror devices 25/10 um (250 um2) at gm/Id 5 at 27 C.
     - The model's rows trimmed_error and trimmed_error_corners over 30 samples at every corner, fed by the mirror's three branch currents at -40, 27 and 125 C from one draw; row model_match sets it against the transistors sample by sample.
   * - The forcing amplifier's input pair leaves saturation at 125 C (VSD 0.07 to 0.16 V).
     - serious
     - Re of six rppd units (15.7 kohm) under the npn emitters lifts VA and VB.
     - ``scripts/op_report.py`` at sf, 2.5 V, 125 C: pair VSD 0.80 and 0.97 V (design note). temp bench at ff_hot.
   * - The offset budget sat on the 0.4 mV limit (0.37 mV with the planned sizes).
     - moderate
     - 1400 um2 input devices, three 12/10 um load devices in series per side.
     - offset bench, row offset_sigma (0.21 mV over 30 samples).
   * - A shorted Rz is not a reliable planted fault (47 to 61 degrees by hand).
     - moderate
     - The planted fault leaves Rz open, so Cc hangs on one rppd unit.
     - Fault ``rz_open`` in ``signoff/dogts.toml`` on row phase_margin_buffer. ``scripts/rz_sweep.py`` plots the margin against Rz at ss_cold and tt -40 C (``doc/plots/rz_margin.png``).
   * - ready ignored VDDA, and the level shifter kept any state without VDDD.
     - moderate
     - ACK is ENH shifted back down to VDDD. A leakage detector clears the shifter when VDDD is absent.
     - Row lshift_without_vddd in ``signoff/dogts_crossings.toml``. The sequencer bench (row sequencer_bench) runs both supply orders, and an enable below the detector's trip, around a behavioural model of the macro.
   * - A sampling capacitor at 0 V pulls VOUT down, and the recovery is slew-limited.
     - moderate
     - The sample bench closes a kit MOS switch onto 10 pF at 0 V after settling.
     - Row acquisition (at most 5 us) at every corner, ``benches/sample.sp``.
   * - A req pulse shorter than a clock period, or a stopped clock, broke the sequence.
     - moderate
     - Asynchronous clear, released through the synchroniser.
     - Row sequencer_bench: a low req pulse shorter than a clock period and a stopped clock (``tests/seq/seq_bench.sv``); row sequencer_reset.
   * - Gates see 3.6 V, above the 3.3 V of the Process Specification (sections 2.4 and 2.5).
     - moderate
     - Full-rail gates have L of at least 0.6 um (NMOS) or 0.5 um (PMOS). The VOUT hold switch is driven from VDDD.
     - ``scripts/op_report.py`` at ff_hot lists every device's VGS enabled and disabled (design note).
   * - The Rz pole lies at 10 to 17 MHz, and the load mirror adds a doublet near 1 MHz.
     - correction
     - Both are derived from the operating point.
     - ``benches/blocks/opamp_poles.sp``: Rz pole 29 MHz, doublet 0.64 and 1.28 MHz at tt (design note).
   * - The noise budget left out the mirror's current noise.
     - correction
     - The noise bench runs on the whole circuit.
     - noise bench, row output_noise.
   * - ACK does not show that VDDA is high enough, so ready can rise with VDDA near 1.1 V, and a dip to 1.5 V leaves it high (second review, case 1).
     - serious
     - dogts_vdet gates ACK: a bandgap-ratio detector with about 100 mV of hysteresis, rising trip near 2.17 V.
     - Rows vdet_* and disabled_current of ``signoff/dogts.toml`` at every corner, vdet_block_* of ``signoff/dogts_crossings.toml``.
   * - The level shifter's crossing used the easy skew. Enabling is hardest on slow NMOS at -40 C, 3.6 V and 1.08 V (second review, case 2).
     - moderate
     - Wide input NMOS (4/0.45 um) against weak 0.5/1 um PMOS.
     - ``signoff/dogts_crossings.toml`` at ss and sf, -40 C, 3.6 V, 1.08 V, both edges (rows lshift_enable, lshift_disable, lshift_ack). ss is the worse.
   * - A model that applies one mirror ratio at all temperatures cancels the mismatch that it should judge (second review, case 3).
     - serious
     - The model takes each sample's mirror ratios, pair delta Vbe, resistors and both amplifiers' offset and gain at -40, 27 and 125 C with one draw and interpolates them (``dogts/model.py``). We checked what the rows would see if the 27 C ratios were applied at all temperatures, by recomputing the model in Python from the block runs of ``signoff sim`` of the model bench (30 samples at ss_cold and at ff_hot, core extracted): the trimmed error's sigma falls from 0.47 to 0.34 C at ss_cold and from 0.52 to 0.36 C at ff_hot, against 0.44 and 0.40 C on transistors. That is inside the sigma rows' band, so those rows alone would not catch such a model. The test ``test_ratio_is_read_at_each_temperature`` guards the interpolation itself.
     - Rows trimmed_error, trimmed_error_corners and model_match at every corner (model_mean_* and model_sigma_* until finding 21).
   * - Review of the first landing, case 10: the core start-up latches its release from an uncascoded copy while the branches still wait for VCASP, and the fall of VG kicks the forcing amplifier, so ss_cold settles near 75 us from ngspice's ordinary operating point with the ADC switch open.
     - serious
     - A copy cascoded on VCASP senses the core current; while it is low a PMOS injects into Q1 and the forcing amplifier pulls VG itself. Nothing pulls VG from outside and nothing is latched.
     - Rows settle_op_closed, settle_op_open, settle_optran_closed, settle_optran_open, settle_rest_closed and settle_rest_open at every corner; the locked row settling takes the worst of them. Row crossing_settling at ff and fs, 3.6 V, -40 C.
   * - Case 11: the power-up benches stop on 'timestep too small' at crossings and in mismatch samples, and loop_force's operating point fails at ff, 3.6 V, -40 C.
     - serious
     - The DC benches start from zero, power up disabled and enable at 10 us; transient ops step at 10 ns; ``itl1=1000 itl4=50``.
     - Rows crossing_slope, crossing_forcing_margin, crossing_startup, crossing_vdet_rise and crossing_disabled_current of ``signoff/dogts_crossings.toml``; row mismatch_trimmed runs 30 samples at every corner.
   * - Case 12: ACK rises at VDDA near 0.6 V on a 1 ms ramp and stays high through a dip to 1.5 V.
     - serious
     - dogts_vdet, as above.
     - Rows vdet_trip_rise, vdet_trip_fall, vdet_ack_dip_1v5 and vdet_ack_dip_1v0 at every corner.
   * - Case 13: figures for the record (trimmed error over 30 samples, acquisition, glitches, VDDD absent).
     - record
     - Kept as rows.
     - Rows mismatch_trimmed and mismatch_untrimmed (stretch) at every corner, acquisition at every corner.
   * - Case 14: ready can rise while VDDA still ramps, with VOUT about 10 mV off.
     - serious
     - Belongs to the sequencer: its count must cover the rest of the ramp, or the datasheet states the rise time. The vdet bench prints ``vout_at_ack_mv`` (9 to 14 mV on a 1 ms ramp), and ``benches/blocks/brownout.sp`` shows VOUT following a 1 ms return ramp until it ends.
     - The count stays at 1024 cycles (25.6 us at 40 MHz), and the datasheet states that firmware raises req only after VDDA has finished rising. The cosim bench shows that case (rows cosim_ready, cosim_ready_dip, cosim_ready_return, cosim_ready_rises at every corner), and prints the error when req is already high on the ramp (``error_early_mv``), which the datasheet quotes.
   * - Case 15: a sample-by-sample comparison of the model with the transistors compares different draws.
     - serious
     - The model was first compared in mean and sigma. Since finding 21 its block runs draw the same mismatch as the whole circuit, and it is compared sample by sample.
     - Row model_match at every corner.
   * - Case 16: removing the ties beside the npn array may not be seen, because the kit's npn13G2 cell has its own p+ ring.
     - serious
     - The wide-Metal2 slip of the plan is not seen by the kit's deck either (it passes two wide lines facing each other at 0.22 um). The planted fault draws the pSD implant on the well ties instead of the substrate ties.
     - Faults ``tie_implant_swapped_drc`` (kit deck) and ``tie_implant_swapped_rules`` (``dogts.layout_rules``) in ``signoff/dogts_core.toml``.
   * - Case 17: a dropped digit in the pair's finger count moves nothing.
     - moderate
     - The planted fault writes R1's rsil segments as rppd, in the schematic and in the drawn core.
     - Fault ``rsil_as_rppd`` on row trimmed_error.
   * - Case 18: a 40 MHz d_cosim run over a 1 ms ramp costs minutes of one process.
     - moderate
     - CI runs a 625 kHz clock with 16 cycles (25.6 us) and a 100 us ramp; the 40 MHz run over a 1 ms ramp is ``make cosim_long``.
     - cosim bench at every corner; ``make cosim_long`` recorded in ``doc/signoff_runs.rst``.
   * - Review of the changed start-up and dogts_vdet, fault 1: the bias start-up latch may stay cut after a dip that kills the bias, or power up cut with EN high, so ready could follow a dead or unsettled sensor.
     - serious (as reported)
     - The bias start-up has no latch: it injects while a copy of the running bias is low, so a dip that kills the bias re-arms it. ``benches/blocks/brownout.sp`` (dips to 0.2 V for 1 ms with 100 us and 1 ms returns, EN high) brings VOUT within 0.4 mV of its value before the dip 6.9 us (ss_cold) and 2.2 us (ff_hot) after a 100 us return ends, and before a 1 ms return ends. What remains is the ramp of case 14.
     - ``benches/blocks/brownout.sp`` (run outside CI, recorded in ``doc/signoff_runs.rst``); rows vdet_recover_1v5 and vdet_recover_1v0 at every corner.
   * - Same review, fault 2: gates and drains see the full 3.6 V supply (the kit's model flags 3.0 V, the Process Specification gives 3.3 V), including the injector, the ISU clamp, the VG pull-up, the detector's switches and its ``good`` inverter.
     - moderate
     - The specification's 3.6 V supply on sg13_hv devices requires it. Every such gate has the minimum lengths, ``good`` drives hv devices only, and the design note lists the stress.
     - ``scripts/op_report.py`` at ff_hot (design note, gate stress).
   * - Same review, corrections without a failing case: the injection is 12 to 25 uA and not a few uA; the hysteresis is 65 mV at ss_cold in the reviewer's rebuild (86 mV in our trip bench); the macro draws about 52 uA.
     - correction
     - The design note carries these figures.
     - settle bench (``idd_ua``), ``benches/blocks/vdet_trip.sp``.
   * - Finding 19: VDDA ripple reaches VOUT, because the forcing amplifier's Miller-compensated NMOS second stage holds VG against VSS and only the forcing loop's gain rejects the supply (-12 dB at 10 kHz, up to +11 dB near 300 kHz, a mean shift of 2 mV with 50 mV at 1 MHz).
     - serious
     - VG is the gate of a 25/10 um PMOS diode that a 10/10 um NMOS transconductor pulls down, and the forcing amplifier drives the transconductor, so the sources follow VDDA. The pairs' wells go on quiet rails (finding 29).
     - Rows psrr_10k, psrr_100k, psrr_1meg, psrr_10meg and ripple_shift_1meg at every corner (``benches/psrr.sp``). ``make ripple`` runs 50 mV of ripple at 10 kHz, 100 kHz, 1 MHz and 10 MHz at the three corners (``doc/ripple_sweep.csv``).
   * - Finding 20: the disabled macro needs node shunts to simulate, and six benches reach their operating point only through the transient fallback.
     - serious
     - Every node that sat between an off device on each side while disabled gets a switch to the rail of its off side (design note, Disabled operating point). The settle bench has no shunts.
     - Rows settle_op_closed and settle_op_open (ngspice's ordinary operating point without shunts), settle_optran_* and settle_rest_* at every corner, crossing_settling at ff and fs, 3.6 V, -40 C.
   * - Finding 21: the model over-predicts the spread that it must match (trimmed-error sigma 0.446 C against 0.326 C on transistors at tt), and rows in mean and sigma cannot tell it from scatter.
     - serious for the model
     - The model's block deck holds dogts_top's instances in dogts_top's order, so sample k draws the whole circuit's mismatch, and the forcing amplifier, the pair and the resistors are characterised in place at the loop's own currents. The fixed reference current of the old fixture was the term it got wrong. The sheet spread of rsil against rppd is printed from block runs at 3 sigma.
     - Row model_match (model less transistors at -40 and 125 C within 0.5 C in every sample, 30 samples at every corner); both runs print one device's drawn threshold shift and the bench fails if they differ. Rows trimmed_error, trimmed_error_corners, mismatch_trimmed.
   * - Finding 22: VOUT reaches 2.28 V at tt and 2.93 V at ff_hot after a dip while ready is low.
     - moderate
     - With VG referred to VDDA the peak after a dip's return fell to about 1.5 V at ff_hot. The datasheet gives VOUT's highest value in each state.
     - Prints of ``benches/startup.sp``, ``benches/settle.sp`` and ``benches/vdet.sp`` at every corner (datasheet table).
   * - Finding 23: for the record (untrimmed stretch row, self-heating between the views, glitches, VDDD absent, the 1 ms ramp).
     - record
     - The schematic's npn13G2 take the kit's default self-heating, as the extraction does. The untrimmed row is the precision mode's.
     - Rows slope and core_slope on the extracted core; signoff/pending for the untrimmed row.
   * - Finding 29: with VG cured, the input pairs' wells on VDDA set the rejection (1.8 pF of gate to well an input; -22 dB at 100 kHz, a 6 to 13 mV shift at 10 MHz).
     - serious
     - Each pair's well has its own rail (dogts_quiet), VDDA through 6 Mohm with 10 pF (2.7 kHz), bypassed to VDDA while disabled and for about 20 us after the enable, and clamped by a PMOS diode.
     - The psrr rows above. ``benches/blocks/psrr_paths.sp`` (``make ripple``) drives the wells alone: each reaches VOUT at about -34 dB at 10 kHz. Rows startup_fast and ramp_recovery (VDDA ramps of 1 us and 100 us with EN high).
   * - Finding 30: the transconductor's gm sets the forcing loop's crossover (10/2 um leaves 50 degrees at ff_hot).
     - moderate
     - 10/10 um against the 25/10 um diode: gm ratio 1.17, 1.11 and 1.21 at tt, ss_cold and ff_hot (``doc/operating_points``).
     - Row phase_margin_forcing at every corner on the extracted core, crossing_forcing_margin.
   * - Review of the cure as built, fault 1: with the transconductor, a low amplifier output means no current, so the forcing loop stays in its zero-current state after an enable (never starts at tt in the reviewer's rebuild, which had no core start-up).
     - serious (as reported)
     - The reviewer's description of the change left out the core start-up. It injects into Q1 until a cascoded copy of the sources sees core current, so the forcing amplifier raises VCTL by itself, and the released VA = VB = VCTL = 0 state is the one it starts from.
     - Rows settle_* from every disabled state and startup, startup_fast at every corner.
   * - Same review, correction 2: with the bypass released, a 1 us supply step leaves the rails 0.93 V below VDDA, and after a dip they sit up to 0.97 V above it, held by the drain junctions of the bypass and clamp into their VDDA well.
     - correction
     - The design note gives these figures. The output recovered within 6.7 us in the reviewer's runs.
     - Rows vdet_recover_1v5 and vdet_recover_1v0 (dips with EN high) at every corner.
   * - Same review, correction 3: on ramps of 100 us and more with EN high the delay node follows ENH and the bypass stays off, so the wells lag by up to 0.77 V, and after an enable the bypass still conducts at 20 us.
     - correction
     - The design note says so. On the startup bench's ramps the buffer's source runs up to 0.28 V ahead of its well, limited by the tail sources, and the output recovers.
     - Row ramp_recovery; the startup bench prints well_forward_mv.
   * - Finding 32: with EN tied high and no shunts, ngspice's default operating point (iteration, gmin and source stepping, its 1 us transient fallback) ends with every node NaN at tt once the core's npn13G2 carry self-heating, and a VDDA starting from 1.0 V fails at several corners. With VDDA at 0 V and VDDD up it fails at sf, -40 C.
     - serious for integration
     - Three circuit causes made the stepping fail, each found by stepping a conductance to VSS by hand: the bias start-up latch folded (tt), the multiplier's 0.5 uA cascode biases starved (ss_cold), and the level shifter latched disabled under a sagging buffered enable (ss, -40 C). The start-up is now a copy of the running bias against 2.7 Mohm with no latch, the cascode biases run at 2 uA, and the shifter's pull-down takes EN itself. The residue depends on the stepping's path, which the npn13G2's self-heating node can turn NaN, so the datasheet gives a 40 us transient operating point for analyses with the sensor on. With VDDA at 0 V the operating point still fails at sf and ff, 3.6 V, -40 C (a 'tool:' row of ``signoff/pending`` with what was seen). The 1.0 V case has no row: it converged at 7 of 12 corners and crossings tried (scratch decks on the schematic, before the quiet rails were resized).
     - Rows op_enabled and op_enabled_current (``benches/op_enabled.sp``, core extracted): met at tt and ff_hot, pending at ss_cold as a 'tool:' row. crossing_op_enabled and crossing_op_enabled_current at the eight crossings (schematic), and op_transient_settled at every corner and crossing (``benches/op_transient.sp``). Rows unpowered_vddd_current (every corner) and crossing_unpowered_vddd_current (every crossing, pending at sf and ff, 3.6 V, -40 C) on ``benches/op_unpowered.sp``, EN low and high.
   * - Finding 33: the sample from 0 V takes 4.57 us at ss_cold (3.87 us before the quiet rails), with 0.19 V of overshoot; from 1.3 V it takes 1.5 to 1.85 us.
     - moderate
     - The buffer's recovery is slew-limited: its 2 uA tail slews 5.4 pF of Cc and its ten 1 uA output units charge the 10 pF. The buffer's bias sink is now two 2/10 um units (2 uA), which doubles both, and the second stage's gm with them, so the buffer's margin rose.
     - Row acquisition (5 us, at every corner): 2.24 to 2.49 us in the last CI run; the sample bench also prints the acquisition from 1.3 V and the kick on the buffer's well rail. Rows phase_margin_buffer and the psrr rows.
   * - Finding 34: the select lines cannot share the pair-well rail.
     - serious for the precision mode
     - Taken into the plan of the precision mode, which is built later.
     - Not yet covered; the precision mode's circuit brings its select rail and the rows on it.
   * - Finding 35: the quiet rails are half the drawn core (two 10 pF rails and a 3 pF delay of cap_cmim, about 15,500 um2 of capacitor).
     - moderate, for the drawn macro
     - Each rail is 12.8 Mohm of rhigh in nine serpentines and 4.5 pF of cap_cmim (2.4 kHz), where the rhigh and cap_cmim areas of a rail are about equal, and the bypass delay is 5.7 Mohm and 1.9 pF. The capacitor area falls to about 7,700 um2 with its Metal5 enclosure (design note, Supply rejection).
     - The psrr rows, ripple_shift_1meg, startup_fast, ramp_recovery, the settle rows and vdet_recover_* at every corner.
   * - Documents gave figures from before four circuit changes, a false ACK ramp bound, an earlier circuit's ripple sweep, no dogts_seq clock limit.
     - moderate
     - Present-circuit CI figures; bound withdrawn; sweep dropped; 40 MHz, 20 us rule written.
     - ``doc/signoff_runs.rst``.
