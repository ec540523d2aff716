* DOGTS PTAT core: 1:8 npn13G2 pair, R1, R2, Re and the forcing amplifier

.subckt dogts_core va vb voutc vctl ib enh vquiet vdda vss

* Q1, centre of the 3 x 3 array
* The kit's self-heating stays on (4 uW, 0.05 K), as in the extracted layout.
xq1 va va ve vss npn13G2 Nx=1

* Q2, the eight around it
xq2a nb nb ve vss npn13G2 Nx=1
xq2b nb nb ve vss npn13G2 Nx=1
xq2c nb nb ve vss npn13G2 Nx=1
xq2d nb nb ve vss npn13G2 Nx=1
xq2e nb nb ve vss npn13G2 Nx=1
xq2f nb nb ve vss npn13G2 Nx=1
xq2g nb nb ve vss npn13G2 Nx=1
xq2h nb nb ve vss npn13G2 Nx=1

* R1: four rppd units and four rsil segments, about 11.1 kohm
* the rsil share (5.5 %) gives R2/R1 about -160 ppm/K against the nf(T) of the npn
xr1a vb r1a vss rppd w=2e-6 l=20e-6
xs1a r1a r1b vss rsil w=1e-6 l=21e-6
xr1b r1b r1c vss rppd w=2e-6 l=20e-6
xs1b r1c r1d vss rsil w=1e-6 l=21e-6
xr1c r1d r1e vss rppd w=2e-6 l=20e-6
xs1c r1e r1f vss rsil w=1e-6 l=21e-6
xr1d r1f r1g vss rppd w=2e-6 l=20e-6
xs1d r1g nb vss rsil w=1e-6 l=21e-6

* Re: lifts VA and VB so the input pair keeps its VSD when hot
xre1 ve re1 vss rppd w=2e-6 l=20e-6
xre2 re1 re2 vss rppd w=2e-6 l=20e-6
xre3 re2 re3 vss rppd w=2e-6 l=20e-6
xre4 re3 re4 vss rppd w=2e-6 l=20e-6
xre5 re4 re5 vss rppd w=2e-6 l=20e-6
xre6 re5 vss vss rppd w=2e-6 l=20e-6

* R2: the same unit as R1
* begin R2, typed out by scripts/core_r2.py --units 69 --trim 0
xr2u1 voutc r2n1 vss rppd w=2e-6 l=20e-6
xr2u2 r2n1 r2n2 vss rppd w=2e-6 l=20e-6
xr2u3 r2n2 r2n3 vss rppd w=2e-6 l=20e-6
xr2u4 r2n3 r2n4 vss rppd w=2e-6 l=20e-6
xr2u5 r2n4 r2n5 vss rppd w=2e-6 l=20e-6
xr2u6 r2n5 r2n6 vss rppd w=2e-6 l=20e-6
xr2u7 r2n6 r2n7 vss rppd w=2e-6 l=20e-6
xr2u8 r2n7 r2n8 vss rppd w=2e-6 l=20e-6
xr2u9 r2n8 r2n9 vss rppd w=2e-6 l=20e-6
xr2u10 r2n9 r2n10 vss rppd w=2e-6 l=20e-6
xr2u11 r2n10 r2n11 vss rppd w=2e-6 l=20e-6
xr2u12 r2n11 r2n12 vss rppd w=2e-6 l=20e-6
xr2u13 r2n12 r2n13 vss rppd w=2e-6 l=20e-6
xr2u14 r2n13 r2n14 vss rppd w=2e-6 l=20e-6
xr2u15 r2n14 r2n15 vss rppd w=2e-6 l=20e-6
xr2u16 r2n15 r2n16 vss rppd w=2e-6 l=20e-6
xr2u17 r2n16 r2n17 vss rppd w=2e-6 l=20e-6
xr2u18 r2n17 r2n18 vss rppd w=2e-6 l=20e-6
xr2u19 r2n18 r2n19 vss rppd w=2e-6 l=20e-6
xr2u20 r2n19 r2n20 vss rppd w=2e-6 l=20e-6
xr2u21 r2n20 r2n21 vss rppd w=2e-6 l=20e-6
xr2u22 r2n21 r2n22 vss rppd w=2e-6 l=20e-6
xr2u23 r2n22 r2n23 vss rppd w=2e-6 l=20e-6
xr2u24 r2n23 r2n24 vss rppd w=2e-6 l=20e-6
xr2u25 r2n24 r2n25 vss rppd w=2e-6 l=20e-6
xr2u26 r2n25 r2n26 vss rppd w=2e-6 l=20e-6
xr2u27 r2n26 r2n27 vss rppd w=2e-6 l=20e-6
xr2u28 r2n27 r2n28 vss rppd w=2e-6 l=20e-6
xr2u29 r2n28 r2n29 vss rppd w=2e-6 l=20e-6
xr2u30 r2n29 r2n30 vss rppd w=2e-6 l=20e-6
xr2u31 r2n30 r2n31 vss rppd w=2e-6 l=20e-6
xr2u32 r2n31 r2n32 vss rppd w=2e-6 l=20e-6
xr2u33 r2n32 r2n33 vss rppd w=2e-6 l=20e-6
xr2u34 r2n33 r2n34 vss rppd w=2e-6 l=20e-6
xr2u35 r2n34 r2n35 vss rppd w=2e-6 l=20e-6
xr2u36 r2n35 r2n36 vss rppd w=2e-6 l=20e-6
xr2u37 r2n36 r2n37 vss rppd w=2e-6 l=20e-6
xr2u38 r2n37 r2n38 vss rppd w=2e-6 l=20e-6
xr2u39 r2n38 r2n39 vss rppd w=2e-6 l=20e-6
xr2u40 r2n39 r2n40 vss rppd w=2e-6 l=20e-6
xr2u41 r2n40 r2n41 vss rppd w=2e-6 l=20e-6
xr2u42 r2n41 r2n42 vss rppd w=2e-6 l=20e-6
xr2u43 r2n42 r2n43 vss rppd w=2e-6 l=20e-6
xr2u44 r2n43 r2n44 vss rppd w=2e-6 l=20e-6
xr2u45 r2n44 r2n45 vss rppd w=2e-6 l=20e-6
xr2u46 r2n45 r2n46 vss rppd w=2e-6 l=20e-6
xr2u47 r2n46 r2n47 vss rppd w=2e-6 l=20e-6
xr2u48 r2n47 r2n48 vss rppd w=2e-6 l=20e-6
xr2u49 r2n48 r2n49 vss rppd w=2e-6 l=20e-6
xr2u50 r2n49 r2n50 vss rppd w=2e-6 l=20e-6
xr2u51 r2n50 r2n51 vss rppd w=2e-6 l=20e-6
xr2u52 r2n51 r2n52 vss rppd w=2e-6 l=20e-6
xr2u53 r2n52 r2n53 vss rppd w=2e-6 l=20e-6
xr2u54 r2n53 r2n54 vss rppd w=2e-6 l=20e-6
xr2u55 r2n54 r2n55 vss rppd w=2e-6 l=20e-6
xr2u56 r2n55 r2n56 vss rppd w=2e-6 l=20e-6
xr2u57 r2n56 r2n57 vss rppd w=2e-6 l=20e-6
xr2u58 r2n57 r2n58 vss rppd w=2e-6 l=20e-6
xr2u59 r2n58 r2n59 vss rppd w=2e-6 l=20e-6
xr2u60 r2n59 r2n60 vss rppd w=2e-6 l=20e-6
xr2u61 r2n60 r2n61 vss rppd w=2e-6 l=20e-6
xr2u62 r2n61 r2n62 vss rppd w=2e-6 l=20e-6
xr2u63 r2n62 r2n63 vss rppd w=2e-6 l=20e-6
xr2u64 r2n63 r2n64 vss rppd w=2e-6 l=20e-6
xr2u65 r2n64 r2n65 vss rppd w=2e-6 l=20e-6
xr2u66 r2n65 r2n66 vss rppd w=2e-6 l=20e-6
xr2u67 r2n66 r2n67 vss rppd w=2e-6 l=20e-6
xr2u68 r2n67 r2n68 vss rppd w=2e-6 l=20e-6
xr2u69 r2n68 vss vss rppd w=2e-6 l=20e-6
* end R2

* forcing amplifier
* VB rises faster than VA with current, and a higher output means more current
* through the mirror's transconductor, so VA is the + input.
xamp va vb vctl ib enh vquiet vdda vss dogts_opamp

.ends dogts_core
