* dogts_bias block bench: currents, line, output range, start-up

* Ideal sources feed the supplies and the enables (ENH, ENHB would come from
* dogts_lshift) and hold the sink drains in the sweeps.

* enable edge with VDDA present
vedge vdda_e 0 {vdd}
venh_e enh_e 0 pulse(0 {vdd} 1u 1n 1n 1 2)
venhb_e enhb_e 0 pulse({vdd} 0 1u 1n 1n 1 2)
vblk_e vdda_e blk_e 0
xbe enh_e enhb_e ib1_e ib2_e ib3_e isu_e blk_e 0 dogts_bias
vl1_e vdda_e l1_e 0
xl1_e ib1_e ib1_e l1_e vdda_e sg13_hv_pmos w=2u l=4u
xl2_e ib2_e ib2_e vdda_e vdda_e sg13_hv_pmos w=2u l=4u
xl3_e ib3_e ib3_e vdda_e vdda_e sg13_hv_pmos w=2u l=4u
xlsu_e isu_e isu_e vdda_e vdda_e sg13_hv_pmos w=2u l=4u

* VDDA ramp from 0 V in 10 us, ENH following VDDA
vramp vdda_r 0 pwl(0 0 1u 0 11u {vdd})
venhb_r enhb_r 0 0
vblk_r vdda_r blk_r 0
xbr vdda_r enhb_r ib1_r ib2_r ib3_r isu_r blk_r 0 dogts_bias
vl1_r vdda_r l1_r 0
xl1_r ib1_r ib1_r l1_r vdda_r sg13_hv_pmos w=2u l=4u
xl2_r ib2_r ib2_r vdda_r vdda_r sg13_hv_pmos w=2u l=4u
xl3_r ib3_r ib3_r vdda_r vdda_r sg13_hv_pmos w=2u l=4u
xlsu_r isu_r isu_r vdda_r vdda_r sg13_hv_pmos w=2u l=4u

* estimated wire load, 200 um of Metal2 per output
cw1_e ib1_e 0 20f
cw2_e ib2_e 0 20f
cw3_e ib3_e 0 20f
cwsu_e isu_e 0 20f
cw1_r ib1_r 0 20f
cw2_r ib2_r 0 20f
cw3_r ib3_r 0 20f
cwsu_r isu_r 0 20f

* supply value for the control section
vref ref 0 {vdd}

* sweeps: supply, and IB1 drain held by a source
vsup vdda_s 0 {vdd}
vblk_s vdda_s blk_s 0
vsink ib1_s 0 2
vsu isu_s 0 1
xbs vdda_s 0 ib1_s ib2_s ib3_s isu_s blk_s 0 dogts_bias
xl2_s ib2_s ib2_s vdda_s vdda_s sg13_hv_pmos w=2u l=4u
xl3_s ib3_s ib3_s vdda_s vdda_s sg13_hv_pmos w=2u l=4u

* Guide the sweeps' operating point to the running state, because at -40 C
* the solver otherwise stops in a half-started core.
.nodeset v(xbs.nbias)=0.9 v(xbs.pcas)={vdd-1.3} v(xbs.latch)={vdd} v(xbs.start)=0


.options method=gear reltol=1e-4 itl1=1000 itl6=1000
.option seed=1

.control
set num_threads=1
op
let vd = v(ref)
let vtop = vd - 0.7
set vd = $&vd
set vtop = $&vtop
save i(vblk_e) i(vl1_e) i(vblk_r) i(vl1_r) @n.xbe.xmse.nsg13_hv_pmos[ids] @n.xbe.xmlc.nsg13_hv_pmos[ids]
save i(vblk_s) i(vsink) i(vsu)

* line
dc vsup 2.5 3.6 0.1
meas dc blk_lo find i(vblk_s) at=2.5
meas dc blk_hi find i(vblk_s) at=3.6
meas dc ib_lo find i(vsink) at=2.5
meas dc ib_hi find i(vsink) at=3.6
let line_block_pct = 100*(blk_hi-blk_lo)/blk_lo
let line_ib1_pct = 100*(ib_hi-ib_lo)/ib_lo
print line_block_pct line_ib1_pct

* sink range, 1.3 V to VDDA - 0.7 V
dc vsink 1.3 $vtop 0.05
meas dc ib_min find i(vsink) at=1.3
let ib_max = i(vsink)[length(i(vsink))-1]
let sink_range_pct = 100*(ib_max-ib_min)/ib_min
print sink_range_pct
dc vsu $vd 0.3 -0.05
let isu_min = i(vsu)[length(i(vsu))-1]
meas dc isu_mid find i(vsu) at=1.5
let isu_low_pct = 100*(isu_min-isu_mid)/isu_mid
print isu_low_pct

* start-up transients
tran 2n 30u
meas tran off_blk find i(vblk_e) at=0.9u
meas tran off_ib1 find i(vl1_e) at=0.9u
meas tran fin_e find i(vl1_e) at=29u
meas tran fin_r find i(vl1_r) at=29u
meas tran blk_e find i(vblk_e) at=29u
meas tran start_pull find @n.xbe.xmse.nsg13_hv_pmos[ids] at=29u
meas tran start_latch find @n.xbe.xmlc.nsg13_hv_pmos[ids] at=29u
let err_e = abs(i(vl1_e)/fin_e - 1)
let err_r = abs(i(vl1_r)/fin_r - 1)
meas tran t_e when err_e=0.01 cross=last
meas tran t_r when err_r=0.01 cross=last
let i_ib1_ua = fin_e*1e6
let i_block_ua = blk_e*1e6
let i_start_ua = (abs(start_pull) + abs(start_latch))*1e6
let i_off_block_na = off_blk*1e9
let i_off_ib1_na = off_ib1*1e9
let t_settle_us = (t_e - 1u)*1e6
let t_ramp_us = (t_r - 11u)*1e6
let i_ib1_ramp_ua = fin_r*1e6
print i_ib1_ua i_block_ua i_start_ua i_off_block_na i_off_ib1_na t_settle_us t_ramp_us i_ib1_ramp_ua
.endc
.end
