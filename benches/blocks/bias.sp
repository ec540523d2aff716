* dogts_bias block bench: currents, start-up from an ENH edge and from a supply ramp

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


.options method=gear reltol=1e-4 itl1=1000 itl6=1000

.control
set num_threads=1

* operating point of the edge copy from a 150 us transient op
optran 0 0 0 50n 150u 0
save i(vblk_e) i(vl1_e) i(vblk_r) i(vl1_r) @n.xbe.xmsc1.nsg13_hv_pmos[ids] @n.xbe.xmsc2.nsg13_hv_pmos[ids] @n.xbe.xmsi.nsg13_hv_nmos[ids]

* start-up transients
tran 2n 30u
meas tran off_blk find i(vblk_e) at=0.9u
meas tran off_ib1 find i(vl1_e) at=0.9u
meas tran fin_e find i(vl1_e) at=29u
meas tran fin_r find i(vl1_r) at=29u
meas tran blk_e find i(vblk_e) at=29u
meas tran start_copy1 find @n.xbe.xmsc1.nsg13_hv_pmos[ids] at=29u
meas tran start_copy2 find @n.xbe.xmsc2.nsg13_hv_pmos[ids] at=29u
meas tran start_inject find @n.xbe.xmsi.nsg13_hv_nmos[ids] at=29u
let err_e = abs(i(vl1_e)/fin_e - 1)
let err_r = abs(i(vl1_r)/fin_r - 1)
meas tran t_e when err_e=0.01 cross=last
meas tran t_r when err_r=0.01 cross=last
let i_ib1_ua = fin_e*1e6
let i_block_ua = blk_e*1e6
let i_start_ua = (abs(start_copy1) + abs(start_copy2))*1e6
let i_inject_na = abs(start_inject)*1e9
let i_off_block_na = off_blk*1e9
let i_off_ib1_na = off_ib1*1e9
let t_settle_us = (t_e - 1u)*1e6
let t_ramp_us = (t_r - 11u)*1e6
let i_ib1_ramp_ua = fin_r*1e6
print i_ib1_ua i_block_ua i_start_ua i_inject_na i_off_block_na i_off_ib1_na t_settle_us t_ramp_us i_ib1_ramp_ua
.endc
.end
