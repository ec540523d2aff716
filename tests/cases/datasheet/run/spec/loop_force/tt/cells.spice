* The cells of bench loop_force
* dogts_opamp
.subckt dogts_opamp inp inn out ib enh vdda vss
.ends
