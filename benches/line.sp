* DOGTS output against supply, 2.5 to 3.6 V

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* operating point from a 300 us power-up at full supply, because Newton
* from zero lands in the zero-current states or stops on the R1 and Re resistors
optran 0 0 0 100n 300u 0
dc vdda 2.5 3.6 0.02
let top = vecmax(v(vout))
let bottom = vecmin(v(vout))
let delta = 1000*(top - bottom)
echo "vout_min_v = $&bottom"
echo "delta_mv = $&delta"
.endc
.end
