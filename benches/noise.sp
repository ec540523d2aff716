* DOGTS output noise, 1 Hz to 10 kHz, an estimate from .noise

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 dc {vddd} ac 1
ren enp en 2k
xdut vdda vddd 0 en ack vout dogts_top
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* Operating point from a 40 us power-up at full supply (ngspice's transient op).
* Newton from zero lands in the zero-current states or diverges on the OSDI devices.
* Steps of 50 ns stopped the power-up at its first time point at ff, 3.6 V, -40 C.
optran 0 0 0 10n 40u 0
noise v(vout) ven dec 20 1 10k
setplot noise2
let out_rms_uv = 1e6*onoise_total
let out_rms_c = onoise_total/3.0e-3
echo "out_rms_uv = $&out_rms_uv"
echo "out_rms_c = $&out_rms_c"
.endc
.end
