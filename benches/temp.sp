* DOGTS output against temperature, -40 to 125 C

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 pwl(0 0 1u 0 1.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top

* ADC sampling input behind its switch
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout)

* Each point is the output 40 us after an enable edge at 1 us, from the disabled
* state at that temperature, as a user would enable the macro. The disabled state is
* ngspice's transient operating point, from zero after reset: Newton from the last
* enabled state, or from zero after reset, gave NaN at some temperatures, and the
* transient op could not start from that.
let points = 34
let k = 0
while k < points
  let celsius = -40 + 5*k
  reset
  optran 0 0 0 50n 20u 0
  set temp = $&celsius
  tran 100n 41u
  meas tran settled find v(vout) at=41u
  meas tran earlier find v(vout) at=31u
  let k = k + 1
end

* gather the points into one plot
setplot new
let temperature = -40 + 5*vector(points)
let vout = vector(points)
let drift = vector(points)
let k = 0
while k < points
  let plot_index = k + 1
  set point = tran$&plot_index
  let vout[k] = {$point}.settled
  let drift[k] = abs({$point}.settled - {$point}.earlier)
  let k = k + 1
end
setscale temperature
let drift_mv = 1000*vecmax(drift)
echo "drift_mv = $&drift_mv"
write temp.raw temperature vout
.endc
.end
