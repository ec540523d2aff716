* dogts_top disabled, and powered up with EN high, at one corner

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* Both start from zero (uic), with VDDD up in 1 us, because ngspice's operating
* point with VDDA at 0 V failed at several crossings. Steps of 20 ns stopped the
* ramp on the detector's Q1 at fs, 3.6 V, -40 C; 5, 10 and 40 ns ran.

* disabled: EN low through 2 kohm, VDDA up in 5 us
vdda vdda 0 pwl(0 0 5u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 0
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

* VDDA ramped from 0 V in 10 us with EN high
vdda2 vdda2 0 pwl(0 0 10u {vdd})
ven2 enp2 0 pwl(0 0 1u {vddd})
ren2 enp2 en2 2k
xdut2 vdda2 vddd 0 en2 ack2 vout2 dogts_top
rsw2 vout2 vadc2 500
cadc2 vadc2 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
tran 10n 60u uic
meas tran idd_off avg i(vdda) from=40u to=60u
meas tran vout_off max v(vout) from=40u to=60u
meas tran release_s when v(xdut2.isu)=1.2 rise=1
meas tran vout_ramp find v(vout2) at=60u
let idd_off_na = -1e9*idd_off
let vout_off_mv = 1e3*vout_off
let release_us = 1e6*release_s
echo "idd_off_na = $&idd_off_na"
echo "vout_off_mv = $&vout_off_mv"
echo "start_up_release_us = $&release_us"
echo "vout_after_ramp_v = $&vout_ramp"
.endc
.end
