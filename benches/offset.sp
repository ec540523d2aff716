dogts op-amp input offset, unity follower at the forcing common mode
* Ideal sources feed the supply, the enable and the 0.86 V common mode.

vdda vdda 0 {vdd}
venh enhsrc 0 {vdd}
renh enhsrc enh 2k

xbias enh 0 ib1 ib2 ib3 isu vdda 0 dogts_bias
* unused bias outputs
vib2 vdda ib2 0
vib3 vdda ib3 0
visu vdda isu 0

vcm cm 0 0.86
xrin cm inp 0 rppd w=2e-6 l=80e-6

xquiet vquiet spare enh 0 vdda 0 dogts_quiet
xamp inp out out ib1 enh vquiet vdda 0 dogts_opamp
* the transconductor's gate
cload out 0 0.2p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* Operating point from a 40 us power-up at full supply (ngspice's transient op).
* Newton from zero lands in the zero-current states or diverges on the OSDI devices.
* Steps of 50 ns stopped the power-up at its first time point at ff, 3.6 V, -40 C.
optran 0 0 0 10n 40u 0
op
let force_mv = (v(out)-v(inp))*1000
let iamp_ua = -i(vdda)*1e6
echo "force_mv = $&force_mv"
.endc
.end
