* DOGTS current mirror: three cascoded PTAT sources, core start-up and VG pull-up

.subckt dogts_mirror vg vcasp va vb voutc isu enh enhb vdda vss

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
* sits far above VB, and the forcing amplifier pulls VG down at its own slew rate. VG is
* never pulled from outside, because that kicks the amplifier's first stage through Cc.
xps nsc vg vdda vdda sg13_hv_pmos w=6e-6 l=10e-6 ; 0.24 of a source, releases near 1 uA of PTAT current
xpsc isu vcasp nsc vdda sg13_hv_pmos w=6e-6 l=4e-6 ; cascoded like the branches, so it sees only current that flows there
xpinj ninj isu vdda vdda sg13_hv_pmos w=1e-6 l=10e-6 ; a few uA, fades out as isu rises, so Q1 sees no step
xpine va enhb ninj vdda sg13_hv_pmos w=1e-6 l=1e-6

* disabled: isu held low, so the start-up is armed for the next enable
xnsr isu enhb vss vss sg13_hv_nmos w=1e-6 l=1e-6

* power-down: VG to VDDA while enh is low
xpu vg enh vdda vdda sg13_hv_pmos w=1e-6 l=1e-6

.ends dogts_mirror
