* dogts_quiet: quiet rails for the n-wells of the op-amps' input pairs

.subckt dogts_quiet quieta quietb enh enhb vdda vss

* Rails, one a pair, 6 Mohm and 10 pF (2.7 kHz) each
* A rail carries only well leakage (4.5 nA at 125 C on fast devices), so at DC it is
* VDDA and neither loop moves. The two filters are equal because the two wells' paths
* to VOUT have opposite signs and partly cancel.
xra1 vdda ra1 vss rhigh w=0.5e-6 l=206e-6
xra2 ra1 ra2 vss rhigh w=0.5e-6 l=206e-6
xra3 ra2 ra3 vss rhigh w=0.5e-6 l=206e-6
xra4 ra3 ra4 vss rhigh w=0.5e-6 l=206e-6
xra5 ra4 ra5 vss rhigh w=0.5e-6 l=206e-6
xra6 ra5 ra6 vss rhigh w=0.5e-6 l=206e-6
xra7 ra6 ra7 vss rhigh w=0.5e-6 l=206e-6
xra8 ra7 ra8 vss rhigh w=0.5e-6 l=206e-6
xra9 ra8 quieta vss rhigh w=0.5e-6 l=206e-6
xcqa quieta vss cap_cmim w=82u l=82u

xrb1 vdda rb1 vss rhigh w=0.5e-6 l=206e-6
xrb2 rb1 rb2 vss rhigh w=0.5e-6 l=206e-6
xrb3 rb2 rb3 vss rhigh w=0.5e-6 l=206e-6
xrb4 rb3 rb4 vss rhigh w=0.5e-6 l=206e-6
xrb5 rb4 rb5 vss rhigh w=0.5e-6 l=206e-6
xrb6 rb5 rb6 vss rhigh w=0.5e-6 l=206e-6
xrb7 rb6 rb7 vss rhigh w=0.5e-6 l=206e-6
xrb8 rb7 rb8 vss rhigh w=0.5e-6 l=206e-6
xrb9 rb8 quietb vss rhigh w=0.5e-6 l=206e-6
xcqb quietb vss cap_cmim w=82u l=82u

* Bypass until the macro has settled
* The amplifiers' start lifts a rail by up to 0.2 V through the pair's source and
* channel capacitance, and the rail takes 60 us to return, moving the output by about
* 2 mV per volt meanwhile. The bypasses therefore hold the rails at VDDA while disabled
* and for 20 to 30 us after ENH rises, on a 4 Mohm and 3 pF delay, and let go gradually
* as the delay node passes VDDA less a threshold. On a supply ramp with EN high the
* delay node follows ENH, so the bypasses hold only on ramps faster than about 20 us.
xrd1 enh rd1 vss rhigh w=0.5e-6 l=206e-6
xrd2 rd1 rd2 vss rhigh w=0.5e-6 l=206e-6
xrd3 rd2 rd3 vss rhigh w=0.5e-6 l=206e-6
xrd4 rd3 rd4 vss rhigh w=0.5e-6 l=206e-6
xrd5 rd4 rd5 vss rhigh w=0.5e-6 l=206e-6
xrd6 rd5 late vss rhigh w=0.5e-6 l=206e-6
xcd late vss cap_cmim w=45u l=45u
xnd late enhb vss vss sg13_hv_nmos w=1u l=1u ng=1 ; clears the delay at once on a disable
xpba quieta late vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xpbb quietb late vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1

* ramp clamps
* On a supply step with the bypasses open the rails would lag VDDA by volts and take
* the pairs' wells below their sources. The diodes hold the lag to about 0.9 V and carry
* nothing at rest.
xcla quieta quieta vdda vdda sg13_hv_pmos w=1u l=1u ng=1
xclb quietb quietb vdda vdda sg13_hv_pmos w=1u l=1u ng=1

.ends dogts_quiet
