* DOGTS start-up, VDDA ramped from 0 V in 10 us with EN high

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

* ideal 3.0 mV/K output at this temperature, for the ratio only
bideal ideal 0 v = 3.0e-3*(temper + 273.15)

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 20n 50u
meas tran vout_50us find v(vout) at=50u
meas tran ideal_v find v(ideal) at=50u
let vout_ratio = vout_50us/ideal_v
echo "vout_50us_v = $&vout_50us"
echo "vout_ratio = $&vout_ratio"
.endc
.end
