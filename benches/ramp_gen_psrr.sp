* Ramp generator alone: supply to RAMP from 1 kHz to 100 MHz, reset held, with the line's wiring beside it

* SUPPLY
vsupply vdd_source 0 dc {vdd} ac 1
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* GENERATOR
* RAMP_START is held low, so the reset switch holds vcr at VRAMP_LO.
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
vibias_ramp ibias_ramp ibias_ramp_sink 0
xsink_ramp ibias_ramp_sink bias_sink
vlevel level_source 0 0.15
rlevel level_source vramp_lo 1k
vstart start_source 0 0
rstart start_source ramp_start 100
vpd pd_source 0 0
rpd pd_source pd_ramp 100
cline ramp 0 1.7p

* BENCH MODELS
* The bias sink stands for a cascoded reference: 1 uA with 1 Gohm and 1 pF.
.subckt bias_sink pin
ibias pin 0 1u
rbias pin 0 1g
cbias pin 0 1p
.ends bias_sink

.control
save ramp vdd
ac dec 20 1k 100meg

* The gain is taken against the supply pin itself, so the bench's supply network drops out.
let supply_gain = v(ramp) / v(vdd)
let gain_db = db(supply_gain)
let phase_deg = 180 / pi * cph(supply_gain)
meas ac supply_ramp_10k_db find gain_db at = 10k
meas ac supply_ramp_100k_db find gain_db at = 100k
meas ac supply_ramp_1meg_db find gain_db at = 1meg
meas ac supply_ramp_10meg_db find gain_db at = 10meg
meas ac supply_ramp_worst_db max gain_db from = 1k to = 100meg
print supply_ramp_10k_db supply_ramp_100k_db supply_ramp_1meg_db supply_ramp_10meg_db supply_ramp_worst_db

* CURVE FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata psrr.dat gain_db phase_deg
.endc
.end
