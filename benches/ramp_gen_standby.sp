* Ramp generator in power-down: standby current from VDD and IBIAS_RAMP, then its wake

* SUPPLIES
* The bench sink has a supply of its own, so vsupply carries ramp_gen's current alone.
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p
vbench bench_supply 0 {vdd}

* GENERATOR
* PD_RAMP is high for 40 us and falls at 40 us; RAMP_START stays low, so the ramp source's current
* flows through the reset switch into VRAMP_LO. An outside driver holds the line at 0.15 V.
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
vibias_ramp ibias_ramp ibias_ramp_sink 0
xsink_ramp ibias_ramp_sink bench_supply cascode_sink
vlevel level_source 0 0.15
rlevel level_source vramp_lo 1k
vstart start_source 0 0
rstart start_source ramp_start 100
vpd pd_source 0 pwl(0 {vdd} 40u {vdd} 40.01u 0)
rpd pd_source pd_ramp 100
vdrive drive_source 0 0.15
rdrive drive_source ramp 1k
cline ramp 0 1.7p

* BENCH MODELS
.include $ROOT/benches/cascode_sink.inc

.control
save vsupply#branch vibias_ramp#branch vlevel#branch ibias_ramp xsink_ramp.mid xsink_ramp.cascode
+ xgen.vcr xgen.first ramp
tran 20n 80u 0 20n

* STANDBY
* standby_na is the sum of the VDD and IBIAS_RAMP currents. The pin's current is drawn from VDD
* through the open switch, so the sum counts it twice and bounds the standby from above.
meas tran standby_vdd avg vsupply#branch from = 30u to = 40u
meas tran standby_ibias avg vibias_ramp#branch from = 30u to = 40u
meas tran pin_pd find v(ibias_ramp) at = 40u
meas tran vcr_pd find v(xgen.vcr) at = 40u
meas tran first_pd find v(xgen.first) at = 40u
let standby_vdd_na = -1e9 * standby_vdd
let standby_ibias_na = 1e9 * standby_ibias
let standby_na = abs(standby_vdd_na) + abs(standby_ibias_na)
let vcr_pd_mv = 1e3 * vcr_pd
let first_pd_mv = 1e3 * first_pd
print standby_vdd_na standby_ibias_na standby_na vcr_pd_mv first_pd_mv

* WAKE
* The ramp source's current reaches VRAMP_LO through the reset switch. Recovery is the last time it
* stands 0.1 % or more away from its value at 80 us.
let source_current = vlevel#branch
meas tran source_final avg source_current from = 78u to = 80u
let source_error = abs(source_current / source_final - 1) - 1e-3
meas tran recovered_at when source_error = 0 fall = last
let recovery_us = 1e6 * (recovered_at - 40u)
let source_ua = 1e6 * source_final
print recovery_us source_ua

* SINK HEADROOM
* V_DS less V_DSAT of the sink's cascode and mirror devices, awake at 80 us.
let sink_pin_v = v(ibias_ramp)[length(v(ibias_ramp)) - 1]
let mid_v = v(xsink_ramp.mid)[length(v(xsink_ramp.mid)) - 1]
let margin_cascode_v = sink_pin_v - mid_v - @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mirror_v = mid_v - @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat]
print sink_pin_v margin_cascode_v margin_mirror_v
.endc
.end
