* DOGTS core output VOUTC against temperature, -40 to 125 C, core drawn and extracted

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice
.include $ROOT/circuits/dogts_opamp.spice
.include $ROOT/circuits/dogts_bias.spice
.include $ROOT/circuits/dogts_mirror.spice
.include $ROOT/circuits/dogts_lshift.spice
.include $ROOT/circuits/dogts_vdet.spice
.include $ROOT/circuits/dogts_quiet.spice

vdda vdda 0 pwl(0 0 2u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
ven enp 0 pwl(0 0 4u 0 4.001u {vddd})
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top

* ADC sampling input behind its switch
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
* Steps of at most 50 ns: at the default 100 ns the npn13G2's self-heating node took NaN at
* the enable at ff_hot, -40 C (Design failures, Self-heating NaN at the enable).
save v(xdut.voutc)

* The point loop of the temp bench: each point starts from zero (uic), ramps the
* supplies with the macro disabled and enables it at 4 us. VOUTC is read 12 us later.
* An operating point of the disabled macro is not used: Newton gave NaN at some
* temperatures, and the transient op then failed at its first time point on Q1 in a
* few mismatch samples at ff_hot.
let points = 34
let k = 0
while k < points
  let celsius = -40 + 5*k
  reset
  set temp = $&celsius
  tran 100n 16u 0 50n uic
  meas tran settled find v(xdut.voutc) at=16u
  meas tran earlier find v(xdut.voutc) at=14u
  let k = k + 1
end

* gather the points into one plot
setplot new
let temperature = -40 + 5*vector(points)
let voutc = vector(points)
let drift = vector(points)
let k = 0
while k < points
  let plot_index = k + 1
  set point = tran$&plot_index
  let voutc[k] = {$point}.settled
  let drift[k] = abs({$point}.settled - {$point}.earlier)
  let k = k + 1
end
setscale temperature
let drift_mv = 1000*vecmax(drift)
echo "drift_mv = $&drift_mv"
write core_temp.raw temperature voutc
.endc
.end
