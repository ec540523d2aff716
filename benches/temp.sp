* DOGTS output against temperature, -40 to 125 C

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top

* ADC sampling input behind its switch
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vout)

* Each point is the output 80 us after a 10 us supply ramp at that temperature.
* Newton from zero lands in the zero-current states or diverges on the OSDI
* devices, and the transient op fails at scattered temperatures on the supply step.
* Steps above 50 ns stop on the npn13G2 during the ramp at a few temperatures.
let points = 34
let k = 0
while k < points
  let celsius = -40 + 5*k
  set temp = $&celsius
  tran 50n 80u
  meas tran settled find v(vout) at=80u
  let k = k + 1
end

* gather the points into one plot
setplot new
let temperature = -40 + 5*vector(points)
let vout = vector(points)
let k = 0
while k < points
  let plot_index = k + 1
  set point = tran$&plot_index
  let vout[k] = {$point}.settled
  let k = k + 1
end
setscale temperature
write temp.raw temperature vout
.endc
.end
