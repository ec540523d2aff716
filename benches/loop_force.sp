* DOGTS forcing loop gain, Tian's method at the operating point

.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k

* dogts_top, with the loop opened between the forcing amplifier and the mirror's transconductor
xls en enh enhb ackls hold vddd vdda 0 dogts_lshift
xdet enh enhb ackls ack vddd vdda 0 dogts_vdet
xbias enh enhb ib1 ib2 ib3 isu vdda 0 dogts_bias
xcore va vb voutc vctlo ib1 enh wellf vdda 0 dogts_core
vprobe vctlo vctl dc 0 ac 1
iprobe 0 vctlo dc 0 ac 0
xmir vctl ib3 va vb voutc isu enh enhb vdda 0 dogts_mirror
xbuf voutc vout vout ib2 enh wellb vdda 0 dogts_opamp
xquiet wellf wellb enh enhb vdda 0 dogts_quiet
xhold vout hold 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6
xwvout vout 0 cparasitic c=20e-15
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* Operating point from a 40 us power-up at full supply (ngspice's transient op).
* Newton from zero lands in the zero-current states or diverges on the OSDI devices.
* Steps of 50 ns stopped the power-up at its first time point at ff, 3.6 V, -40 C, and
* with the VG diode in, 10 ns steps stopped it on the detector's Q1 there and at fs.
optran 0 0 0 20n 40u 0
op
let vg_v = v(xmir.vg)
let vctl_v = v(vctl)
echo "vg_v = $&vg_v"
echo "vctl_v = $&vctl_v"

* voltage injection, then current injection
ac dec 20 10 1e9
let vinj = v(vctlo)
let iinj = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 1e9
let gain = -1/(1 - 1/(2*(ac1.iinj*v(vctlo) - ac1.vinj*i(vprobe)) + ac1.vinj + i(vprobe)))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
wrdata loop_force.txt gain_db phase
let dc_gain_db = gain_db[0]
let dc_phase = phase[0]
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase when gain_db=0
let pm_deg = 180 + phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "dc_phase_deg = $&dc_phase"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
