DOGTS design note
=================

DOGTS forces the delta Vbe of a 1:8 npn13G2 pair across R1 and copies the resulting PTAT current into R2, so the output is (R2/R1) times delta Vbe, 3.0 mV/K, buffered into the ADC's 10 pF. The core (the npn array, R1, R2, Re and the forcing amplifier) is drawn, and sign-off simulates its extracted netlist with the other blocks as schematics. Every figure below names the run that made it and says whether the core was extracted. Runs under ``scripts/spice_run.py`` are design runs outside sign-off on the schematic; ``signoff run`` figures come from ``signoff/dogts.toml`` (core extracted), ``signoff/dogts_core.toml`` (core extracted, alone) and ``signoff/dogts_crossings.toml`` (schematic).

Blocks and currents
-------------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current at tt, 3.0 V, 27 C (run)
   * - dogts_bias
     - cascoded beta-multiplier, rppd 145 kohm, start-up without a latch, sinks of 1 uA (forcing amplifier), 2 uA (buffer), 1 uA (mirror) and 0.25 uA
     - 7.1 uA in its own branches (``benches/blocks/bias.sp``)
   * - dogts_core
     - Q1, eight Q2, R1 (4 rppd + 4 rsil), R2 (69 rppd units), Re (6 units), forcing amplifier; drawn
     - 2 x 5.0 uA in the npn branches (``scripts/op_report.py``)
   * - dogts_mirror
     - VG diode (25/10 um PMOS) and its 10/10 um NMOS transconductor, three 25/10 um PMOS sources with 25/4 um cascodes, wide-swing cascode diode, core start-up (cascoded copy and injector into Q1), power-down switches
     - 5.0 uA into R2 and 5.0 uA in the diode, 1 uA cascode bias, 0.25 uA start-up reference (``scripts/op_report.py``)
   * - dogts_opamp (x2)
     - PMOS-input two-stage Miller op-amp, Cc 5.4 pF cap_cmim, Rz 31 kohm rppd
     - 13 times its bias sink: 13.0 uA in the forcing amplifier (1 uA, ``scripts/op_report.py``), 26 uA in the buffer (2 uA)
   * - dogts_quiet
     - the input pairs' well rails, each VDDA through 12.8 Mohm of rhigh with 4.5 pF of cap_cmim, a delayed bypass and a ramp clamp
     - leakage only
   * - dogts_vdet
     - VDDA detector with its own 1:8 npn13G2 pair and rhigh ratios, hysteresis, ACK gate on VDDD
     - about 6.6 uA (``benches/vdet.sp``, ``idd_on_ua``, less the macro without it)
   * - dogts_lshift
     - VDDD to VDDA shifter with ACK and HOLD, VDDD-absent detector
     - leakage only
   * - dogts_top
     - instances, VOUT hold NMOS on VDDD, estimated wire loads on the nets outside the core
     -

The supply current at tt is 73.7 uA (``signoff run``, settle bench, ``idd_ua``, core extracted). It is 53.3 uA at ss_cold and 113.9 uA at ff_hot (same run).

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

On the whole circuit the temp bench gives (``signoff run signoff/dogts.toml``, core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - slope (mV/C)
     - residual (C)
     - untrimmed error (C)
   * - tt
     - 2.998
     - 0.071
     - 0.79
   * - ss_cold
     - 2.989
     - 0.050 (not a row)
     - 1.42
   * - ff_hot
     - 3.009
     - 0.092 (not a row)
     - 0.39

Each point of the temp bench starts from zero, ramps VDDD and VDDA in 1 and 2 us with the macro disabled, enables it at 4 us and reads the output 12 us later, as a user would enable it. The output moves by at most 3 uV between 10 and 12 us after the enable at any point of the three corners, and 4 uV at the three crossings of the temp bench (``drift_mv``, ``signoff run``, core extracted at the corners, schematic at the crossings). The previous landing read 40 us after an enable at 10 us; the shorter run takes a third of the time. At 12 us the quiet rails' bypass (Supply rejection) still holds the wells on VDDA; when it opens, 20 to 30 us after the enable, the output moved by up to 11 uV (0.004 C) at 125 C (mismatch deck at ff_hot, sample 20, core extracted, run to 60 us by hand with ngspice, on the circuit before the buffer's bias was doubled and the rails resized; not run again). Its largest step is 50 ns, the step that ran at every corner and crossing (Design failures, Self-heating NaN at the enable). The datasheet's curve ``doc/plots/datasheet_vout.png`` comes from the same run.

Operating points
----------------

``scripts/op_report.py`` writes every MOS device's current, VGS, VDS, VDsat, margin and gm/Id, enabled and disabled, to ``doc/operating_points/CORNER.csv`` (generated files, schematic). The operating point is ngspice's transient op of 40 us at full supply, with 1 Tohm from every node to ground. Its last run predates the bias block's new start-up and cascode biases, the buffer's doubled bias and the resized rails (``doc/signoff_runs.rst``), and it was not run again, so its buffer and bias-block devices are out of date there: the buffer now carries twice the currents of the forcing amplifier. Selected devices of the forcing loop at tt, 3.0 V, 27 C:

.. list-table::
   :header-rows: 1

   * - Device
     - Id (uA)
     - gm/Id (1/V)
     - VDS - VDsat (V)
   * - forcing pair xcore.xamp.xp1a/xp2a (one half of each side)
     - 0.50
     - 25.8
     - 0.99 / 1.12
   * - mirror sources xmir.xpa/xpb/xpo
     - 4.98
     - 4.97
     - 0.30
   * - mirror cascodes xmir.xca/xco
     - 4.98
     - 7.5
     - 1.36 / 1.32
   * - second stage xcore.xamp.xn6
     - 10.0
     - 15.9
     - 1.83
   * - forcing amplifier's tail xpt1
     - 1.00 per unit
     - 6.25
     - 0.88

VA and VB sit at 0.865 V, VG at 1.96 V and VOUTC at 0.900 V. The tightest margins are at the crossings. At ss_cold the mirror sources keep 0.24 V, and at sf, 2.5 V, 125 C the R2 cascode keeps 0.26 V with VOUTC at 1.19 V.

At 125 C the forcing pair keeps its VSD, because Re lifts the common mode (review finding 3). At sf, 2.5 V, 125 C the pair's VSD is 0.79 and 0.97 V (margins 0.66 and 0.83 V), and at ff_hot 1.11 and 1.29 V. In the detector the pair's one side (xdet.xp2) sits in triode while VDDA is above the trip, because the comparator has decided.

Gate stress: at ff_hot, 31 of the 167 devices see more than 3.3 V on the gate, enabled or disabled. They are power-down, level-shifter, start-up and detector switches, and the detector's ``good`` inverter and the ACK gate's input from it. Every one has L of at least 0.6 um (NMOS) or 0.5 um (PMOS), as the Process Specification (sections 2.4 and 2.5) asks for gates on the full supply, and every one is an hv device. They still see up to 3.6 V, which the supply range requires, and 48 devices see more than 3.3 V from drain to source. The kit's own model flags 3.0 V.

Op-amp poles and zeros
----------------------

``benches/blocks/opamp_poles.sp`` reads the small-signal values of the buffer at its operating point, biased at 2 uA from ib2 as in dogts_top, and derives the poles (schematic, ``scripts/spice_run.py`` at each corner). Each side of the input pair and each level of the load is two parallel halves, which the bench sums:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - gm1 / gm6 (uS)
     - 47.3 / 249
     - 45.5 / 231
     - 52.5 / 270
   * - Cc (pF) / Rz (kohm)
     - 5.41 / 31.4
     - 5.95 / 34.2
     - 4.87 / 28.9
   * - C1 / CL (pF)
     - 0.19 / 12.4
     - 0.19 / 12.4
     - 0.18 / 12.5
   * - gm1/(2 pi Cc) (MHz)
     - 1.39
     - 1.22
     - 1.72
   * - p1 (Hz)
     - 11.2
     - 9.3
     - 18.7
   * - p2 (MHz)
     - 3.05
     - 2.82
     - 3.26
   * - left-half-plane zero (MHz)
     - 1.07
     - 0.89
     - 1.30
   * - Rz pole (MHz)
     - 27
     - 24
     - 30
   * - mirror doublet, pole / zero (MHz)
     - 0.92 / 1.84
     - 1.03 / 2.05
     - 0.76 / 1.52

The buffer runs at twice the forcing amplifier's current (ADC sample, below), so gm1 and gm6 are nearly twice what they are in the forcing loop. Rz is well above (1 + CL/Cc)/gm6 (13 kohm at tt), which puts the zero at a third of p2, where it cancels much of the phase of p2 and the doublet. At the measured crossing of 934 kHz (tt, buffer loop bench) these give -17 degrees from p2, +41 from the zero, -2 from the Rz pole and -19 from the doublet, so about 93 degrees of margin. The loop bench measures 77 degrees. The estimate leaves out the input pole of the 170 kohm R2 with the pair's gate capacitance, which matters more at the higher crossing.

The nulling resistor sets the margin. ``scripts/rz_sweep.py`` runs the buffer loop bench with Rz written as 0 to 24 rppd units, and open, at ss_cold and at tt and -40 C (schematic, ``doc/rz_sweep.csv``, ``doc/plots/rz_margin.png``). With the buffer at 2 uA the margin rises from 35.3 and 32.4 degrees with no Rz to 81.3 and 77.2 degrees at the chosen 12 units, and it passes 55 degrees near 5 units at ss_cold and 6 units at tt, -40 C. With Rz open, Cc hangs on one unit and the bench's operating point lands somewhere in an oscillation, so the margin it reads is meaningless: 27.0 degrees at ss_cold and a crossing it places at 378 degrees at tt, -40 C. That case is the planted fault ``rz_open``.

Loops
-----

Both loops are measured by Tian's method at the operating point, with the load of the product, from a 40 us transient op at 20 ns steps for the forcing loop and 10 ns for the buffer (``signoff run``, forcing amplifier extracted with the core, buffer schematic). The curves are in the datasheet's ``doc/plots/datasheet_loops.png``, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - forcing PM (deg)
     - forcing crossing (kHz)
     - buffer PM (deg)
     - buffer crossing (kHz)
   * - tt
     - 71.5
     - 211
     - 77.0
     - 933
   * - ss_cold
     - 73.6
     - 185
     - 81.3
     - 875
   * - ff_hot
     - 65.8
     - 268
     - 72.2
     - 1039

The forcing loop includes the positive feedback through Q1. The forcing amplifier drives the transconductor's 100 um2 gate, and the loop carries the transconductor's gain over the diode's (1.10 to 1.20) and the pole at VG near 1.2 MHz (Supply rejection). The extracted core adds about 180 fF to VA and VB, of which about 130 fF each is the input pair's gate area that the kit's Magic extraction counts again as poly over NWell. The buffer runs at twice the forcing amplifier's bias (ADC sample), so its gm1 and gm6 are nearly twice as large, its crossing lies near 1 MHz, and the zero of its nulling resistor keeps its margin above the forcing loop's (Op-amp poles and zeros).

Supply rejection
----------------

The first landings held the output against the supply only at DC (0.036 mV from 2.5 to 3.6 V). At frequency the output followed VDDA: from VDDA to VOUT we measured -12 dB at 10 kHz, +11 dB near 280 kHz and 0 dB at 1 MHz at tt, and 50 mV of ripple at 1 MHz moved the mean of the sampled output by -1.8 mV (``benches/psrr.sp``, ``signoff sim`` at tt on the previous landing, core extracted). Two paths were responsible.

The first was VG. The mirror's sources have their sources on VDDA, so their current follows VDDA minus VG. The forcing amplifier's second stage is an NMOS with Miller feedback, so above the amplifier's dominant pole it holds VG against VSS through about 1/gm6, and only the forcing loop's gain (crossing near 200 kHz) kept the current still. We now refer VG to VDDA. The forcing amplifier drives the gate (VCTL) of a 10/10 um NMOS transconductor whose drain is VG, the gate and drain of a 25/10 um PMOS diode matched to the three sources. VG then sits one VSG below VDDA whatever VDDA does, and the sources copy the diode's current. A higher amplifier output now means more current, so the amplifier's inputs are swapped (VA on +). The op-amp cell is unchanged apart from its well pin.

The transconductor and the diode scale the forcing loop's gain by gm_t/gm_d and add a pole at VG, gm_d over the capacitance of the four PMOS gates and the transconductor's drain. At tt gm_d is 24.8 uS (gm/Id 4.98 at 4.98 uA) and the pole lies at 1.19 MHz, so the node carries about 3.3 pF. The transfer from VCTL to VG with the loop opened gives a DC ratio of 1.17, 1.10 and 1.20 and a pole at 1.19, 1.16 and 1.19 MHz at tt, ss_cold and ff_hot (a scratch copy of ``benches/loop_force.sp`` that reads VG, run with ``scripts/spice_run.py``, schematic), about six times the loop's crossing. A 10/2 um transconductor would have doubled it and left about 50 degrees at ff_hot, so the transconductor is long.

The second path was the input pairs' n-wells. In weak inversion most of a pair device's gate capacitance is to its well, about 1.8 pF an input. With the wells on VDDA that capacitance injects the supply into VOUTC, which sits on R2 (180 kohm), and into VA and VB. Driven alone, each well reaches VOUT at about -34 dB at 10 kHz and -14 dB at 100 kHz, with opposite signs for the two amplifiers (``benches/blocks/psrr_paths.sp``, ``make ripple``, schematic). dogts_quiet therefore puts each pair's well on its own rail, VDDA through 12.8 Mohm of rhigh with 4.5 pF of cap_cmim (2.4 kHz; 1.5 kHz at ss_cold and 4.6 kHz at ff_hot). The rails carry only leakage, so at DC they are VDDA (at most about 60 mV below it, 4.5 nA through 12.8 Mohm at ff_hot), and neither loop moves at DC. Each pair has a rail of its own because a sample's kick on VOUT reaches the buffer's rail through the pair's inverting half, and on a shared rail it reached VA and VB too. The two rails are equal, so the two wells' paths partly cancel at low frequency, but each rail's filter alone takes about 12 dB off its path at 10 kHz.

A rail that only has the RC would be slow. The amplifiers' start lifts a rail by up to 0.2 V, and the output moves by about 2 mV per volt of well while it returns. A bypass PMOS therefore holds each rail on VDDA while disabled and for 20 to 30 us after ENH rises, through a 5.6 Mohm and 1.9 pF delay (about 11 us) that an NMOS clears at once on a disable. On a supply step with the bypass open, a PMOS diode holds each rail within about 0.9 V of VDDA. On a slower ramp with EN high (100 us and more) the delay node follows ENH, the bypass stays open and the wells lag. The pairs' sources then run ahead of their wells, at most what the tails deliver, and the output is within 0.065 mV of its final value 20 us after a 100 us ramp ends (row ramp_recovery). On a 1 us ramp the delay node lags and the bypass holds. Over the 10 us, 1 us and 100 us ramps the buffer's source runs at most 0.23 to 0.28 V ahead of its well (startup bench, ``well_forward_mv``, ``signoff run``, core extracted).

The rails are sized for area. At a fixed corner a rail's area is smallest where its rhigh and its cap_cmim take about the same area: with rhigh at about 261 um2 a Mohm (a serpentine of 0.5 um stripes at a 0.68 um pitch, with its heads) the rail takes 8,700 um2 at 5.5 Mohm, 6,650 at 10, 6,510 at the chosen 12.8 and 7,610 at 22 Mohm, and the minimum is flat. Each rail is nine 1.43 Mohm serpentines (0.5/53 um, 8 bends) and a 55 x 55 um cap_cmim, 6,510 um2 in all, and the bypass delay six 0.94 Mohm serpentines with a 36 x 36 um cap_cmim, about 2,900 um2. The rails and delay need about 15,900 um2 (8,200 of rhigh, 7,700 of capacitor with its Metal5 enclosure) against about 19,500 before, and about half the capacitor. The old 82 x 82 um capacitors also broke the kit's MIM.g rule (at most 5,625 um2 a device), which the kit's DRC showed on a test cell. A rhigh serpentine drawn under its cap_cmim passed the kit's DRC on its device layers, which would bring the rails and delay to about 8,200 um2; that arrangement's wiring and extraction are not checked. The areas come from the kit's PCell outlines in KLayout; the rails are not drawn yet. A higher corner would save more, but at 100 kHz the wells' path is -14 dB and the row holds by about 10 dB, so the corner stays.

The rejection at VOUT (``benches/psrr.sp``, small signal at the operating point, and a transient with 50 mV at 1 MHz on the 10 pF behind 500 ohm; ``signoff run``, core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz (dB)
     - 100 kHz (dB)
     - 1 MHz (dB)
     - 10 MHz (dB)
     - worst (dB, at kHz)
     - ripple on 10 pF, 50 mV at 1 MHz (mV pp)
     - mean shift (uV)
   * - tt
     - 72.0
     - 52.7
     - 35.5
     - 46.5
     - 31.5 at 562
     - 1.67
     - -5.1
   * - ss_cold
     - 70.3
     - 50.2
     - 36.8
     - 45.7
     - 31.9 at 501
     - 1.45
     - -7.5
   * - ff_hot
     - 69.5
     - 50.4
     - 34.5
     - 47.0
     - 31.3 at 631
     - 1.89
     - -11.0

The rows ask for 40 dB at 10 and 100 kHz, 20 dB at 1 and 10 MHz and a shift under 0.4 mV. Before the cure the same bench read a gain from VDDA to VOUT of about -12 dB at 10 kHz and +11 dB near 280 kHz, and a shift of -1.8 mV, at tt (schematic).

The worst point lies between the rows' frequencies, near 500 to 630 kHz, where the buffer's loop gain has fallen and the rails' filters have not yet taken over. 50 mV of ripple at 1 MHz leaves at most 1.9 mV peak to peak on the 10 pF and moves its mean by at most 11 uV. ``make ripple`` puts the same ripple at 10 kHz, 100 kHz, 1 MHz and 10 MHz on VDDA at the three corners (``doc/ripple_sweep.csv``, schematic); its last run predates the buffer's doubled bias and the resized rails (``doc/signoff_runs.rst``), so its figures describe that circuit, and the datasheet does not print them. The datasheet plots the rejection against frequency.

Start-up and settling
---------------------

The bias block has its own start-up, which injects into the multiplier until a copy of the running bias cuts it (below, The macro in an integrator's simulation). It is not latched, so a dip that kills the bias re-arms it (``benches/blocks/brownout.sp``, below).

The core start-up in the mirror compares a cascoded copy of the PTAT sources, a quarter of one source, with the 0.25 uA ``isu`` reference from the bias block. The copy's cascode sits on VCASP like the three branches, so the copy carries current only when the branches do. While the copy is the smaller, ``isu`` stays low and a 1/10 um PMOS whose gate is ``isu`` injects 12 to 25 uA into Q1 (ss_cold to ff at 3.6 V and -40 C). VA then sits hundreds of millivolts above VB, and the forcing amplifier raises VCTL at its own slew rate, so that the transconductor pulls VG down until the branches carry current. As ``isu`` rises the injection fades out, near a fifth of the nominal current, and once the loop has settled the injector's VSG is a few tens of millivolts (1.7 fA at tt).

Nothing pulls VG or VCTL from outside while enabled. The first cut pulled VG, and its fast fall kicked the forcing amplifier's first stage through Cc, which left the loop crawling towards its operating point at ss_cold (``doc/failures.rst``). Nor is the release latched: the injection always pushes the loop towards more current, and with it on, the loop's only equilibrium lies above the release point, so no state holds the start-up half released.

The settle bench enables the macro at 1 us from three disabled states: ngspice's ordinary operating point, its transient operating point, and a disabled state reached by a transient (enabled for 59 us, then 200 us at rest, in the run from the ordinary operating point; the run from the transient one ends at 60 us, since its state at rest would be the same). Each runs with the ADC's switch closed (10 pF behind 500 ohm) and open (a kit NMOS with its gate at VSS). No node carries a shunt (below, Disabled operating point). The output is within 0.4 mV of its final value after (``signoff run``, core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - ordinary op, closed / open (us)
     - transient op, closed / open (us)
     - after rest, closed / open (us)
   * - tt
     - 5.72 / 5.74
     - 5.68 / 5.69
     - 5.68 / 5.70
   * - ss_cold
     - 7.33 / 7.35
     - 6.85 / 6.85
     - 6.92 / 6.92
   * - ff_hot
     - 5.65 / 5.66
     - 5.63 / 5.63
     - 5.65 / 5.65

At ss_cold the forcing amplifier raises VCTL from VSS at its slew rate, which sets the start. The 20 us row keeps 12.6 us of margin. VOUT rises up to 185 mV above its final value on the way (ff_hot; ``vout_max_enable_v`` of the same run, 0.996, 0.794 and 1.380 V at tt, ss_cold and ff_hot). At the crossings ff and fs, 3.6 V, -40 C the worst case settles after 5.2 us (``signoff run signoff/dogts_crossings.toml``, settle bench, schematic).

After a 10 us supply ramp with EN high, the output at 50 us is within 0.4 % of the ideal value at all three corners, with the ADC's switch closed or open (startup bench). On that ramp VOUTC peaks at most 93 mV above its final value, and VOUT is within 0.4 mV of its final value 13.1 to 14.6 us after the ramp starts (startup bench, ``voutc_peak_v`` and ``settle_us``, ``signoff run``, core extracted).

Brown-out: ``benches/blocks/brownout.sp`` drops VDDA to 0.2 V for 1 ms with EN held high, which takes down the bias and the core, and brings it back in 100 us and in 1 ms. At ss_cold and ff_hot VOUT is within 0.4 mV of its final value 6.9 and 2.2 us after a 100 us return ends, and before a 1 ms return ends (schematic, ``scripts/spice_run.py``; the previous landing gave 4 us before the core's npn13G2 carried self-heating, and with it that circuit's run stopped on 'timestep too small' at a core npn13G2 at 1.12 and 1.18 ms). While VDDA still rises, VOUT follows it, which the sequencer must wait out (design review, case 14).

Disabled operating point
------------------------

An integrator's top-level simulation starts from ngspice's ordinary operating point and carries no node shunts. In the disabled macro a node that sits between an off device on each side, one leading to VDDA and one to VSS, has only leakage to set it, and ngspice's gmin and source stepping failed on such a macro at tt, so the settle bench used to carry 10 Gohm on every node. We listed those nodes by solving the disabled macro with 10 Gohm and with 10 Tohm shunts at tt, ss_cold, ff_hot and at ff and fs, 3.6 V, -40 C, and taking every node that moved by more than 20 mV between the two (scratch decks, ``scripts/spice_run.py``, schematic). Each now has a switch to the rail of its off side, so that nothing conducts:

.. list-table::
   :header-rows: 1

   * - Block
     - Nodes
     - Held by
   * - dogts_opamp (both)
     - tail, load diode d1 (and the load stack's inner nodes through it)
     - NMOS to VSS on the local inverted enable; the pair's gates are then at or above its source
   * - dogts_mirror
     - the three source-cascode nodes and the start-up copy's, the cascode bias VCASP
     - PMOS to VDDA on ENH
   * - dogts_mirror
     - VCTL
     - NMOS to VSS on ENHB
   * - dogts_bias
     - the PMOS mirror's and the NMOS cascode bias's source-cascode nodes, the cascode diode's inner node, the NMOS pair's drain, the start-up's sense node
     - PMOS to VDDA on ENH, NMOS to VSS on ENHB
   * - dogts_vdet
     - comparator tail and mirror, the pull-down limit's diode
     - NMOS to VSS on ENHB
   * - dogts_quiet
     - both rails, the delay node
     - bypass PMOS to VDDA, NMOS to VSS

VA and VB (with R1's inner nodes and the npn13G2's internal nodes) have no switch. Q1 and Q2 are diodes to VSS that carry the off cascodes' leakage, and they hold VA and VB between 2 mV (ss_cold) and 0.52 V (ff, -40 C). Switches to VSS there held the npn13G2 at exactly zero current, and the self-heating of the core's devices then stalled a 1 us supply ramp at fs, 3.6 V, -40 C. Afterwards the shunts' value still moved the bias block's node pb and the two inner nodes of the mirror's cascode diode, which sit between devices that both lead to VDDA, and at ff_hot the bias start-up's two stack nodes, which sit between two nodes held at VSS and are lifted by their own well's leakage to about 1 V. Their neighbours agree, so they have one solution, and we left them as they are. That comparison was made before the bias start-up lost its latch and was not made again. Without shunts the ordinary operating point of the disabled macro converges by dynamic gmin stepping, without the transient fallback, at the three corners and at ff and fs, 3.6 V, -40 C (settle bench, logs of ``signoff run`` of both configurations). The disabled current stays at 33.3 nA at most (ff_hot; 1.7 nA at tt) (row disabled_current, ``signoff run``).

The macro in an integrator's simulation
---------------------------------------

An integrator runs the macro inside a radio's top level, from ngspice's ordinary operating point, with ngspice's own options and without node shunts. With EN tied high that operating point did not converge on the previous landing: the first Newton iteration ended in NaN, gmin stepping and source stepping failed, and ngspice's last rung, a 1 us transient, started from the NaN state and stopped. Three things in the circuit made the stepping fail, and we found each by lowering a conductance from every node to VSS in small steps and watching which nodes ran away (``doc/failures.rst``).

* The bias start-up's latch is a regenerative loop, and it folded as the gmin fell (tt). The start-up now has no latch. A copy of the running bias (2 uA at the nominal point) pulls the node ``sense`` up against 2.7 Mohm of rhigh switched to VSS, and ``start``, a NOR of ``sense`` and ENHB, drives the two injectors into the multiplier. Until the copy carries about a third of its current, the multiplier is pulled on. ``sense`` rests at VSS while disabled, so the start-up fires at the enable edge. The weak side of the comparison pulls towards VSS, as a gmin does, so the stepping only holds the start-up on longer. Once released, ``start`` sits at VSS and the injectors leak femtoamps (``benches/blocks/bias.sp``, ``i_inject_na``). The copy's 1.1 uA flows at all times.
* The multiplier's two cascode biases ran at 0.5 uA, which a gmin of 1.6e-8 S starved at ss_cold, so the multiplier's NMOS cascode stayed off while the start-up had already let go. They now run at 2 uA (3 uA more in all).
* Under the gmin, the level shifter's buffered enable sagged to 0.77 V at ss and -40 C, and its cross-coupled latch settled disabled. The pull-down that sets the shifter now takes EN itself.

Each change costs supply current (the bias block draws 7.1 uA at tt against 3.0 uA before) but no accuracy: the reference current changes by 0.14 % and the start-up settles 1.6 to 1.8 us after an enable instead of 1.3 us (``benches/blocks/bias.sp`` at tt, ss_cold and ff_hot, ``scripts/spice_run.py``, schematic). After a 1 ms dip to 0.2 V with EN high, VOUT is within 0.4 mV of its final value 6.9 us (ss_cold) and 2.2 us (ff_hot) after a 100 us return ends, and before a 1 ms return ends (``benches/blocks/brownout.sp``, schematic, ``scripts/spice_run.py``).

``benches/op_enabled.sp`` runs ngspice's ordinary operating point of the enabled macro with ngspice's default options, 10 pF behind 500 ohm and no shunts, and then a 40 us transient operating point with the benches' options as the reference. Row op_enabled holds VOUT within 0.4 mV of the reference and row op_enabled_current the VDDA current within 2 %. At tt and ff_hot the operating point converges by dynamic gmin stepping, with VOUT within 0.02 mV and the current within 0.03 % (each run's log, ``signoff run``, core extracted), and both rows are met at the eight crossings (``signoff/dogts_crossings.toml``, schematic). At ss_cold it does not converge, so sign-off keeps no value of either row, and both stand in ``signoff/pending``.

There the stepping fails on a smooth path. It stops at 7.17e-8 S after the npn13G2's self-heating limiter has reported a NaN ('The temperature limiting function received NaN'), while the operating points with 8e-8 and 6.5e-8 S, reached by the stepping with those values as its target, both exist and differ by less than 0.1 V. Where it fails has moved with changes that leave the circuit's function alone: during this work a netlist that differed only in the start-up's node and device names failed at ss_cold on the schematic, and the quiet rails' resistor split and the start-up's enable gate each moved the extracted run at ss_cold between converging, ending in ngspice's 1 us transient fallback with the supply current 41 % off, and failing. With the core's self-heating off in a scratch copy of the schematic, the stepping still stopped once on a smooth path at ss_cold. We found no further circuit cause. An integrator who needs an operating point with the sensor on (for an .op, .ac or .noise) should take it from a transient: ``optran 0 0 0 10n 40u 0`` before the analysis. ``benches/op_transient.sp`` does exactly that and runs 20 us of transient after it, and row op_transient_settled (VOUT moves less than 0.4 mV) holds at every corner and crossing. Our psrr, loop and noise benches take their operating points the same way. The datasheet gives the settings.

With VDDA at 0 V and VDDD up, as at the first point of a transient that ramps VDDA from zero, ``benches/op_unpowered.sp`` runs the ordinary operating point with EN low and high. VDDD draws under 1 nA (row unpowered_vddd_current at the three corners). At sf and ff, 3.6 V and -40 C the operating point does not converge (``signoff/dogts_crossings.toml``, row crossing_unpowered_vddd_current, in ``signoff/pending``). There the first iteration ends in NaN at the node EN although no device is biased (the core's self-heating was off in that test), and dynamic gmin stepping stops at 5.3e-6 S while the solutions at 5.2e-6 and 5.34e-6 S, reached directly, both exist and differ by less than 60 mV, so the circuit's own path has no fold there. Without the detector block the same operating point converges at the first iteration, but removing any one of its parts does not help, so we found no circuit cause. A transient operating point (``optran 0 0 0 10n 10u 0``) converges there.

VDDA detector
-------------

dogts_vdet gates ACK. Two npn13G2 branches (1 and 8 devices) hang from VDDA through Ra, with Rp across each diode and Re below VB. VB crosses VA where (Ra/Re) delta Vbe + (1 + Ra/Rp) Vbe equals VDDA, a scaled bandgap near 2.17 V. All its resistors are rhigh, so only ratios count, and the rising trip stays near 2.175 V over corners and temperature. A ninth Re unit, shorted while VDDA reads low, gives about 100 mV of hysteresis. The detector's reference is its own, because a reference taken from VA or VOUTC reads 0 V while the core is off or collapsing. A PMOS pair compares the branches, and its output pulls the node ``low`` down against 4 Mohm to ENH, with the pull-down limited so that ``low`` stays high where the comparator cannot work yet. ACK is a NAND of the shifted-down ENH and ``good`` on VDDD. The detector draws about 6.6 uA at tt and leakage only while disabled. It does not hold the analog side disabled below its trip, because the core's own start-up recovers after a dip.

On an enable with VDDA up, ACK follows ENH within nanoseconds (3.6 ns at the worst crossing, ``signoff/dogts_crossings.toml``), and if VDDA is below the trip the detector pulls ACK down again once it has woken, 0.24 to 1.5 us later (``benches/blocks/vdet_trip.sp``, ``wake_1v9_us`` and ``wake_1v2_us``). The sequencer needs 25.6 us of unbroken ACK, so such a pulse only restarts its count.

The detector alone holds ACK below 0.1 V while VDDA rises to 1.7 V in 200 us (``signoff/dogts_crossings.toml``, row vdet_block_low_supply), and in the vdet bench's 1 ms ramp of the whole macro ACK rises only at the trip. With VDDD and EN up the whole macro does not hold ACK low on every ramp: in the cosim bench's 100 us ramp with req already high, ACK pulses high at VDDA 0.74 V at ss_cold (``vdda_ack_first_v``, ``signoff run``, core extracted), so on a VDDA ramp from 0 V ACK can pulse high while VDDA is below 1.7 V, and ACK is no power-good signal. No run of ours gives the ramp times on which these pulses stop. Logic reads it through dogts_seq's count, which restarts at each rise of ACK, so ready still waits the whole count after the last rise.

The window below the trip is set by the lowest VDDA at which VOUT stays within 1 C (3 mV) of its 2.5 V value: 1.74 V at ff_hot, 1.71 V at sf and ss 125 C, and below 1.6 V elsewhere (``benches/blocks/vdet_window.sp``, schematic). Trip points (schematic, ``benches/blocks/vdet_trip.sp`` on a 2 mV/us ramp, ``scripts/spice_run.py``):

.. list-table::
   :header-rows: 1

   * - Corner
     - rising trip (V)
     - falling trip (V)
     - hysteresis (mV)
     - window low end (V)
   * - tt, 27 C
     - 2.175
     - 2.080
     - 95
     - below 1.5
   * - ss, wcs, -40 C
     - 2.181
     - 2.095
     - 86
     - 1.596
   * - ff, bcs, 125 C
     - 2.165
     - 2.063
     - 102
     - 1.736
   * - sf, 125 C
     - 2.171
     - 2.061
     - 110
     - 1.709
   * - ss, wcs, 125 C
     - 2.187
     - 2.069
     - 118
     - 1.701
   * - fs, -40 C
     - 2.174
     - 2.092
     - 82
     - 1.580
   * - ff, bcs, -40 C
     - 2.170
     - 2.094
     - 76
     - below 1.5
   * - tt, wcs / bcs
     - 2.184 / 2.171
     - 2.084 / 2.082
     - 100 / 89
     - below 1.5

Over 30 mismatch samples at each sign-off corner (schematic, ``scripts/spice_run.py`` with seeds 1 to 30) the rising trip has a mean of 2.153 to 2.176 V with a sigma of 57 to 76 mV, and the falling trip 2.052 to 2.090 V with 53 to 71 mV. The kit's 10 % npn13G2 area mismatch is the largest part (47 mV sigma alone); the comparator adds about 29 mV. The worst 3 sigma points, both at ff_hot, are 2.38 V rising and 1.84 V falling, inside the window. In the whole circuit on a 1 ms ramp with two 20 us dips and a slow fall (``signoff run``, vdet bench) the trips are 2.168 to 2.183 V rising and 2.049 to 2.088 V falling, ACK stays below 1 uV in both dips, and VOUT is back within 0.4 mV 60 us after each dip.

ADC sample
----------

The sample bench closes a kit NMOS switch (20/0.5 um) onto 10 pF held at 0 V, 40 us after the enable. VOUT dips to 0.10 to 0.17 V and overshoots by up to 0.22 V on the way back, and the sampled voltage is within 0.4 mV of its final value 2.24 to 2.49 us after the switch closes, the longest at tt (``signoff run``, row acquisition, core extracted). A sample held at 1.3 V takes 0.84 to 1.19 us (``acquisition_high_us``). The ADC must allow this acquisition time.

The recovery is slew-limited: the sample pulls VOUT down, the buffer's output stage recharges the 10 pF and its tail slews Cc, and the kick also reaches the buffer's well rail (0.15 to 0.30 V, ``well_kick_mv``). The buffer's bias sink is therefore 2 uA, twice the forcing amplifier's, which doubles its tail and output stage.

Mismatch on transistors
-----------------------

The mismatch bench reads the whole circuit at -40, 27 and 125 C with one draw of the kit's mismatch, enabled after the supply is up, and computes the error after the firmware's gain trim at 27 C and the untrimmed error at 27 C (``dogts.measure``). Over 30 samples at each corner (``signoff run``, core extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - trimmed error, worst sample (C)
     - trimmed error, mean / sigma (C)
     - untrimmed error at 27 C, sigma (C)
   * - tt
     - -0.97
     - 0.16 / 0.41
     - 12.7
   * - ss_cold
     - -1.22
     - -0.02 / 0.45
     - 12.7
   * - ff_hot
     - 0.95
     - 0.44 / 0.33
     - 12.7

The trimmed error stays within the specification's 3 C in every sample. The untrimmed error comes from the kit's 10 % npn13G2 area mismatch and is PTAT, so the trim removes it, but it leaves the stretch row (10 C, 3 sigma) out of reach with nine devices (38.6 C, 3 sigma, at 27 C alone at ss_cold; 50.5 C over the range from the model at tt).

Power-down
----------

``benches/blocks/powerdown.sp`` holds a dogts_top disabled and powers a second one up from 0 V with EN high, both from zero. Disabled, the macro draws 2.2 nA from VDDA at tt, 1.7 nA at ss_cold and 29 nA at ff_hot (average from 40 to 60 us), and VOUT stays within 4 uV of VSS. On the 10 us supply ramp the core start-up releases at 6.4, 8.4 and 4.8 us (tt, ss_cold, ff_hot), and the output settles to the same value as in the settle bench (schematic, ``scripts/spice_run.py``). Those figures come from a run before the bias block and the rails changed and were not run again. The vdet bench gives 1.3 to 33.3 nA disabled on the present circuit (``signoff run``, row disabled_current, core extracted).

Noise
-----

The noise bench integrates the output noise of the whole circuit from 1 Hz to 10 kHz at tt: 91 uV, 0.030 C rms (``signoff run``, core extracted). This is an estimate from .noise. ``benches/blocks/rnoise.sp`` checks that rppd makes thermal noise in .noise (6.59 nV/rtHz for one unit, equal to 4kTR).

Drawn core
----------

The core is drawn by ``scripts/layout_core.py`` (``make layout``), a gdstk script that writes ``build/gds/dogts_core.gds``. The MOS devices, the rppd and rsil resistors and Cc come from the kit's KLayout PCells, which ``scripts/layout_pcells.py`` writes one GDS a device, and the npn13G2 is the kit's own cell. Every wire is drawn at explicit coordinates. The origin and orientation of each cell or row is written once, and the wiring takes its pins from the placed cells. The core is 174 x 173.5 um (30,189 um2, ``dogts_core.area_um2``). ``doc/plots/layout_core.png`` shows it.

The left column holds, from the bottom, the VDDA bus beside the VSS ring, the PMOS half of the forcing amplifier (the bias row in an NWell on VDDA, then the input pair in an NWell of its own, which is the pin ``vquiet`` for the quiet rail), the NMOS half in a p+ ring (load stacks, second stage, enable inverter and clamp) and the resistor array in its p+ frame. The right column holds Cc (cap_cmim, 60 x 60 um), Rz above it and the npn13G2 array at the top. VA runs down between the columns on Metal4 and VB down through the resistor array on Metal3.

Matching:

* npn13G2: 5 x 5 cells at 9.0 x 9.4 um pitch. Q1 is the centre cell and Q2 the eight around it, so both have their centroid at the centre. The 16 outer cells are dummies with every terminal on VSS. Contacted p+ strips run between the rows, because the cells' own p+ rings have no contacts and Q1 would otherwise lie 22 um from a contacted tie.
* R1, R2 and Re: one 2 x 20 um rppd unit in 3 rows of 31 slots, assigned point-symmetrically about the centre slot so that every resistor has its centroid there. The middle row holds R1's four units with the four rsil segments between them, and Re beside them. R2 takes the rest. The rows end in dummies.
* Input pair: each side is two 195/3.6 um halves in an ABBA row, with n+ well ties in the gaps. NMOS load: each level of both three-device stacks is two 6/10 um halves, so the stacks form an ABBA row too.

.. list-table:: Drawn core alone (``signoff run signoff/dogts_core.toml``, core extracted, rest schematic)
   :header-rows: 1

   * - Check
     - tt
     - ss_cold
     - ff_hot
   * - DRC (kit KLayout deck), LVS
     - 0 errors, match
     -
     -
   * - VOUTC slope, mV/C (2.88 to 3.12)
     - 2.998
     - 2.989
     - 3.009
   * - residual from the best-fit line, C
     - 0.073
     - 0.052
     - 0.095

The extraction is capacitance only. It gives 186 fF on va, 185 fF on vb, 17.8 fF on vctl, 0.9 fF on voutc and 316 fF on the pair's well ``vquiet``, 1371 fF in all (``dogts_core.wiring_fF``, ``signoff run``). About 130 fF each on va and vb is the input pair's gate area, counted again by the kit's Magic rules as poly over NWell. The extracted npn13G2 carry the kit's default self-heating (selft=1), and the schematic's now do too, so both views have the same devices.

We measure two of the kit's rules again with our own script, ``python3 -m dogts.layout_rules build/gds/dogts_core.gds``, which ``make test`` runs on the drawn core. It reads the GDS with KLayout's Python module, checks the layer numbers it uses against the kit's layer map, and prints one figure per rule and layer. For LU.b (SG13G2 Layout Rules, section 7.2) the N+ area is Activ that is not under pSD or nSD:block and lies outside NWell and PWell:block. A substrate tie is pSD Activ outside NWell that carries at least one contact. The script reports the largest distance from any point of the N+ area to the nearest tie as ``lub_max_um``, against the limit of 20 um, good to a few nanometres. ``lub_kit_max_um`` repeats the measurement with every pSD Activ in PWell taken as a tie, as the kit's deck counts the uncontacted ring of the npn13G2 cell. For the wide-metal rules (sections 5.16, 5.17 and 5.25) a wide line is what remains of a metal shape after it is shrunk and regrown by half the width limit, as in the kit's deck. Pairs of facing edges count when their joined parallel run is longer than the rule's run, and the script prints the smallest margin, the space less the required space, per layer and rule. Where a layer has no wide line it prints a plain line instead of a number. On the core, ``lub_max_um`` is 13.05 um and the M1.e and M2.e margins are 0.030 and 0.000 um (the supply buses sit exactly 0.24 um apart).

Our measurement is stricter than the kit's deck in three places. The deck flags an N+ shape only when all of it lies beyond 20 um of a tie, and it counts ties without contacts. With KLayout 0.30.12 it also passes two wide lines that face each other (two 2 um Metal2 lines 0.22 um apart), so a slip in the spacing of the supply buses would be caught by our script alone. The planted layout fault is therefore a slip that both see: the tie helper drawing the pSD implant on the well ties instead of the substrate ties.

Crossings
---------

``signoff/dogts_crossings.toml`` holds the whole circuit and the blocks at eight crossings: tt at 3.0 V and 27 C, ss, sf, fs and ff at 3.6 V and -40 C (VDDD 1.08 V, 1.32 V at ff), ff at 2.5 V and 125 C (bcs), and tt with wcs and with bcs passives, each bench at the crossings where a case once failed (schematic). Its run gives (``signoff run signoff/dogts_crossings.toml``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Crossing
   * - slope (mV/C)
     - 2.989 to 3.009
     - tt wcs / ff 3.6 V -40 C
   * - forcing phase margin (deg)
     - 65.9
     - ff 3.6 V -40 C
   * - distance from the final output 20 us after enable, worst initial state (mV); settling to 0.4 mV (us)
     - 0.0001; 5.2
     - fs / ff 3.6 V -40 C
   * - start-up ratio at 50 us
     - 0.998
     - ff 3.6 V -40 C
   * - detector in the whole circuit, rising trip on a 1 ms ramp (V)
     - 2.173
     - ff 3.6 V -40 C
   * - disabled supply current (nA)
     - 1.96
     - tt wcs
   * - VOUT from ngspice's default operating point, from a settled one (mV); current (%)
     - 0.019; 0.097
     - ff 2.5 V 125 C; ss 3.6 V -40 C
   * - VOUT over 20 us after a 40 us transient operating point (mV)
     - 0.0057
     - ff 2.5 V 125 C
   * - VDDD current with VDDA at 0 V (nA)
     - no operating point at sf and ff 3.6 V -40 C (pending)
     - 
   * - level shifter, EN to ACK rising (ns)
     - 3.6
     - ss 3.6 V -40 C
   * - detector alone, rising / falling trip on a 2 mV/us ramp (V)
     - 2.165 to 2.184 / 2.063 to 2.095
     - ff 2.5 V 125 C, tt wcs / ff 2.5 V 125 C, ss 3.6 V -40 C

``scripts/crossings.py`` runs every bench of the whole circuit and each block's shortest bench at seven crossings (``doc/crossings.csv``, schematic). Its last run predates the bias block's new start-up, the buffer's doubled bias and the resized rails (``doc/signoff_runs.rst``), so its figures, among them the supply rejection and the acquisition at the crossings, describe that circuit and are not repeated here.

Every case that failed once at a crossing is a row of ``signoff/dogts_crossings.toml`` (``doc/failures.rst`` gives the causes), and ``doc/signoff_runs.rst`` records the runs.

Model
-----

``dogts/model.py`` predicts the output from block runs. It writes

    VOUT(T) = R2(T) (m_o(T) I_B(T) - I_b(T)) + e_b(T)

    I_B(T) R1(T) = nf(T) kT/q ln(8 s(T) m_a(T)) - e_f(T)

where m_a and m_o are the mirror's branch A (into Q1) and output branch over branch B (into R1 and the eight npn), s is the pair's saturation-current mismatch, nf(T) = 1.018 (1 + 150 ppm/K (T - 27 C)) is the kit's emission coefficient, e_f is the forcing amplifier's input error VA - VB at its operating point (its output VCTL over its gain, less its offset), e_b is the buffer's output less its input, I_b is the buffer's input current (0.53 nA at 125 C, which R2 turns into 0.03 C), and R1 is the sum of its rppd and rsil parts, each with its own R(27 C), tc1 and tc2. The reading is T = k VOUT / 3.0 mV/K - 273.15 with the firmware's gain k = 3.0 mV/K x 300.15 K / VOUT(27 C).

The parameters come from one ngspice run of ``model_blocks.sp`` at the corner and mismatch sample that sign-off gives, through its models and cells (the core extracted). The deck holds every instance of dogts_top in dogts_top's own order (the level shifter, the detector, the bias, the core, the mirror, the buffer, the quiet rails, the hold switch) and nothing ahead of them that draws, so it draws exactly the mismatch of the whole circuit in the same sample. Only the nets between the blocks differ. The mirror's drains are held at the core's voltages by ideal followers, its transconductor is driven by the forcing amplifier inside the core, and each of its three branch currents is copied into the core. The pair, R1, R2 and the forcing amplifier therefore run in place at the loop's own currents, and the buffer follows VOUTC into the ADC's 10 pF. Each temperature (-40, 27 and 125 C) is a transient from zero, enabled at 4 us and read at 16 us like the mismatch bench and the temp bench, at steps of at most 25 ns (Design failures, Self-heating NaN at the enable). Because both amplifiers run in place at their own operating points, their input errors are read directly and need no separate gain. An earlier version read the gain from a 0.1 V step on the amplifiers' outputs, but a second start-up with the step in place stalled the extracted core's npn13G2 at the enable in one ff_hot sample, and a step within the same transient moved the input error by less than the settling drift (the fitted gain came out negative). Every figure is then carried over temperature as the quadratic through its three points, so a mirror ratio or an offset that moves with temperature reaches the trimmed error, while one that does not is removed by the trim. The reading error is evaluated from -40 to 125 C in 5 C steps (``trim_error_c``, ``raw_error_c``), and at -40 and 125 C alone (``trim_ends_c``).

The same command then runs ``benches/mismatch.sp`` on the whole circuit in the same sample and prints the transistors' trimmed and untrimmed error (``trimmed_error_c``, ``untrimmed_error_c``, rows mismatch_trimmed and mismatch_untrimmed) and the model's trimmed error less the transistors' at -40 and 125 C (``trim_difference_c``, row model_match, within 0.5 C in every sample). Both runs print the drawn threshold shift of the mirror's branch A source, which is drawn after the whole core, and the command fails if the two differ. In the sign-off run the two differ by at most 0.003 C in any of the 90 samples (ff_hot sample 12), and the sigma of the trimmed error over 30 samples is 0.407, 0.447 and 0.325 C from the model against 0.407, 0.447 and 0.325 C on transistors at tt, ss_cold and ff_hot (``signoff run``, model bench, core extracted). At -40 and 125 C the model's parameters are read at those very temperatures, so this comparison shows that the equations put the blocks together without a missing term; between the three temperatures the model interpolates, and row model_agreement compares it with the temp bench at 34 temperatures (tt, no mismatch).

The previous model took its fixtures one by one with their own draws and forced a fixed PTAT reference current into the core. Compared sample by sample with the draws aligned, that fixture current put the model 0.06 to 0.18 C above the transistors at 125 C, because delta Vbe over nf kT/q depends on the current in each device beyond the ideal law (six samples at tt, schematic, ``signoff sim`` of the model bench). The pair term alone reproduced the gap, with or without self-heating. Running the core at the mirror's own currents removed it. Holding the mirror ratios or the forcing amplifier's offset at their 27 C values moved the error at the ends by up to 0.57 and 0.22 C, so both stay temperature-dependent.

The kit's statistical library draws the rsil and rppd sheet resistances independently (4.67 % and 3.3 % sigma), while its bcs and wcs corners move both the same way, and sign-off's samples draw mismatch only. The model bench therefore runs the block deck once more with each sheet at its 3 sigma value, read from the kit's libraries, and prints each sheet's share and their root sum of squares (``trim_sheet_c``, ``raw_sheet_c``, at nominal only, added to no row):

.. list-table:: Share of each sheet at 3 sigma in the reading error (C), model bench without mismatch (``signoff run``, model bench, core extracted)
   :header-rows: 1

   * - Corner
     - rsil, after trim
     - rppd, after trim
     - both (root sum of squares), after trim
     - rsil, before trim
     - rppd, before trim
     - both, before trim
   * - tt
     - -0.76
     - 0.53
     - 0.92
     - -3.63
     - 2.44
     - 4.37
   * - ss_cold
     - -0.78
     - 0.54
     - 0.95
     - -3.75
     - 2.50
     - 4.51
   * - ff_hot
     - -0.73
     - 0.51
     - 0.89
     - -3.48
     - 2.37
     - 4.21

A 3 sigma rsil sheet moves the curvature correction of R1, and a 3 sigma rppd sheet moves R1 and R2 together; after the one-point trim each leaves under 0.8 C at the worst temperature. The shares are not added to any row, because sign-off's samples hold the sheets at their corner values.

The noise estimate takes the integrated noise from 1 Hz to 10 kHz of the forcing amplifier and the buffer (as followers), of the mirror's branches A and output with branch B held by a servo on VG as the forcing loop holds it, and adds the thermal noise of R1 and R2 and the shot noise of the pair. At tt without mismatch (``signoff run``, model bench, core extracted) it gives 84 uV (0.028 C rms), 87 and 81 uV at ss_cold and ff_hot, against 91 uV (0.030 C rms) from the noise bench on the whole circuit (same run). The same run prints R1's parts and R2 with their fitted tc1: rppd 155 ppm/K and rsil 3100 ppm/K at tt; the forcing amplifier's 4.2 uV times R2/R1 is most of it.

Sequencer
---------

``rtl/dogts_seq.sv`` enables the macro while firmware holds req high and raises ready SETTLE_CYCLES clock cycles (1024 by default, 25.6 us at 40 MHz) after the synchronised ACK. The flow times it at 40 MHz only, so its clock must be at most 40 MHz, and SETTLE_CYCLES times the clock period must be at least the specification's 20 us; at 200 MHz the default count would end 5.1 us after ACK, before VOUT has settled. req and ACK each pass two flops. A low req clears en, ready and the count at once, through the asynchronous clear of every flop, and the clear is released through the req synchroniser, so a low pulse shorter than a clock period restarts the whole sequence and a stopped clock can never leave en high. ACK low while req is high (a VDDA dip, or the detector's wake-up) clears ready and the count.

The count covers the settling of the settle bench (7.35 us at ss_cold) with margin, and it must be longer than the detector's wake-up: when EN rises below the trip, ACK pulses for up to 1.5 us (VDDA detector, above), and with 16 cycles at 40 MHz the bench saw ready rise at VDDA 1.9 V. It does not cover the rest of a slow supply ramp, because ACK rises at the detector's trip near 2.2 V while VDDA may still rise to 3.6 V. Firmware therefore raises req only once VDDA has finished rising, which the datasheet states, and the whole-circuit run below shows both cases.

``tests/seq/seq_bench.sv`` checks the RTL against a behavioural model of the macro (ACK after the level shifter's delay and only above the detector's trips, the wake-up pulse, dips) through normal enables, dropped and sub-period req pulses, a stopped clock, dips, both supply orders and rst_n, at SETTLE_CYCLES of 1024 and 64. ``tests/seq/seq_reset.sv`` checks that en and ready are never unknown from reset onwards with req and ACK at 0, 1, x or z. ``scripts/seq_sim.py`` runs both in Icarus, and ``scripts/seq_flow.sh`` takes the RTL through the kit's stock OpenROAD flow (``flow/dogts_seq``): 40 MHz, slow and fast Liberty with a 5 % derate, the asynchronous inputs bounded at 5 ns to their first flops, about 70 cells on a 140 um die.

Whole circuit with the sequencer
--------------------------------

``benches/cosim.sp`` runs dogts_top (core extracted) with ``rtl/dogts_seq.sv`` in ngspice's d_cosim under Icarus. The clock and the firmware's req are analog sources with 1 ns edges, read through an adc_bridge at half of VDDD, and en leaves through a dac_bridge with 1 ns edges and 2 kohm into EN. VDDD is up first, VDDA ramps from 0 V in 100 us, and req rises 5 us after the ramp ends. 45 us later VDDA dips to 1.5 V for 20 us. Then req drops, VDDA falls to 0 V, req rises again, and VDDA ramps a second time with req already high. The sign-off run uses a 625 kHz clock with SETTLE_CYCLES of 16, which is the same 25.6 us as 1024 cycles at 40 MHz, and starts once from ngspice's ordinary operating point and once from its transient one.

At every corner ready rises 31.8 us after req with VOUT within 2 uV of its final value, falls 4.4 to 6.0 us into the dip, and rises again 27.2 us after VDDA returns, within 8 uV (``signoff run``, rows cosim_*, core extracted). With req already high on the ramp, ACK rises for good at 2.19 to 2.22 V (at ss_cold after a pulse at 0.74 V, VDDA detector above). At tt ready then comes 1.6 us after the ramp ends with VOUT 1.56 mV off, and at ff_hot 11 us before the ramp to 3.6 V ends with VOUT 0.15 mV off; VOUT reaches 0.4 mV of its final value 3.8 to 7.2 us after the ramp ends. At ss_cold the ramp ends at 2.5 V 16 us before ready, and VOUT is within 0.1 mV at ready. The datasheet therefore asks firmware to raise req only once VDDA has been at its final value for 5 us, as the bench does.

Open items
----------

The untrimmed error is the one row of the specification not met. It is a stretch row, and the kit's 10 % npn13G2 area mismatch puts it near 50 C (3 sigma at tt, model over -40 to 125 C; 38.6 C at 27 C alone on transistors, ss_cold) with nine devices, as the budget in DOGTS architecture (section Budgets) says. More units in the same 1:8 ratio would reduce it by the square root of their count. No such attempt has been made yet.

``signoff/pending`` also holds the enabled macro's ordinary operating point at ss_cold (rows op_enabled and op_enabled_current) and the operating point with VDDA at 0 V at sf and ff, 3.6 V, -40 C (row crossing_unpowered_vddd_current), both as 'tool:' rows with what was seen (The macro in an integrator's simulation), and ACK's pulses on supply ramps from 0 V (VDDA detector).
