* DOGTS output against supply, 2.5 to 3.6 V

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

.param supply = {vdd}
vdda vdda 0 pwl(0 0 2u {supply})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 pwl(0 0 4u 0 4.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
* Steps of at most 50 ns: at the default 100 ns the npn13G2's self-heating node took NaN at
* the enable at ff_hot, -40 C (Design failures, Self-heating NaN at the enable).
save v(vout)

* settled output 12 us after enable at the corner's supply, then at each
* supply from 2.5 to 3.6 V, each powered up disabled from zero as in the temp bench
let points = 12
let k = 0
tran 100n 16u 0 50n uic
meas tran settled find v(vout) at=16u
while k < points
  let volts = 2.5 + 0.1*k
  alterparam supply = $&volts
  reset
  tran 100n 16u 0 50n uic
  meas tran settled find v(vout) at=16u
  let k = k + 1
end

setplot new
let vout = vector(points + 1)
let k = 0
while k <= points
  let plot_index = k + 1
  set point = tran$&plot_index
  let vout[k] = {$point}.settled
  let k = k + 1
end
let top = vecmax(vout)
let bottom = vecmin(vout)
let delta_mv = 1000*(top - bottom)
echo "vout_min_v = $&bottom"
echo "delta_mv = $&delta_mv"
.endc
.end
