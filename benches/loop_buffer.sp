dogts buffer loop gain, Tian probe at the output
* Ideal sources feed the supply, the enable and the core output level, and
* form the loop probe; the 10 pF sampling load is the ADC and not part of the IP.

vdda vdda 0 {vdd}
venh enhsrc 0 {vdd}
renh enhsrc enh 2k

xbias enh 0 ib1 ib2 ib3 isu vdda 0 dogts_bias
* unused bias outputs (the buffer takes ib2, as in dogts_top)
vib1 vdda ib1 0
vib3 vdda ib3 0
visu vdda isu 0

* core output level and R2
bvoutc voutc 0 v=3.0e-3*(temper+273.15)
xr2 voutc inp 0 rppd w=2e-6 l=1300e-6

xquiet vquiet spare enh 0 vdda 0 dogts_quiet
xamp inp inn out ib2 enh vquiet vdda 0 dogts_opamp

* loop probe: voltage in series out -> inn, current injected into out
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* pin as in dogts_top: hold switch off, wiring estimate, then the sampling load
xhold out 0 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6
xwvout out 0 cparasitic c=20e-15
rswitch out adc 500
cadc adc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* Operating point from a 40 us power-up at full supply (ngspice's transient op).
* Newton from zero lands in the zero-current states or diverges on the OSDI devices.
* Steps of 50 ns stopped the power-up at its first time point at ff, 3.6 V, -40 C.
optran 0 0 0 10n 40u 0
op
let vos_mv = (v(out)-v(inp))*1000
echo "vout_v = $&v(out)"
echo "buffer_offset_mv = $&vos_mv"

ac dec 50 1e-3 1e9
let tv = -v(out)/v(inn)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1e-3 1e9
let iload = -i(vprobe)
let ti = (1 - iload)/iload
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let mag = db(tloop)
let phase = 180/pi*cph(tloop)
wrdata loop_buffer.txt mag phase

* first falling 0 dB crossing, interpolated in log frequency
let npts = length(mag)
let found = 0
let k = 1
let ugf = 0
let pm = 0
while k < npts
  if found = 0
    if mag[k-1] >= 0
      if mag[k] < 0
        let frac = mag[k-1]/(mag[k-1]-mag[k])
        let lf = log10(real(frequency[k-1])) + frac*(log10(real(frequency[k]))-log10(real(frequency[k-1])))
        let ugf = 10^lf
        let pm = 180 + phase[k-1] + frac*(phase[k]-phase[k-1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
let dcgain = mag[0]
let dcphase = phase[0]
echo "loop_dc_db = $&dcgain"
echo "loop_dc_phase = $&dcphase"
if found = 1
  echo "ugf_hz = $&ugf"
  echo "pm_deg = $&pm"
else
  echo "loop gain has no 0 dB crossing, no phase margin"
end
.endc
.end
