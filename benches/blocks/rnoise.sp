* rppd thermal noise against 4kTR, to trust the noise bench

* ideal source and load: this characterises the kit's resistor alone
vin in 0 dc 0 ac 1
xr in out 0 rppd w=2e-6 l=20e-6
rload out 0 1e12
.control
set num_threads=1
noise v(out) vin lin 3 1k 3k
setplot noise1
let density = onoise_spectrum[1]
* 2619.5 ohm is the unit at 27 C (benches/blocks/dvbe.sp)
let expected = sqrt(4*1.380649e-23*300.15*2619.5)
echo "density_v_per_rthz = $&density"
echo "four_ktr_v_per_rthz = $&expected"
.endc
.end
