* DOGTS temperature sensor macro

.subckt dogts_top vdda vddd vss en ack vout

xls en enh enhb ackls hold vddd vdda vss dogts_lshift
xdet enh enhb ackls ack vddd vdda vss dogts_vdet
xbias enh enhb ib1 ib2 ib3 isu vdda vss dogts_bias
xcore va vb voutc vctl ib1 enh wellf vdda vss dogts_core
xmir vctl ib3 va vb voutc isu enh enhb vdda vss dogts_mirror
xbuf voutc vout vout ib2 enh wellb vdda vss dogts_opamp

* the input pairs' wells, a rail each, so that a sample's kick on VOUT stays off VA and VB
xquiet wellf wellb enh enhb vdda vss dogts_quiet

* VOUT hold while disabled; its gate is driven from VDDD, so it never sees VDDA
xhold vout hold vss vss sg13_hv_nmos w=2e-6 l=0.5e-6

* estimated wiring, 0.1 fF per um of Metal2
* VA, VB, VCTL and VOUTC have none, because their wiring is the drawn core's own.
xwenh enh vss cparasitic c=30e-15
xwenhb enhb vss cparasitic c=30e-15
xwhold hold vss cparasitic c=10e-15
xwack ack vss cparasitic c=10e-15
xwackls ackls vss cparasitic c=10e-15
xwdetenh enh vss cparasitic c=10e-15
xwdetenhb enhb vss cparasitic c=10e-15
xwib1 ib1 vss cparasitic c=15e-15
xwib2 ib2 vss cparasitic c=15e-15
xwib3 ib3 vss cparasitic c=15e-15
xwisu isu vss cparasitic c=15e-15
xwvout vout vss cparasitic c=20e-15
xwwellf wellf vss cparasitic c=20e-15
xwwellb wellb vss cparasitic c=20e-15

.ends dogts_top
