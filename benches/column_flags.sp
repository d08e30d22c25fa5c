* Flags of the twelve pixel pairs on the column with its own ramp, two conversions

.include $ROOT/benches/conversion.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/edge_column.spice

* SLEEP
* SLEEP rises in the first conversion's ramp and takes effect at its end (21.5 us). It falls at 24 us, so
* PD falls at 24.5 us and, after five idle cycles, the second conversion starts at 29.5 us as the first
* conversion after a wake.
.param sleep_from=10u sleep_until=24u

* COLUMN
xcol vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp vrst vref ramp pix_rst shutter int_rst flag_latch pd
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
+ pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 pd_a8 pd_a9 pd_a10 pd_a11
+ pd_b0 pd_b1 pd_b2 pd_b3 pd_b4 pd_b5 pd_b6 pd_b7 pd_b8 pd_b9 pd_b10 pd_b11
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11
+ edge_column
* Every bias pin is opened in power-down, so each takes the wide-swing cascode sink.
vibias_ramp ibias_ramp ibias_ramp_sink 0
xsink_ramp ibias_ramp_sink sink_supply cascode_sink
vramp_lo vramp_lo_source 0 0.15
rramp_lo vramp_lo_source vramp_lo 1k
vibias0 ibias0 ibias_sink0 0
xsink0 ibias_sink0 sink_supply cascode_sink
vibias1 ibias1 ibias_sink1 0
xsink1 ibias_sink1 sink_supply cascode_sink
vibias2 ibias2 ibias_sink2 0
xsink2 ibias_sink2 sink_supply cascode_sink
vibias3 ibias3 ibias_sink3 0
xsink3 ibias_sink3 sink_supply cascode_sink
vibias4 ibias4 ibias_sink4 0
xsink4 ibias_sink4 sink_supply cascode_sink
vibias5 ibias5 ibias_sink5 0
xsink5 ibias_sink5 sink_supply cascode_sink
vibias6 ibias6 ibias_sink6 0
xsink6 ibias_sink6 sink_supply cascode_sink
vibias7 ibias7 ibias_sink7 0
xsink7 ibias_sink7 sink_supply cascode_sink
vibias8 ibias8 ibias_sink8 0
xsink8 ibias_sink8 sink_supply cascode_sink
vibias9 ibias9 ibias_sink9 0
xsink9 ibias_sink9 sink_supply cascode_sink
vibias10 ibias10 ibias_sink10 0
xsink10 ibias_sink10 sink_supply cascode_sink
vibias11 ibias11 ibias_sink11 0
xsink11 ibias_sink11 sink_supply cascode_sink

* PAIR TABLE
vlevel_a0 level_a0 0 0.2
vlevel_b0 level_b0 0 0.2
vlevel_a1 level_a1 0 0.4
vlevel_b1 level_b1 0 0.4
vlevel_a2 level_a2 0 0.6
vlevel_b2 level_b2 0 0.6
vlevel_a3 level_a3 0 0.23
vlevel_b3 level_b3 0 0.2
vlevel_a4 level_a4 0 0.57
vlevel_b4 level_b4 0 0.6
vlevel_a5 level_a5 0 0.29
vlevel_b5 level_b5 0 0.2
vlevel_a6 level_a6 0 0.6
vlevel_b6 level_b6 0 0.51
vlevel_a7 level_a7 0 0.2
vlevel_b7 level_b7 0 0.29
vlevel_a8 level_a8 0 0.51
vlevel_b8 level_b8 0 0.6
vlevel_a9 level_a9 0 0.4
vlevel_b9 level_b9 0 0.2
vlevel_a10 level_a10 0 0.4
vlevel_b10 level_b10 0 0.6
vlevel_a11 level_a11 0 0.6
vlevel_b11 level_b11 0 0.4
xlight_a0 pd_a0 pix_rst level_a0 photodiode
xlight_b0 pd_b0 pix_rst level_b0 photodiode
xlight_a1 pd_a1 pix_rst level_a1 photodiode
xlight_b1 pd_b1 pix_rst level_b1 photodiode
xlight_a2 pd_a2 pix_rst level_a2 photodiode
xlight_b2 pd_b2 pix_rst level_b2 photodiode
xlight_a3 pd_a3 pix_rst level_a3 photodiode
xlight_b3 pd_b3 pix_rst level_b3 photodiode
xlight_a4 pd_a4 pix_rst level_a4 photodiode
xlight_b4 pd_b4 pix_rst level_b4 photodiode
xlight_a5 pd_a5 pix_rst level_a5 photodiode
xlight_b5 pd_b5 pix_rst level_b5 photodiode
xlight_a6 pd_a6 pix_rst level_a6 photodiode
xlight_b6 pd_b6 pix_rst level_b6 photodiode
xlight_a7 pd_a7 pix_rst level_a7 photodiode
xlight_b7 pd_b7 pix_rst level_b7 photodiode
xlight_a8 pd_a8 pix_rst level_a8 photodiode
xlight_b8 pd_b8 pix_rst level_b8 photodiode
xlight_a9 pd_a9 pix_rst level_a9 photodiode
xlight_b9 pd_b9 pix_rst level_b9 photodiode
xlight_a10 pd_a10 pix_rst level_a10 photodiode
xlight_b10 pd_b10 pix_rst level_b10 photodiode
xlight_a11 pd_a11 pix_rst level_a11 photodiode
xlight_b11 pd_b11 pix_rst level_b11 photodiode

* FLAG LOADS
xflag_load0 flag0 0 0 vdd_logic vdd_logic flag_out0 sky130_fd_sc_hd__buf_1
xsign_load0 sign0 0 0 vdd_logic vdd_logic sign_out0 sky130_fd_sc_hd__buf_1
xflag_load1 flag1 0 0 vdd_logic vdd_logic flag_out1 sky130_fd_sc_hd__buf_1
xsign_load1 sign1 0 0 vdd_logic vdd_logic sign_out1 sky130_fd_sc_hd__buf_1
xflag_load2 flag2 0 0 vdd_logic vdd_logic flag_out2 sky130_fd_sc_hd__buf_1
xsign_load2 sign2 0 0 vdd_logic vdd_logic sign_out2 sky130_fd_sc_hd__buf_1
xflag_load3 flag3 0 0 vdd_logic vdd_logic flag_out3 sky130_fd_sc_hd__buf_1
xsign_load3 sign3 0 0 vdd_logic vdd_logic sign_out3 sky130_fd_sc_hd__buf_1
xflag_load4 flag4 0 0 vdd_logic vdd_logic flag_out4 sky130_fd_sc_hd__buf_1
xsign_load4 sign4 0 0 vdd_logic vdd_logic sign_out4 sky130_fd_sc_hd__buf_1
xflag_load5 flag5 0 0 vdd_logic vdd_logic flag_out5 sky130_fd_sc_hd__buf_1
xsign_load5 sign5 0 0 vdd_logic vdd_logic sign_out5 sky130_fd_sc_hd__buf_1
xflag_load6 flag6 0 0 vdd_logic vdd_logic flag_out6 sky130_fd_sc_hd__buf_1
xsign_load6 sign6 0 0 vdd_logic vdd_logic sign_out6 sky130_fd_sc_hd__buf_1
xflag_load7 flag7 0 0 vdd_logic vdd_logic flag_out7 sky130_fd_sc_hd__buf_1
xsign_load7 sign7 0 0 vdd_logic vdd_logic sign_out7 sky130_fd_sc_hd__buf_1
xflag_load8 flag8 0 0 vdd_logic vdd_logic flag_out8 sky130_fd_sc_hd__buf_1
xsign_load8 sign8 0 0 vdd_logic vdd_logic sign_out8 sky130_fd_sc_hd__buf_1
xflag_load9 flag9 0 0 vdd_logic vdd_logic flag_out9 sky130_fd_sc_hd__buf_1
xsign_load9 sign9 0 0 vdd_logic vdd_logic sign_out9 sky130_fd_sc_hd__buf_1
xflag_load10 flag10 0 0 vdd_logic vdd_logic flag_out10 sky130_fd_sc_hd__buf_1
xsign_load10 sign10 0 0 vdd_logic vdd_logic sign_out10 sky130_fd_sc_hd__buf_1
xflag_load11 flag11 0 0 vdd_logic vdd_logic flag_out11 sky130_fd_sc_hd__buf_1
xsign_load11 sign11 0 0 vdd_logic vdd_logic sign_out11 sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option interp
save vsupply#branch vibias_ramp#branch vibias0#branch vibias1#branch vibias2#branch vibias3#branch vibias4#branch vibias5#branch vibias6#branch vibias7#branch vibias8#branch vibias9#branch vibias10#branch vibias11#branch
save pd xcol.xarray.xu0.vbp xcol.xgen.vbpr xsink0.mid ibias_sink0 xsink_ramp.mid ibias_ramp_sink
save @m.xsink0.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink0.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
save ramp ramp_start flag_latch pix_rst pd xcol.xarray.xu0.vbp xcol.xgen.vbpr flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11 xcol.xarray.xu0.sense_a xcol.xarray.xu0.sense_b xcol.xarray.xu1.sense_a xcol.xarray.xu1.sense_b xcol.xarray.xu2.sense_a xcol.xarray.xu2.sense_b xcol.xarray.xu3.sense_a xcol.xarray.xu3.sense_b xcol.xarray.xu4.sense_a xcol.xarray.xu4.sense_b xcol.xarray.xu5.sense_a xcol.xarray.xu5.sense_b xcol.xarray.xu6.sense_a xcol.xarray.xu6.sense_b xcol.xarray.xu7.sense_a xcol.xarray.xu7.sense_b xcol.xarray.xu8.sense_a xcol.xarray.xu8.sense_b xcol.xarray.xu9.sense_a xcol.xarray.xu9.sense_b xcol.xarray.xu10.sense_a xcol.xarray.xu10.sense_b xcol.xarray.xu11.sense_a xcol.xarray.xu11.sense_b xcol.xarray.xu0.pwm_a xcol.xarray.xu0.pwm_b xcol.xarray.xu0.x xcol.xarray.xu1.pwm_a xcol.xarray.xu1.pwm_b xcol.xarray.xu1.x xcol.xarray.xu2.pwm_a xcol.xarray.xu2.pwm_b xcol.xarray.xu2.x xcol.xarray.xu3.pwm_a xcol.xarray.xu3.pwm_b xcol.xarray.xu3.x xcol.xarray.xu4.pwm_a xcol.xarray.xu4.pwm_b xcol.xarray.xu4.x xcol.xarray.xu5.pwm_a xcol.xarray.xu5.pwm_b xcol.xarray.xu5.x xcol.xarray.xu6.pwm_a xcol.xarray.xu6.pwm_b xcol.xarray.xu6.x xcol.xarray.xu7.pwm_a xcol.xarray.xu7.pwm_b xcol.xarray.xu7.x xcol.xarray.xu8.pwm_a xcol.xarray.xu8.pwm_b xcol.xarray.xu8.x xcol.xarray.xu9.pwm_a xcol.xarray.xu9.pwm_b xcol.xarray.xu9.x xcol.xarray.xu10.pwm_a xcol.xarray.xu10.pwm_b xcol.xarray.xu10.x xcol.xarray.xu11.pwm_a xcol.xarray.xu11.pwm_b xcol.xarray.xu11.x
tran 10n 49.6u 7u
wrdata column_flags.dat ramp ramp_start flag_latch pix_rst pd xcol.xarray.xu0.vbp xcol.xgen.vbpr flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11 xcol.xarray.xu0.sense_a xcol.xarray.xu0.sense_b xcol.xarray.xu1.sense_a xcol.xarray.xu1.sense_b xcol.xarray.xu2.sense_a xcol.xarray.xu2.sense_b xcol.xarray.xu3.sense_a xcol.xarray.xu3.sense_b xcol.xarray.xu4.sense_a xcol.xarray.xu4.sense_b xcol.xarray.xu5.sense_a xcol.xarray.xu5.sense_b xcol.xarray.xu6.sense_a xcol.xarray.xu6.sense_b xcol.xarray.xu7.sense_a xcol.xarray.xu7.sense_b xcol.xarray.xu8.sense_a xcol.xarray.xu8.sense_b xcol.xarray.xu9.sense_a xcol.xarray.xu9.sense_b xcol.xarray.xu10.sense_a xcol.xarray.xu10.sense_b xcol.xarray.xu11.sense_a xcol.xarray.xu11.sense_b xcol.xarray.xu0.pwm_a xcol.xarray.xu0.pwm_b xcol.xarray.xu0.x xcol.xarray.xu1.pwm_a xcol.xarray.xu1.pwm_b xcol.xarray.xu1.x xcol.xarray.xu2.pwm_a xcol.xarray.xu2.pwm_b xcol.xarray.xu2.x xcol.xarray.xu3.pwm_a xcol.xarray.xu3.pwm_b xcol.xarray.xu3.x xcol.xarray.xu4.pwm_a xcol.xarray.xu4.pwm_b xcol.xarray.xu4.x xcol.xarray.xu5.pwm_a xcol.xarray.xu5.pwm_b xcol.xarray.xu5.x xcol.xarray.xu6.pwm_a xcol.xarray.xu6.pwm_b xcol.xarray.xu6.x xcol.xarray.xu7.pwm_a xcol.xarray.xu7.pwm_b xcol.xarray.xu7.x xcol.xarray.xu8.pwm_a xcol.xarray.xu8.pwm_b xcol.xarray.xu8.x xcol.xarray.xu9.pwm_a xcol.xarray.xu9.pwm_b xcol.xarray.xu9.x xcol.xarray.xu10.pwm_a xcol.xarray.xu10.pwm_b xcol.xarray.xu10.x xcol.xarray.xu11.pwm_a xcol.xarray.xu11.pwm_b xcol.xarray.xu11.x

* POWER
* The column's mean supply current over the second whole conversion, shared by its twelve units; the
* sequencer's buffers and the flag loads run from vdd_logic and do not count.
meas tran column_supply_mean avg vsupply#branch from=29.5u to=49.5u
let supply = @vsupply[dc]
let column_power_uw = -column_supply_mean * supply * 1e6
let power_per_unit_uw = column_power_uw / 12
print column_power_uw power_per_unit_uw

* ENERGY
* Per unit: the wake (PD falling to cycle 0 of the second conversion) and the conversion that follows.
meas tran wake_supply_mean avg vsupply#branch from=24.5u to=29.5u
let wake_energy_pj = -wake_supply_mean * supply * 5e-6 * 1e12 / 12
let conversion_energy_pj = power_per_unit_uw * 20e-6 * 1e6
let wake_conversion_energy_pj = wake_energy_pj + conversion_energy_pj
print wake_energy_pj conversion_energy_pj wake_conversion_energy_pj

* STANDBY
* Supply and every bias pin, summed, from 2 us after PD rises until PD falls, shared by the twelve units.
meas tran standby_supply avg vsupply#branch from=23.5u to=24.4u
meas tran standby_ramp_pin avg vibias_ramp#branch from=23.5u to=24.4u
let standby_sum = abs(standby_supply) + abs(standby_ramp_pin)
meas tran standby_pin0 avg vibias0#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin0)
meas tran standby_pin1 avg vibias1#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin1)
meas tran standby_pin2 avg vibias2#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin2)
meas tran standby_pin3 avg vibias3#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin3)
meas tran standby_pin4 avg vibias4#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin4)
meas tran standby_pin5 avg vibias5#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin5)
meas tran standby_pin6 avg vibias6#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin6)
meas tran standby_pin7 avg vibias7#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin7)
meas tran standby_pin8 avg vibias8#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin8)
meas tran standby_pin9 avg vibias9#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin9)
meas tran standby_pin10 avg vibias10#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin10)
meas tran standby_pin11 avg vibias11#branch from=23.5u to=24.4u
let standby_sum = standby_sum + abs(standby_pin11)
let standby_column_na = 1e9 * standby_sum
let standby_per_unit_na = standby_column_na / 12
let standby_pins_na = 1e9 * (standby_sum - abs(standby_supply))
print standby_column_na standby_per_unit_na standby_pins_na

* SINK MARGIN
* Unit 0's sink and ramp_gen's, in the second conversion's ramp, with both running.
meas tran unit_mirror_vds find v(xsink0.mid) at=40u
meas tran unit_mirror_vdsat find @m.xsink0.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] at=40u
meas tran unit_pin_v find v(ibias_sink0) at=40u
meas tran unit_cascode_vdsat find @m.xsink0.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=40u
meas tran ramp_mirror_vds find v(xsink_ramp.mid) at=40u
meas tran ramp_mirror_vdsat find @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] at=40u
meas tran ramp_pin_v find v(ibias_ramp_sink) at=40u
meas tran ramp_cascode_vdsat find @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=40u
let unit_sink_margin_v = min(unit_mirror_vds - unit_mirror_vdsat, unit_pin_v - unit_mirror_vds - unit_cascode_vdsat)
let ramp_sink_margin_v = min(ramp_mirror_vds - ramp_mirror_vdsat, ramp_pin_v - ramp_mirror_vds - ramp_cascode_vdsat)
print unit_sink_margin_v ramp_sink_margin_v
compose level_a values 0.2 0.4 0.6 0.23 0.57 0.29 0.6 0.2 0.51 0.4 0.4 0.6
compose level_b values 0.2 0.4 0.6 0.2 0.6 0.2 0.51 0.29 0.6 0.2 0.6 0.4
echo level_a $&level_a > targets.dat
echo level_b $&level_b >> targets.dat
echo conversions 2 >> targets.dat
.endc
.end
