* Mismatch sample of one edge unit: offsets, integrator gain, edge trip and four decisions

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice

* UNIT
xunit vdd 0 ibias vrst vref_sweep ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
xsink ibias bias_sink
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

* FOUR DECISIONS AND AN EDGE TRIP
* +30, -30, +90 and -90 mV about 0.40 V; each level changes just before its conversion's reset.
* A fifth conversion at +60 mV leaves V_int near VREF, where the edge comparator decides, and VREF
* then sweeps from 0.2 to 0.6 V and back in cycles 13.5 to 18, after the last pulse. The edge
* comparator's trip is the mean of the two levels of VREF at which it switches, so its delay cancels
* to first order.
vlevel_a level_a 0 pwl(0 0.43 21.4u 0.43 21.401u 0.40 41.4u 0.40 41.401u 0.49 61.4u 0.49 61.401u 0.40 81.4u 0.40 81.401u 0.46)
vlevel_b level_b 0 pwl(0 0.40 21.4u 0.40 21.401u 0.43 41.4u 0.43 41.401u 0.40 61.4u 0.40 61.401u 0.49 81.4u 0.49 81.401u 0.40)
vvref_sweep vref_sweep_source 0 pwl(0 0.4 95u 0.4 95.001u 0.2 97.2u 0.6 99.4u 0.2 99.5u 0.4)
rvref_sweep vref_sweep_source vref_sweep 1k

.control
set wr_singlescale
set wr_vecnames
option interp
save ramp ramp_start flag_latch flag vref_sweep xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x xunit.vint xunit.dec
tran 10n 101.6u
wrdata decisions.dat ramp ramp_start flag_latch flag vref_sweep xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x xunit.vint xunit.dec
compose level_a values 0.43 0.40 0.49 0.40 0.46
compose level_b values 0.40 0.43 0.40 0.49 0.40
echo level_a $&level_a > targets.dat
echo level_b $&level_b >> targets.dat
echo conversions 5 >> targets.dat
.endc
.end
