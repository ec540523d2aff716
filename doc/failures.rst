Design failures
===============

Each entry is a failure met while the sensor was built, with its cause and the fix.

Core start-up never engaged
---------------------------

The mirror's comparator node was drawn as an internal net, so the 0.5 uA reference from the bias block never reached it. The start-up was always released, and the forcing loop only came up because the forcing amplifier happened to leave VG low. The operating-point report showed the ``isu`` net at 0 V, and an enable run of that netlist at ss_cold stayed in the zero-current state (VOUT 3.8 mV after 60 us). Fix: the comparator node is the ``isu`` port.

Start-up relaxation
-------------------

With the comparator connected, the start-up released at 40 % of the PTAT current. The forcing loop overshot to near zero current on its way in, the start-up fired again, and VG bounced between 1.2 and 2.4 V for 35 us at ss_cold. Lowering the threshold to a fifth and weakening the pull-down still left 20 toggles and 16 to 19 us of settling. Fix: the release is latched (``xpl``) until the next disable, and the reference is 0.25 uA. Settling at ss_cold is now 15.2 us, with one toggle.

Weak start-up pull-down
-----------------------

A 0.5/10 pull-down could not overcome the forcing amplifier's 10 uA output source, and ss_cold settled only after 63 us. A 1/4 device made the power-up transients stop on the npn13G2 at a few temperatures. Fix: 1/10, with the enable device in series.

Operating points
----------------

Newton from zero diverged on the whole circuit (every node NaN), and ngspice's default 10 us transient op left Miller capacitors charging, which gave outputs that were several millivolts wrong. A ``.dc temp`` sweep cannot start from a transient op. Fix: the DC benches take each point from a power-up transient (temp, line) or from a 150 us transient op (loop, noise, offset benches). ``rshunt`` made the transients of that circuit stop, so it was not used then (the settle bench now carries 10 Gohm shunts, see below). Steps above 50 ns also stopped the power-up transients at scattered temperatures, so the power-up benches step at 50 ns.

Line bench on a supply ramp
---------------------------

A 1 ms ramp of VDDA from 2.5 to 3.6 V gave 3.5 to 5.2 mV of output change, where settled points give 0.03 mV, because the ramp couples through the bias and Miller capacitors. Fix: the line bench settles the output after a power-up at each supply.

Bias block bench
----------------

After the bias devices were split into stacks of 10 um, the block bench's .dc sweeps of the supply and of the sink drains stopped at tt, because Newton lost the bench's other copies of the block and a .dc sweep cannot fall back to a transient op. Fix: the static figures moved to ``benches/blocks/bias_static.sp``, where each point is its own transient op.

Kit length limit
----------------

Several long devices (a 2/40 cascode diode, 1/40 and 0.5/20 bias devices, 1/12 and 0.5/1000 start-up devices) exceeded the 10 um gate length that the kit's PCells draw. Fix: stacks of devices of at most 10 um with a common gate.

Op-amp
------

* Input pair bulk on the tail: the margin of the buffer was 45 to 51 degrees, because the weak-inversion gate capacitance to the bulk coupled the loop into the 170 kohm source. Fix: bulk to VDDA, which gave about 18 degrees.
* Input devices at the planned 990 um2 with a 250 um2 load gave 0.375 mV sigma over 30 seeds, too close to the 0.4 mV limit. Fix: 1400 um2 pair and a 360 um2 three-device load, 0.21 mV.
* Rz of 18 kohm put the zero above p2. Fix: 31 kohm (12 units).

Bias block
----------

* An always-on start-up pull-up changed the reference current by 5.5 % over the supply range. Fix: a latch cuts the pull-up once the core runs.
* A 0.5/1000 pull-up coupled the ENHB edge into the start node and took 12 to 18 us to start. Fix: short devices.
* At ss_cold the injector alone could not open the PMOS cascodes and the core stayed off until 7 us after the ramp. Fix: a second injector into the cascode bias (``xmsj``).

Level shifter
-------------

Without VDDD the cross-coupled latch kept its power-up state. Fix: a leakage-driven detector that clears the latch when VDDD is absent. At 27 C and below it takes milliseconds after VDDD is lost, because only leakage drives it.

Core start-up race at ss_cold
-----------------------------

The first start-up compared an uncascoded quarter copy of the PTAT sources with ``isu``, pulled VG down through an NMOS until the copy won, and then latched the release. At ss_cold, from ngspice's ordinary operating point with the ADC switch open, VG fell to 1.4 V within 0.2 us of the enable. The copy conducted at once and latched the release while VCASP was still near 1.9 V, so the three branches carried nothing. The fast fall of VG also pulled the forcing amplifier's node x to -0.68 V through Cc, which sent VG back to VDDA. With VA and VB only tens of millivolts apart the amplifier then recovered x slowly. Our settle bench saw the output settle 15.3 to 15.4 us after the enable from each initial state, and the run of the review saw it settle near 75 us. Fix: the copy has a cascode on VCASP like the branches, so it sees only current that flows there, and the start-up no longer touches VG. While the copy is below ``isu`` a 1/10 PMOS injects current into Q1, which puts VA far above VB, and the forcing amplifier pulls VG down at its own slew rate. The release is not latched, because the injection always pushes the loop towards its operating point.

Start-up injection switched by inverters
----------------------------------------

The first version of the injection drove its PMOS through two inverters from ``isu``. The step of several uA out of Q1 at the release stopped the temp bench with 'timestep too small' on Q1 at tt and 115 C. Fix: the injector's gate is ``isu`` itself, so the injection fades out as ``isu`` rises.

Operating points of the disabled macro
--------------------------------------

With the DC benches enabling after the supply is up, each point first needs the disabled state. Newton from the last enabled state, and from zero after ``reset``, gave NaN at -35 C on ss with wcs passives, and ngspice's transient op then failed from that state. A 20 us transient op alone worked there, but failed at its first time point on Q1 in 3 of 30 mismatch samples at ff_hot (125 C). Note that ``reset`` also drops the ``optran`` settings. Fix: the temp, line, mismatch and sample benches start each point from zero (``uic``), ramp VDDD and VDDA in 2 and 5 us with the macro disabled, and enable it at 10 us.

Transient operating points at the fast cold crossing
----------------------------------------------------

After the input pair was split into four 195/3.6 um devices of five fingers each, ngspice's transient op with 50 ns steps stopped at its first time point at ff, bcs, 3.6 V, -40 C. With the pair as two 390/3.6 um devices of 39 fingers it had run, and it ran again with 10 ns steps. At the same crossing ngspice's ordinary chain (Newton, gmin stepping, source stepping, then the transient op from the state they left) failed on the disabled macro after the VDDA detector was added, on the detector's Q1. Fix: every transient op steps at 10 ns over 40 us (20 us for the disabled macro), and the benches and sign-off options carry ``itl1=1000 itl4=50``, with which dynamic gmin stepping completes there. With the extracted core, and at fs, 3.6 V, -40 C, gmin and source stepping still failed on the disabled macro (Newton reached NaN on every node of the detector), so the settle bench gives every node 10 Gohm to ground (``rshunt=1e10``, 100 pA per volt). 1 Tohm was not enough at fs, 3.6 V, -40 C. Separately, the power-down bench stopped on the detector's Q1 at fs, 3.6 V, -40 C with 20 ns steps and ran with 5, 10 and 40 ns, so it now steps at 10 ns. The operating points of the benches whose supply starts at 0 V (startup, vdet, powerdown) failed at the same crossing, so they start from zero with ``uic``. Each case is a row of ``signoff/dogts_crossings.toml``.

Op-amp pole bench after the split
---------------------------------

``benches/blocks/opamp_poles.sp`` read the small-signal values of the pair and load by device name, and stopped with 'no such variable' after the pair and the load were split into halves for the common-centroid rows. Fix: it sums both halves of each device.

Buffer with Rz open
-------------------

With the nulling resistor left open, Cc hangs on one rppd unit and the buffer oscillates between 0.36 and 0.92 V at tt and -40 C (a 150 us transient of the circuit of ``benches/loop_buffer.sp``). The loop bench's operating point then lands anywhere in that cycle, and its loop gain has no 0 dB crossing (ss_cold) or a margin of -2 degrees (tt, -40 C). This is the planted fault ``rz_open``.

Drawn core
----------

* LU.a in four places: parts of the 39 um tall input pair lay more than 20 um from an n+ well tie. Fix: n+ ties in the three gaps of the ABBA row, with the inverting gates joined on Metal2 so the ties' Metal1 reaches the ring.
* M1.b in 21 places: every dummy npn had a 0.01 um notch, because the kit's npn13G2 cell mirrors its base subcell. Fix: the script takes the base and collector bars from the placed cell.
* LVS found 4 npn13G2 in the layout against 2 in the schematic, because the Metal3 spine of ``nb`` reached only one row of the array. Fix: the spine runs over all three rows.
* Our LU.b measurement put Q1 22.35 um from a contacted substrate tie. The kit's deck passed, because it counts the npn cells' own p+ rings, which have no contacts. Fix: contacted p+ strips between the npn rows, ending at the frame's inner edge (the first ones overlapped the frame's contacts and broke CntB and M1.c1).
* The kit's deck does not flag two wide Metal1 or Metal2 lines facing each other (two 2 um lines, 100 um long, 0.20 um apart on Metal1 or 0.22 um on Metal2 pass with KLayout 0.30.12), while it does flag a wide line beside a narrow one. A planted fault on the supply bus spacing would therefore be seen by our script alone. The planted layout fault is instead the tie helper drawing pSD on the n+ well ties and not on the substrate ties, which both see.

VDDA detector
-------------

* ACK rose at 0.80 to 1.0 V on a 0.17 V/us ramp in the first detector. With the diodes off the two branches read equal, so the comparator output drifted up and pulled ``low`` down. Fix: a current-limited pull-down on ``low``, and branch B's Rp one unit shorter, which holds VB 1.6 % of VDDA below VA there.
* A first hysteresis that shorted one Ra unit gave a second crossing at 1.36 V at -40 C. Fix: the hysteresis is in Re, which carries no current at low supply.
* A 2/8 um comparator mirror gave 48 mV of trip sigma from MOS mismatch alone. A stacked mirror of four devices gave 18 mV, but its larger gate node lagged after power-up and about half of 30 samples at ss_cold raised ACK near 1.45 V. Fix: a 16/4 um pair with a 1/10 um mirror, 29 mV.
* A bottom switch left the sense nodes at VDDA while disabled, so every enable drove the npn to about VDDA forward, and ngspice stopped with 'timestep too small' or failed the disabled operating point in several samples. Fix: switches at the top, the bias switch above its npn, and the bias node tied to VDDA while disabled.
* Newton diverged on four copies of the block at 0 V supply in the trip bench. Fix: the trip bench starts from zero with ``uic``.

Model block runs that found no operating point
----------------------------------------------

The model's block deck first took each temperature from a DC operating point. With the extracted core it failed at -40 C or at 125 C in two of the first four runs: Newton, gmin stepping, source stepping and ngspice's transient op all gave up on the npn13G2 devices, whose extracted instances carry self-heating, and on the array's dummies at zero current. A follower tied to the core's VOUTC made it worse. Fix: every temperature is a transient from zero with the supply ramped over 5 us, read at 44 us and again after the output step, as the whole-circuit benches are. The nominal outputs at -40, 27 and 125 C agree with the DC points of the runs that did converge to 10 uV.

Block transient at a tight tolerance
------------------------------------

With ``reltol=1e-6`` one 60 us block transient took over 250 s, against 2.3 s at the project's ``reltol=1e-4``. The settled values did not move, so the block deck uses the project's options.

Servo on VG
-----------

The first mirror fixture held branch B at the reference current with a behavioural source on VG of gain 1e8 V/A. In a power-up transient that source drove VG to -600 V while the mirror was still off. Fix: VG comes from a diode-connected copy of one mirror source on the reference current. Only the noise deck, which takes a DC point, still uses the servo, because the forcing loop holds branch B in the same way.

Ringing forcing-amplifier fixture
---------------------------------

Unloaded, the forcing amplifier in its shifted follower rang after the 0.1 V output step at -40 C in one mismatch sample, and the fitted gain came out negative (-2.3). Fix: 1 pF on its output, about the three mirror gates that it drives in the circuit.

Servo noise in the forcing amplifier's figure
---------------------------------------------

The noise deck's follower took VG from the mirror servo, so the servo's noise appeared as the forcing amplifier's input noise (7.1 against 4.2 uV rms). Fix: the follower's shift is a fixed value taken from the block run.

ready one cycle late
--------------------

The settle counter ran to SETTLE_CYCLES and ready was set one edge later, so ready rose SETTLE_CYCLES + 1 edges after the synchronised ack. Fix: the counter compares against SETTLE_CYCLES - 1 and is $clog2(SETTLE_CYCLES) bits wide.

Short settle counts and the detector's wake-up
----------------------------------------------

When EN rises below the detector's trip, ACK pulses for up to 1.5 us while the detector wakes up. With SETTLE_CYCLES of 16 at 40 MHz, the sequencer bench saw ready rise with VDDA at 1.9 V and at 0.6 V. A count must therefore cover more than 1.5 us, about 61 cycles at 40 MHz. The default of 1024 does, and the scaled count of the short co-simulation is kept at the same time.

Time reversal in the co-simulation
----------------------------------

With a digital clock (d_osc), both tt runs of the whole circuit stopped during the VDDA dip with a time reversal in Icarus' VPI shim. ngspice calls d_cosim before it decides to reject a time step, so Icarus had already run past a clock edge that ngspice then took back. Fix: the clock is an analog pulse with 1 ns edges through an adc_bridge, so each edge falls inside a 1 ns step. It costs time, which the slower CI clock (1.6 us) wins back.

One Icarus run a process
------------------------

A second transient in the same ngspice process stops with "This VVP simulation has already run and can not be reused". Each starting method of the co-simulation is therefore a run of its own (``at = {start = [0, 1]}``). d_cosim also hangs when the .vvp file is missing, so the deck compiles it with iverilog first and ends ngspice if that fails.

Node shunts and the unpowered macro
-----------------------------------

With VDDA at exactly 0 V and VDDD up, ``rshunt=1e10`` turned the ordinary operating point of the whole circuit into NaN (the level shifter and the detector together; either alone was fine). The co-simulation deck runs without shunts.

Slow matrix after gmin stepping
-------------------------------

After the gmin-stepped operating point, Sparse's pivot order made each factorisation about 7 times slower (33 s against 4.8 s over the first 120 us), so the run from ngspice's ordinary operating point takes 150 to 420 s. KLU was faster but failed that operating point at tt and ss_cold. Sparse was kept, and the co-simulation's rows come first in the configuration so that its runs start early.

One well rail for both input pairs
----------------------------------

The first cure put both pairs' n-wells on one rail, VDDA through 4 Mohm with 5 pF. The rejection rows were met (67.6, 47.4, 43.8 and 49.0 dB at 10 kHz, 100 kHz, 1 MHz and 10 MHz at tt), but the buffer's margin fell from 69.5 to 62.0 degrees at ff_hot and a 10 pF sample from 0 V took 4.73 us at ss_cold instead of 3.87 us. The kick of the sample on VOUT reached the rail through the buffer's inverting half (1.8 pF of gate to well) and from there VOUTC, VA and VB. Fix: a rail for each pair, and 10 pF on each.

Slow well rails after the enable
--------------------------------

With a plain RC rail, the start of the amplifiers lifted the wells by 0.1 to 0.23 V above VDDA through the pairs' source and channel capacitance, and the rails needed 20 us to come back. The output moves by about 2 mV per volt of well, so the settle bench read 0.28 mV from the transient operating point at ss_cold, against microvolts before. Releasing the bypass from the core start-up's ``isu`` was too early, because VOUTC still rose afterwards. Fix: the bypass follows ENH through a 12 us delay, so the rails sit on VDDA until the amplifiers have started.

Follower-driven well rails
--------------------------

A PMOS follower on a filtered reference gave the rails a low impedance, but its current source had only 0.3 V of headroom, so its output conductance let the supply through: 36 dB at 100 kHz and 25 dB near 400 kHz at tt, 19.5 dB at 1 MHz at ff_hot. The filtered reference also started from VDDA at every enable and took 20 us to settle. A variant with the follower as a shunt below a 4 Mohm feed left the settle error at 1.46 mV for the same reason. Fix: plain RC rails with the delayed bypass above.

Unequal well filters
--------------------

With 5 pF on the forcing amplifier's rail and 10 pF on the buffer's, the rejection at 10 kHz fell from 66 to 51.6 dB at tt. Driven alone, each well reaches VOUT at about -34 dB at 10 kHz, with opposite signs, so equal rails cancel in part and unequal ones do not. Fix: equal rails of 6 Mohm and 10 pF (2.7 kHz). The filter alone takes about 12 dB off each well's 34 dB at 10 kHz, so the row holds without the cancellation.

Operating point of the disabled macro without shunts
----------------------------------------------------

Without node shunts, ngspice's gmin and source stepping failed on the disabled macro at tt and the run fell back to the transient operating point. Comparing the operating points with 10 Gohm and 10 Tohm shunts at five corners listed the nodes that sat between an off device on each side (the op-amps' tails, load diodes and stack nodes, the mirror's source-cascode nodes and cascode bias, VA and VB, the bias block's cascode and start-up nodes, the detector's tail and mirror). Fix: a switch on each, to the rail of its off side, so that nothing conducts. Dynamic gmin stepping then completes at every corner and crossing tried.

Zero-current npn13G2 at the fast cold crossings
-----------------------------------------------

With switches holding VA and VB at VSS while disabled, and the core's npn13G2 now carrying the kit's self-heating as in the extracted layout, the start-up bench's 1 us supply ramp stopped on 'timestep too small' on a Q2 device at fs, 3.6 V, -40 C, and the forcing loop's transient operating point failed at ff and fs, 3.6 V, -40 C. The same ramp ran with either the switches or the self-heating removed. Fix: VA and VB have no switch, since Q1 and Q2 hold them on leakage. The transient operating points and ramps at those crossings still depended on the time step (the settle bench's transient op stopped at 10 ns steps at ff and at 20 ns at fs, on the detector's Q1 at its first time point). The step sizes that ran at all three corners and seven crossings were kept: 5 ns for the settle bench's transient op, 20 ns for the loop bench's, and 10 and 20 ns for the start-up bench's 1 us and 100 us ramps.

Self-heating NaN at the enable
------------------------------

The temp, line and mismatch benches and the model's block runs power the macro up from zero and enable it. In the first CI run of this work, one run of 90 (the mismatch bench's whole circuit at ff_hot, sample 20, 27 C) stopped 11 ns after the enable on 'timestep too small' at Q1, after ngspice printed 'The temperature limiting function received NaN'. With the benches shortened to read 12 us after an enable at 4 us, the temp bench stopped the same way at ff_hot, -40 C, at its default 100 ns step, and the model's block run with R1's rppd sheet at 3 sigma stopped at ff_hot, 27 C, at 20 ns. The voltages at the stop are ordinary (VA 0.76 V and rising, the emitters' node at 12 mV). The same point ran through and settled to the same output with any other step sequence tried: a largest step of 10, 15, 25, 30 or 50 ns, trap, a tenth of the reltol, another vntol, abstol or gmin; only Gear of order 2 stopped at the same instant. The NaN comes from a Newton iterate of the npn13G2's self-heating node, which both views of the core carry; ngspice's limiter on that node replaces a NaN only the first time in a process. A second run of a stopped transient at smaller steps was tried and dropped: sign-off rightly counts a stop in a bench's log as a failed run. Fix: the largest steps that ran everywhere they are used, 50 ns for the temp and line benches (three corners, three crossings and the extracted core's temp bench), 20 ns for the mismatch bench and 25 ns for the model's block runs (90 samples and the three corners without mismatch). A change of the circuit can move such a stop to another point, so every CI run is the check.

Amplifier gain from a step in the model's block run
---------------------------------------------------

The model read each amplifier's gain from a second transient with 0.1 V added to its output. That second start-up stalled the extracted core's npn13G2 at the enable in one ff_hot sample, and a step within the same transient moved the forcing amplifier's input error by less than its settling drift, so the fitted gain came out negative in some samples. Fix: the block run holds both amplifiers at their own operating points, so their input errors are read directly and no gain is fitted.

CI over its 30 minutes
----------------------

With the rows at every corner and the planted fault rsil_as_rppd aimed at the 30-sample trimmed-error row, the main configuration took 2132 s and its faults 1480 s: the fault ran the model bench's 90 samples again, and every temp, line, mismatch and model transient ran 40 us past its enable. Fix: the fault is aimed at the model's row without mismatch (trimmed_error_nominal, three runs), the benches read 12 us after an enable at 4 us, and the settle bench's run from the transient operating point ends at 60 us. The main configuration then took 1513 s and its faults 132 s.

Bias start-up latch under gmin stepping
---------------------------------------

With EN tied high and no shunts, ngspice's default operating point failed at tt: the first iteration ended in NaN, dynamic gmin stepping stopped, source stepping failed, and the transient fallback started from the NaN state and stopped on 'timestep too small'. Running the stepping by hand as a DC sweep of a conductance from every node to VSS showed where it broke. Near 2e-7 S per node the bias start-up's ``start`` node accelerated: the latch (``start`` set it, the running bias cleared it, and it gated the start-up's own pull-up) is a regenerative loop, and its state folded while the gmin was lowered. Fix: the start-up is no longer latched (below).

Level shifter latch under gmin stepping
---------------------------------------

At ss, 2.5 V and -40 C the next stop was the level shifter. Under a gmin of 3.3e-6 S its buffered enable ``eni`` sagged to 0.77 V, too little for the 4/0.45 um pull-down against the cross-coupled PMOS, so the latch settled disabled, and the stepping failed where it had to flip. Fix: the pull-down of ``qa`` takes EN itself, which the driver outside holds at its level whatever the gmin.

A start-up pull-up that grew with VDDA
--------------------------------------

The first start-up without a latch kept the weak PMOS pull-up (two 0.5/10 um devices with their gates on the NMOS cascode bias) against a copy of the bias current. Its current grows with VDDA less the cascode bias, about 22 times between 2.5 and 3.6 V, and at 3.6 V and -40 C it matched the 1 uA copy: ``start`` sat at 1.9 V, the start-up fed the multiplier for good and the macro drew 8.6 uA more. Fix: the sense is reversed. A copy of the running bias (two 4/4 um PMOS, 2 uA) pulls ``sense`` up against four rhigh units (2.7 Mohm) switched to VSS, and an inverter makes ``start``. The weak side now pulls towards VSS, which a gmin to VSS only reinforces.

Starved cascode biases under gmin stepping
------------------------------------------

With that start-up the bias block alone still failed its operating point at ss_cold. At a gmin of 1.6e-8 S the 0.5 uA NMOS cascode bias (a stack of four 1/10 um diodes) sat at 0.52 V, the multiplier's NMOS cascode was off, and the PMOS side ran on the gmin alone, so the start-up released while the multiplier carried nothing. When the gmin fell further the multiplier snapped on. Fix: both cascode biases carry 2 uA (every device four times as wide), which costs 3 uA. The bias block alone then converges by dynamic gmin stepping at fourteen corners and crossings.

Transient fallback after a NaN
------------------------------

ngspice's last rung, a 1 us transient operating point, did not rescue the enabled macro. After a first iteration that ended in NaN it starts from that state and stops at once ('timestep too small' on the detector's Q1). Started from zero (``optran 0 0 0 10n 1u 0``) it runs, but 1 us is too short for the macro: VOUT was 0.56 V at tt against 0.898 V settled. The operating point therefore has to come from the stepping. The NaN itself comes from the npn13G2's self-heating node, and ngspice's limiter replaces a NaN there only the first time in a process.

Late bias start-up and a NaN at the enable
------------------------------------------

In that first form ``sense`` rested at VDDA while disabled and had to discharge through the 2.7 Mohm before ``start`` rose, about 110 ns after the enable. Meanwhile the core start-up's reference ``isu`` was kicked to -0.3 V by the enable edge and its injector drove Q1 hard, and three of the sign-off's power-up runs stopped on 'timestep too small' at Q1 after the npn13G2's self-heating node turned NaN (the line bench at tt and 2.6 V, two mismatch samples at tt and one model block run at ss_cold). Fix: ``sense`` rests at VSS while disabled and ``start`` is a NOR of ``sense`` and ENHB, so the bias starts within a few nanoseconds of the enable. The line point that had stopped then ran through.

Slow acquisition after the quiet rails
--------------------------------------

A 10 pF sample from 0 V took 4.57 us at ss_cold to come within 0.4 mV (3.87 us before the rails). The sample pulls VOUT down to 0.10 to 0.17 V, and the buffer slews back at about 0.5 V/us, set by its 10 uA output stage into 10 pF and Cc, then overshoots by about 0.19 V while its 2 uA tail brings the second stage's gate back. The kick also reaches the buffer's well rail and, through the pair's gate-to-well capacitance, VOUTC, which recovers through R2 in about 0.45 us. With the well on VDDA the time was 3.86 us. Fix: the buffer's bias sink is two 2/10 um units (2 uA), which doubles the tail and the output stage: 2.24 to 2.49 us at the three corners. 1.5 uA left 3.35 us at ss_cold.

Smaller rails at the old buffer current
---------------------------------------

Rails of 4.2 pF with the buffer at 1 uA took 4.79 us to acquire at ss_cold, because the sample's kick on the smaller rail doubled to about 0.16 V. Fix: the rails and the buffer's current were sized together.

Rejection at 1 MHz after the faster buffer
------------------------------------------

With the buffer at 2 uA the rejection at 1 MHz fell from 42 to 48 dB to 34 to 37 dB. VOUTC itself carries about -33 dB of VDDA at 1 MHz, which the slower buffer filtered by about 10 dB. A 1 pF capacitor from ib2 to VDDA did not help. Accepted: the row asks for 20 dB.

Self-heating stops with single rhigh instances
---------------------------------------------

Rails written as one long rhigh instance each, and variants with 53 and 54 um capacitors or a three-unit delay, were electrically the same but stopped on 'timestep too small' at a core or detector npn13G2 in some benches (temp at ss_cold, 5 C, 4.03 us; vdet at ss_cold, 526 us; vdet at ff, 3.6 V, -40 C, 283 us), and one failed the buffer loop bench's transient operating point at ss_cold. Fix: nine 1.43 Mohm serpentine units a rail, six for the delay, and 55 um capacitors, which ran every bench tried.

The rail capacitor against MIM.g
--------------------------------

The old rails' 82 x 82 um cap_cmim breaks the kit's MIM.g rule (at most 5,625 um2 a device), which the kit's DRC confirmed on a test cell. The new 55 x 55 um capacitors keep under it.

CI time-out of the settle bench
-------------------------------

The CI run of the commit "Runs record: the CI run of the ramp-bound and ripple-sweep commit, on a slower host" failed with exit 1 after 4404 s: the main configuration failed its spec check and took 4340 s, and the part of its output on record does not name the item. ``.ci/run`` then ran the three configurations side by side, each on all eight cores, so up to 24 runs shared eight cores (load average 19). In a clean-clone ``.ci/run`` of the same commit on this project's host, which passed in 3636 s with the main configuration at 3579 s, the settle bench at ss_cold took 1764 s of wall time, 36 s under the 30 minutes that sign-off lets a run take, and the same deck, run by itself in ngspice on one core, took 841 s. A run over its time fails, so the failed run, 21 % slower, most likely lost that run to its time-out; this was inferred and not reproduced. Fix: ``.ci/run`` gives each configuration its own share of the cores, the main configuration six of eight and the other two, one after another, the remaining two, so that no run waits for a core. A first split of five and three ran the settle bench at ss_cold in 1092 s, but left three cores idle for the last 47 minutes and took 4935 s in all, against 3636 s on all cores at once. Its runs' times (the main configuration's spec runs about 20,400 s of one core, the other two about 6,100 s) put six and two at about 4,000 s. Six and two then took 3500 s in all, the main configuration 3441 s; its longest runs were the co-simulation at ss_cold (1085 s) and the settle bench at ss_cold (1037 s).
