* DOGTS settling after enable from each disabled state, ADC switch open and closed

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddaopen vddaopen 0 {vdd}
vddd vddd 0 {vddd}

* enable at 1 us, disable at 60 us, enable again at 261 us after 200 us at rest (first run)
ven enp 0 pwl(0 0 1u 0 1.001u {vddd} 60u {vddd} 60.001u 0 261u 0 261.001u {vddd})
ren enp en 2k

* ADC switch closed: 10 pF behind 500 ohm
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

* ADC switch open: a kit NMOS with its gate at VSS in front of 10 pF
xopen vddaopen vddd 0 en ackopen voutopen dogts_top
xswopen voutopen 0 adcopen 0 sg13_hv_nmos w=10e-6 l=0.5e-6
cadcopen adcopen 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout) v(voutopen) i(vdda) v(xdut.xmir.vg) v(xdut.isu) v(xdut.enh) v(xdut.voutc)

* The first run starts from ngspice's ordinary operating point of the disabled macro,
* the second from its transient one. The second enable of each run starts from a
* disabled state reached by a transient. No node has a shunt, because every node of the
* disabled macro is held by a device.
* The transient op steps at 5 ns. Without shunts, 10 ns stopped at its first time point
* on the detector's Q1 at ff, 3.6 V, -40 C and 20 ns at fs there, and 5 ns ran at all
* three corners and seven crossings.
let run = 0
while run < 2
  if run = 0
    optran 1 1 1 10n 20u 0
    tran 100n 341u
  else
    optran 0 0 0 5n 20u 0
    tran 100n 60u
  end
  if run = 0
    wrdata settle.txt v(vout) v(xdut.xmir.vg) v(xdut.isu) v(xdut.enh) v(xdut.voutc)
  end
  meas tran closed_final avg v(vout) from=55u to=60u
  meas tran open_final avg v(voutopen) from=55u to=60u
  meas tran closed_at find v(vout) at=21u
  meas tran open_at find v(voutopen) at=21u
  meas tran idd avg i(vdda) from=55u to=60u
  meas tran peak max v(vout) from=1u to=60u
  let closed_distance = abs(v(vout) - closed_final)
  let open_distance = abs(v(voutopen) - open_final)
  meas tran closed_last when closed_distance=0.4e-3 cross=last from=1u to=60u
  meas tran open_last when open_distance=0.4e-3 cross=last from=1u to=60u
  let errors = vector(2)
  let errors[0] = 1000*abs(closed_at - closed_final)
  let errors[1] = 1000*abs(open_at - open_final)
  let settles = vector(2)
  let settles[0] = 1e6*(closed_last - 1u)
  let settles[1] = 1e6*(open_last - 1u)
  * the second enable, after 200 us at rest, in the first run only: the second run's
  * disabled state at rest would be the same state again
  if run = 0
    meas tran closed_final2 avg v(vout) from=336u to=341u
    meas tran open_final2 avg v(voutopen) from=336u to=341u
    meas tran closed_at2 find v(vout) at=281u
    meas tran open_at2 find v(voutopen) at=281u
    meas tran peak2 max v(vout) from=261u to=341u
    let closed_distance2 = abs(v(vout) - closed_final2)
    let open_distance2 = abs(v(voutopen) - open_final2)
    meas tran closed_last2 when closed_distance2=0.4e-3 cross=last from=261u to=341u
    meas tran open_last2 when open_distance2=0.4e-3 cross=last from=261u to=341u
    let rest_errors = vector(2)
    let rest_errors[0] = 1000*abs(closed_at2 - closed_final2)
    let rest_errors[1] = 1000*abs(open_at2 - open_final2)
    let rest_settles = vector(2)
    let rest_settles[0] = 1e6*(closed_last2 - 261u)
    let rest_settles[1] = 1e6*(open_last2 - 261u)
  end
  let run = run + 1
end
* gather both runs: tran1 is the ordinary operating point, tran2 the transient one
setplot new
let error_op_closed_mv = tran1.errors[0]
let error_op_open_mv = tran1.errors[1]
let error_optran_closed_mv = tran2.errors[0]
let error_optran_open_mv = tran2.errors[1]
let error_rest_closed_mv = tran1.rest_errors[0]
let error_rest_open_mv = tran1.rest_errors[1]
let error_mv = max(max(vecmax(tran1.errors), vecmax(tran2.errors)), vecmax(tran1.rest_errors))
let error_uv = 1000*error_mv
let settle_op_closed_us = tran1.settles[0]
let settle_op_open_us = tran1.settles[1]
let settle_optran_closed_us = tran2.settles[0]
let settle_optran_open_us = tran2.settles[1]
let settle_rest_closed_us = tran1.rest_settles[0]
let settle_rest_open_us = tran1.rest_settles[1]
let settle_us = max(max(vecmax(tran1.settles), vecmax(tran2.settles)), vecmax(tran1.rest_settles))
let idd_ua = -1e6*tran1.idd
let vout_max_enable_v = max(max(tran1.peak, tran2.peak), tran1.peak2)
echo "error_op_closed_mv = $&error_op_closed_mv"
echo "error_op_open_mv = $&error_op_open_mv"
echo "error_optran_closed_mv = $&error_optran_closed_mv"
echo "error_optran_open_mv = $&error_optran_open_mv"
echo "error_rest_closed_mv = $&error_rest_closed_mv"
echo "error_rest_open_mv = $&error_rest_open_mv"
echo "settle_op_closed_us = $&settle_op_closed_us"
echo "settle_op_open_us = $&settle_op_open_us"
echo "settle_optran_closed_us = $&settle_optran_closed_us"
echo "settle_optran_open_us = $&settle_optran_open_us"
echo "settle_rest_closed_us = $&settle_rest_closed_us"
echo "settle_rest_open_us = $&settle_rest_open_us"
echo "settle_us = $&settle_us"
echo "error_uv = $&error_uv"
echo "error_mv = $&error_mv"
echo "idd_ua = $&idd_ua"
echo "vout_max_enable_v = $&vout_max_enable_v"
.endc
.end
