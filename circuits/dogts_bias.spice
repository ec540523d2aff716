* dogts_bias: cascoded beta-multiplier current reference

.subckt dogts_bias enh enhb ib1 ib2 ib3 isu vdda vss

* PMOS mirror, wide-swing cascoded
xmpa pa pbias vdda vdda sg13_hv_pmos w=4u l=4u ng=1 ; Vsg 0.9 V at 1 uA, leaves 0.3 V for Vsd at 2.5 V
xmpca nbias pcas pa vdda sg13_hv_pmos w=4u l=2u ng=1
xmpb pb pbias vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xmpcb pbias pcas pb vdda sg13_hv_pmos w=4u l=2u ng=1

* NMOS pair, 1 : 4 with the rppd resistor
xm1 nbias nbias vss vss sg13_hv_nmos w=2u l=10u ng=1 ; long so the output copies hold within 1 % up to 2.9 V
xmncb pbias ncas nb vss sg13_hv_nmos w=4u l=2u ng=1 ; keeps M2 drain off VDDA, line change below 0.3 %
xm2a nb nbias nr vss sg13_hv_nmos w=2u l=10u ng=1
xm2b nb nbias nr vss sg13_hv_nmos w=2u l=10u ng=1
xm2c nb nbias nr vss sg13_hv_nmos w=2u l=10u ng=1
xm2d nb nbias nr vss sg13_hv_nmos w=2u l=10u ng=1
xra nr ra vss rppd w=1e-6 l=139.5e-6 ; 4 x 36 kohm for 1.0 uA at 27 C
xrb ra rb vss rppd w=1e-6 l=139.5e-6
xrc rb rc vss rppd w=1e-6 l=139.5e-6
xrd rc vss vss rppd w=1e-6 l=139.5e-6

* PMOS cascode bias, 2 uA
* weak diode, Vsg 1.3 V, a 4/12 stack of two (the kit draws 10 um at most)
* Both cascode biases carry 2 uA rather than 0.5 uA. At 0.5 uA the gmin that ngspice's
* operating point steps through starved them, the cascodes stayed off, and the stepping
* failed at ss_cold.
xmdpa pcas pcas pdp vdda sg13_hv_pmos w=4u l=6u ng=1
xmdpb pdp pcas vdda vdda sg13_hv_pmos w=4u l=6u ng=1
xmnp pcas nbias vss vss sg13_hv_nmos w=4u l=10u ng=1

* NMOS cascode bias, 2 uA
xmpn pn pbias vdda vdda sg13_hv_pmos w=8u l=4u ng=1
xmpcn ncas pcas pn vdda sg13_hv_pmos w=8u l=2u ng=1
* weak diode, Vgs 1.3 V, a 4/40 stack of four
xmdna ncas ncas dn1 vss sg13_hv_nmos w=4u l=10u ng=1
xmdnb dn1 ncas dn2 vss sg13_hv_nmos w=4u l=10u ng=1
xmdnc dn2 ncas dn3 vss sg13_hv_nmos w=4u l=10u ng=1
xmdnd dn3 ncas vss vss sg13_hv_nmos w=4u l=10u ng=1

* start-up
* A copy of the running bias pulls sense up against 2.7 Mohm to VSS. Until the copy
* carries about a third of its 2 uA, sense stays low and start opens the multiplier.
* Nothing is latched, and the pull-down side is the weak one, so a gmin that ngspice
* steps through only holds the start-up on longer (a latch here made the stepping fail).
* Sense rests at VSS while disabled and start is a NOR of sense and ENHB, so the start-up
* fires at the enable edge, not after sense has discharged through the 2.7 Mohm.
xmsc1 sense pbias vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xmsc2 sense pbias vdda vdda sg13_hv_pmos w=4u l=4u ng=1
xrsd1 sense rsd1 vss rhigh w=0.5e-6 l=206e-6
xrsd2 rsd1 rsd2 vss rhigh w=0.5e-6 l=206e-6
xrsd3 rsd2 rsd3 vss rhigh w=0.5e-6 l=206e-6
xrsd4 rsd3 rsd4 vss rhigh w=0.5e-6 l=206e-6
xmsw rsd4 enh vss vss sg13_hv_nmos w=1u l=1u ng=1 ; gate sees VDDA
xmsp start sense sn vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmsq sn enhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmsn start sense vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmsm start enhb vss vss sg13_hv_nmos w=1u l=0.6u ng=1 ; gate sees VDDA
xmsi pbias start nbias vss sg13_hv_nmos w=1u l=1u ng=1 ; gate sees VDDA
xmsj pcas start nbias vss sg13_hv_nmos w=1u l=1u ng=1 ; opens the PMOS cascodes too
xmsoff sense enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; gate sees VDDA

* power-down
xmoffp pbias enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
xmoffn nbias enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmoffpc pcas enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ; cascode nodes would float while disabled
xmoffnc ncas enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* disabled: the nodes between off devices held to the rail of their off side
xmoffpa pa enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
xmoffpn pn enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
xmoffpd pdp enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1
xmoffnb nb enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* output sinks
xmo1 ib1 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmo2a ib2 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1 ; buffer at 2 uA, so it slews back from a 10 pF sample in time
xmo2b ib2 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmo3 ib3 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmsu isu nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ; 0.25 uA, so the core start-up releases near a fifth of the PTAT current

.ends dogts_bias
