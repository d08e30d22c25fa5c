edge_comp static offset, delay, supply current and kickback

* Reset to the measured trip less 10 mV before the kickback run
.param kick_level=0.39
.csparam vddc={vdd}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
csupply vdd 0 100p
vcomp vdd vdd_comp 0

* BIAS DIODE AND SINK
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
ibias vbp 0 1u
rbias vbp 0 1g
cbias vbp 0 1p

* REFERENCE
vref_source vref_in 0 0.4
rref vref_in vref 1k

* POWER-DOWN
* PD is low and PD_B high throughout the transients. The switch stands in for the unit's pull-up of VBP.
vpd_source pd_in 0 0
rpd pd_in pd 100
vpd_b_source pd_b_in 0 {vdd}
rpd_b pd_b_in pd_b 100
spull vdd vbp pd 0 bench_switch

* INPUT
* The drive reaches VINT through 1 kohm and a bench switch. The switch opens for the kickback
* step, so that VINT then floats on the integrator's 1.5 pF and is charged by a 0.5 uA pulse.
vdrive drive 0 dc 0 pwl(
+ 0 0 5u 0 9.09u 1.35 15u 1.35 16u {vdd-0.25} 20u {vdd-0.25}
+ 21u 0.43 25u 0.43 145u 0.37 150u 0.37 270u 0.43
+ 275u 0.43 275.1u 0.39 285u 0.39 285.1u 0.41 295u 0.41
+ 295.1u {kick_level} 310u {kick_level})
rdrive drive drive_r 1k
sdrive drive_r vint control 0 bench_switch
vcontrol control 0 dc 1 pwl(0 1 300u 1 300.01u 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
cint vint 0 1.5p
iint 0 vint pulse(0 0.5u 301u 1n 1n 45n 1)

* COMPARATOR, LATCH AND LOAD
x1 vdd_comp 0 vbp pd pd_b vint vref dec edge_comp
xlatch dec strobe 0 0 vdd vdd flag sky130_fd_sc_hd__dlxtp_1
xload flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_1
vstrobe strobe 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 13u 0 13.001u {vdd} 14u {vdd} 14.001u 0)

.control
set num_threads=1
save v(vint) v(vref) v(dec) v(flag) v(x1.tail) v(x1.diode) v(x1.out1) v(x1.out2) i(vcomp) i(vsupply)
tran 5n 304u
let half = vddc / 2

* STATIC LEVELS
meas tran dec_at_0v find v(dec) at=4.5u
meas tran flag_low find v(flag) at=4.5u
meas tran dec_at_1v35 find v(dec) at=14.5u
meas tran flag_high find v(flag) at=14.5u
meas tran dec_at_top find v(dec) at=19.5u
meas tran dec_at_0v39 find v(dec) at=284u
meas tran dec_at_0v41 find v(dec) at=294u
meas tran dec_max_below max v(dec) from=3u to=6.1u
meas tran dec_min_above min v(dec) from=6.6u to=20u

* CURRENT
meas tran i_low avg i(vcomp) from=3u to=4.5u
meas tran i_high avg i(vcomp) from=11u to=12.5u
meas tran i_total avg i(vsupply) from=11u to=12.5u

* DELAY AT 0.33 V/US
meas tran t_cross when v(vint)=0.4 rise=1 from=5u to=9u
meas tran t_dec when v(dec)=half rise=1 from=5u to=15u

* SLOW RAMP TRIPS
meas tran trip_down find v(vint) when v(dec)=half fall=1 from=25u to=145u
meas tran trip_up find v(vint) when v(dec)=half rise=1 from=150u to=270u
meas tran vref_level find v(vref) at=200u

* HEADROOM AND CURRENT AT THE TRIP
meas tran tail_trip find v(x1.tail) when v(dec)=half rise=1 from=150u to=270u
meas tran diode_trip find v(x1.diode) when v(dec)=half rise=1 from=150u to=270u
meas tran i_trip find i(vcomp) when v(dec)=half rise=1 from=150u to=270u

let supply_low_ua = i_low * 1e6
let supply_high_ua = i_high * 1e6
let supply_total_ua = -i_total * 1e6
let supply_trip_ua = i_trip * 1e6
let tail_vsd_mv = (vddc - tail_trip) * 1e3
let pair_vsd_mv = (tail_trip - diode_trip) * 1e3
let delay_ns = (t_dec - t_cross) * 1e9
let offset_up_mv = (trip_up - vref_level) * 1e3
let offset_down_mv = (trip_down - vref_level) * 1e3
let offset_mv = (offset_up_mv + offset_down_mv) / 2
let kick_start = trip_up - 0.01
set trip_saved = $&trip_up
print supply_trip_ua supply_low_ua supply_high_ua supply_total_ua delay_ns
print tail_vsd_mv pair_vsd_mv
print offset_up_mv offset_down_mv offset_mv

* KICKBACK ON A HELD VINT
* The 45 ns pulse of 0.5 uA lifts VINT by 15 mV to about 5 mV past the trip, so DEC switches
* only after VINT is held. A negative switch_after_hold_ns would void kick_mv.
alterparam kick_level = $&kick_start
reset
tran 5n 304u 296u
let half = vddc / 2
meas tran v_held find v(vint) at=301.2u
meas tran v_later find v(vint) at=303.9u
meas tran t_switch when v(dec)=half rise=1 from=300u
let switch_after_hold_ns = (t_switch - 301.05u) * 1e9
let hold_overdrive_mv = (v_held - $trip_saved) * 1e3
let kick_mv = (v_later - v_held) * 1e3
print hold_overdrive_mv switch_after_hold_ns kick_mv

* PAIR HEADROOM AT THE TRIP
* VINT is swept through VREF with the bench switch closed, and the pair's V_SD is read where DEC crosses
* half supply. VREF 0.2 to 0.6 V is the programmable threshold's range.
alter vref_source dc = 0.2
dc vdrive 0.17 0.23 0.1m
let half = vddc / 2
let vsd_pair = v(x1.tail) - v(x1.diode)
meas dc vsd_pair_0p2 find vsd_pair when v(dec)=half cross=1
alter vref_source dc = 0.4
dc vdrive 0.37 0.43 0.1m
let half = vddc / 2
let vsd_pair = v(x1.tail) - v(x1.diode)
meas dc vsd_pair_0p4 find vsd_pair when v(dec)=half cross=1
alter vref_source dc = 0.6
dc vdrive 0.57 0.63 0.1m
let half = vddc / 2
let vsd_pair = v(x1.tail) - v(x1.diode)
meas dc vsd_pair_0p6 find vsd_pair when v(dec)=half cross=1

* POWER-DOWN LEVELS
* VINT sits above VREF, where DEC would be high if the clamps let go. The bias sink is off, as in the unit.
alter vref_source dc = 0.4
alter vdrive dc = 0.43
alter vpd_source dc = $&vddc
alter vpd_b_source dc = 0
alter ibias dc = 0
op
let dec_pd_mv = v(dec) * 1e3
let out1_pd_mv = v(x1.out1) * 1e3
let out2_pd_mv = (vddc - v(x1.out2)) * 1e3
let supply_pd_na = i(vcomp) * 1e9
print dec_pd_mv out1_pd_mv out2_pd_mv supply_pd_na
.endc
.end
