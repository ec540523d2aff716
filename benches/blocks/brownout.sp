* DOGTS recovery from long, deep VDDA dips with EN held high

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* Both dips fall in 1 us to 0.2 V and stay there 1 ms, long enough for the bias,
* the core and the start-up of the bias block to lose their state. The supply
* comes back in 100 us on one copy and in 1 ms on the other.
vddfast vddfast 0 pwl(0 0 5u {vdd} 100u {vdd} 101u 0.2 1.101m 0.2 1.201m {vdd})
vddslow vddslow 0 pwl(0 0 5u {vdd} 100u {vdd} 101u 0.2 1.101m 0.2 2.101m {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 pwl(0 0 1u {vddd})
ren enp en 2k
xfast vddfast vddd 0 en ackfast voutfast dogts_top
xslow vddslow vddd 0 en ackslow voutslow dogts_top
cfast voutfast 0 10p
cslow voutslow 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(voutfast) v(voutslow) v(ackfast) v(ackslow) v(vddfast) v(vddslow) v(vddd)
tran 200n 2.3m uic
let half = v(vddd)[length(v(vddd)) - 1]/2
set half = $&half
meas tran fast_before find v(voutfast) at=99u
meas tran fast_final find v(voutfast) at=2.3m
meas tran slow_final find v(voutslow) at=2.3m
meas tran fast_ack when v(ackfast)=$half rise=1 from=1.101m
meas tran slow_ack when v(ackslow)=$half rise=1 from=1.101m
let fast_distance = abs(v(voutfast) - fast_final)
let slow_distance = abs(v(voutslow) - slow_final)
meas tran fast_settled when fast_distance=0.4e-3 cross=last from=1.101m
meas tran slow_settled when slow_distance=0.4e-3 cross=last from=1.101m
let fast_after_ack_us = 1e6*(fast_settled - fast_ack)
let slow_after_ack_us = 1e6*(slow_settled - slow_ack)
let slow_after_ramp_us = 1e6*(slow_settled - 2.101m)
let shift_uv = 1e6*abs(fast_final - fast_before)
echo "fast_after_ack_us = $&fast_after_ack_us"
echo "slow_after_ack_us = $&slow_after_ack_us"
echo "slow_after_ramp_us = $&slow_after_ramp_us"
echo "shift_uv = $&shift_uv"
.endc
.end
