* DOGTS output at -40, 27 and 125 C for one mismatch sample

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 pwl(0 0 4u 0 4.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout)

* powered up disabled from zero and enabled at 4 us, as in the temp bench, and read 12 us
* later, where the settle bench is within microvolts
* Steps of at most 20 ns: with 100 ns the npn13G2 self-heating stalled at the enable in
* two of 30 samples at ff_hot, and with 50 ns in one of them (Design failures,
* Self-heating NaN at the enable).
let celsius = vector(3)
let celsius[0] = -40
let celsius[1] = 27
let celsius[2] = 125
let k = 0
while k < 3
  let point = celsius[k]
  reset
  set temp = $&point
  tran 100n 16u 0 20n uic
  meas tran settled find v(vout) at=16u
  let k = k + 1
end

* one device's drawn threshold shift, so that another deck can show it draws the same sample
set numdgt=12
let drawn_mv = 1000*@n.xdut.xmir.xpa.nsg13_hv_pmos[delvto]
print drawn_mv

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
