* Standby of one unit asleep from power-up, FLAG after a reset while asleep, and the first conversion after a wake

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice

* SLEEP
* SLEEP is high from power-up, through the reset, until 10 us. PD falls on the edge at 10.5 us, and after
* five idle cycles the first conversion after the wake starts at 15.5 us.
.param sleep_from=-1u sleep_until=10u

* UNIT
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
vibias ibias ibias_sink 0
xsink ibias_sink sink_supply cascode_sink

* PIXELS
* A 90 mV pair with A above B, so FLAG and SIGN are both 1 after the conversion.
vlevel_a level_a 0 0.29
vlevel_b level_b 0 0.2
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode

* LOADS
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option interp
save vsupply#branch vibias#branch vdd ramp ramp_start flag_latch pix_rst pd flag sign ibias
save xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x xsink.mid ibias_sink
save @m.xsink.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 35.6u
wrdata standby.dat ramp ramp_start flag_latch pix_rst pd flag sign ibias xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x

* STANDBY
* Supply and bias pin, summed, over the last 4 us of the sleep.
meas tran standby_supply avg vsupply#branch from=6u to=9.9u
meas tran standby_pin avg vibias#branch from=6u to=9.9u
let standby_supply_na = 1e9 * abs(standby_supply)
let standby_pin_na = 1e9 * abs(standby_pin)
let standby_na = standby_supply_na + standby_pin_na

* FLAG AFTER A RESET WHILE ASLEEP
* The reset ends at 1.2 us with FLAG_LATCH closing; FLAG then holds what the reset wrote.
meas tran flag_asleep find v(flag) at=5u
meas tran pd_asleep find v(pd) at=5u
meas tran supply_asleep find v(vdd) at=5u
let flag_asleep_share = flag_asleep / supply_asleep
let pd_asleep_share = pd_asleep / supply_asleep

* SINK MARGIN
* In the ramp of the conversion after the wake.
meas tran mirror_vds find v(xsink.mid) at=28u
meas tran mirror_vdsat find @m.xsink.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] at=28u
meas tran pin_v find v(ibias_sink) at=28u
meas tran cascode_vdsat find @m.xsink.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=28u
let sink_margin_v = min(mirror_vds - mirror_vdsat, pin_v - mirror_vds - cascode_vdsat)
* ENERGY
* The wake, from PD falling at 10.5 us to cycle 0 at 15.5 us, and the conversion after it.
meas tran wake_supply_mean avg vsupply#branch from=10.5u to=15.5u
meas tran conversion_supply_mean avg vsupply#branch from=15.5u to=35.5u
let wake_energy_pj = -wake_supply_mean * supply_asleep * 5e-6 * 1e12
let conversion_energy_pj = -conversion_supply_mean * supply_asleep * 20e-6 * 1e12
let wake_conversion_energy_pj = wake_energy_pj + conversion_energy_pj
print wake_energy_pj conversion_energy_pj wake_conversion_energy_pj
print standby_na standby_supply_na standby_pin_na flag_asleep_share pd_asleep_share sink_margin_v
echo pair 5 > targets.dat
echo level_a 0.29 >> targets.dat
echo level_b 0.2 >> targets.dat
echo conversions 1 >> targets.dat
.endc
.end
