* DOGTS enabled operating point from a 40 us transient, the setting the datasheet gives

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* EN tied high, the ADC's switch closed, no node shunts
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* the operating point, then 20 us of transient from it to show that it has settled
optran 0 0 0 10n 40u 0
op
let vout_op = v(vout)
let idd_op = -i(vdda)
tran 100n 20u
let drift = abs(v(vout) - op1.vout_op)
let drift_mv = 1000*vecmax(drift)
let vout_op_v = op1.vout_op
let idd_op_ua = 1e6*op1.idd_op
echo "vout_op_v = $&vout_op_v"
echo "idd_op_ua = $&idd_op_ua"
echo "drift_mv = $&drift_mv"
.endc
.end
