* DOGTS output at -40, 27 and 125 C for one mismatch sample

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 pwl(0 0 1u 0 1.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout)

* enabled after the supply is up, from the transient op of the disabled macro,
* as in the temp bench
let celsius = vector(3)
let celsius[0] = -40
let celsius[1] = 27
let celsius[2] = 125
let k = 0
while k < 3
  let point = celsius[k]
  reset
  optran 0 0 0 50n 20u 0
  set temp = $&point
  tran 100n 41u
  meas tran settled find v(vout) at=41u
  let k = k + 1
end

setplot new
let temperature = vector(3)
let vout = vector(3)
let k = 0
while k < 3
  let plot_index = k + 1
  set point = tran$&plot_index
  let temperature[k] = const.celsius[k]
  let vout[k] = {$point}.settled
  let k = k + 1
end
setscale temperature
write mismatch.raw temperature vout
.endc
.end
