* dogts_lshift: enable level shifter VDDD to VDDA, with acknowledge and hold

.subckt dogts_lshift en enh enhb ack hold vddd vdda vss

* input inverters, VDDD
xmi1p enb en vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xmi1n enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xmi2p eni enb vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xmi2n eni enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* hold, high while EN is low
xmhp hold eni vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xmhn hold eni vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* cross-coupled shifter
* xmn1 takes EN itself rather than the buffered eni. Under the gmin that ngspice's
* operating point steps through, eni sagged to 0.77 V at ss, -40 C, the latch settled
* disabled and the stepping failed when it had to flip.
xmn1 qa en vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; gate from VDDD must beat a PMOS with the full VDDA on its gate
xmn2 qb enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp1 qa qb vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1
xmp2 qb qa vdda vdda sg13_hv_pmos w=0.5u l=1u ng=1

* VDDD-absent keeper
* With VDDD at 0 V both input devices are off and the latch would keep any
* state. The off leakage of the wide PMOS then lifts the detector node, and
* the keeper clears the latch. With VDDD present the node sits at 0 V, so
* only leakage flows.
xmdl absent vdda vdda vdda sg13_hv_pmos w=4u l=0.5u ng=1
xmdn absent vddd vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmk qb absent vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* output drivers, VDDA
xmop enh qa vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
xmon enh qa vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmobp enhb qb vdda vdda sg13_hv_pmos w=2u l=0.5u ng=1
xmobn enhb qb vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* acknowledge, ENH shifted down to VDDD
xmap ackb enh vddd vddd sg13_hv_pmos w=1u l=0.5u ng=1
xman ackb enh vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmbp ack ackb vddd vddd sg13_hv_pmos w=2u l=0.45u ng=1
xmbn ack ackb vss vss sg13_hv_nmos w=1u l=0.45u ng=1

.ends dogts_lshift
