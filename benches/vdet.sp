* DOGTS supply detector: ACK on a 1 ms VDDA ramp, two dips and a slow fall

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* VDDA events
* ramp 0 to 1 ms, dip to 1.5 V at 1.1 ms and to 1.0 V at 1.2 ms (1 us edges,
* 20 us long), a fall from 1.3 ms down to 1.9 V at 1.47 ms (4 to 10 mV/us),
* back up in 10 us
vdda vdda 0 pwl(0 0 1m {vdd} 1.1m {vdd} 1.101m 1.5 1.121m 1.5 1.122m {vdd}
+ 1.2m {vdd} 1.201m 1.0 1.221m 1.0 1.222m {vdd} 1.3m {vdd} 1.47m 1.9 1.48m {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})

* EN high with VDDD from the start, low at 1.52 ms; the run starts from zero (uic),
* because ngspice's operating point with VDDA at 0 V failed at ff, 3.6 V, -40 C
ven enp 0 pwl(0 0 2u {vddd} 1.52m {vddd} 1.520001m 0)
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vdda) v(ack) v(vout) v(vddd) i(vdda)

* 100 ns steps resolve the 1 us dip edges. The figures agree with 50 ns steps
* within 0.1 mV at ss_cold and ff_hot.
tran 100n 1.58m uic

let half = v(vddd)[length(v(vddd)) - 1]/2
set half = $&half
meas tran supply find v(vdda) at=1.09m
meas tran vout_final avg v(vout) from=1.09m to=1.1m
meas tran idd_on avg i(vdda) from=1.09m to=1.1m

* rising trip on the ramp, and the output at that moment
meas tran t_ack_up when v(ack)=$half rise=1
meas tran trip_rise_v find v(vdda) at=t_ack_up
meas tran vout_at_ack find v(vout) at=t_ack_up

* dips: ACK on the flat bottom, output 60 us after VDDA is back
meas tran ack_dip_1v5_v max v(ack) from=1.106m to=1.121m
meas tran ack_dip_1v0_v max v(ack) from=1.206m to=1.221m
meas tran vout_low_1v5 min v(vout) from=1.1m to=1.182m
meas tran vout_low_1v0 min v(vout) from=1.2m to=1.282m
meas tran vout_dip_1v5 find v(vout) at=1.182m
meas tran vout_dip_1v0 find v(vout) at=1.282m
meas tran ack_back_1v5_v find v(ack) at=1.182m
meas tran ack_back_1v0_v find v(ack) at=1.282m

* falling trip on the slow fall
meas tran t_ack_dn when v(ack)=$half fall=1 from=1.3m
meas tran trip_fall_v find v(vdda) at=t_ack_dn

* disabled, 50 us after EN falls
meas tran idd_off avg i(vdda) from=1.57m to=1.58m

* highest output in each state, for the datasheet
meas tran vout_max_ramp_v max v(vout) from=0 to=1.09m
meas tran vout_max_dip_v max v(vout) from=1.1m to=1.3m
meas tran vout_max_fall_v max v(vout) from=1.3m to=1.52m
meas tran vout_max_disabled_v max v(vout) from=1.525m to=1.58m

let hysteresis_mv = 1000*(trip_rise_v - trip_fall_v)
let vout_at_ack_mv = 1000*abs(vout_at_ack - vout_final)
let vout_dip_1v5_mv = 1000*abs(vout_dip_1v5 - vout_final)
let vout_dip_1v0_mv = 1000*abs(vout_dip_1v0 - vout_final)
let idd_on_ua = -1e6*idd_on
let idd_off_na = -1e9*idd_off
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ack_dip_1v5_v = $&ack_dip_1v5_v"
echo "ack_dip_1v0_v = $&ack_dip_1v0_v"
echo "ack_back_1v5_v = $&ack_back_1v5_v"
echo "ack_back_1v0_v = $&ack_back_1v0_v"
echo "vout_final_v = $&vout_final"
echo "vout_at_ack_mv = $&vout_at_ack_mv"
echo "vout_low_1v5_v = $&vout_low_1v5"
echo "vout_low_1v0_v = $&vout_low_1v0"
echo "vout_dip_1v5_mv = $&vout_dip_1v5_mv"
echo "vout_dip_1v0_mv = $&vout_dip_1v0_mv"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "vout_max_ramp_v = $&vout_max_ramp_v"
echo "vout_max_dip_v = $&vout_max_dip_v"
echo "vout_max_fall_v = $&vout_max_fall_v"
echo "vout_max_disabled_v = $&vout_max_disabled_v"
.endc
.end
