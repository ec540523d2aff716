* DOGTS settling from disabled, enable edge at 1 us, 10 pF load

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

* Newton first for the disabled state, then a long transient op if it fails
optran 1 1 1 50n 150u 0
tran 20n 81u
wrdata settle.txt v(vout) v(xdut.vg) v(xdut.isu) v(xdut.enh) v(xdut.voutc)
meas tran vout_21us find v(vout) at=21u
meas tran vout_final avg v(vout) from=76u to=81u
meas tran idd avg i(vdda) from=76u to=81u
let error_mv = 1000*abs(vout_21us - vout_final)
let distance = abs(v(vout) - vout_final)
meas tran last_out when distance=0.4e-3 cross=last
let settle_us = 1e6*(last_out - 1u)
echo "settle_us = $&settle_us"
let idd_ua = -1e6*idd
echo "vout_final_v = $&vout_final"
echo "error_mv = $&error_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
