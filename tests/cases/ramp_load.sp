* Ramp loading: the (0.23, 0.2) pair beside eleven dark units and, on its own ramp, beside eleven bright ones

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/edge_column.spice

* LEVELS
vlevel_high level_high 0 0.23
vlevel_low level_low 0 0.2
vlevel_dark level_dark 0 0.6

* DARK COLUMN
xdark vdd 0 vrst vref ramp pix_rst shutter int_rst flag_latch
+ dark_ibias0 dark_ibias1 dark_ibias2 dark_ibias3 dark_ibias4 dark_ibias5 dark_ibias6 dark_ibias7 dark_ibias8 dark_ibias9 dark_ibias10 dark_ibias11
+ dark_pd_a0 dark_pd_a1 dark_pd_a2 dark_pd_a3 dark_pd_a4 dark_pd_a5 dark_pd_a6 dark_pd_a7 dark_pd_a8 dark_pd_a9 dark_pd_a10 dark_pd_a11
+ dark_pd_b0 dark_pd_b1 dark_pd_b2 dark_pd_b3 dark_pd_b4 dark_pd_b5 dark_pd_b6 dark_pd_b7 dark_pd_b8 dark_pd_b9 dark_pd_b10 dark_pd_b11
+ dark_flag0 dark_flag1 dark_flag2 dark_flag3 dark_flag4 dark_flag5 dark_flag6 dark_flag7 dark_flag8 dark_flag9 dark_flag10 dark_flag11
+ edge_array
xdark_sink0 dark_ibias0 bias_sink
xdark_sink1 dark_ibias1 bias_sink
xdark_sink2 dark_ibias2 bias_sink
xdark_sink3 dark_ibias3 bias_sink
xdark_sink4 dark_ibias4 bias_sink
xdark_sink5 dark_ibias5 bias_sink
xdark_sink6 dark_ibias6 bias_sink
xdark_sink7 dark_ibias7 bias_sink
xdark_sink8 dark_ibias8 bias_sink
xdark_sink9 dark_ibias9 bias_sink
xdark_sink10 dark_ibias10 bias_sink
xdark_sink11 dark_ibias11 bias_sink
xdark_light_a0 dark_pd_a0 pix_rst level_high photodiode
xdark_light_b0 dark_pd_b0 pix_rst level_low photodiode
xdark_light_a1 dark_pd_a1 pix_rst level_dark photodiode
xdark_light_b1 dark_pd_b1 pix_rst level_dark photodiode
xdark_light_a2 dark_pd_a2 pix_rst level_dark photodiode
xdark_light_b2 dark_pd_b2 pix_rst level_dark photodiode
xdark_light_a3 dark_pd_a3 pix_rst level_dark photodiode
xdark_light_b3 dark_pd_b3 pix_rst level_dark photodiode
xdark_light_a4 dark_pd_a4 pix_rst level_dark photodiode
xdark_light_b4 dark_pd_b4 pix_rst level_dark photodiode
xdark_light_a5 dark_pd_a5 pix_rst level_dark photodiode
xdark_light_b5 dark_pd_b5 pix_rst level_dark photodiode
xdark_light_a6 dark_pd_a6 pix_rst level_dark photodiode
xdark_light_b6 dark_pd_b6 pix_rst level_dark photodiode
xdark_light_a7 dark_pd_a7 pix_rst level_dark photodiode
xdark_light_b7 dark_pd_b7 pix_rst level_dark photodiode
xdark_light_a8 dark_pd_a8 pix_rst level_dark photodiode
xdark_light_b8 dark_pd_b8 pix_rst level_dark photodiode
xdark_light_a9 dark_pd_a9 pix_rst level_dark photodiode
xdark_light_b9 dark_pd_b9 pix_rst level_dark photodiode
xdark_light_a10 dark_pd_a10 pix_rst level_dark photodiode
xdark_light_b10 dark_pd_b10 pix_rst level_dark photodiode
xdark_light_a11 dark_pd_a11 pix_rst level_dark photodiode
xdark_light_b11 dark_pd_b11 pix_rst level_dark photodiode
xdark_flag_load0 dark_flag0 0 0 vdd_logic vdd_logic dark_flag_out0 sky130_fd_sc_hd__buf_1
xdark_flag_load1 dark_flag1 0 0 vdd_logic vdd_logic dark_flag_out1 sky130_fd_sc_hd__buf_1
xdark_flag_load2 dark_flag2 0 0 vdd_logic vdd_logic dark_flag_out2 sky130_fd_sc_hd__buf_1
xdark_flag_load3 dark_flag3 0 0 vdd_logic vdd_logic dark_flag_out3 sky130_fd_sc_hd__buf_1
xdark_flag_load4 dark_flag4 0 0 vdd_logic vdd_logic dark_flag_out4 sky130_fd_sc_hd__buf_1
xdark_flag_load5 dark_flag5 0 0 vdd_logic vdd_logic dark_flag_out5 sky130_fd_sc_hd__buf_1
xdark_flag_load6 dark_flag6 0 0 vdd_logic vdd_logic dark_flag_out6 sky130_fd_sc_hd__buf_1
xdark_flag_load7 dark_flag7 0 0 vdd_logic vdd_logic dark_flag_out7 sky130_fd_sc_hd__buf_1
xdark_flag_load8 dark_flag8 0 0 vdd_logic vdd_logic dark_flag_out8 sky130_fd_sc_hd__buf_1
xdark_flag_load9 dark_flag9 0 0 vdd_logic vdd_logic dark_flag_out9 sky130_fd_sc_hd__buf_1
xdark_flag_load10 dark_flag10 0 0 vdd_logic vdd_logic dark_flag_out10 sky130_fd_sc_hd__buf_1
xdark_flag_load11 dark_flag11 0 0 vdd_logic vdd_logic dark_flag_out11 sky130_fd_sc_hd__buf_1

* BRIGHT COLUMN
xramp_bright ramp_start ramp_bright ramp_generator
xbright vdd 0 vrst vref ramp_bright pix_rst shutter int_rst flag_latch
+ bright_ibias0 bright_ibias1 bright_ibias2 bright_ibias3 bright_ibias4 bright_ibias5 bright_ibias6 bright_ibias7 bright_ibias8 bright_ibias9 bright_ibias10 bright_ibias11
+ bright_pd_a0 bright_pd_a1 bright_pd_a2 bright_pd_a3 bright_pd_a4 bright_pd_a5 bright_pd_a6 bright_pd_a7 bright_pd_a8 bright_pd_a9 bright_pd_a10 bright_pd_a11
+ bright_pd_b0 bright_pd_b1 bright_pd_b2 bright_pd_b3 bright_pd_b4 bright_pd_b5 bright_pd_b6 bright_pd_b7 bright_pd_b8 bright_pd_b9 bright_pd_b10 bright_pd_b11
+ bright_flag0 bright_flag1 bright_flag2 bright_flag3 bright_flag4 bright_flag5 bright_flag6 bright_flag7 bright_flag8 bright_flag9 bright_flag10 bright_flag11
+ edge_array
xbright_sink0 bright_ibias0 bias_sink
xbright_sink1 bright_ibias1 bias_sink
xbright_sink2 bright_ibias2 bias_sink
xbright_sink3 bright_ibias3 bias_sink
xbright_sink4 bright_ibias4 bias_sink
xbright_sink5 bright_ibias5 bias_sink
xbright_sink6 bright_ibias6 bias_sink
xbright_sink7 bright_ibias7 bias_sink
xbright_sink8 bright_ibias8 bias_sink
xbright_sink9 bright_ibias9 bias_sink
xbright_sink10 bright_ibias10 bias_sink
xbright_sink11 bright_ibias11 bias_sink
xbright_light_a0 bright_pd_a0 pix_rst level_high photodiode
xbright_light_b0 bright_pd_b0 pix_rst level_low photodiode
xbright_light_a1 bright_pd_a1 pix_rst level_low photodiode
xbright_light_b1 bright_pd_b1 pix_rst level_low photodiode
xbright_light_a2 bright_pd_a2 pix_rst level_low photodiode
xbright_light_b2 bright_pd_b2 pix_rst level_low photodiode
xbright_light_a3 bright_pd_a3 pix_rst level_low photodiode
xbright_light_b3 bright_pd_b3 pix_rst level_low photodiode
xbright_light_a4 bright_pd_a4 pix_rst level_low photodiode
xbright_light_b4 bright_pd_b4 pix_rst level_low photodiode
xbright_light_a5 bright_pd_a5 pix_rst level_low photodiode
xbright_light_b5 bright_pd_b5 pix_rst level_low photodiode
xbright_light_a6 bright_pd_a6 pix_rst level_low photodiode
xbright_light_b6 bright_pd_b6 pix_rst level_low photodiode
xbright_light_a7 bright_pd_a7 pix_rst level_low photodiode
xbright_light_b7 bright_pd_b7 pix_rst level_low photodiode
xbright_light_a8 bright_pd_a8 pix_rst level_low photodiode
xbright_light_b8 bright_pd_b8 pix_rst level_low photodiode
xbright_light_a9 bright_pd_a9 pix_rst level_low photodiode
xbright_light_b9 bright_pd_b9 pix_rst level_low photodiode
xbright_light_a10 bright_pd_a10 pix_rst level_low photodiode
xbright_light_b10 bright_pd_b10 pix_rst level_low photodiode
xbright_light_a11 bright_pd_a11 pix_rst level_low photodiode
xbright_light_b11 bright_pd_b11 pix_rst level_low photodiode
xbright_flag_load0 bright_flag0 0 0 vdd_logic vdd_logic bright_flag_out0 sky130_fd_sc_hd__buf_1
xbright_flag_load1 bright_flag1 0 0 vdd_logic vdd_logic bright_flag_out1 sky130_fd_sc_hd__buf_1
xbright_flag_load2 bright_flag2 0 0 vdd_logic vdd_logic bright_flag_out2 sky130_fd_sc_hd__buf_1
xbright_flag_load3 bright_flag3 0 0 vdd_logic vdd_logic bright_flag_out3 sky130_fd_sc_hd__buf_1
xbright_flag_load4 bright_flag4 0 0 vdd_logic vdd_logic bright_flag_out4 sky130_fd_sc_hd__buf_1
xbright_flag_load5 bright_flag5 0 0 vdd_logic vdd_logic bright_flag_out5 sky130_fd_sc_hd__buf_1
xbright_flag_load6 bright_flag6 0 0 vdd_logic vdd_logic bright_flag_out6 sky130_fd_sc_hd__buf_1
xbright_flag_load7 bright_flag7 0 0 vdd_logic vdd_logic bright_flag_out7 sky130_fd_sc_hd__buf_1
xbright_flag_load8 bright_flag8 0 0 vdd_logic vdd_logic bright_flag_out8 sky130_fd_sc_hd__buf_1
xbright_flag_load9 bright_flag9 0 0 vdd_logic vdd_logic bright_flag_out9 sky130_fd_sc_hd__buf_1
xbright_flag_load10 bright_flag10 0 0 vdd_logic vdd_logic bright_flag_out10 sky130_fd_sc_hd__buf_1
xbright_flag_load11 bright_flag11 0 0 vdd_logic vdd_logic bright_flag_out11 sky130_fd_sc_hd__buf_1

.control
set wr_singlescale
set wr_vecnames
option interp
save ramp ramp_bright ramp_start flag_latch xdark.xu0.x xbright.xu0.x xdark.xu0.sense_a xdark.xu0.sense_b xbright.xu0.sense_a xbright.xu0.sense_b
tran 10n 21.6u
wrdata ramp_load.dat ramp ramp_bright ramp_start flag_latch xdark.xu0.x xbright.xu0.x xdark.xu0.sense_a xdark.xu0.sense_b xbright.xu0.sense_a xbright.xu0.sense_b
.endc
.end
