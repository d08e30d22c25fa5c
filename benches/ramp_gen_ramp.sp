* Ramp generator alone on the column line's capacitance: ramp INL over 0.2 to 0.6 V, slope, lag and return

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* GENERATOR
* RAMP_START follows the sequencer: 8 us of reset, 12 us of ramp, then reset again.
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
vibias_ramp ibias_ramp ibias_ramp_sink 0
xsink_ramp ibias_ramp_sink bias_sink
vlevel level_source 0 0.15
rlevel level_source vramp_lo 1k
vstart start_source 0 pwl(0 0 8u 0 8.001u {vdd} 20u {vdd} 20.001u 0)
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
save ramp xgen.vcr vsupply#branch
tran 5n 24u 0 10n

* CROSSINGS OF 41 LEVELS
* Each measure is dropped after use, so one that fails leaves no old value behind and voids the run.
let count = 41
let level = vector(count)
let crossing = vector(count)
let index = 0
while index < count
  let level[index] = 0.2 + 0.01 * index
  let target = level[index]
  meas tran crossing_time when v(ramp) = $&target rise = 1 from = 8u
  let crossing[index] = crossing_time
  unlet crossing_time
  let index = index + 1
end

* BEST-FIT LINE OF TIME AGAINST LEVEL
let level_mean = mean(level)
let crossing_mean = mean(crossing)
let fit_slope = mean((level - level_mean) * (crossing - crossing_mean)) / mean((level - level_mean) ^ 2)
let residual = crossing - crossing_mean - fit_slope * (level - level_mean)
let ramp_inl_pct = 100 * vecmax(abs(residual)) / 8u
let ramp_slope_mv_us = 1e-3 / fit_slope

* LAG, TOP AND RETURN
meas tran lag_mid find v(xgen.vcr) when v(ramp) = 0.4 rise = 1 from = 8u
meas tran ramp_top find v(ramp) at = 20u
meas tran vcr_top find v(xgen.vcr) at = 20u
meas tran ramp_floor find v(ramp) at = 7.9u
let return_level = ramp_floor + 5m
meas tran return_time when v(ramp) = $&return_level fall = 1 from = 20u
meas tran ramp_after_1us find v(ramp) at = 21u
meas tran supply_reset avg vsupply#branch from = 6u to = 7.9u
let lag_mid_mv = 1e3 * (lag_mid - 0.4)
let lag_top_mv = 1e3 * (vcr_top - ramp_top)
let start_offset_mv = 1e3 * (ramp_floor - 0.15)
let return_ns = 1e9 * (return_time - 20u)
let above_floor_1us_mv = 1e3 * (ramp_after_1us - ramp_floor)
let supply_ua = -1e6 * supply_reset
print ramp_inl_pct ramp_slope_mv_us
print lag_mid_mv lag_top_mv ramp_top start_offset_mv return_ns above_floor_1us_mv supply_ua
.endc
.end
