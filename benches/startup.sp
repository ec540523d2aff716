* DOGTS start-up, VDDA ramped from 0 V in 10 us with EN high, ADC switch closed and open

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* from zero (uic): VDDD up in 1 us with EN on it, VDDA up in 10 us, then in 1 us and
* in 100 us
.param ramp=10u
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 pwl(0 0 1u {vddd})
ren enp en 2k

* ADC switch closed: 10 pF behind 500 ohm
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

* ADC switch open: a kit NMOS with its gate at VSS in front of 10 pF
xopen vdda vddd 0 en ackopen voutopen dogts_top
xswopen voutopen 0 adcopen 0 sg13_hv_nmos w=10e-6 l=0.5e-6
cadcopen adcopen 0 10p

* ideal 3.0 mV/K output at this temperature, for the ratio only
bideal ideal 0 v = 3.0e-3*(temper + 273.15)

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout) v(voutopen) v(ideal) v(xdut.voutc) v(xdut.xmir.vg) v(xdut.wellb) v(xdut.xbuf.tail)
tran 20n 50u uic
meas tran closed_50us find v(vout) at=50u
meas tran open_50us find v(voutopen) at=50u
meas tran ideal_v find v(ideal) at=50u
meas tran voutc_peak max v(xdut.voutc)
meas tran vout_peak max v(vout)
let closed_ratio = closed_50us/ideal_v
let open_ratio = open_50us/ideal_v
let vout_ratio = closed_ratio
if abs(open_ratio - 1) > abs(closed_ratio - 1)
  let vout_ratio = open_ratio
end
let distance = abs(v(vout) - closed_50us)
meas tran last_out when distance=0.4e-3 cross=last
let settle_us = 1e6*last_out

* The buffer pair's well against its source. While a ramp with EN high is slow enough to
* leave the bypasses of dogts_quiet off, the wells lag VDDA and the pairs' sources run
* ahead of them, up to about 0.3 V at ss_cold. The tail sources limit
* what those junctions can carry, and the row is that the output recovers. Only the
* buffer's tail is read, because the forcing amplifier's lies inside the drawn core,
* whose extraction names it otherwise.
let forward = vecmax(v(xdut.xbuf.tail) - v(xdut.wellb))
alterparam ramp = 1u
reset
save v(vout) v(xdut.wellb) v(xdut.xbuf.tail)
tran 10n 50u uic
meas tran fast_50us find v(vout) at=50u
let forward_fast = vecmax(v(xdut.xbuf.tail) - v(xdut.wellb))
alterparam ramp = 100u
reset
save v(vout) v(xdut.wellb) v(xdut.xbuf.tail)
tran 20n 160u uic
meas tran slow_120us find v(vout) at=120u
meas tran slow_final avg v(vout) from=150u to=160u
let forward_slow = vecmax(v(xdut.xbuf.tail) - v(xdut.wellb))

* gather the ramps: tran1 is 10 us, tran2 1 us, tran3 100 us
setplot tran1
let fast_ratio = tran2.fast_50us/ideal_v
let ramp_recovery_mv = 1000*abs(tran3.slow_120us - tran3.slow_final)
if tran2.forward_fast > forward
  let forward = tran2.forward_fast
end
if tran3.forward_slow > forward
  let forward = tran3.forward_slow
end
let well_forward_mv = 1000*forward
echo "vout_50us_v = $&closed_50us"
echo "closed_ratio = $&closed_ratio"
echo "open_ratio = $&open_ratio"
echo "voutc_peak_v = $&voutc_peak"
echo "vout_peak_v = $&vout_peak"
echo "settle_us = $&settle_us"
echo "vout_ratio = $&vout_ratio"
echo "fast_ratio = $&fast_ratio"
echo "well_forward_mv = $&well_forward_mv"
echo "ramp_recovery_mv = $&ramp_recovery_mv"
.endc
.end
