* The cells of bench temp
* dogts_core, extracted by Magic
.subckt dogts_core va vb voutc vg ib enh vdda vss
.ends
