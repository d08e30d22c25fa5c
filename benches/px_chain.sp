px_sense into px_comp, one conversion, dark and lit pixel

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
isink vbp 0 1u
rsink vbp 0 1G
csink vbp 0 1p

* SEQUENCE
vvrst vrst_src 0 0.6
rvrst vrst_src vrst 1k
vpixrst pixrst_src 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rpixrst pixrst_src pix_rst 1k
vshutter shutter_src 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
rshutter shutter_src shutter 1k
vramp ramp_src 0 pwl(0 0.15 6u 0.15 16u 0.65 18u 0.65 19u 0.15)
rramp ramp_src ramp 1k

* PHOTODIODES
* C_total of the sense node is 0.30 pF, so 22.4 nA over the 4 us exposure leaves the lit pixel near 0.3 V.
.param iphoto = 22.4n
cpd_dark pd_dark 0 10f
cpd_lit pd_lit 0 10f
iphoto_lit pd_lit 0 {iphoto}

* DARK CHAIN
xsense_dark vdd 0 vrst pix_rst shutter pd_dark sense_dark px_sense
xcomp_dark vdd 0 vbp 0 sense_dark ramp pwm_dark px_comp
xload_dark pwm_dark 0 0 vdd vdd y_dark sky130_fd_sc_hd__inv_1

* LIT CHAIN
xsense_lit vdd 0 vrst pix_rst shutter pd_lit sense_lit px_sense
xcomp_lit vdd 0 vbp 0 sense_lit ramp pwm_lit px_comp
xload_lit pwm_lit 0 0 vdd vdd y_lit sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save shutter vdd ramp sense_dark sense_lit pwm_dark pwm_lit pd_lit pd_dark i(vsupply)
+ xcomp_dark.tail xcomp_dark.mirror xcomp_lit.tail xcomp_lit.mirror
+ xsense_lit.shutter_b
tran 2n 20u 0 10n
let half = 0.5 * v(vdd)[0]

* HELD LEVELS
meas tran held_dark find v(sense_dark) at=5.99u
meas tran held_lit find v(sense_lit) at=5.99u

* TRIPS AND PULSE WIDTHS
meas tran trip_dark when v(pwm_dark)=half fall=1
meas tran trip_lit when v(pwm_lit)=half fall=1
let width_dark_us = 1e6 * (trip_dark - 6u)
let width_lit_us = 1e6 * (trip_lit - 6u)
print width_dark_us width_lit_us

* SHUTTER STEP
* The shutter closes on the ramp start edge, so the hold movement is taken from 20 ns later.
meas tran start_dark find v(sense_dark) at=6.02u
meas tran start_lit find v(sense_lit) at=6.02u
let shutter_step_dark_mv = 1000 * (start_dark - held_dark)
let shutter_step_lit_mv = 1000 * (start_lit - held_lit)
print shutter_step_dark_mv shutter_step_lit_mv

* HOLD MOVEMENT
meas tran end_dark find v(sense_dark) when v(pwm_dark)=half fall=1
meas tran end_lit find v(sense_lit) when v(pwm_lit)=half fall=1
let hold_move_dark_mv = 1000 * (end_dark - start_dark)
let hold_move_lit_mv = 1000 * (end_lit - start_lit)
print hold_move_dark_mv hold_move_lit_mv

* BREAK BEFORE MAKE AND PHOTODIODE FLOOR
* MAB is taken as off while its gate is below 0.3 V, so the shutter switch must already be cut off there.
meas tran ab_on when v(xsense_lit.shutter_b)=0.3 rise=1
let shutter_vgs = v(shutter) - v(pd_lit)
meas tran shutter_vgs_at_ab_on find shutter_vgs at=ab_on
meas tran pd_min_lit min v(pd_lit) from=2u to=20u

* LEAKAGE DROOP
* Only the 1.5 us after the ramp has settled is free of comparator coupling, so its drift is scaled up to 12 us.
meas tran late_start find v(sense_lit) at=16.5u
meas tran late_end find v(sense_lit) at=18u
let droop_12us_mv = 8000 * (late_end - late_start)
print droop_12us_mv

* HEADROOM BEFORE THE TRIP
let vsd_held_dark = v(xcomp_dark.tail) - v(xcomp_dark.mirror)
let vsd_held_lit = v(xcomp_lit.tail) - v(xcomp_lit.mirror)
let vsd_tail_dark = v(vdd) - v(xcomp_dark.tail)
let vsd_tail_lit = v(vdd) - v(xcomp_lit.tail)
meas tran vsd_held_dark_v find vsd_held_dark at=6.5u
meas tran vsd_held_lit_v find vsd_held_lit at=6.5u
meas tran vsd_tail_dark_v find vsd_tail_dark at=6.5u
meas tran vsd_tail_lit_v find vsd_tail_lit at=6.5u

* SUPPLY CURRENT
meas tran supply_avg avg i(vsupply) from=0 to=20u
let supply_ua = -1e6 * supply_avg
print supply_ua
.endc
.end
