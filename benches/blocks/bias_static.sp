* dogts_bias static figures: supply change, sink and isu ranges

* Ideal sources feed the supply and hold the IB1 and ISU drains.
* sweeps: supply, and IB1 drain held by a source
vsup vdda_s 0 {vdd}
vblk_s vdda_s blk_s 0
vsink ib1_s 0 2
vsu isu_s 0 1
xbs vdda_s 0 ib1_s ib2_s ib3_s isu_s blk_s 0 dogts_bias
xl2_s ib2_s ib2_s vdda_s vdda_s sg13_hv_pmos w=2u l=4u
xl3_s ib3_s ib3_s vdda_s vdda_s sg13_hv_pmos w=2u l=4u

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1

* each point is its own 150 us transient op
optran 0 0 0 50n 150u 0
op
let x = v(vdda_s) - 0.7
set vtop = "$&x"
let x = v(vdda_s)
set vdd_nominal = "$&x"

alter vsup dc = 2.5
op
let x = i(vblk_s)
set blk_lo = "$&x"
let x = i(vsink)
set ib_lo = "$&x"
alter vsup dc = 3.6
op
let x = i(vblk_s)
set blk_hi = "$&x"
let x = i(vsink)
set ib_hi = "$&x"
alter vsup dc = $vdd_nominal

alter vsink dc = 1.3
op
let x = i(vsink)
set ib_min = "$&x"
alter vsink dc = $vtop
op
let x = i(vsink)
set ib_max = "$&x"

alter vsu dc = 1.5
op
let x = i(vsu)
set isu_mid = "$&x"
alter vsu dc = 0.3
op
let x = i(vsu)
set isu_min = "$&x"

let line_block_pct = 100*($blk_hi - $blk_lo)/$blk_lo
let line_ib1_pct = 100*($ib_hi - $ib_lo)/$ib_lo
let sink_range_pct = 100*($ib_max - $ib_min)/$ib_min
let isu_low_pct = 100*($isu_min - $isu_mid)/$isu_mid
print line_block_pct line_ib1_pct
print sink_range_pct
print isu_low_pct

.endc
.end
