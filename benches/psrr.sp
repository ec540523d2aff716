* DOGTS supply rejection, VDDA to VOUT, small signal and 50 mV of ripple at 1 MHz

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

.param ripple = 0
vdda vdda 0 dc {vdd} ac 1 sin({vdd} {ripple} 1meg 5u 0 0)
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vout) v(vadc)

* operating point from a 40 us power-up at full supply, as in the loop benches
optran 0 0 0 10n 40u 0
ac dec 20 10 100meg
let rejection_db = -db(v(vout))
wrdata psrr.txt rejection_db
meas ac psrr_10k_db find rejection_db at=10k
meas ac psrr_100k_db find rejection_db at=100k
meas ac psrr_1meg_db find rejection_db at=1meg
meas ac psrr_10meg_db find rejection_db at=10meg
let psrr_worst_db = vecmin(rejection_db)
let worst_index = 0
let k = 0
while k < length(rejection_db)
  if rejection_db[k] = psrr_worst_db
    let worst_index = k
  end
  let k = k + 1
end
let psrr_worst_hz = real(frequency[worst_index])
echo "psrr_10k_db = $&psrr_10k_db"
echo "psrr_100k_db = $&psrr_100k_db"
echo "psrr_1meg_db = $&psrr_1meg_db"
echo "psrr_10meg_db = $&psrr_10meg_db"
echo "psrr_worst_db = $&psrr_worst_db"
echo "psrr_worst_hz = $&psrr_worst_hz"

* Ripple: the same operating point, 5 us without ripple, then 40 periods of 50 mV at
* 1 MHz. The mean of the last ten periods against the first 5 us gives the shift.
alterparam ripple = 50m
reset
optran 0 0 0 10n 40u 0
tran 10n 45u
meas tran quiet_v avg v(vadc) from=1u to=5u
meas tran ripple_v avg v(vadc) from=35u to=45u
meas tran ripple_max max v(vadc) from=35u to=45u
meas tran ripple_min min v(vadc) from=35u to=45u
let shift_1meg_mv = 1000*(ripple_v - quiet_v)
let shift_1meg_abs_mv = abs(shift_1meg_mv)
let ripple_1meg_mvpp = 1000*(ripple_max - ripple_min)

echo "ripple_1meg_mvpp = $&ripple_1meg_mvpp"
echo "shift_1meg_mv = $&shift_1meg_mv"
echo "shift_1meg_abs_mv = $&shift_1meg_abs_mv"
.endc
.end
