* Flags of one pixel pair on the column's line: the first conversion from an outside ramp, the second from ramp_gen

.include $ROOT/benches/conversion.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/edge_column.spice
.csparam pair={pair}

* MODE CHANGE
* EXT_RAMP falls in cycle 18 of the first conversion, after the latch, and releases the outside driver.
* PD_RAMP follows at the next boundary (21.5 us), and the sequencer waits five cycles, so the second
* conversion starts at 26.5 us on ramp_gen's own ramp.
.param ext_ramp_until=19.9u

* GENERATOR, LINE AND OUTSIDE RAMP
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp ramp_gen
xline ramp 0 ramp_line_load
xsink_ramp ibias_ramp sink_supply cascode_sink
vvramp_lo vramp_lo_source 0 0.15
rvramp_lo vramp_lo_source vramp_lo 1k
xoutside ramp_start ext_ramp ramp outside_ramp

* UNIT
xunit vdd 0 ibias vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a pd_b flag sign edge_unit
vibias ibias ibias_sink 0
xsink ibias_sink bias_sink

* PIXELS
vlevel_a level_a 0 0
vlevel_b level_b 0 0
xlight_a pd_a pix_rst level_a photodiode
xlight_b pd_b pix_rst level_b photodiode

* FLAG LOAD
xflag_load flag 0 0 vdd_logic vdd_logic flag_out sky130_fd_sc_hd__buf_1
xsign_load sign 0 0 vdd_logic vdd_logic sign_out sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option interp

* PAIR TABLE
compose table_a values 0.2 0.4 0.6 0.23 0.57 0.29 0.6 0.2 0.51 0.4 0.4 0.6
compose table_b values 0.2 0.4 0.6 0.2 0.6 0.2 0.51 0.29 0.6 0.2 0.6 0.4

* An index outside a vector is clamped to its ends without a word, so an unknown pair stops the run here.
if pair < 0 | pair > length(table_a) - 1 | pair <> floor(pair)
  echo error: pair $&pair is not in the table of pairs
  quit 1
end
let level_a = table_a[pair]
let level_b = table_b[pair]
alter vlevel_a dc = level_a
alter vlevel_b dc = level_b

* CONVERSIONS
save ramp ramp_start flag_latch pix_rst pd_ramp ext_ramp flag sign xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x
save xsink_ramp.mid ibias_ramp
save @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 45.6u
wrdata flags.dat ramp ramp_start flag_latch pix_rst flag sign xunit.sense_a xunit.sense_b xunit.pwm_a xunit.pwm_b xunit.x

* The sink's margin is read in the second conversion's ramp, with ramp_gen running.
meas tran mirror_vds find v(xsink_ramp.mid) at=38u
meas tran mirror_vdsat find @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] at=38u
meas tran pin_v find v(ibias_ramp) at=38u
meas tran cascode_vdsat find @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=38u
let mirror_margin_v = mirror_vds - mirror_vdsat
let cascode_margin_v = pin_v - mirror_vds - cascode_vdsat
let sink_margin_v = min(mirror_margin_v, cascode_margin_v)
meas tran pd_ramp_first find v(pd_ramp) at=10u
meas tran pd_ramp_second find v(pd_ramp) at=35u
let pd_ramp_first_v = pd_ramp_first
let pd_ramp_second_v = pd_ramp_second
print mirror_margin_v cascode_margin_v sink_margin_v pd_ramp_first_v pd_ramp_second_v
echo pair $&pair > targets.dat
echo level_a $&level_a >> targets.dat
echo level_b $&level_b >> targets.dat
echo conversions 2 >> targets.dat
.endc
.end
