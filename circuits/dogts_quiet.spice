* dogts_quiet: quiet rails for the n-wells of the op-amps' input pairs

.subckt dogts_quiet quieta quietb enh enhb vdda vss

* Rails, one a pair, 12.8 Mohm and 4.5 pF (2.4 kHz) each
* A rail carries only well leakage (4.5 nA at 125 C on fast devices), so at DC it sits
* within about 40 mV of VDDA and neither loop moves. The two filters are equal because the
* two wells' paths to VOUT have opposite signs and partly cancel. At a fixed corner the
* rail is smallest with about equal rhigh and cap_cmim areas, near 55 um squares, and one
* cap_cmim stays under the kit's 5625 um2 limit for a device (MIM.g).
xra1 vdda ra1 vss rhigh w=0.5e-6 l=53e-6 b=8 ; nine 1.43 Mohm serpentines, each 6.3 x 55.5 um
xra2 ra1 ra2 vss rhigh w=0.5e-6 l=53e-6 b=8
xra3 ra2 ra3 vss rhigh w=0.5e-6 l=53e-6 b=8
xra4 ra3 ra4 vss rhigh w=0.5e-6 l=53e-6 b=8
xra5 ra4 ra5 vss rhigh w=0.5e-6 l=53e-6 b=8
xra6 ra5 ra6 vss rhigh w=0.5e-6 l=53e-6 b=8
xra7 ra6 ra7 vss rhigh w=0.5e-6 l=53e-6 b=8
xra8 ra7 ra8 vss rhigh w=0.5e-6 l=53e-6 b=8
xra9 ra8 quieta vss rhigh w=0.5e-6 l=53e-6 b=8
xcqa quieta vss cap_cmim w=55u l=55u
xrb1 vdda rb1 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb2 rb1 rb2 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb3 rb2 rb3 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb4 rb3 rb4 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb5 rb4 rb5 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb6 rb5 rb6 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb7 rb6 rb7 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb8 rb7 rb8 vss rhigh w=0.5e-6 l=53e-6 b=8
xrb9 rb8 quietb vss rhigh w=0.5e-6 l=53e-6 b=8
xcqb quietb vss cap_cmim w=55u l=55u

* Bypass until the macro has settled
* The amplifiers' start lifts a rail by up to 0.2 V through the pair's source and
* channel capacitance, and the rail takes 60 us to return, moving the output by about
* 2 mV per volt meanwhile. The bypasses therefore hold the rails at VDDA while disabled
* and for 20 to 30 us after ENH rises, on an RC delay, and let go gradually
* as the delay node passes VDDA less a threshold. On a supply ramp with EN high the
* delay node follows ENH, so the bypasses hold only on ramps faster than about 20 us.
xrd1 enh rd1 vss rhigh w=0.5e-6 l=39e-6 b=7 ; 5.6 Mohm and 1.9 pF, about 11 us
xrd2 rd1 rd2 vss rhigh w=0.5e-6 l=39e-6 b=7
xrd3 rd2 rd3 vss rhigh w=0.5e-6 l=39e-6 b=7
xrd4 rd3 rd4 vss rhigh w=0.5e-6 l=39e-6 b=7
xrd5 rd4 rd5 vss rhigh w=0.5e-6 l=39e-6 b=7
xrd6 rd5 late vss rhigh w=0.5e-6 l=39e-6 b=7
xcd late vss cap_cmim w=36u l=36u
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
