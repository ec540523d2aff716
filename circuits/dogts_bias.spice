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

* PMOS cascode bias, 0.5 uA
* weak diode, Vsg 1.3 V, a 1/12 stack of two (the kit draws 10 um at most)
xmdpa pcas pcas pdp vdda sg13_hv_pmos w=1u l=6u ng=1
xmdpb pdp pcas vdda vdda sg13_hv_pmos w=1u l=6u ng=1
xmnp pcas nbias vss vss sg13_hv_nmos w=1u l=10u ng=1

* NMOS cascode bias, 0.5 uA
xmpn pn pbias vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xmpcn ncas pcas pn vdda sg13_hv_pmos w=2u l=2u ng=1
* weak diode, Vgs 1.3 V, a 1/40 stack of four
xmdna ncas ncas dn1 vss sg13_hv_nmos w=1u l=10u ng=1
xmdnb dn1 ncas dn2 vss sg13_hv_nmos w=1u l=10u ng=1
xmdnc dn2 ncas dn3 vss sg13_hv_nmos w=1u l=10u ng=1
xmdnd dn3 ncas vss vss sg13_hv_nmos w=1u l=10u ng=1

* start-up
xmse sa enhb vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
* weak, so the detector wins once the core runs, a 0.5/20 stack of two
xmsla sl ncas sa vdda sg13_hv_pmos w=0.5u l=10u ng=1
xmslb sb ncas sl vdda sg13_hv_pmos w=0.5u l=10u ng=1
xmss start latch sb vdda sg13_hv_pmos w=1u l=0.5u ng=1
xmsd start nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmsi pbias start nbias vss sg13_hv_nmos w=1u l=1u ng=1 ; gate sees VDDA
xmsj pcas start nbias vss sg13_hv_nmos w=1u l=1u ng=1 ; opens the PMOS cascodes too
xmsr start enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* start-up latch, set by the core current and cleared while disabled
xmlc latch pbias vdda vdda sg13_hv_pmos w=0.5u l=2u ng=1
xmlp latch start vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xmlr latch enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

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
xmoffsa sa enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* output sinks
xmo1 ib1 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmo2 ib2 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmo3 ib3 nbias vss vss sg13_hv_nmos w=2u l=10u ng=1
xmsu isu nbias vss vss sg13_hv_nmos w=0.5u l=10u ng=1 ; 0.25 uA, so the core start-up releases near a fifth of the PTAT current

.ends dogts_bias
