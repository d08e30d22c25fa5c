* Ramp loading: the (0.23, 0.2) pair beside eleven dark units in the first conversion and beside eleven
* bright ones in the second, on the column with ramp_gen powered down and an outside ramp on its line

.include $ROOT/benches/conversion.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/edge_column.spice

* OUTSIDE RAMP
* EXT_RAMP stays high, so PD_RAMP rises at the first conversion boundary and ramp_gen leaves the line to
* the bench ramp through its 1 kohm for both conversions.
.param ext_ramp_until=1
xoutside ramp_start ext_ramp ramp outside_ramp
xsink_ramp ibias_ramp sink_supply cascode_sink
vvramp_lo vramp_lo_source 0 0.15
rvramp_lo vramp_lo_source vramp_lo 1k

* SOLVER
* This deck solves with Sparse, where the configuration gives KLU: with KLU the two-column form of this
* bench had not finished after 45 minutes in CI, and this form after 28 minutes in a trial at tt, where
* Sparse took 9 minutes (doc/failures/ramp_load-klu.md).
.option sparse

* LEVELS
* The neighbours are dark (0.6 V) in the first conversion and at the pair's low level (0.2 V) in the
* second; their level changes at 21.4 us, just before the second conversion's reset.
vlevel_high level_high 0 0.23
vlevel_low level_low 0 0.2
vlevel_side level_side 0 pwl(0 0.6 21.4u 0.6 21.401u 0.2)

* COLUMN
xcol vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp vrst vref ramp pix_rst shutter int_rst flag_latch pd
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
+ pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 pd_a8 pd_a9 pd_a10 pd_a11
+ pd_b0 pd_b1 pd_b2 pd_b3 pd_b4 pd_b5 pd_b6 pd_b7 pd_b8 pd_b9 pd_b10 pd_b11
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11
+ edge_column
xsink0 ibias0 bias_sink
xsink1 ibias1 bias_sink
xsink2 ibias2 bias_sink
xsink3 ibias3 bias_sink
xsink4 ibias4 bias_sink
xsink5 ibias5 bias_sink
xsink6 ibias6 bias_sink
xsink7 ibias7 bias_sink
xsink8 ibias8 bias_sink
xsink9 ibias9 bias_sink
xsink10 ibias10 bias_sink
xsink11 ibias11 bias_sink
xlight_a0 pd_a0 pix_rst level_high photodiode
xlight_b0 pd_b0 pix_rst level_low photodiode
xlight_a1 pd_a1 pix_rst level_side photodiode
xlight_b1 pd_b1 pix_rst level_side photodiode
xlight_a2 pd_a2 pix_rst level_side photodiode
xlight_b2 pd_b2 pix_rst level_side photodiode
xlight_a3 pd_a3 pix_rst level_side photodiode
xlight_b3 pd_b3 pix_rst level_side photodiode
xlight_a4 pd_a4 pix_rst level_side photodiode
xlight_b4 pd_b4 pix_rst level_side photodiode
xlight_a5 pd_a5 pix_rst level_side photodiode
xlight_b5 pd_b5 pix_rst level_side photodiode
xlight_a6 pd_a6 pix_rst level_side photodiode
xlight_b6 pd_b6 pix_rst level_side photodiode
xlight_a7 pd_a7 pix_rst level_side photodiode
xlight_b7 pd_b7 pix_rst level_side photodiode
xlight_a8 pd_a8 pix_rst level_side photodiode
xlight_b8 pd_b8 pix_rst level_side photodiode
xlight_a9 pd_a9 pix_rst level_side photodiode
xlight_b9 pd_b9 pix_rst level_side photodiode
xlight_a10 pd_a10 pix_rst level_side photodiode
xlight_b10 pd_b10 pix_rst level_side photodiode
xlight_a11 pd_a11 pix_rst level_side photodiode
xlight_b11 pd_b11 pix_rst level_side photodiode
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
save ramp ramp_start flag_latch pd_ramp xcol.xarray.xu0.x xcol.xarray.xu0.sense_a xcol.xarray.xu0.sense_b xcol.xarray.xu1.sense_a
save xsink_ramp.mid ibias_ramp
save @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 41.6u
wrdata ramp_load.dat ramp ramp_start flag_latch xcol.xarray.xu0.x xcol.xarray.xu0.sense_a xcol.xarray.xu0.sense_b xcol.xarray.xu1.sense_a

* The sink's margin is read before the first boundary, the last moment at which ramp_gen runs.
meas tran mirror_vds find v(xsink_ramp.mid) at=1.4u
meas tran mirror_vdsat find @m.xsink_ramp.xmmirror.msky130_fd_pr__nfet_01v8[vdsat] at=1.4u
meas tran pin_v find v(ibias_ramp) at=1.4u
meas tran cascode_vdsat find @m.xsink_ramp.xmcas.msky130_fd_pr__nfet_01v8[vdsat] at=1.4u
let mirror_margin_v = mirror_vds - mirror_vdsat
let cascode_margin_v = pin_v - mirror_vds - cascode_vdsat
let sink_margin_v = min(mirror_margin_v, cascode_margin_v)
meas tran pd_ramp_ramp find v(pd_ramp) at=30u
let pd_ramp_v = pd_ramp_ramp
print mirror_margin_v cascode_margin_v sink_margin_v pd_ramp_v
.endc
.end
