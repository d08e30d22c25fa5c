* Crowd on the column's ramp: three pairs beside ten units near one of their levels, and beside dark units

.include $ROOT/benches/conversion.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/ramp_gen.spice
.include $ROOT/spice/edge_column.spice

* LEVELS
vlevel_pair0_a level_pair0_a 0 0.43
vlevel_pair0_b level_pair0_b 0 0.37
vlevel_pair1_a level_pair1_a 0 0.432
vlevel_pair1_b level_pair1_b 0 0.368
vlevel_dark level_dark 0 0.6
vlevel_low level_low 0 0.37
vlevel_high level_high 0 0.425
vlevel_pair2_a level_pair2_a 0 0.262
vlevel_pair2_b level_pair2_b 0 0.198
vlevel_bright level_bright 0 0.2

* COLUMNS
* A d_cosim deck runs one transient only, so the four column runs are four columns of one deck. Each has
* its own ramp_gen, supply, references and sequencer buffers, and they share the sequencer. Units 0 and 1
* hold the pairs (0.43, 0.37) and (0.432, 0.368), and unit 2 the pair (0.262, 0.198), in xdark, whose
* other units are dark (0.6 V) and which is the reference of every case. xlow has units 2 to 11 at
* 0.37 V, for both pairs beside 0.37 V; xhigh has them at 0.425 V, for (0.43, 0.37) beside 0.425 V; and
* xbright puts (0.262, 0.198) beside ten units at 0.2 V (units 0, 1 and 3 to 10), with unit 11 dark.
* The bright crowd sits near the bottom of the ramp, where a MOS line capacitance would be least.

* DARK COLUMN
* It takes the supply, references and line drivers of conversion.inc.
xdark vdd 0 dark_ibias_ramp dark_vramp_lo ramp_start pd_ramp vrst vref dark_ramp pix_rst shutter int_rst flag_latch
+ dark_ibias0 dark_ibias1 dark_ibias2 dark_ibias3 dark_ibias4 dark_ibias5 dark_ibias6 dark_ibias7 dark_ibias8 dark_ibias9 dark_ibias10 dark_ibias11
+ dark_pd_a0 dark_pd_a1 dark_pd_a2 dark_pd_a3 dark_pd_a4 dark_pd_a5 dark_pd_a6 dark_pd_a7 dark_pd_a8 dark_pd_a9 dark_pd_a10 dark_pd_a11
+ dark_pd_b0 dark_pd_b1 dark_pd_b2 dark_pd_b3 dark_pd_b4 dark_pd_b5 dark_pd_b6 dark_pd_b7 dark_pd_b8 dark_pd_b9 dark_pd_b10 dark_pd_b11
+ dark_flag0 dark_flag1 dark_flag2 dark_flag3 dark_flag4 dark_flag5 dark_flag6 dark_flag7 dark_flag8 dark_flag9 dark_flag10 dark_flag11
+ edge_column
xsink_ramp_dark dark_ibias_ramp bias_sink
vramp_lo_dark dark_vramp_lo_source 0 0.15
rramp_lo_dark dark_vramp_lo_source dark_vramp_lo 1k
xsink_dark0 dark_ibias0 bias_sink
xsink_dark1 dark_ibias1 bias_sink
xsink_dark2 dark_ibias2 bias_sink
xsink_dark3 dark_ibias3 bias_sink
xsink_dark4 dark_ibias4 bias_sink
xsink_dark5 dark_ibias5 bias_sink
xsink_dark6 dark_ibias6 bias_sink
xsink_dark7 dark_ibias7 bias_sink
xsink_dark8 dark_ibias8 bias_sink
xsink_dark9 dark_ibias9 bias_sink
xsink_dark10 dark_ibias10 bias_sink
xsink_dark11 dark_ibias11 bias_sink
xlight_dark_a0 dark_pd_a0 pix_rst level_pair0_a photodiode
xlight_dark_b0 dark_pd_b0 pix_rst level_pair0_b photodiode
xlight_dark_a1 dark_pd_a1 pix_rst level_pair1_a photodiode
xlight_dark_b1 dark_pd_b1 pix_rst level_pair1_b photodiode
xlight_dark_a2 dark_pd_a2 pix_rst level_pair2_a photodiode
xlight_dark_b2 dark_pd_b2 pix_rst level_pair2_b photodiode
xlight_dark_a3 dark_pd_a3 pix_rst level_dark photodiode
xlight_dark_b3 dark_pd_b3 pix_rst level_dark photodiode
xlight_dark_a4 dark_pd_a4 pix_rst level_dark photodiode
xlight_dark_b4 dark_pd_b4 pix_rst level_dark photodiode
xlight_dark_a5 dark_pd_a5 pix_rst level_dark photodiode
xlight_dark_b5 dark_pd_b5 pix_rst level_dark photodiode
xlight_dark_a6 dark_pd_a6 pix_rst level_dark photodiode
xlight_dark_b6 dark_pd_b6 pix_rst level_dark photodiode
xlight_dark_a7 dark_pd_a7 pix_rst level_dark photodiode
xlight_dark_b7 dark_pd_b7 pix_rst level_dark photodiode
xlight_dark_a8 dark_pd_a8 pix_rst level_dark photodiode
xlight_dark_b8 dark_pd_b8 pix_rst level_dark photodiode
xlight_dark_a9 dark_pd_a9 pix_rst level_dark photodiode
xlight_dark_b9 dark_pd_b9 pix_rst level_dark photodiode
xlight_dark_a10 dark_pd_a10 pix_rst level_dark photodiode
xlight_dark_b10 dark_pd_b10 pix_rst level_dark photodiode
xlight_dark_a11 dark_pd_a11 pix_rst level_dark photodiode
xlight_dark_b11 dark_pd_b11 pix_rst level_dark photodiode
xflag_load_dark0 dark_flag0 0 0 vdd_logic vdd_logic dark_flag_out0 sky130_fd_sc_hd__buf_1
xflag_load_dark1 dark_flag1 0 0 vdd_logic vdd_logic dark_flag_out1 sky130_fd_sc_hd__buf_1
xflag_load_dark2 dark_flag2 0 0 vdd_logic vdd_logic dark_flag_out2 sky130_fd_sc_hd__buf_1
xflag_load_dark3 dark_flag3 0 0 vdd_logic vdd_logic dark_flag_out3 sky130_fd_sc_hd__buf_1
xflag_load_dark4 dark_flag4 0 0 vdd_logic vdd_logic dark_flag_out4 sky130_fd_sc_hd__buf_1
xflag_load_dark5 dark_flag5 0 0 vdd_logic vdd_logic dark_flag_out5 sky130_fd_sc_hd__buf_1
xflag_load_dark6 dark_flag6 0 0 vdd_logic vdd_logic dark_flag_out6 sky130_fd_sc_hd__buf_1
xflag_load_dark7 dark_flag7 0 0 vdd_logic vdd_logic dark_flag_out7 sky130_fd_sc_hd__buf_1
xflag_load_dark8 dark_flag8 0 0 vdd_logic vdd_logic dark_flag_out8 sky130_fd_sc_hd__buf_1
xflag_load_dark9 dark_flag9 0 0 vdd_logic vdd_logic dark_flag_out9 sky130_fd_sc_hd__buf_1
xflag_load_dark10 dark_flag10 0 0 vdd_logic vdd_logic dark_flag_out10 sky130_fd_sc_hd__buf_1
xflag_load_dark11 dark_flag11 0 0 vdd_logic vdd_logic dark_flag_out11 sky130_fd_sc_hd__buf_1

* LOW COLUMN
vsupply_low low_vdd_source 0 {vdd}
rsupply_low low_vdd_source low_vdd 1
cdecouple_low low_vdd 0 100p
vvrst_low low_vrst_source 0 0.6
rvrst_low low_vrst_source low_vrst 1k
vvref_low low_vref_source 0 0.4
rvref_low low_vref_source low_vref 1k
xbuf_pix_rst_low pix_rst_a 0 0 vdd_logic vdd_logic low_pix_rst sky130_fd_sc_hd__buf_4
xbuf_shutter_low shutter_a 0 0 vdd_logic vdd_logic low_shutter sky130_fd_sc_hd__buf_4
xbuf_ramp_low ramp_start_a 0 0 vdd_logic vdd_logic low_ramp_start sky130_fd_sc_hd__buf_4
xbuf_int_low int_rst_a 0 0 vdd_logic vdd_logic low_int_rst sky130_fd_sc_hd__buf_4
xbuf_flag_low flag_latch_a 0 0 vdd_logic vdd_logic low_flag_latch sky130_fd_sc_hd__buf_4
xbuf_pd_ramp_low pd_ramp_a 0 0 vdd_logic vdd_logic low_pd_ramp sky130_fd_sc_hd__buf_4
xlow low_vdd 0 low_ibias_ramp low_vramp_lo low_ramp_start low_pd_ramp low_vrst low_vref low_ramp low_pix_rst low_shutter low_int_rst low_flag_latch
+ low_ibias0 low_ibias1 low_ibias2 low_ibias3 low_ibias4 low_ibias5 low_ibias6 low_ibias7 low_ibias8 low_ibias9 low_ibias10 low_ibias11
+ low_pd_a0 low_pd_a1 low_pd_a2 low_pd_a3 low_pd_a4 low_pd_a5 low_pd_a6 low_pd_a7 low_pd_a8 low_pd_a9 low_pd_a10 low_pd_a11
+ low_pd_b0 low_pd_b1 low_pd_b2 low_pd_b3 low_pd_b4 low_pd_b5 low_pd_b6 low_pd_b7 low_pd_b8 low_pd_b9 low_pd_b10 low_pd_b11
+ low_flag0 low_flag1 low_flag2 low_flag3 low_flag4 low_flag5 low_flag6 low_flag7 low_flag8 low_flag9 low_flag10 low_flag11
+ edge_column
xsink_ramp_low low_ibias_ramp bias_sink
vramp_lo_low low_vramp_lo_source 0 0.15
rramp_lo_low low_vramp_lo_source low_vramp_lo 1k
xsink_low0 low_ibias0 bias_sink
xsink_low1 low_ibias1 bias_sink
xsink_low2 low_ibias2 bias_sink
xsink_low3 low_ibias3 bias_sink
xsink_low4 low_ibias4 bias_sink
xsink_low5 low_ibias5 bias_sink
xsink_low6 low_ibias6 bias_sink
xsink_low7 low_ibias7 bias_sink
xsink_low8 low_ibias8 bias_sink
xsink_low9 low_ibias9 bias_sink
xsink_low10 low_ibias10 bias_sink
xsink_low11 low_ibias11 bias_sink
xlight_low_a0 low_pd_a0 low_pix_rst level_pair0_a photodiode
xlight_low_b0 low_pd_b0 low_pix_rst level_pair0_b photodiode
xlight_low_a1 low_pd_a1 low_pix_rst level_pair1_a photodiode
xlight_low_b1 low_pd_b1 low_pix_rst level_pair1_b photodiode
xlight_low_a2 low_pd_a2 low_pix_rst level_low photodiode
xlight_low_b2 low_pd_b2 low_pix_rst level_low photodiode
xlight_low_a3 low_pd_a3 low_pix_rst level_low photodiode
xlight_low_b3 low_pd_b3 low_pix_rst level_low photodiode
xlight_low_a4 low_pd_a4 low_pix_rst level_low photodiode
xlight_low_b4 low_pd_b4 low_pix_rst level_low photodiode
xlight_low_a5 low_pd_a5 low_pix_rst level_low photodiode
xlight_low_b5 low_pd_b5 low_pix_rst level_low photodiode
xlight_low_a6 low_pd_a6 low_pix_rst level_low photodiode
xlight_low_b6 low_pd_b6 low_pix_rst level_low photodiode
xlight_low_a7 low_pd_a7 low_pix_rst level_low photodiode
xlight_low_b7 low_pd_b7 low_pix_rst level_low photodiode
xlight_low_a8 low_pd_a8 low_pix_rst level_low photodiode
xlight_low_b8 low_pd_b8 low_pix_rst level_low photodiode
xlight_low_a9 low_pd_a9 low_pix_rst level_low photodiode
xlight_low_b9 low_pd_b9 low_pix_rst level_low photodiode
xlight_low_a10 low_pd_a10 low_pix_rst level_low photodiode
xlight_low_b10 low_pd_b10 low_pix_rst level_low photodiode
xlight_low_a11 low_pd_a11 low_pix_rst level_low photodiode
xlight_low_b11 low_pd_b11 low_pix_rst level_low photodiode
xflag_load_low0 low_flag0 0 0 vdd_logic vdd_logic low_flag_out0 sky130_fd_sc_hd__buf_1
xflag_load_low1 low_flag1 0 0 vdd_logic vdd_logic low_flag_out1 sky130_fd_sc_hd__buf_1
xflag_load_low2 low_flag2 0 0 vdd_logic vdd_logic low_flag_out2 sky130_fd_sc_hd__buf_1
xflag_load_low3 low_flag3 0 0 vdd_logic vdd_logic low_flag_out3 sky130_fd_sc_hd__buf_1
xflag_load_low4 low_flag4 0 0 vdd_logic vdd_logic low_flag_out4 sky130_fd_sc_hd__buf_1
xflag_load_low5 low_flag5 0 0 vdd_logic vdd_logic low_flag_out5 sky130_fd_sc_hd__buf_1
xflag_load_low6 low_flag6 0 0 vdd_logic vdd_logic low_flag_out6 sky130_fd_sc_hd__buf_1
xflag_load_low7 low_flag7 0 0 vdd_logic vdd_logic low_flag_out7 sky130_fd_sc_hd__buf_1
xflag_load_low8 low_flag8 0 0 vdd_logic vdd_logic low_flag_out8 sky130_fd_sc_hd__buf_1
xflag_load_low9 low_flag9 0 0 vdd_logic vdd_logic low_flag_out9 sky130_fd_sc_hd__buf_1
xflag_load_low10 low_flag10 0 0 vdd_logic vdd_logic low_flag_out10 sky130_fd_sc_hd__buf_1
xflag_load_low11 low_flag11 0 0 vdd_logic vdd_logic low_flag_out11 sky130_fd_sc_hd__buf_1

* HIGH COLUMN
vsupply_high high_vdd_source 0 {vdd}
rsupply_high high_vdd_source high_vdd 1
cdecouple_high high_vdd 0 100p
vvrst_high high_vrst_source 0 0.6
rvrst_high high_vrst_source high_vrst 1k
vvref_high high_vref_source 0 0.4
rvref_high high_vref_source high_vref 1k
xbuf_pix_rst_high pix_rst_a 0 0 vdd_logic vdd_logic high_pix_rst sky130_fd_sc_hd__buf_4
xbuf_shutter_high shutter_a 0 0 vdd_logic vdd_logic high_shutter sky130_fd_sc_hd__buf_4
xbuf_ramp_high ramp_start_a 0 0 vdd_logic vdd_logic high_ramp_start sky130_fd_sc_hd__buf_4
xbuf_int_high int_rst_a 0 0 vdd_logic vdd_logic high_int_rst sky130_fd_sc_hd__buf_4
xbuf_flag_high flag_latch_a 0 0 vdd_logic vdd_logic high_flag_latch sky130_fd_sc_hd__buf_4
xbuf_pd_ramp_high pd_ramp_a 0 0 vdd_logic vdd_logic high_pd_ramp sky130_fd_sc_hd__buf_4
xhigh high_vdd 0 high_ibias_ramp high_vramp_lo high_ramp_start high_pd_ramp high_vrst high_vref high_ramp high_pix_rst high_shutter high_int_rst high_flag_latch
+ high_ibias0 high_ibias1 high_ibias2 high_ibias3 high_ibias4 high_ibias5 high_ibias6 high_ibias7 high_ibias8 high_ibias9 high_ibias10 high_ibias11
+ high_pd_a0 high_pd_a1 high_pd_a2 high_pd_a3 high_pd_a4 high_pd_a5 high_pd_a6 high_pd_a7 high_pd_a8 high_pd_a9 high_pd_a10 high_pd_a11
+ high_pd_b0 high_pd_b1 high_pd_b2 high_pd_b3 high_pd_b4 high_pd_b5 high_pd_b6 high_pd_b7 high_pd_b8 high_pd_b9 high_pd_b10 high_pd_b11
+ high_flag0 high_flag1 high_flag2 high_flag3 high_flag4 high_flag5 high_flag6 high_flag7 high_flag8 high_flag9 high_flag10 high_flag11
+ edge_column
xsink_ramp_high high_ibias_ramp bias_sink
vramp_lo_high high_vramp_lo_source 0 0.15
rramp_lo_high high_vramp_lo_source high_vramp_lo 1k
xsink_high0 high_ibias0 bias_sink
xsink_high1 high_ibias1 bias_sink
xsink_high2 high_ibias2 bias_sink
xsink_high3 high_ibias3 bias_sink
xsink_high4 high_ibias4 bias_sink
xsink_high5 high_ibias5 bias_sink
xsink_high6 high_ibias6 bias_sink
xsink_high7 high_ibias7 bias_sink
xsink_high8 high_ibias8 bias_sink
xsink_high9 high_ibias9 bias_sink
xsink_high10 high_ibias10 bias_sink
xsink_high11 high_ibias11 bias_sink
xlight_high_a0 high_pd_a0 high_pix_rst level_pair0_a photodiode
xlight_high_b0 high_pd_b0 high_pix_rst level_pair0_b photodiode
xlight_high_a1 high_pd_a1 high_pix_rst level_pair1_a photodiode
xlight_high_b1 high_pd_b1 high_pix_rst level_pair1_b photodiode
xlight_high_a2 high_pd_a2 high_pix_rst level_high photodiode
xlight_high_b2 high_pd_b2 high_pix_rst level_high photodiode
xlight_high_a3 high_pd_a3 high_pix_rst level_high photodiode
xlight_high_b3 high_pd_b3 high_pix_rst level_high photodiode
xlight_high_a4 high_pd_a4 high_pix_rst level_high photodiode
xlight_high_b4 high_pd_b4 high_pix_rst level_high photodiode
xlight_high_a5 high_pd_a5 high_pix_rst level_high photodiode
xlight_high_b5 high_pd_b5 high_pix_rst level_high photodiode
xlight_high_a6 high_pd_a6 high_pix_rst level_high photodiode
xlight_high_b6 high_pd_b6 high_pix_rst level_high photodiode
xlight_high_a7 high_pd_a7 high_pix_rst level_high photodiode
xlight_high_b7 high_pd_b7 high_pix_rst level_high photodiode
xlight_high_a8 high_pd_a8 high_pix_rst level_high photodiode
xlight_high_b8 high_pd_b8 high_pix_rst level_high photodiode
xlight_high_a9 high_pd_a9 high_pix_rst level_high photodiode
xlight_high_b9 high_pd_b9 high_pix_rst level_high photodiode
xlight_high_a10 high_pd_a10 high_pix_rst level_high photodiode
xlight_high_b10 high_pd_b10 high_pix_rst level_high photodiode
xlight_high_a11 high_pd_a11 high_pix_rst level_high photodiode
xlight_high_b11 high_pd_b11 high_pix_rst level_high photodiode
xflag_load_high0 high_flag0 0 0 vdd_logic vdd_logic high_flag_out0 sky130_fd_sc_hd__buf_1
xflag_load_high1 high_flag1 0 0 vdd_logic vdd_logic high_flag_out1 sky130_fd_sc_hd__buf_1
xflag_load_high2 high_flag2 0 0 vdd_logic vdd_logic high_flag_out2 sky130_fd_sc_hd__buf_1
xflag_load_high3 high_flag3 0 0 vdd_logic vdd_logic high_flag_out3 sky130_fd_sc_hd__buf_1
xflag_load_high4 high_flag4 0 0 vdd_logic vdd_logic high_flag_out4 sky130_fd_sc_hd__buf_1
xflag_load_high5 high_flag5 0 0 vdd_logic vdd_logic high_flag_out5 sky130_fd_sc_hd__buf_1
xflag_load_high6 high_flag6 0 0 vdd_logic vdd_logic high_flag_out6 sky130_fd_sc_hd__buf_1
xflag_load_high7 high_flag7 0 0 vdd_logic vdd_logic high_flag_out7 sky130_fd_sc_hd__buf_1
xflag_load_high8 high_flag8 0 0 vdd_logic vdd_logic high_flag_out8 sky130_fd_sc_hd__buf_1
xflag_load_high9 high_flag9 0 0 vdd_logic vdd_logic high_flag_out9 sky130_fd_sc_hd__buf_1
xflag_load_high10 high_flag10 0 0 vdd_logic vdd_logic high_flag_out10 sky130_fd_sc_hd__buf_1
xflag_load_high11 high_flag11 0 0 vdd_logic vdd_logic high_flag_out11 sky130_fd_sc_hd__buf_1

* BRIGHT COLUMN
vsupply_bright bright_vdd_source 0 {vdd}
rsupply_bright bright_vdd_source bright_vdd 1
cdecouple_bright bright_vdd 0 100p
vvrst_bright bright_vrst_source 0 0.6
rvrst_bright bright_vrst_source bright_vrst 1k
vvref_bright bright_vref_source 0 0.4
rvref_bright bright_vref_source bright_vref 1k
xbuf_pix_rst_bright pix_rst_a 0 0 vdd_logic vdd_logic bright_pix_rst sky130_fd_sc_hd__buf_4
xbuf_shutter_bright shutter_a 0 0 vdd_logic vdd_logic bright_shutter sky130_fd_sc_hd__buf_4
xbuf_ramp_bright ramp_start_a 0 0 vdd_logic vdd_logic bright_ramp_start sky130_fd_sc_hd__buf_4
xbuf_int_bright int_rst_a 0 0 vdd_logic vdd_logic bright_int_rst sky130_fd_sc_hd__buf_4
xbuf_flag_bright flag_latch_a 0 0 vdd_logic vdd_logic bright_flag_latch sky130_fd_sc_hd__buf_4
xbuf_pd_ramp_bright pd_ramp_a 0 0 vdd_logic vdd_logic bright_pd_ramp sky130_fd_sc_hd__buf_4
xbright bright_vdd 0 bright_ibias_ramp bright_vramp_lo bright_ramp_start bright_pd_ramp bright_vrst bright_vref bright_ramp bright_pix_rst bright_shutter bright_int_rst bright_flag_latch
+ bright_ibias0 bright_ibias1 bright_ibias2 bright_ibias3 bright_ibias4 bright_ibias5 bright_ibias6 bright_ibias7 bright_ibias8 bright_ibias9 bright_ibias10 bright_ibias11
+ bright_pd_a0 bright_pd_a1 bright_pd_a2 bright_pd_a3 bright_pd_a4 bright_pd_a5 bright_pd_a6 bright_pd_a7 bright_pd_a8 bright_pd_a9 bright_pd_a10 bright_pd_a11
+ bright_pd_b0 bright_pd_b1 bright_pd_b2 bright_pd_b3 bright_pd_b4 bright_pd_b5 bright_pd_b6 bright_pd_b7 bright_pd_b8 bright_pd_b9 bright_pd_b10 bright_pd_b11
+ bright_flag0 bright_flag1 bright_flag2 bright_flag3 bright_flag4 bright_flag5 bright_flag6 bright_flag7 bright_flag8 bright_flag9 bright_flag10 bright_flag11
+ edge_column
xsink_ramp_bright bright_ibias_ramp bias_sink
vramp_lo_bright bright_vramp_lo_source 0 0.15
rramp_lo_bright bright_vramp_lo_source bright_vramp_lo 1k
xsink_bright0 bright_ibias0 bias_sink
xsink_bright1 bright_ibias1 bias_sink
xsink_bright2 bright_ibias2 bias_sink
xsink_bright3 bright_ibias3 bias_sink
xsink_bright4 bright_ibias4 bias_sink
xsink_bright5 bright_ibias5 bias_sink
xsink_bright6 bright_ibias6 bias_sink
xsink_bright7 bright_ibias7 bias_sink
xsink_bright8 bright_ibias8 bias_sink
xsink_bright9 bright_ibias9 bias_sink
xsink_bright10 bright_ibias10 bias_sink
xsink_bright11 bright_ibias11 bias_sink
xlight_bright_a0 bright_pd_a0 bright_pix_rst level_bright photodiode
xlight_bright_b0 bright_pd_b0 bright_pix_rst level_bright photodiode
xlight_bright_a1 bright_pd_a1 bright_pix_rst level_bright photodiode
xlight_bright_b1 bright_pd_b1 bright_pix_rst level_bright photodiode
xlight_bright_a2 bright_pd_a2 bright_pix_rst level_pair2_a photodiode
xlight_bright_b2 bright_pd_b2 bright_pix_rst level_pair2_b photodiode
xlight_bright_a3 bright_pd_a3 bright_pix_rst level_bright photodiode
xlight_bright_b3 bright_pd_b3 bright_pix_rst level_bright photodiode
xlight_bright_a4 bright_pd_a4 bright_pix_rst level_bright photodiode
xlight_bright_b4 bright_pd_b4 bright_pix_rst level_bright photodiode
xlight_bright_a5 bright_pd_a5 bright_pix_rst level_bright photodiode
xlight_bright_b5 bright_pd_b5 bright_pix_rst level_bright photodiode
xlight_bright_a6 bright_pd_a6 bright_pix_rst level_bright photodiode
xlight_bright_b6 bright_pd_b6 bright_pix_rst level_bright photodiode
xlight_bright_a7 bright_pd_a7 bright_pix_rst level_bright photodiode
xlight_bright_b7 bright_pd_b7 bright_pix_rst level_bright photodiode
xlight_bright_a8 bright_pd_a8 bright_pix_rst level_bright photodiode
xlight_bright_b8 bright_pd_b8 bright_pix_rst level_bright photodiode
xlight_bright_a9 bright_pd_a9 bright_pix_rst level_bright photodiode
xlight_bright_b9 bright_pd_b9 bright_pix_rst level_bright photodiode
xlight_bright_a10 bright_pd_a10 bright_pix_rst level_bright photodiode
xlight_bright_b10 bright_pd_b10 bright_pix_rst level_bright photodiode
xlight_bright_a11 bright_pd_a11 bright_pix_rst level_dark photodiode
xlight_bright_b11 bright_pd_b11 bright_pix_rst level_dark photodiode
xflag_load_bright0 bright_flag0 0 0 vdd_logic vdd_logic bright_flag_out0 sky130_fd_sc_hd__buf_1
xflag_load_bright1 bright_flag1 0 0 vdd_logic vdd_logic bright_flag_out1 sky130_fd_sc_hd__buf_1
xflag_load_bright2 bright_flag2 0 0 vdd_logic vdd_logic bright_flag_out2 sky130_fd_sc_hd__buf_1
xflag_load_bright3 bright_flag3 0 0 vdd_logic vdd_logic bright_flag_out3 sky130_fd_sc_hd__buf_1
xflag_load_bright4 bright_flag4 0 0 vdd_logic vdd_logic bright_flag_out4 sky130_fd_sc_hd__buf_1
xflag_load_bright5 bright_flag5 0 0 vdd_logic vdd_logic bright_flag_out5 sky130_fd_sc_hd__buf_1
xflag_load_bright6 bright_flag6 0 0 vdd_logic vdd_logic bright_flag_out6 sky130_fd_sc_hd__buf_1
xflag_load_bright7 bright_flag7 0 0 vdd_logic vdd_logic bright_flag_out7 sky130_fd_sc_hd__buf_1
xflag_load_bright8 bright_flag8 0 0 vdd_logic vdd_logic bright_flag_out8 sky130_fd_sc_hd__buf_1
xflag_load_bright9 bright_flag9 0 0 vdd_logic vdd_logic bright_flag_out9 sky130_fd_sc_hd__buf_1
xflag_load_bright10 bright_flag10 0 0 vdd_logic vdd_logic bright_flag_out10 sky130_fd_sc_hd__buf_1
xflag_load_bright11 bright_flag11 0 0 vdd_logic vdd_logic bright_flag_out11 sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
save ramp_start dark_ramp xdark.xarray.xu0.pwm_a xdark.xarray.xu0.pwm_b xdark.xarray.xu1.pwm_a xdark.xarray.xu1.pwm_b xdark.xarray.xu2.pwm_a xdark.xarray.xu2.pwm_b xdark.xarray.xu3.pwm_a xdark.xarray.xu3.pwm_b xdark.xarray.xu4.pwm_a xdark.xarray.xu4.pwm_b xdark.xarray.xu5.pwm_a xdark.xarray.xu5.pwm_b xdark.xarray.xu6.pwm_a xdark.xarray.xu6.pwm_b xdark.xarray.xu7.pwm_a xdark.xarray.xu7.pwm_b xdark.xarray.xu8.pwm_a xdark.xarray.xu8.pwm_b xdark.xarray.xu9.pwm_a xdark.xarray.xu9.pwm_b xdark.xarray.xu10.pwm_a xdark.xarray.xu10.pwm_b xdark.xarray.xu11.pwm_a xdark.xarray.xu11.pwm_b xdark.xarray.xu0.x xdark.xarray.xu0.sense_a xdark.xarray.xu0.sense_b xdark.xarray.xu1.x xdark.xarray.xu1.sense_a xdark.xarray.xu1.sense_b xdark.xarray.xu2.x xdark.xarray.xu2.sense_a xdark.xarray.xu2.sense_b xdark.xarray.xu3.sense_a low_ramp xlow.xarray.xu0.pwm_a xlow.xarray.xu0.pwm_b xlow.xarray.xu1.pwm_a xlow.xarray.xu1.pwm_b xlow.xarray.xu2.pwm_a xlow.xarray.xu2.pwm_b xlow.xarray.xu3.pwm_a xlow.xarray.xu3.pwm_b xlow.xarray.xu4.pwm_a xlow.xarray.xu4.pwm_b xlow.xarray.xu5.pwm_a xlow.xarray.xu5.pwm_b xlow.xarray.xu6.pwm_a xlow.xarray.xu6.pwm_b xlow.xarray.xu7.pwm_a xlow.xarray.xu7.pwm_b xlow.xarray.xu8.pwm_a xlow.xarray.xu8.pwm_b xlow.xarray.xu9.pwm_a xlow.xarray.xu9.pwm_b xlow.xarray.xu10.pwm_a xlow.xarray.xu10.pwm_b xlow.xarray.xu11.pwm_a xlow.xarray.xu11.pwm_b xlow.xarray.xu0.x xlow.xarray.xu0.sense_a xlow.xarray.xu0.sense_b xlow.xarray.xu1.x xlow.xarray.xu1.sense_a xlow.xarray.xu1.sense_b xlow.xarray.xu2.x xlow.xarray.xu2.sense_a xlow.xarray.xu2.sense_b xlow.xarray.xu3.sense_a high_ramp xhigh.xarray.xu0.pwm_a xhigh.xarray.xu0.pwm_b xhigh.xarray.xu1.pwm_a xhigh.xarray.xu1.pwm_b xhigh.xarray.xu2.pwm_a xhigh.xarray.xu2.pwm_b xhigh.xarray.xu3.pwm_a xhigh.xarray.xu3.pwm_b xhigh.xarray.xu4.pwm_a xhigh.xarray.xu4.pwm_b xhigh.xarray.xu5.pwm_a xhigh.xarray.xu5.pwm_b xhigh.xarray.xu6.pwm_a xhigh.xarray.xu6.pwm_b xhigh.xarray.xu7.pwm_a xhigh.xarray.xu7.pwm_b xhigh.xarray.xu8.pwm_a xhigh.xarray.xu8.pwm_b xhigh.xarray.xu9.pwm_a xhigh.xarray.xu9.pwm_b xhigh.xarray.xu10.pwm_a xhigh.xarray.xu10.pwm_b xhigh.xarray.xu11.pwm_a xhigh.xarray.xu11.pwm_b xhigh.xarray.xu0.x xhigh.xarray.xu0.sense_a xhigh.xarray.xu0.sense_b xhigh.xarray.xu1.x xhigh.xarray.xu1.sense_a xhigh.xarray.xu1.sense_b xhigh.xarray.xu2.x xhigh.xarray.xu2.sense_a xhigh.xarray.xu2.sense_b xhigh.xarray.xu3.sense_a bright_ramp xbright.xarray.xu0.pwm_a xbright.xarray.xu0.pwm_b xbright.xarray.xu1.pwm_a xbright.xarray.xu1.pwm_b xbright.xarray.xu2.pwm_a xbright.xarray.xu2.pwm_b xbright.xarray.xu3.pwm_a xbright.xarray.xu3.pwm_b xbright.xarray.xu4.pwm_a xbright.xarray.xu4.pwm_b xbright.xarray.xu5.pwm_a xbright.xarray.xu5.pwm_b xbright.xarray.xu6.pwm_a xbright.xarray.xu6.pwm_b xbright.xarray.xu7.pwm_a xbright.xarray.xu7.pwm_b xbright.xarray.xu8.pwm_a xbright.xarray.xu8.pwm_b xbright.xarray.xu9.pwm_a xbright.xarray.xu9.pwm_b xbright.xarray.xu10.pwm_a xbright.xarray.xu10.pwm_b xbright.xarray.xu11.pwm_a xbright.xarray.xu11.pwm_b xbright.xarray.xu0.x xbright.xarray.xu0.sense_a xbright.xarray.xu0.sense_b xbright.xarray.xu1.x xbright.xarray.xu1.sense_a xbright.xarray.xu1.sense_b xbright.xarray.xu2.x xbright.xarray.xu2.sense_a xbright.xarray.xu2.sense_b xbright.xarray.xu3.sense_a
* One ramp only. The record starts just before it and ends 1 us or more past the last pair trip at
* 44.5 mV/us (ss_cold), before the dark pixels trip at 56.7 mV/us (ff_hot). The record is linearized to
* 1 ns after the run, so that a comparator turned back for a few tens of ns shows, while steps stay at 10 ns
* at most as in the other decks. option interp cannot be used here: with an output step below the largest
* step it falls behind the simulation and extrapolates far beyond the rails.
tran 1n 15u 7u 10n
linearize
wrdata column_crowd.dat ramp_start dark_ramp xdark.xarray.xu0.pwm_a xdark.xarray.xu0.pwm_b xdark.xarray.xu1.pwm_a xdark.xarray.xu1.pwm_b xdark.xarray.xu2.pwm_a xdark.xarray.xu2.pwm_b xdark.xarray.xu3.pwm_a xdark.xarray.xu3.pwm_b xdark.xarray.xu4.pwm_a xdark.xarray.xu4.pwm_b xdark.xarray.xu5.pwm_a xdark.xarray.xu5.pwm_b xdark.xarray.xu6.pwm_a xdark.xarray.xu6.pwm_b xdark.xarray.xu7.pwm_a xdark.xarray.xu7.pwm_b xdark.xarray.xu8.pwm_a xdark.xarray.xu8.pwm_b xdark.xarray.xu9.pwm_a xdark.xarray.xu9.pwm_b xdark.xarray.xu10.pwm_a xdark.xarray.xu10.pwm_b xdark.xarray.xu11.pwm_a xdark.xarray.xu11.pwm_b xdark.xarray.xu0.x xdark.xarray.xu0.sense_a xdark.xarray.xu0.sense_b xdark.xarray.xu1.x xdark.xarray.xu1.sense_a xdark.xarray.xu1.sense_b xdark.xarray.xu2.x xdark.xarray.xu2.sense_a xdark.xarray.xu2.sense_b xdark.xarray.xu3.sense_a low_ramp xlow.xarray.xu0.pwm_a xlow.xarray.xu0.pwm_b xlow.xarray.xu1.pwm_a xlow.xarray.xu1.pwm_b xlow.xarray.xu2.pwm_a xlow.xarray.xu2.pwm_b xlow.xarray.xu3.pwm_a xlow.xarray.xu3.pwm_b xlow.xarray.xu4.pwm_a xlow.xarray.xu4.pwm_b xlow.xarray.xu5.pwm_a xlow.xarray.xu5.pwm_b xlow.xarray.xu6.pwm_a xlow.xarray.xu6.pwm_b xlow.xarray.xu7.pwm_a xlow.xarray.xu7.pwm_b xlow.xarray.xu8.pwm_a xlow.xarray.xu8.pwm_b xlow.xarray.xu9.pwm_a xlow.xarray.xu9.pwm_b xlow.xarray.xu10.pwm_a xlow.xarray.xu10.pwm_b xlow.xarray.xu11.pwm_a xlow.xarray.xu11.pwm_b xlow.xarray.xu0.x xlow.xarray.xu0.sense_a xlow.xarray.xu0.sense_b xlow.xarray.xu1.x xlow.xarray.xu1.sense_a xlow.xarray.xu1.sense_b xlow.xarray.xu2.x xlow.xarray.xu2.sense_a xlow.xarray.xu2.sense_b xlow.xarray.xu3.sense_a high_ramp xhigh.xarray.xu0.pwm_a xhigh.xarray.xu0.pwm_b xhigh.xarray.xu1.pwm_a xhigh.xarray.xu1.pwm_b xhigh.xarray.xu2.pwm_a xhigh.xarray.xu2.pwm_b xhigh.xarray.xu3.pwm_a xhigh.xarray.xu3.pwm_b xhigh.xarray.xu4.pwm_a xhigh.xarray.xu4.pwm_b xhigh.xarray.xu5.pwm_a xhigh.xarray.xu5.pwm_b xhigh.xarray.xu6.pwm_a xhigh.xarray.xu6.pwm_b xhigh.xarray.xu7.pwm_a xhigh.xarray.xu7.pwm_b xhigh.xarray.xu8.pwm_a xhigh.xarray.xu8.pwm_b xhigh.xarray.xu9.pwm_a xhigh.xarray.xu9.pwm_b xhigh.xarray.xu10.pwm_a xhigh.xarray.xu10.pwm_b xhigh.xarray.xu11.pwm_a xhigh.xarray.xu11.pwm_b xhigh.xarray.xu0.x xhigh.xarray.xu0.sense_a xhigh.xarray.xu0.sense_b xhigh.xarray.xu1.x xhigh.xarray.xu1.sense_a xhigh.xarray.xu1.sense_b xhigh.xarray.xu2.x xhigh.xarray.xu2.sense_a xhigh.xarray.xu2.sense_b xhigh.xarray.xu3.sense_a bright_ramp xbright.xarray.xu0.pwm_a xbright.xarray.xu0.pwm_b xbright.xarray.xu1.pwm_a xbright.xarray.xu1.pwm_b xbright.xarray.xu2.pwm_a xbright.xarray.xu2.pwm_b xbright.xarray.xu3.pwm_a xbright.xarray.xu3.pwm_b xbright.xarray.xu4.pwm_a xbright.xarray.xu4.pwm_b xbright.xarray.xu5.pwm_a xbright.xarray.xu5.pwm_b xbright.xarray.xu6.pwm_a xbright.xarray.xu6.pwm_b xbright.xarray.xu7.pwm_a xbright.xarray.xu7.pwm_b xbright.xarray.xu8.pwm_a xbright.xarray.xu8.pwm_b xbright.xarray.xu9.pwm_a xbright.xarray.xu9.pwm_b xbright.xarray.xu10.pwm_a xbright.xarray.xu10.pwm_b xbright.xarray.xu11.pwm_a xbright.xarray.xu11.pwm_b xbright.xarray.xu0.x xbright.xarray.xu0.sense_a xbright.xarray.xu0.sense_b xbright.xarray.xu1.x xbright.xarray.xu1.sense_a xbright.xarray.xu1.sense_b xbright.xarray.xu2.x xbright.xarray.xu2.sense_a xbright.xarray.xu2.sense_b xbright.xarray.xu3.sense_a
.endc
.end
