* dogts_opamp: PMOS-input two-stage Miller op-amp, forcing amplifier and output buffer
.subckt dogts_opamp inp inn out ib enh vquiet vdda vss

* bias diode, sunk by the bias block: 1 uA in the forcing amplifier, 2 uA in the buffer,
* which scales every current below
xpd   ib   ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1    ; unit source, gm/Id 6, long for output resistance

* tail, two units
xpt1  tail ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xpt2  tail ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1

* second-stage source, ten units
xps1  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps2  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps3  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps4  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps5  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps6  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps7  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps8  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps9  out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1
xps10 out  ib vdda vdda sg13_hv_pmos w=4u l=5u ng=1

* input pair
* The pair's bulk is the quiet rail, not the tail and not VDDA. In weak inversion most
* of the gate capacitance is to the bulk. On the tail it couples the loop into the
* 170 kohm source of the buffer input (about 20 degrees of margin), and on VDDA it
* couples the supply into VOUTC, VA and VB (1.8 pF an input).
* Each side is two halves of 195/3.6 (1400 um2 a side for 0.17 mV, gm/Id 25), drawn
* as an ABBA row.
xp1a d1 inn tail vquiet sg13_hv_pmos w=195u l=3.6u ng=5
xp2a x  inp tail vquiet sg13_hv_pmos w=195u l=3.6u ng=5
xp2b x  inp tail vquiet sg13_hv_pmos w=195u l=3.6u ng=5
xp1b d1 inn tail vquiet sg13_hv_pmos w=195u l=3.6u ng=5

* NMOS mirror load, three in series per side
* Each stack acts as one 12/30 device in strong inversion (gm/Id 7, 360 um2), which the
* kit's 10 um length limit does not allow as a single device. Every 12/10 level is two
* 6/10 halves, so the two stacks form an ABBA row like the pair.
xn3a1 d1  d1 s3a vss sg13_hv_nmos w=6u l=10u ng=1
xn3b1 s3a d1 s3b vss sg13_hv_nmos w=6u l=10u ng=1
xn3c1 s3b d1 vss vss sg13_hv_nmos w=6u l=10u ng=1
xn4a1 x   d1 s4a vss sg13_hv_nmos w=6u l=10u ng=1
xn4b1 s4a d1 s4b vss sg13_hv_nmos w=6u l=10u ng=1
xn4c1 s4b d1 vss vss sg13_hv_nmos w=6u l=10u ng=1
xn4a2 x   d1 s4a vss sg13_hv_nmos w=6u l=10u ng=1
xn4b2 s4a d1 s4b vss sg13_hv_nmos w=6u l=10u ng=1
xn4c2 s4b d1 vss vss sg13_hv_nmos w=6u l=10u ng=1
xn3a2 d1  d1 s3a vss sg13_hv_nmos w=6u l=10u ng=1
xn3b2 s3a d1 s3b vss sg13_hv_nmos w=6u l=10u ng=1
xn3c2 s3b d1 vss vss sg13_hv_nmos w=6u l=10u ng=1

* second stage
xn6 out x vss vss sg13_hv_nmos w=24u l=1u ng=3          ; gm 155 uS at 10 uA (forcing amplifier)

* Miller capacitor and nulling resistor
xcc x cz cap_cmim w=60u l=60u                           ; 5.4 pF, slew 2 uA / Cc = 0.37 V/us (forcing amplifier)
xrz1  cz  rz1 vss rppd w=2e-6 l=20e-6                  ; 12 units, 31 kohm
xrz2  rz1 rz2 vss rppd w=2e-6 l=20e-6
xrz3  rz2 rz3 vss rppd w=2e-6 l=20e-6
xrz4  rz3 rz4 vss rppd w=2e-6 l=20e-6
xrz5  rz4 rz5 vss rppd w=2e-6 l=20e-6
xrz6  rz5 rz6 vss rppd w=2e-6 l=20e-6
xrz7  rz6 rz7 vss rppd w=2e-6 l=20e-6
xrz8  rz7 rz8 vss rppd w=2e-6 l=20e-6
xrz9  rz8 rz9 vss rppd w=2e-6 l=20e-6
xrz10 rz9 rz10 vss rppd w=2e-6 l=20e-6
xrz11 rz10 rz11 vss rppd w=2e-6 l=20e-6
xrz12 rz11 out vss rppd w=2e-6 l=20e-6

* power-down
* ib is pulled to VDDA, which turns off every PMOS source, and a local inverter of enh
* clamps the second-stage gate, so the output floats and draws nothing while disabled.
xpe ib  enh vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xpi enl enh vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xni enl enh vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1
xnc x   enl vss  vss  sg13_hv_nmos w=1u l=0.6u ng=1

* disabled: tail and load diode held at VSS
* With the tail source off these nodes would sit between VDDA and VSS on leakage alone,
* which ngspice's operating point of the disabled macro could not resolve without shunts.
* The pair's gates are then at or above its source, so nothing flows.
xnt tail enl vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xnd d1   enl vss vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends dogts_opamp
