* Pulse-width linearity of nine pixel chains sharing one ramp

.include $ROOT/benches/conversion.inc
xramp ramp_start ramp ramp_generator
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/edge_seq.vvp"]
.include $ROOT/spice/edge_unit.spice

* UNITS
* Nine levels from 0.2 to 0.6 V in 50 mV steps; the tenth pixel is dark and not used. A sixth unit
* resets to 0.66 V and stays dark, so its comparators see 0.65 V on both inputs at the top of the ramp.
xu0 vdd 0 ibias0 vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a0 pd_b0 flag0 sign0 edge_unit
xu1 vdd 0 ibias1 vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a1 pd_b1 flag1 sign1 edge_unit
xu2 vdd 0 ibias2 vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a2 pd_b2 flag2 sign2 edge_unit
xu3 vdd 0 ibias3 vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a3 pd_b3 flag3 sign3 edge_unit
xu4 vdd 0 ibias4 vrst vref ramp pix_rst shutter int_rst flag_latch pd pd_a4 pd_b4 flag4 sign4 edge_unit
xsink0 ibias0 bias_sink
xsink1 ibias1 bias_sink
xsink2 ibias2 bias_sink
xsink3 ibias3 bias_sink
xsink4 ibias4 bias_sink
xu5 vdd 0 ibias5 vrst_high vref ramp pix_rst shutter int_rst flag_latch pd pd_a5 pd_b5 flag5 sign5 edge_unit
xsink5 ibias5 bias_sink
vvrst_high vrst_high_source 0 0.66
rvrst_high vrst_high_source vrst_high 1k
cpd_a5 pd_a5 0 10f
cpd_b5 pd_b5 0 10f
vlevel_a0 level_a0 0 0.2
vlevel_b0 level_b0 0 0.25
vlevel_a1 level_a1 0 0.3
vlevel_b1 level_b1 0 0.35
vlevel_a2 level_a2 0 0.4
vlevel_b2 level_b2 0 0.45
vlevel_a3 level_a3 0 0.5
vlevel_b3 level_b3 0 0.55
vlevel_a4 level_a4 0 0.6
xlight_a0 pd_a0 pix_rst level_a0 photodiode
xlight_b0 pd_b0 pix_rst level_b0 photodiode
xlight_a1 pd_a1 pix_rst level_a1 photodiode
xlight_b1 pd_b1 pix_rst level_b1 photodiode
xlight_a2 pd_a2 pix_rst level_a2 photodiode
xlight_b2 pd_b2 pix_rst level_b2 photodiode
xlight_a3 pd_a3 pix_rst level_a3 photodiode
xlight_b3 pd_b3 pix_rst level_b3 photodiode
xlight_a4 pd_a4 pix_rst level_a4 photodiode
cpd_b4 pd_b4 0 10f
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

.control
set wr_singlescale
set wr_vecnames
option interp
save ramp ramp_start flag_latch xu0.sense_a xu0.sense_b xu1.sense_a xu1.sense_b xu2.sense_a xu2.sense_b xu3.sense_a xu3.sense_b xu4.sense_a xu0.pwm_a xu0.pwm_b xu1.pwm_a xu1.pwm_b xu2.pwm_a xu2.pwm_b xu3.pwm_a xu3.pwm_b xu4.pwm_a xu0.xcomp_a_tail xu0.xcomp_a_mirror xu5.xcomp_a_tail xu5.sense_a
tran 10n 21.6u
echo conversions 1 > targets.dat
wrdata inl.dat ramp ramp_start flag_latch xu0.sense_a xu0.sense_b xu1.sense_a xu1.sense_b xu2.sense_a xu2.sense_b xu3.sense_a xu3.sense_b xu4.sense_a xu0.pwm_a xu0.pwm_b xu1.pwm_a xu1.pwm_b xu2.pwm_a xu2.pwm_b xu3.pwm_a xu3.pwm_b xu4.pwm_a xu0.xcomp_a_tail xu0.xcomp_a_mirror xu5.xcomp_a_tail xu5.sense_a
.endc
.end
