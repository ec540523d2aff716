* DOGTS output noise, 1 Hz to 10 kHz, an estimate from .noise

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
noise v(vout) vddd dec 20 1 10k
setplot noise2
let out_rms_uv = 1e6*onoise_total
let out_rms_c = onoise_total/3.0e-3
echo "out_rms_uv = $&out_rms_uv"
echo "out_rms_c = $&out_rms_c"
.endc
.end
