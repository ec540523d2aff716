* DOGTS current mirror: three cascoded PTAT sources, core start-up and VG pull-up

.subckt dogts_mirror vctl vcasp va vb voutc isu enh enhb vdda vss

* VG diode and its transconductor
* The forcing amplifier drives the NMOS, and the PMOS diode sets VG one VSG below VDDA,
* so the sources follow the supply and copy the diode's current. The NMOS is long so
* that its gm stays near the diode's; the forcing loop's crossover scales with the ratio.
xpd vg vg vdda vdda sg13_hv_pmos w=25e-6 l=10e-6
xnt vg vctl vss vss sg13_hv_nmos w=10e-6 l=10e-6

* PTAT sources, gm/Id about 5 at 5 uA, 250 um2 so that mismatch stays small after the trim
xpa na vg vdda vdda sg13_hv_pmos w=25e-6 l=10e-6
xpb nb vg vdda vdda sg13_hv_pmos w=25e-6 l=10e-6
xpo no vg vdda vdda sg13_hv_pmos w=25e-6 l=10e-6

* cascodes, shorter because their mismatch barely reaches the current
xca va vcasp na vdda sg13_hv_pmos w=25e-6 l=4e-6
xcb vb vcasp nb vdda sg13_hv_pmos w=25e-6 l=4e-6
xco voutc vcasp no vdda sg13_hv_pmos w=25e-6 l=4e-6

* wide-swing cascode bias from a 1 uA sink of the bias block
* the weak diode, a 2/30 stack of three (the kit draws 10 um at most), puts VCASP one VSD below VG
xpc1 vcasp vcasp pc1 vdda sg13_hv_pmos w=2e-6 l=10e-6
xpc2 pc1 vcasp pc2 vdda sg13_hv_pmos w=2e-6 l=10e-6
xpc3 pc2 vcasp vdda vdda sg13_hv_pmos w=2e-6 l=10e-6

* core start-up
* A cascoded copy, a quarter of one source, is compared with isu (0.25 uA from the bias).
* While the copy is the smaller, isu stays low and a few uA are injected into Q1. VA then
* sits far above VB, and the forcing amplifier raises the transconductor's gate at its own
* slew rate. That gate is never pulled from outside while enabled, because that kicks the
* amplifier's first stage through Cc.
xps nsc vg vdda vdda sg13_hv_pmos w=6e-6 l=10e-6 ; 0.24 of a source, releases near 1 uA of PTAT current
xpsc isu vcasp nsc vdda sg13_hv_pmos w=6e-6 l=4e-6 ; cascoded like the branches, so it sees only current that flows there
xpinj ninj isu vdda vdda sg13_hv_pmos w=1e-6 l=10e-6 ; a few uA, fades out as isu rises, so Q1 sees no step
xpine va enhb ninj vdda sg13_hv_pmos w=1e-6 l=1e-6

* disabled: isu held low, so the start-up is armed for the next enable
xnsr isu enhb vss vss sg13_hv_nmos w=1e-6 l=1e-6

* power-down: VG to VDDA and the transconductor's gate to VSS while enh is low
xpu vg enh vdda vdda sg13_hv_pmos w=1e-6 l=1e-6
xnu vctl enhb vss vss sg13_hv_nmos w=1e-6 l=1e-6

* disabled: every node of the branches held
* The cascode bias and the nodes between sources and cascodes go to VDDA, so no node is
* left between an off device on each side, and nothing conducts. VA and VB need no switch,
* because Q1 and Q2 hold them on the cascodes' leakage. Switches there held the npn13G2
* at exactly zero current, where their self-heating stalled a 1 us supply ramp at fs,
* 3.6 V, -40 C.
xpuc vcasp enh vdda vdda sg13_hv_pmos w=1e-6 l=0.5e-6
xpua na enh vdda vdda sg13_hv_pmos w=1e-6 l=0.5e-6
xpub nb enh vdda vdda sg13_hv_pmos w=1e-6 l=0.5e-6
xpuo no enh vdda vdda sg13_hv_pmos w=1e-6 l=0.5e-6
xpus nsc enh vdda vdda sg13_hv_pmos w=1e-6 l=0.5e-6

.ends dogts_mirror
