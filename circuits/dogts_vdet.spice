* dogts_vdet: VDDA detector with hysteresis, gates ACK

.subckt dogts_vdet enh enhb ackin ack vddd vdda vss

* Sensing pair
* Both branches run from VDDA through Ra. Q1 takes the current of branch A, Re and
* Q2 that of branch B, and Rp bypasses a Vbe share in each. VB equals VA where
* (Ra/Re) dVbe + (1 + Ra/Rp) Vbe = VDDA, a scaled bandgap. With Ra and Rp of 16
* rhigh units and Re of 72 kohm the rising trip stays within 25 mV of 2.175 V
* over the corners and from -40 to 125 C. Only ratios of one material count.
* The pair is the detector's own, so the trip holds while the core is still off
* or collapsing, which a reference taken from VA or VOUTC would not. The branches
* hang from switches at the top, so while disabled the sense nodes rest at 0 V
* and no npn is ever driven beyond its own Vbe.

* top switches, a few kohm against 1 Mohm of Ra
xsa ta enhb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
xsb tb enhb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1

* Ra, branch A, 16 units of 65 kohm
xraa1 ta raa1 vss rhigh w=1e-6 l=44e-6
xraa2 raa1 raa2 vss rhigh w=1e-6 l=44e-6
xraa3 raa2 raa3 vss rhigh w=1e-6 l=44e-6
xraa4 raa3 raa4 vss rhigh w=1e-6 l=44e-6
xraa5 raa4 raa5 vss rhigh w=1e-6 l=44e-6
xraa6 raa5 raa6 vss rhigh w=1e-6 l=44e-6
xraa7 raa6 raa7 vss rhigh w=1e-6 l=44e-6
xraa8 raa7 raa8 vss rhigh w=1e-6 l=44e-6
xraa9 raa8 raa9 vss rhigh w=1e-6 l=44e-6
xraa10 raa9 raa10 vss rhigh w=1e-6 l=44e-6
xraa11 raa10 raa11 vss rhigh w=1e-6 l=44e-6
xraa12 raa11 raa12 vss rhigh w=1e-6 l=44e-6
xraa13 raa12 raa13 vss rhigh w=1e-6 l=44e-6
xraa14 raa13 raa14 vss rhigh w=1e-6 l=44e-6
xraa15 raa14 raa15 vss rhigh w=1e-6 l=44e-6
xraa16 raa15 a vss rhigh w=1e-6 l=44e-6

* Ra, branch B
xrab1 tb rab1 vss rhigh w=1e-6 l=44e-6
xrab2 rab1 rab2 vss rhigh w=1e-6 l=44e-6
xrab3 rab2 rab3 vss rhigh w=1e-6 l=44e-6
xrab4 rab3 rab4 vss rhigh w=1e-6 l=44e-6
xrab5 rab4 rab5 vss rhigh w=1e-6 l=44e-6
xrab6 rab5 rab6 vss rhigh w=1e-6 l=44e-6
xrab7 rab6 rab7 vss rhigh w=1e-6 l=44e-6
xrab8 rab7 rab8 vss rhigh w=1e-6 l=44e-6
xrab9 rab8 rab9 vss rhigh w=1e-6 l=44e-6
xrab10 rab9 rab10 vss rhigh w=1e-6 l=44e-6
xrab11 rab10 rab11 vss rhigh w=1e-6 l=44e-6
xrab12 rab11 rab12 vss rhigh w=1e-6 l=44e-6
xrab13 rab12 rab13 vss rhigh w=1e-6 l=44e-6
xrab14 rab13 rab14 vss rhigh w=1e-6 l=44e-6
xrab15 rab14 rab15 vss rhigh w=1e-6 l=44e-6
xrab16 rab15 b vss rhigh w=1e-6 l=44e-6

* Rp, 16 units in branch A and 15 in branch B
* Below about 1.3 V the diodes carry almost nothing and the two branches would
* read equal, which leaves the comparator to its offset. The shorter Rp of branch
* B holds VB 1.6 % of VDDA below VA there. Near the trip it only raises the trip,
* which Re takes back.
xrpa1 a rpa1 vss rhigh w=1e-6 l=44e-6
xrpa2 rpa1 rpa2 vss rhigh w=1e-6 l=44e-6
xrpa3 rpa2 rpa3 vss rhigh w=1e-6 l=44e-6
xrpa4 rpa3 rpa4 vss rhigh w=1e-6 l=44e-6
xrpa5 rpa4 rpa5 vss rhigh w=1e-6 l=44e-6
xrpa6 rpa5 rpa6 vss rhigh w=1e-6 l=44e-6
xrpa7 rpa6 rpa7 vss rhigh w=1e-6 l=44e-6
xrpa8 rpa7 rpa8 vss rhigh w=1e-6 l=44e-6
xrpa9 rpa8 rpa9 vss rhigh w=1e-6 l=44e-6
xrpa10 rpa9 rpa10 vss rhigh w=1e-6 l=44e-6
xrpa11 rpa10 rpa11 vss rhigh w=1e-6 l=44e-6
xrpa12 rpa11 rpa12 vss rhigh w=1e-6 l=44e-6
xrpa13 rpa12 rpa13 vss rhigh w=1e-6 l=44e-6
xrpa14 rpa13 rpa14 vss rhigh w=1e-6 l=44e-6
xrpa15 rpa14 rpa15 vss rhigh w=1e-6 l=44e-6
xrpa16 rpa15 vss vss rhigh w=1e-6 l=44e-6
xrpb1 b rpb1 vss rhigh w=1e-6 l=44e-6
xrpb2 rpb1 rpb2 vss rhigh w=1e-6 l=44e-6
xrpb3 rpb2 rpb3 vss rhigh w=1e-6 l=44e-6
xrpb4 rpb3 rpb4 vss rhigh w=1e-6 l=44e-6
xrpb5 rpb4 rpb5 vss rhigh w=1e-6 l=44e-6
xrpb6 rpb5 rpb6 vss rhigh w=1e-6 l=44e-6
xrpb7 rpb6 rpb7 vss rhigh w=1e-6 l=44e-6
xrpb8 rpb7 rpb8 vss rhigh w=1e-6 l=44e-6
xrpb9 rpb8 rpb9 vss rhigh w=1e-6 l=44e-6
xrpb10 rpb9 rpb10 vss rhigh w=1e-6 l=44e-6
xrpb11 rpb10 rpb11 vss rhigh w=1e-6 l=44e-6
xrpb12 rpb11 rpb12 vss rhigh w=1e-6 l=44e-6
xrpb13 rpb12 rpb13 vss rhigh w=1e-6 l=44e-6
xrpb14 rpb13 rpb14 vss rhigh w=1e-6 l=44e-6
xrpb15 rpb14 vss vss rhigh w=1e-6 l=44e-6

* Re, eight units of 9 kohm for the rising trip and a ninth for the hysteresis
* The ninth is shorted while VDDA reads low. Opening it lowers the trip by about
* 100 mV, and it changes nothing at low supply, where Re carries no current.
xre1 b re1 vss rhigh w=1e-6 l=6e-6
xre2 re1 re2 vss rhigh w=1e-6 l=6e-6
xre3 re2 re3 vss rhigh w=1e-6 l=6e-6
xre4 re3 re4 vss rhigh w=1e-6 l=6e-6
xre5 re4 re5 vss rhigh w=1e-6 l=6e-6
xre6 re5 re6 vss rhigh w=1e-6 l=6e-6
xre7 re6 re7 vss rhigh w=1e-6 l=6e-6
xre8 re7 rh vss rhigh w=1e-6 l=6e-6
xrh rh c vss rhigh w=1e-6 l=6e-6
xmh rh low c vss sg13_hv_nmos w=4u l=0.6u ng=1 ; 2 kohm against the 9 kohm unit, gate sees VDDA

* Q1 and the eight Q2, diode-connected like the core
* self-heating off: the thermal node stalls at zero current while disabled
xq1 a a vss vss npn13G2 Nx=1 selft=0
xq2a c c vss vss npn13G2 Nx=1 selft=0
xq2b c c vss vss npn13G2 Nx=1 selft=0
xq2c c c vss vss npn13G2 Nx=1 selft=0
xq2d c c vss vss npn13G2 Nx=1 selft=0
xq2e c c vss vss npn13G2 Nx=1 selft=0
xq2f c c vss vss npn13G2 Nx=1 selft=0
xq2g c c vss vss npn13G2 Nx=1 selft=0
xq2h c c vss vss npn13G2 Nx=1 selft=0


* Comparator
* Bias through a PMOS diode, rhigh and an npn diode. It starts near Vsg + Vbe,
* about where the pair gets room to work, and gives 0.3 uA at the trip. The
* switch sits above the npn, so the npn never sees the disabled chain at VDDA.
xpb pb pb vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xrb1 pb rb1 vss rhigh w=0.5e-6 l=190e-6
xrb2 rb1 rb2 vss rhigh w=0.5e-6 l=190e-6
xrb3 rb2 rb3 vss rhigh w=0.5e-6 l=190e-6
xrb4 rb3 rs vss rhigh w=0.5e-6 l=190e-6
xsr rs enh qb vss sg13_hv_nmos w=1u l=0.6u ng=1
xqb qb qb vss vss npn13G2 Nx=1 selft=0
xpt tail pb vdda vdda sg13_hv_pmos w=2u l=4u ng=1
xpoff pb enh vdda vdda sg13_hv_pmos w=0.5u l=0.5u ng=1 ; ties the open chain to VDDA while disabled

* PMOS pair in weak inversion, 64 um2 each, 0.8 mV sigma for the pair; VB high
* sends the tail into x. Each mV at the input moves the trip by 18 mV.
xp1 d1 b tail vdda sg13_hv_pmos w=16u l=4u ng=1
xp2 x a tail vdda sg13_hv_pmos w=16u l=4u ng=1

* NMOS mirror, 1/10 each, in moderate inversion
* Its 3.1 mV sigma counts about a third at the input. Larger devices would load
* d1, which then lags x after a power-up, when the pair carries nanoamps.
xn1 d1 d1 vss vss sg13_hv_nmos w=1u l=10u ng=1
xn2 x d1 vss vss sg13_hv_nmos w=1u l=10u ng=1
xnx x enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; x starts low at every enable
xnt tail enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; tail and mirror held while disabled
xnd d1 enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* pull-down limit
xpc nb pb vdda vdda sg13_hv_pmos w=1u l=4u ng=1 ; half the bias
xnb nb nb vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xnbo nb enhb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* Output
* low is pulled up to ENH through 4 Mohm and held down while x is high. While
* disabled it sits at 0 V, so ACK follows ENH at once on an enable with VDDA up.
* With VDDA below the trip, or too low for the comparator to run, the resistor
* takes low up within about 0.3 us. It is a resistor because MOS pull-ups stop
* below their threshold, where ENH already counts as high on the VDDD side.
xru1 enh ru1 vss rhigh w=0.5e-6 l=206e-6
xru2 ru1 ru2 vss rhigh w=0.5e-6 l=206e-6
xru3 ru2 ru3 vss rhigh w=0.5e-6 l=206e-6
xru4 ru3 ru4 vss rhigh w=0.5e-6 l=206e-6
xru5 ru4 ru5 vss rhigh w=0.5e-6 l=206e-6
xru6 ru5 low vss rhigh w=0.5e-6 l=206e-6
xcl low vss cap_cmim w=7u l=7u ; 74 fF, 0.3 us with the resistor
xnl low x nl vss sg13_hv_nmos w=1u l=1u ng=1

* The pull-down sinks at most eight times the bias current, less than the
* resistor gives until VDDA is about 0.15 V past the start of the bias. Below
* that low stays high whatever x does, which covers the comparator's own start.
xnlb nl nb vss vss sg13_hv_nmos w=2u l=1u ng=1

* good, VDDA domain
xpg good low vdda vdda sg13_hv_pmos w=1u l=0.5u ng=1
xng good low vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* ACK, VDDD domain: ACKIN from the level shifter and good
xpa1 nack ackin vddd vddd sg13_hv_pmos w=1u l=0.45u ng=1
xpa2 nack good vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1 ; gate sees VDDA
xna1 nack ackin na vss sg13_hv_nmos w=2u l=0.45u ng=1
xna2 na good vss vss sg13_hv_nmos w=2u l=0.6u ng=1 ; gate sees VDDA
xpo ack nack vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xno ack nack vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends dogts_vdet
