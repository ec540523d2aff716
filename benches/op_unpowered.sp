* DOGTS operating point with VDDA absent and VDDD up, EN low or high

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* the first point of a transient that ramps VDDA from zero with the logic supply on
.param enable = 1
vdda vdda 0 0
vddd vddd 0 {vddd}
ven enp 0 {enable*vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

* ngspice's own defaults, in place of the options that the other benches share
.options method=trap reltol=1e-3 itl1=100 itl4=10

.control
set num_threads=1
op
let vddd_na = -1e9*i(vddd)
let en_na = -1e9*i(ven)
let vout_mv = 1000*v(vout)
let ack_mv = 1000*v(ack)
echo "vddd_current_na = $&vddd_na"
echo "en_current_na = $&en_na"
echo "vout_mv = $&vout_mv"
echo "ack_mv = $&ack_mv"
.endc
.end
