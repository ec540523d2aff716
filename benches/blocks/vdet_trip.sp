* dogts_vdet trip points on a slow supply ramp, up and down

* VDDA to 1.7 V in 200 us, up to 2.5 V and back at 2 mV/us. ENH follows VDDA
* through the 1 kohm of the level shifter's output driver.
vdda vdda 0 pwl(0 0 200u 1.7 210u 1.7 610u 2.5 630u 2.5 1030u 1.7)
renh vdda enh 1k
renhb enhb 0 1k
vddd vddd 0 {vddd}
rackin vddd ackin 1k
xdet enh enhb ackin ack vddd vdda 0 dogts_vdet
cack ack 0 10f

* Supply up in 5 us, enable at 20 us. At 2.5 V ACK must follow ENH and stay
* high while the detector wakes. At 1.9 V and 1.2 V it is high only until the
* detector has woken.
vwake wake 0 pwl(0 0 20u 0 20.001u 1)
benh_w enhw 0 v = 2.5*v(wake)
benhb_w enhbw 0 v = v(vdda_w)*(1 - v(wake))
vdda_w vdda_w 0 pwl(0 0 5u 2.5)
renh_w enhw enh_w 1k
renhb_w enhbw enhb_w 1k
xdet_w enh_w enhb_w ackin_w ack_w vddd vdda_w 0 dogts_vdet
benh_g enhg 0 v = 1.9*v(wake)
benhb_g enhbg 0 v = v(vdda_g)*(1 - v(wake))
vdda_g vdda_g 0 pwl(0 0 5u 1.9)
renh_g enhg enh_g 1k
renhb_g enhbg enhb_g 1k
xdet_g enh_g enhb_g ackin_w ack_g vddd vdda_g 0 dogts_vdet
benh_l enhl 0 v = 1.2*v(wake)
benhb_l enhbl 0 v = v(vdda_l)*(1 - v(wake))
vdda_l vdda_l 0 pwl(0 0 5u 1.2)
renh_l enhl enh_l 1k
renhb_l enhbl enhb_l 1k
xdet_l enh_l enhb_l ackin_w ack_l vddd vdda_l 0 dogts_vdet
backin_w ackinw 0 v = {vddd}*v(wake)
rackin_w ackinw ackin_w 1k
cack_w ack_w 0 10f
cack_g ack_g 0 10f
cack_l ack_l 0 10f

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vdda) v(ack) v(vddd) i(vdda) v(ack_w) v(ack_g) v(ack_l)

* Every supply starts at 0 V, so the run starts from all nodes at 0 V. Newton
* diverges on the four copies of the block with no supply.
tran 100n 1030u uic
let half = v(vddd)[0]/2
set half = $&half
meas tran t_rise when v(ack)=$half rise=1
meas tran t_fall when v(ack)=$half fall=1
meas tran trip_rise_v find v(vdda) at=t_rise
meas tran trip_fall_v find v(vdda) at=t_fall
meas tran ack_below_1v7 max v(ack) from=0 to=200u
meas tran idd_top avg i(vdda) from=615u to=625u
meas tran ack_wake_2v5_v min v(ack_w) from=20.1u to=60u
meas tran high_1v9 integ v(ack_g) from=20u to=60u
meas tran high_1v2 integ v(ack_l) from=20u to=60u
let wake_1v9_us = 1e6*high_1v9/v(vddd)[0]
let wake_1v2_us = 1e6*high_1v2/v(vddd)[0]
let hysteresis_mv = 1000*(trip_rise_v - trip_fall_v)
let idd_ua = -1e6*idd_top
echo "trip_rise_v = $&trip_rise_v"
echo "trip_fall_v = $&trip_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ack_below_1v7_v = $&ack_below_1v7"
echo "ack_wake_2v5_v = $&ack_wake_2v5_v"
echo "wake_1v9_us = $&wake_1v9_us"
echo "wake_1v2_us = $&wake_1v2_us"
echo "idd_2v5_ua = $&idd_ua"
.endc
.end
