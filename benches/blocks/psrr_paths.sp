* DOGTS supply rejection by path: VDDA with the wells held, and the wells driven alone

.include $ROOT/circuits/dogts_core.spice

vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
ven enp 0 {vddd}
ren enp en 2k

* dogts_top, with the input pairs' wells on sources of their own
xls en enh enhb ackls hold vddd vdda 0 dogts_lshift
xdet enh enhb ackls ack vddd vdda 0 dogts_vdet
xbias enh enhb ib1 ib2 ib3 isu vdda 0 dogts_bias
xcore va vb voutc vctl ib1 enh wellf vdda 0 dogts_core
xmir vctl ib3 va vb voutc isu enh enhb vdda 0 dogts_mirror
xbuf voutc vout vout ib2 enh wellb vdda 0 dogts_opamp
xhold vout hold 0 0 sg13_hv_nmos w=2e-6 l=0.5e-6
vwellf wellf 0 dc {vdd} ac 0
vwellb wellb 0 dc {vdd} ac 0
rsw vout vadc 500
cadc vadc 0 10p

.options method=gear reltol=1e-4 itl1=1000 itl4=50
.control
set num_threads=1
optran 0 0 0 10n 40u 0

* VDDA alone, both wells alone, the forcing amplifier's well, the buffer's well
ac dec 20 10 100meg
let supply_db = -db(v(vout))
alter vdda ac = 0
alter vwellf ac = 1
alter vwellb ac = 1
ac dec 20 10 100meg
let wells_db = -db(v(vout))
alter vwellb ac = 0
ac dec 20 10 100meg
let wellf_db = -db(v(vout))
alter vwellf ac = 0
alter vwellb ac = 1
ac dec 20 10 100meg
let wellb_db = -db(v(vout))
wrdata psrr_paths.txt ac1.supply_db ac2.wells_db ac3.wellf_db ac4.wellb_db

setplot ac1
meas ac supply_10k_db find supply_db at=10k
meas ac supply_100k_db find supply_db at=100k
meas ac supply_1meg_db find supply_db at=1meg
meas ac supply_10meg_db find supply_db at=10meg
setplot ac2
meas ac wells_10k_db find wells_db at=10k
meas ac wells_100k_db find wells_db at=100k
meas ac wells_1meg_db find wells_db at=1meg
meas ac wells_10meg_db find wells_db at=10meg
setplot ac3
meas ac wellf_10k_db find wellf_db at=10k
meas ac wellf_100k_db find wellf_db at=100k
setplot ac4
meas ac wellb_10k_db find wellb_db at=10k
meas ac wellb_100k_db find wellb_db at=100k
.endc
.end
