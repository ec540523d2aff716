* dogts_lshift block bench: switching, static current, VDDD absent

* Ideal sources feed the supplies and EN (1 ns edges behind 2 kohm). ENH and
* ENHB drive a dogts_bias, HOLD drives the VOUT hold device of dogts_top, and
* ACK comes through the dogts_vdet gate as in dogts_top.

* switching, EN high at 2 us and low at 12 us
vdda_a vdda_a 0 {vdd}
vddd_a vddd_a 0 {vddd}
vsrc_a src_a 0 pulse(0 {vddd} 2u 1n 1n 10u 40u)
rsrc_a src_a en_a 2k
xls_a en_a enh_a enhb_a ackls_a hold_a vddd_a vdda_a 0 dogts_lshift
* The detector runs from supplies of its own. Only its pull-up on ENH, under
* 1 uA, shows in the shifter's VDDA current while enabled.
vdet_a vdet_a 0 {vdd}
vdetd_a vdetd_a 0 {vddd}
xdet_a enh_a enhb_a ackls_a ack_a vdetd_a vdet_a 0 dogts_vdet
vbias_a bias_a 0 {vdd}
xbias_a enh_a enhb_a ib1_a ib2_a ib3_a isu_a bias_a 0 dogts_bias
xl1_a ib1_a ib1_a bias_a bias_a sg13_hv_pmos w=2u l=4u
xl2_a ib2_a ib2_a bias_a bias_a sg13_hv_pmos w=2u l=4u
xl3_a ib3_a ib3_a bias_a bias_a sg13_hv_pmos w=2u l=4u
xlsu_a isu_a isu_a bias_a bias_a sg13_hv_pmos w=2u l=4u
xhold_a 0 hold_a 0 0 sg13_hv_nmos w=10u l=0.5u
cack_a ack_a 0 10f

* estimated wire load, 300 um of Metal2 per output
cw1_a enh_a 0 30f
cw2_a enhb_a 0 30f
cw3_a hold_a 0 30f
cw4_a ackls_a 0 10f

* VDDD collapsing to 0 V while enabled. Leakage clears the latch, which takes
* about 11 us at ff 125 C and milliseconds at 27 C and below.
vdda_b vdda_b 0 {vdd}
vddd_b vddd_b 0 pwl(0 {vddd} 20u {vddd} 21u 0)
rsrc_b vddd_b en_b 2k
xls_b en_b enh_b enhb_b ack_b hold_b vddd_b vdda_b 0 dogts_lshift
cw1_b enh_b 0 30f
cw2_b enhb_b 0 30f

* VDDD absent, started from the enabled state
vdda_c vdda_c 0 {vdd}
xls_c 0 enh_c enhb_c ack_c hold_c 0 vdda_c 0 dogts_lshift
.nodeset v(xls_c.qa)=0 v(xls_c.qb)={vdd} v(enh_c)={vdd} v(enhb_c)=0 v(xls_c.absent)=0

.options method=gear reltol=1e-4 itl1=1000 itl4=50

.control
set num_threads=1
save v(en_a) v(enh_a) v(enhb_a) v(ack_a) v(hold_a) v(enh_b) v(enhb_b) v(vddd_b)
save v(xls_b.absent) i(vdda_a) i(vddd_a) v(enh_c) v(enhb_c) i(vdda_c) v(vdda_c) v(vddd_a)

op
let vd = v(vdda_c)
let absent_enh_v = v(enh_c)
let absent_enhb_v = v(enhb_c)
let absent_idda_na = -i(vdda_c)*1e9
print absent_enh_v absent_enhb_v absent_idda_na
let vmid = vd/2
let vlow = v(vddd_a)/2
set vmid = $&vmid
set vlow = $&vlow

tran 1n 60u
meas tran t_en_up when v(en_a)=$vlow rise=1
meas tran t_enh_up when v(enh_a)=$vmid rise=1
meas tran t_enhb_dn when v(enhb_a)=$vmid fall=1
meas tran t_ack_up when v(ack_a)=$vlow rise=1
meas tran t_en_dn when v(en_a)=$vlow fall=1
meas tran t_enh_dn when v(enh_a)=$vmid fall=1
meas tran t_enhb_up when v(enhb_a)=$vmid rise=1
meas tran t_ack_dn when v(ack_a)=$vlow fall=1
meas tran t_hold_dn when v(hold_a)=$vlow fall=1
meas tran t_hold_up when v(hold_a)=$vlow rise=1
meas tran idda_on find i(vdda_a) at=11u
meas tran iddd_on find i(vddd_a) at=11u
meas tran idda_off find i(vdda_a) at=1.9u
meas tran iddd_off find i(vddd_a) at=1.9u
meas tran ack_on find v(ack_a) at=11u
meas tran enh_on find v(enh_a) at=11u
meas tran enh_collapse find v(enh_b) at=59u
meas tran enhb_collapse find v(enhb_b) at=59u
let delay_enh_up_ns = (t_enh_up - t_en_up)*1e9
let delay_enhb_dn_ns = (t_enhb_dn - t_en_up)*1e9
let delay_ack_up_ns = (t_ack_up - t_en_up)*1e9
let delay_enh_dn_ns = (t_enh_dn - t_en_dn)*1e9
let delay_enhb_up_ns = (t_enhb_up - t_en_dn)*1e9
let delay_ack_dn_ns = (t_ack_dn - t_en_dn)*1e9
let delay_hold_dn_ns = (t_hold_dn - t_en_up)*1e9
let delay_hold_up_ns = (t_hold_up - t_en_dn)*1e9
let i_vdda_on_na = -idda_on*1e9
let i_vddd_on_na = -iddd_on*1e9
let i_vdda_off_na = -idda_off*1e9
let i_vddd_off_na = -iddd_off*1e9
print delay_enh_up_ns delay_enhb_dn_ns delay_ack_up_ns delay_enh_dn_ns delay_enhb_up_ns delay_ack_dn_ns
print delay_hold_dn_ns delay_hold_up_ns ack_on enh_on
print i_vdda_on_na i_vddd_on_na i_vdda_off_na i_vddd_off_na
print enh_collapse enhb_collapse
.endc
.end
