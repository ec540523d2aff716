DOGTS design note
=================

DOGTS forces the delta Vbe of a 1:8 npn13G2 pair across R1 and copies the resulting PTAT current into R2, so the output is (R2/R1) times delta Vbe, 3.0 mV/K, buffered into the ADC's 10 pF. Every figure below is from the schematic (no block is drawn yet) and names the run that made it. Runs under ``scripts/spice_run.py`` are design runs outside sign-off; ``signoff run`` figures come from ``signoff/dogts.toml``.

Blocks and currents
-------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current at tt, 3.0 V, 27 C (run)
   * - dogts_bias
     - cascoded beta-multiplier, rppd 145 kohm, latched start-up, four sinks (1, 1, 1 and 0.25 uA)
     - 3.0 uA in its own branches (``benches/blocks/bias.sp``)
   * - dogts_core
     - Q1, eight Q2, R1 (4 rppd + 4 rsil), R2 (69 rppd units), Re (6 units), forcing amplifier
     - 2 x 5.0 uA in the npn branches (``scripts/op_report.py``)
   * - dogts_mirror
     - three 25/10 um PMOS sources with 25/4 um cascodes, wide-swing cascode diode, latched core start-up, VG pull-up
     - 5.0 uA into R2, 1 uA cascode bias, 0.25 uA start-up reference (``scripts/op_report.py``)
   * - dogts_opamp (x2)
     - PMOS-input two-stage Miller op-amp, Cc 5.4 pF cap_cmim, Rz 31 kohm rppd
     - 13.0 uA each (``scripts/op_report.py``)
   * - dogts_lshift
     - VDDD to VDDA shifter with ACK and HOLD, VDDD-absent detector
     - leakage only
   * - dogts_top
     - instances, VOUT hold NMOS on VDDD, estimated wire loads
     -

The supply current at tt is 45.1 uA (``signoff run``, settle bench at 80 us).

Curvature and the rsil section
------------------------------

The kit's npn13G2 has nf = 1.018 with tnf = 150 ppm/K, so delta Vbe grows faster than absolute temperature. ``scripts/rsil_section.py`` runs ``benches/blocks/dvbe.sp`` (the 1:8 pair on ideal 5 uA sources, with one rppd and one rsil unit) and gives 42.45, 55.20 and 74.38 mV at -40, 27 and 125 C. With a plain rppd ratio that leaves 0.75 C from the best-fit line and 6.3 C after a 27 C gain trim.

R2/R1 therefore needs a negative temperature coefficient. rsil has TC1 3100 ppm/K against 170 for rppd, so an rsil share x of R1 gives R2/R1 a coefficient of about -x times 2930 ppm/K. The same script sweeps x:

.. list-table::
   :header-rows: 1

   * - rsil share of R1
     - residual (C)
     - error after trim (C)
   * - 0
     - 0.75
     - 6.29
   * - 0.050
     - 0.18
     - 0.66
   * - 0.055
     - 0.12
     - 0.21
   * - 0.060
     - 0.07
     - -0.45

We use 5.5 %. R1 is four 2/20 um rppd units (2620 ohm each at 27 C) and four 1/21 um rsil segments (about 154 ohm each), 11.1 kohm in all. R2 is 69 of the same rppd units, typed out by ``scripts/core_r2.py``, so R2/R1 is 16.3 at 27 C. Identical units keep the head resistance and its coefficient in the ratio. Note that the resistor corners move rsil and rppd differently (rsil/rppd is 4 % lower at bcs and 4 % higher at wcs), which shifts the curvature correction slightly between corners.

On the whole circuit the temp bench gives (``signoff run``):

.. list-table::
   :header-rows: 1

   * - Corner
     - slope (mV/C)
     - residual (C)
     - untrimmed error (C)
   * - tt
     - 3.007
     - 0.139
     - 0.47
   * - ss_cold
     - 2.998
     - 0.121 (not a row)
     - 0.41
   * - ff_hot
     - 3.019
     - 0.162 (not a row)
     - 1.41

Each point of the temp bench is the settled output 80 us after a 10 us supply ramp at that temperature. The curves are in ``doc/plots/vout_temperature.png`` (schematic, ``scripts/design_plots.py``).

Operating points
----------------

``scripts/op_report.py`` writes every MOS device's current, VGS, VDS, VDsat, margin and gm/Id, enabled and disabled, to ``doc/operating_points/CORNER.csv`` (generated files). The operating point is ngspice's transient op of 150 us at full supply. Selected devices at tt, 3.0 V, 27 C:

.. list-table::
   :header-rows: 1

   * - Device
     - Id (uA)
     - gm/Id (1/V)
     - VDS - VDsat (V)
   * - forcing pair xcore.xamp.xp1/xp2
     - 1.00
     - 25.8
     - 0.99 / 1.12
   * - buffer pair xbuf.xp1/xp2
     - 1.00
     - 25.8
     - 1.02 / 1.14
   * - mirror sources xmir.xpa/xpb/xpo
     - 4.98
     - 4.97
     - 0.30
   * - mirror cascodes xmir.xca/xco
     - 4.98
     - 7.5
     - 1.36 / 1.32
   * - second stages xcore.xamp.xn6 / xbuf.xn6
     - 10.0
     - 15.9 / 15.7
     - 1.83 / 0.77
   * - op-amp tails xpt1
     - 1.00 per unit
     - 6.25
     - 0.88 / 0.85

VA and VB sit at 0.865 V, VG at 1.96 V and VOUTC at 0.900 V. The tightest margins are at the crossings. At ss_cold the mirror sources keep 0.24 V, and at sf, 2.5 V, 125 C the R2 cascode keeps 0.26 V with VOUTC at 1.19 V. The cascode bias diode was shortened from 2/40 to 2/30 um to balance these two.

At 125 C the forcing pair keeps its VSD, because Re lifts the common mode (review finding 3). At sf, 2.5 V, 125 C the pair's VSD is 0.80 and 0.97 V (margins 0.66 and 0.83 V), and at ff_hot 1.11 and 1.30 V.

Gate stress: at ff_hot, 28 of the 129 devices see more than 3.3 V on the gate, enabled or disabled, all of them power-down, level-shifter and start-up devices. Every one has L of at least 0.6 um (NMOS) or 0.5 um (PMOS), as the Process Specification (sections 2.4 and 2.5) asks for gates on the full supply. They still see up to 3.6 V, which the supply range requires.

Op-amp poles and zeros
----------------------

``benches/blocks/opamp_poles.sp`` reads the small-signal values of the buffer at its operating point and derives the poles:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - gm1 / gm6 (uS)
     - 25.7 / 157
     - 24.8 / 147
     - 28.8 / 171
   * - Cc (pF) / Rz (kohm)
     - 5.41 / 31.4
     - 5.95 / 34.2
     - 4.87 / 28.9
   * - C1 / CL (pF)
     - 0.17 / 12.1
     - 0.18 / 12.1
     - 0.17 / 12.2
   * - gm1/(2 pi Cc) (kHz)
     - 757
     - 662
     - 941
   * - p1 (Hz)
     - 5.6
     - 4.7
     - 8.7
   * - p2 (MHz)
     - 1.98
     - 1.84
     - 2.13
   * - left-half-plane zero (MHz)
     - 1.17
     - 0.98
     - 1.42
   * - Rz pole (MHz)
     - 29
     - 26
     - 32
   * - mirror doublet, pole / zero (MHz)
     - 0.64 / 1.28
     - 0.70 / 1.41
     - 0.53 / 1.06

Rz is larger than (1 + CL/Cc)/gm6 (21 kohm), which puts the zero slightly below p2 and leaves margin for the spread of Rz against Cc. At the measured crossing of 578 kHz (tt) these give -16 degrees from p2, +26 from the zero, -1 from the Rz pole and -18 from the doublet, so about 81 degrees of margin. The loop bench measures 73 degrees. The estimate leaves out the input pole of the 170 kohm R2 with the pair's gate capacitance, and the replica for the load's gm runs at 1 uA at every corner.

Loops
-----

Both loops are measured by Tian's method at the operating point, with the load of the product. The curves are in ``doc/plots/loop_gain.png``.

.. list-table::
   :header-rows: 1

   * - Corner
     - forcing PM (deg)
     - forcing crossing (kHz)
     - buffer PM (deg)
     - buffer crossing (kHz)
   * - tt
     - 79.2
     - 198
     - 73.3
     - 578
   * - ss_cold
     - 80.7
     - 175
     - 76.4
     - 524
   * - ff_hot
     - 76.8
     - 237
     - 69.7
     - 673

The forcing loop includes the positive feedback through Q1, and the forcing amplifier drives the three 250 um2 mirror gates and the start-up copy. Its gain at 10 Hz is 85 to 87 dB, and its phase falls through -180 degrees near 8 MHz, about 25 dB below unity gain.

Start-up and settling
---------------------

The bias block has its own latched start-up. The core start-up in the mirror compares a quarter copy of the PTAT current with the 0.25 uA ``isu`` reference. While the copy is smaller, VG is pulled down through a 1/10 um NMOS. Once the copy wins, ``xpl`` latches the comparator until the next disable, because the forcing loop overshoots to near zero current on its way in and an unlatched start-up fired again and again (``doc/failures.rst``). The latched release is safe because delta Vbe, and so the forcing amplifier's drive, holds down to nanoamperes, so the loop cannot settle back into its zero state once current flows.

From an enable edge at 1 us the output is within 0.4 mV after 10.3 us at tt, 15.4 us at ss_cold and 5.7 us at ff_hot (``signoff run``, settle bench, ``settle_us``). At ss_cold most of that is the forcing amplifier slewing VG down from VDDA at the tail current over Cc, with its inputs only 37 mV apart near zero current. This leaves 4.6 us of margin on the 20 us row. The waveforms are in ``doc/plots/settle.png``. After a 10 us supply ramp with EN high, the output at 50 us is within 0.4 % of the ideal value at all three corners (startup bench).

Power-down
----------

``benches/blocks/powerdown.sp`` holds a dogts_top disabled for 60 us, and powers a second one up with EN high. Disabled, the macro draws 2.7 nA from VDDA at tt, 2.2 nA at ss_cold and 26 nA at ff_hot (average from 40 to 60 us), and VOUT stays within 4 uV of VSS. On the 10 us supply ramp the core start-up releases at 4.0, 4.8 and 3.3 us (tt, ss_cold, ff_hot), with VDDA near 1.2 V, and the output settles to the same value as in the settle bench. At ss_cold VG is held near 0.65 V during the ramp, because the start-up has released but the forcing amplifier's bias is not yet running, so VOUTC overshoots to 2.3 V and VOUT to 1.4 V near the end of the ramp before both settle by 16 us (waveforms of this bench, read in a run with the nodes written out). The ADC must not read VOUT before ready.

Noise
-----

The noise bench integrates the output noise of the whole circuit from 1 Hz to 10 kHz at tt: 89.5 uV rms, 0.030 C rms. This is an estimate from .noise. ``benches/blocks/rnoise.sp`` checks that rppd makes thermal noise in .noise (6.59 nV/rtHz for one unit, equal to 4kTR).

Open items
----------

The Python model, the sequencer, the drawn core, the sample bench, the VDDA detector on ACK and the planted faults are not built. ``signoff/pending`` lists them. The corner crossings of the whole circuit (ss at 2.5 V and -40 C is a sign-off corner, but ff at 2.5 V and 125 C, sf at 125 C and fs at -40 C with 3.6 V are not) were run for the op-amp, bias and level shifter blocks only. The bias block's start-up latch has one state it does not rule out, the latch set while the core is dead, which only leakage or coupling can reach and every disable clears.
