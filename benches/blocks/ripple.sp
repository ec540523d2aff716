* DOGTS 50 mV of VDDA ripple at one frequency: ripple on the 10 pF and shift of its mean

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* frequency, settling time before the mean is taken, and the averaging window
.param freq=1meg wait=30u span=10u step=10n
.csparam wait={wait} span={span} step={step}
vdda vdda 0 dc {vdd} sin({vdd} 50m {freq} 5u 0 0)
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vadc)
optran 0 0 0 10n 40u 0
let start = 5e-6 + wait
let stop = 5e-6 + wait + span
tran $&step $&stop
meas tran quiet_v avg v(vadc) from=1u to=5u
meas tran ripple_v avg v(vadc) from=$&start to=$&stop
meas tran ripple_max max v(vadc) from=$&start to=$&stop
meas tran ripple_min min v(vadc) from=$&start to=$&stop
let shift_mv = 1000*(ripple_v - quiet_v)
let ripple_mvpp = 1000*(ripple_max - ripple_min)
echo "shift_mv = $&shift_mv"
echo "ripple_mvpp = $&ripple_mvpp"
.endc
.end
