* DOGTS whole circuit with dogts_seq under Icarus: power-up, a VDDA dip, and req high on a ramp

.include $ROOT/circuits/dogts_top.spice
.include $ROOT/circuits/dogts_core.spice

* Sign-off runs a 625 kHz clock and a 100 us ramp. The long run is period=25n and
* ramp=1m, which gives the default count of 1024 cycles at 40 MHz.
.param period=1.6u ramp=100u start=0
.param settle_time=25.6u

* events
* req rises 5 us after the ramp ends, and a 20 us dip to 1.5 V comes 45 us later.
* Then req drops, VDDA falls to 0 V in 10 us, req rises again and VDDA ramps a
* second time under it.
.param t_req={ramp + 5u}
.param t_dip={t_req + 45u}
.param t_back={t_dip + 22u}
.param t_drop={t_back + 45u}
.param t_off={t_drop + 3u}
.param t_req2={t_off + 15u}
.param t_ramp2={t_req2 + 5u}
.param t_up2={t_ramp2 + ramp}
.param t_stop={t_up2 + 45u}
.csparam vddd={vddd} period={period} settle_time={settle_time} start={start}
.csparam t_req={t_req} t_dip={t_dip} t_back={t_back} t_drop={t_drop}
.csparam t_req2={t_req2} t_ramp2={t_ramp2} t_up2={t_up2} t_stop={t_stop}

* supplies, VDDD up before VDDA
vddd vddd 0 {vddd}
vdda vdda 0 pwl(0 0 {ramp} {vdd} {t_dip} {vdd} {t_dip + 1u} 1.5 {t_dip + 21u} 1.5
+ {t_back} {vdd} {t_off} {vdd} {t_off + 10u} 0 {t_ramp2} 0 {t_up2} {vdd})

* clock and firmware pins, 1 ns edges
* The clock is an analog source, so that Icarus sees each edge inside a 1 ns step.
* From a digital clock an edge could fall in a long step that ngspice then
* rejected after Icarus had run past it, which Icarus reports as a time reversal.
vclock clockp 0 pulse(0 {vddd} {period/2} 1n 1n {period/2 - 1n} {period})
vrst rstp 0 pwl(0 0 1u 0 1.001u {vddd})
vreq reqp 0 pwl(0 0 {t_req} 0 {t_req + 1n} {vddd} {t_drop} {vddd} {t_drop + 1n} 0
+ {t_req2} 0 {t_req2 + 1n} {vddd})

* sequencer
* Inputs switch at half of VDDD with no unknown band, because an unknown level on
* clk would count as a second edge. The output delay is the flops' clock to Q.
ain [clockp rstp reqp ack] [clk rst_n req ackd] input
.model input adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p)
aseq [clk rst_n req ackd] [end readyd] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["dogts_seq.vvp"] delay=300p
aout [end readyd] [ens ready] output
.model output dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)
cready ready 0 5f

* macro, EN through 2 kohm and the ADC's 10 pF behind 500 ohm
ren ens en 2k
xdut vdda vddd 0 en ack vout dogts_top
cack ack 0 5f
rsw vout vadc 500
cadc vadc 0 10p

* No rshunt here: with VDDA at exactly 0 V it turns the ordinary operating point
* into NaN.
.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
save v(vdda) v(vout) v(ack) v(en) v(ready)

* Stop here if Icarus fails, because d_cosim hangs on a missing .vvp file
* instead of failing.
let cycles = floor(settle_time/period + 0.5)
shell iverilog -g2012 -P dogts_seq.SETTLE_CYCLES=$&cycles -o dogts_seq.vvp $ROOT/rtl/dogts_seq.sv || kill ${PPID}

* Start 0 is ngspice's ordinary operating point and 1 its transient one. Icarus
* runs once in a process, so each start is a run of its own.
if start = 0
  optran 1 1 1 10n 20u 0
else
  optran 0 0 0 10n 20u 0
end
tran 100n $&t_stop

* A run cut short leaves no figures, since some averages still pass beyond the end.
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1e-9
  echo "cosim: the run stopped at $&t_end s"
  quit 1
end

let half = vddd/2
set half = $&half
let from_1 = t_dip - 8e-6
let from_2 = t_drop - 8e-6
let from_3 = t_stop - 8e-6
let dip_from = t_dip + 8e-6
let dip_to = t_dip + 21e-6

* power-up, req once VDDA is up
meas tran t_ready when v(ready)=$half rise=1
meas tran final_1 avg v(vout) from=$&from_1 to=$&t_dip
meas tran vout_ready find v(vout) at=t_ready

* dip
meas tran ready_dip_v max v(ready) from=$&dip_from to=$&dip_to
meas tran t_ready_fall when v(ready)=$half fall=1
meas tran t_ready_2 when v(ready)=$half rise=2
meas tran final_2 avg v(vout) from=$&from_2 to=$&t_drop
meas tran vout_ready_2 find v(vout) at=t_ready_2

* req already high while VDDA ramps
meas tran t_ack_3 when v(ack)=$half rise=1 from=$&t_ramp2
meas tran vdda_ack_3 find v(vdda) at=t_ack_3
meas tran t_ack_last when v(ack)=$half rise=last from=$&t_ramp2
meas tran vdda_ack_last find v(vdda) at=t_ack_last
meas tran t_ready_3 when v(ready)=$half rise=3
meas tran final_3 avg v(vout) from=$&from_3 to=$&t_stop
meas tran vout_ready_3 find v(vout) at=t_ready_3
meas tran vdda_ready_3 find v(vdda) at=t_ready_3

* rising edges of ready and ACK over the whole run
let high = v(ready) gt half
let points = length(high)
let steps = high[1,points - 1] - high[0,points - 2]
let ready_rises = mean(steps gt 0.5)*(points - 1)
let ack_high = v(ack) gt half
let ack_steps = ack_high[1,points - 1] - ack_high[0,points - 2]
let ack_rises = mean(ack_steps gt 0.5)*(points - 1)

* VOUT on its way to the final value after the second ramp
let early_distance = abs(v(vout) - final_3)
meas tran t_early_settled when early_distance=0.4e-3 cross=last from=$&t_ramp2

let error_ready_mv = 1000*abs(vout_ready - final_1)
let error_return_mv = 1000*abs(vout_ready_2 - final_2)
let error_early_mv = 1000*abs(vout_ready_3 - final_3)
let ready_us = 1e6*(t_ready - t_req)
let ready_fall_us = 1e6*(t_ready_fall - t_dip)
let ready_return_us = 1e6*(t_ready_2 - t_back)
let ack_early_us = 1e6*(t_ack_3 - t_ramp2)
let ready_early_us = 1e6*(t_ready_3 - t_ramp2)
let ramp_left_us = 1e6*(t_up2 - t_ready_3)
let early_settle_us = 1e6*(t_early_settled - t_up2)
let final_shift_mv = 1000*(final_2 - final_1)
echo "vout_final_v = $&final_1"
echo "error_ready_mv = $&error_ready_mv"
echo "ready_us = $&ready_us"
echo "ready_dip_v = $&ready_dip_v"
echo "ready_fall_us = $&ready_fall_us"
echo "error_return_mv = $&error_return_mv"
echo "ready_return_us = $&ready_return_us"
echo "final_shift_mv = $&final_shift_mv"
echo "ack_rises = $&ack_rises"
echo "vdda_ack_first_v = $&vdda_ack_3"
echo "vdda_ack_early_v = $&vdda_ack_last"
echo "ack_early_us = $&ack_early_us"
echo "ready_early_us = $&ready_early_us"
echo "vdda_ready_early_v = $&vdda_ready_3"
echo "ramp_left_us = $&ramp_left_us"
echo "error_early_mv = $&error_early_mv"
echo "early_settle_us = $&early_settle_us"
echo "ready_rises = $&ready_rises"
.endc
.end
