* DOGTS enabled operating point, as an integrator's top-level simulation finds it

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

* ngspice's own defaults, in place of the options that the other benches share
.options method=trap reltol=1e-3 itl1=100 itl4=10

.control
set num_threads=1

* ngspice's default operating point: iteration, gmin and source stepping, then its own
* transient fallback
op
let vout_op = v(vout)
let idd_op = -i(vdda)

* reference: a 40 us transient operating point with the benches' settings, which the
* bench op_transient shows to be settled
option method=gear reltol=1e-4 itl4=50
optran 0 0 0 10n 40u 0
op
let vout_settled = v(vout)
let idd_settled = -i(vdda)

let vout_op_v = op1.vout_op
let error_mv = 1000*abs(op1.vout_op - op2.vout_settled)
let idd_op_ua = 1e6*op1.idd_op
let vout_settled_v = op2.vout_settled
let idd_error_pct = 100*abs(op1.idd_op/op2.idd_settled - 1)
echo "vout_op_v = $&vout_op_v"
echo "vout_settled_v = $&vout_settled_v"
echo "error_mv = $&error_mv"
echo "idd_op_ua = $&idd_op_ua"
echo "idd_error_pct = $&idd_error_pct"
.endc
.end
