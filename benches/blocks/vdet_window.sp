* DOGTS output against a low supply, the window for the VDDA detector trip

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* supply up in 10 us, EN at 15 us through 2 kohm, settled by 95 us
.param supply = 2.5
vdda vdda 0 pwl(0 0 10u {supply})
vddd vddd 0 {vddd}
ven enp 0 pwl(0 0 15u 0 15.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout)

* supplies, the first is the reference
let supplies = vector(15)
compose supplies values 2.5 2.4 2.3 2.2 2.1 2.0 1.95 1.9 1.85 1.8 1.75 1.7 1.65 1.6 1.5
let points = length(supplies)
let k = 0
while k < points
  let volts = supplies[k]
  alterparam supply = $&volts
  reset
  tran 50n 95u
  meas tran settled avg v(vout) from=90u to=95u
  let k = k + 1
end

* gather the points, one transient plot each
setplot new
let level = vector(points)
let k = 0
while k < points
  let plot_index = k + 1
  set point = tran$&plot_index
  let level[k] = {$point}.settled
  let k = k + 1
end

* Shift from the 2.5 V point, and the supply where it first leaves 3 mV going
* down, interpolated. A result of 1.5 means it stayed within 3 mV to the last point.
let shift_mv = 1000*(level - level[0])
let window_low_v = supplies[points - 1]
let inside = 1
let k = 1
while k < points
  if inside
    let here = abs(shift_mv[k])
    if here > 3
      let above = abs(shift_mv[k - 1])
      let window_low_v = supplies[k - 1] - (supplies[k - 1] - supplies[k])*(3 - above)/(here - above)
      let inside = 0
    end
  end
  let k = k + 1
end

let k = 0
while k < points
  let volts = supplies[k]
  let shift = shift_mv[k]
  echo "shift_mv_at_$&volts = $&shift"
  let k = k + 1
end
let vref = level[0]
echo "vout_2v5_v = $&vref"
echo "window_low_v = $&window_low_v"
.endc
.end
