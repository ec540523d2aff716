Design failures
===============

Each entry is a failure met while the first cut of the sensor was built, with its cause and the fix.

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

Newton from zero diverged on the whole circuit (every node NaN), and ngspice's default 10 us transient op left Miller capacitors charging, which gave outputs that were several millivolts wrong. A ``.dc temp`` sweep cannot start from a transient op. Fix: the DC benches take each point from a power-up transient (temp, line) or from a 150 us transient op (loop, noise, offset benches). ``rshunt`` made the transients stop, so it is not used. Steps above 50 ns also stopped the power-up transients at scattered temperatures, so the power-up benches step at 50 ns.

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
