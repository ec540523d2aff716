Design review
=============

The architecture was reviewed twice before design work, against the requirements alone. The table keeps each failing case, its severity, what was done about it and the test or run that covers it. Rows marked "to come" have no test yet and stand in ``signoff/pending``.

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
     - temp bench at every corner (rows slope, linearity, function_typical, function_corners). The model's trimmed-error row is to come with the model.
   * - Mirror mismatch in weak inversion moves with temperature and survives the trim (1.2 C sigma with 100 um2 devices).
     - serious
     - Mirror devices 25/10 um (250 um2) at gm/Id 5 at 27 C.
     - To come: the model's trimmed-error row over 30 samples, fed by a mirror block run at -40, 27 and 125 C.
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
     - The planted fault will leave Rz open.
     - To come with the faults (pending row fault_rz_open).
   * - ready ignored VDDA, and the level shifter kept any state without VDDD.
     - moderate
     - ACK is ENH shifted back down to VDDD. A leakage detector clears the shifter when VDDD is absent.
     - Row lshift_without_vddd in ``signoff/dogts_crossings.toml``. The sequencer cases are to come with dogts_seq.
   * - A sampling capacitor at 0 V pulls VOUT down, and the recovery is slew-limited.
     - moderate
     - The interface assumption stands in the datasheet plan.
     - To come: the sample bench (pending row sample).
   * - A req pulse shorter than a clock period, or a stopped clock, broke the sequence.
     - moderate
     - Asynchronous clear, released through the synchroniser.
     - To come with dogts_seq.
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
     - Still open: a VDDA detector that gates ACK, tripping below 2.5 V and above the lowest supply with a correct output.
     - To come (pending row ack_supply_detector).
   * - The level shifter's crossing used the easy skew. Enabling is hardest on slow NMOS at -40 C, 3.6 V and 1.08 V (second review, case 2).
     - moderate
     - Wide input NMOS (4/0.45 um) against weak 0.5/1 um PMOS.
     - ``signoff/dogts_crossings.toml`` at ss and sf, -40 C, 3.6 V, 1.08 V, both edges (rows lshift_enable, lshift_disable, lshift_ack). ss is the worse.
   * - A model that applies one mirror ratio at all temperatures cancels the mismatch that it should judge (second review, case 3).
     - serious
     - The model will take each sample's mirror ratios and forcing offset at -40, 27 and 125 C with one draw and interpolate them.
     - To come with the model (pending rows trimmed_error and model).
