* Power of one edge unit over a whole conversion

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice

* UNIT
* A 90 mV pair, so the XOR, the integrator and the edge comparator all switch.
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
vibias ibias ibias_sink 0
xsink ibias_sink bias_sink
vlevel_a level_a 0 0.49
vlevel_b level_b 0 0.4
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

.control
option interp

* The second whole conversion (21.5 to 41.5 us) is averaged, so no start-up state counts.
save vsupply#branch vibias#branch flag xunit.sense_a xunit.sense_b xunit.vint
tran 10n 41.6u
meas tran supply_mean avg vsupply#branch from=21.5u to=41.5u
meas tran reset_mean avg vsupply#branch from=21.5u to=23.5u
meas tran exposure_mean avg vsupply#branch from=23.5u to=27.5u
meas tran ramp_mean avg vsupply#branch from=27.5u to=38.5u
meas tran latch_mean avg vsupply#branch from=38.5u to=41.5u
meas tran ibias_mean avg vibias#branch from=21.5u to=41.5u
let supply = @vsupply[dc]
let power_uw = -supply_mean * supply * 1e6
let phases = vector(4)
let phases[0] = reset_mean
let phases[1] = exposure_mean
let phases[2] = ramp_mean
let phases[3] = latch_mean
let peak_phase_ua = -1e6 * vecmin(phases)
let ibias_ua = ibias_mean * 1e6
let flag_before_strobe = v(flag)[1840] / supply
meas tran flag_at_start find v(flag) at=0.2u
let flag_at_start_share = flag_at_start / supply

* THRESHOLD ESTIMATE
* The pair difference at which V_int at the strobe would reach VREF if it grew in proportion to the
* difference. It moves with the integrator's current and capacitor, ahead of any flag.
meas tran held_a find v(xunit.sense_a) at=27.49u
meas tran held_b find v(xunit.sense_b) at=27.49u
meas tran vint_strobe find v(xunit.vint) at=38.5u
let threshold_estimate_mv = 1e3 * 0.4 * (held_a - held_b) / vint_strobe
let vint_strobe_mv = 1e3 * vint_strobe
print power_uw peak_phase_ua ibias_ua flag_before_strobe flag_at_start_share threshold_estimate_mv vint_strobe_mv

set wr_singlescale
set wr_vecnames
wrdata supply.dat vsupply#branch
.endc
.end
