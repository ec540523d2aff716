* DOGTS acquisition of a 10 pF ADC sample that starts at 0 V, and of one that starts at 1.3 V

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* powered up disabled from zero and enabled at 10 us, as in the temp bench
vdda vdda 0 pwl(0 0 5u {vdd})
vddd vddd 0 pwl(0 0 2u {vddd})
ven enp 0 pwl(0 0 10u 0 10.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top

* ADC input: a kit NMOS switch closes at 50 us onto 10 pF, which a second switch
* holds at 0 V until just before
vsample samplep 0 pwl(0 0 50u 0 50.001u {vdd} 80u {vdd} 80.001u 0 90u 0 90.001u {vdd})
rsample samplep sample 100
xswitch vout sample adc 0 sg13_hv_nmos w=20e-6 l=0.5e-6
vclear clearp 0 pwl(0 0 5u {vdd} 49.99u {vdd} 49.991u 0 80.01u 0 80.011u {vdd} 89.99u {vdd} 89.991u 0)
rclear clearp clear 100
xclear adc clear preset 0 sg13_hv_nmos w=4e-6 l=0.5e-6
cadc adc 0 10p

* second sample from 1.3 V at 90 us, above the hottest output
vpreset preset 0 pwl(0 0 80u 0 80.001u 1.3)

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout) v(adc) v(xdut.wellb)
tran 20n 110u uic
wrdata sample.txt v(vout) v(adc) v(xdut.wellb)
meas tran before avg v(vout) from=48u to=50u
meas tran final avg v(adc) from=75u to=80u
meas tran dip min v(vout) from=50u to=80u
meas tran peak max v(vout) from=50u to=80u
let distance = abs(v(adc) - final)
meas tran last_out when distance=0.4e-3 cross=last from=50u to=80u
let acquisition_us = 1e6*(last_out - 50u)
let shift_mv = 1000*(final - before)
let overshoot_mv = 1000*(peak - final)
echo "vout_dip_v = $&dip"
echo "overshoot_mv = $&overshoot_mv"
echo "shift_mv = $&shift_mv"
echo "acquisition_us = $&acquisition_us"

* kick of the sample on the buffer pair's well rail
meas tran well_before avg v(xdut.wellb) from=48u to=50u
meas tran well_low min v(xdut.wellb) from=50u to=80u
let well_kick_mv = 1000*(well_before - well_low)
echo "well_kick_mv = $&well_kick_mv"

* sample from 1.3 V
meas tran high_final avg v(adc) from=105u to=110u
meas tran high_low min v(vout) from=90u to=110u
let high_distance = abs(v(adc) - high_final)
meas tran high_last when high_distance=0.4e-3 cross=last from=90u to=110u
let acquisition_high_us = 1e6*(high_last - 90u)
let undershoot_high_mv = 1000*(high_final - high_low)
echo "undershoot_high_mv = $&undershoot_high_mv"
echo "acquisition_high_us = $&acquisition_high_us"
.endc
.end
