* Step on the bias line at the comparator trips, and the integrator slope early and late in a pulse

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice

* UNIT
* B trips first, about 5 us into the ramp, and A 1.8 us later, so X is high for 1.8 us.
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
xsink ibias bias_sink
vlevel_a level_a 0 0.49
vlevel_b level_b 0 0.40
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

.control
option interp
save xunit.vbp vdd vref xunit.pwm_a xunit.pwm_b xunit.vint
tran 5n 21u
let half = 0.5 * v(vdd)[0]

* TRIPS
meas tran first_trip when v(xunit.pwm_b)=half fall=1 from=7.5u
meas tran second_trip when v(xunit.pwm_a)=half fall=1 from=7.5u
let pulse_us = 1e6 * (second_trip - first_trip)

* BIAS LINE
* The step is the largest departure from the level 100 ns before the first trip, within 300 ns of
* the trip, by which time the decoupling has taken the kick. The drift is the level when V_int
* reaches VREF: the edge comparator's second stage leaves its rail as V_int nears VREF and pulls
* the line slowly, which the threshold includes.
let bias_line = v(vdd) - v(xunit.vbp)
meas tran bias_before find bias_line at=first_trip-100n
meas tran bias_low min bias_line from=first_trip to=first_trip+300n
meas tran bias_high max bias_line from=first_trip to=first_trip+300n
let vbp_step_mv = 1e3 * max(bias_before - bias_low, bias_high - bias_before)
meas tran vint_at_vref when v(xunit.vint)=v(vref) rise=1 from=first_trip
meas tran bias_at_vref find bias_line at=vint_at_vref
let vbp_drift_mv = 1e3 * (bias_at_vref - bias_before)

* INTEGRATOR SLOPE
* Early is 50 to 250 ns into the pulse, late the 500 ns before its end.
meas tran vint_e1 find v(xunit.vint) at=first_trip+50n
meas tran vint_e2 find v(xunit.vint) at=first_trip+250n
meas tran vint_l1 find v(xunit.vint) at=second_trip-550n
meas tran vint_l2 find v(xunit.vint) at=second_trip-50n
let slope_early_v_per_us = (vint_e2 - vint_e1) / 0.2
let slope_late_v_per_us = (vint_l2 - vint_l1) / 0.5
let slope_sag_pct = 100 * (1 - slope_early_v_per_us / slope_late_v_per_us)
print pulse_us vbp_step_mv vbp_drift_mv slope_early_v_per_us slope_late_v_per_us slope_sag_pct
.endc
.end
