* The sequencer leaves reset at 1.2 us, so cycle 0 of the first conversion starts at 1.5 us
* and the second conversion at 21.5 us.

* SUPPLY
* The unit has its own supply; the sequencer's buffers and the flag load run from vdd_logic.
* A deck may step the unit's supply by supply_step volts, in 10 ns from supply_step_at.
.param supply_step=0 supply_step_at=1
vsupply vdd_source 0 dc {vdd} pwl(0 {vdd} {supply_step_at} {vdd} {supply_step_at + 10n} {vdd + supply_step})
rsupply vdd_source vdd 1
cdecouple vdd 0 100p
vlogic vdd_logic 0 {vdd}

* CLOCK AND RESET
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
rclk clk_source clk 50
vrstn rstn_source 0 pwl(0 0 1.2u 0 1.201u {vdd})
rrstn rstn_source rstn 50

* EXTERNAL RAMP SELECT
* EXT_RAMP is high until ext_ramp_until and low after it, so the default keeps it low throughout.
.param ext_ramp_until=-1u
bext_ramp ext_ramp_source 0 v = {vdd} * 0.5 * (1 - tanh((time - {ext_ramp_until}) / 1n))
rext_ramp ext_ramp_source ext_ramp 50

* SLEEP
* SLEEP is high from sleep_from to sleep_until, so the default keeps it low throughout.
.param sleep_from=-2u sleep_until=-1u
bsleep sleep_source 0 v = {vdd} * 0.25 * (1 + tanh((time - {sleep_from}) / 1n)) * (1 - tanh((time - {sleep_until}) / 1n))
rsleep sleep_source sleep 50

* SEQUENCER
* The deck gives the model seq_logic, since only the deck itself knows the project's root.
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=500p t_fall=500p)
aseq_in [clk rstn ext_ramp sleep] [clk_d rstn_d ext_ramp_d sleep_d] seq_in
aseq [clk_d rstn_d ext_ramp_d sleep_d]
+ [pix_rst_d shutter_d ramp_start_d int_rst_d flag_latch_d pd_ramp_d power_down_d] seq_logic
aseq_out [pix_rst_d shutter_d ramp_start_d int_rst_d flag_latch_d pd_ramp_d power_down_d]
+ [pix_rst_a shutter_a ramp_start_a int_rst_a flag_latch_a pd_ramp_a power_down_a] seq_out
xbuf_pix pix_rst_a 0 0 vdd_logic vdd_logic pix_rst sky130_fd_sc_hd__buf_4
xbuf_shutter shutter_a 0 0 vdd_logic vdd_logic shutter sky130_fd_sc_hd__buf_4
xbuf_ramp ramp_start_a 0 0 vdd_logic vdd_logic ramp_start sky130_fd_sc_hd__buf_4
xbuf_int int_rst_a 0 0 vdd_logic vdd_logic int_rst sky130_fd_sc_hd__buf_4
xbuf_flag flag_latch_a 0 0 vdd_logic vdd_logic flag_latch sky130_fd_sc_hd__buf_4
xbuf_pd_ramp pd_ramp_a 0 0 vdd_logic vdd_logic pd_ramp sky130_fd_sc_hd__buf_4
xbuf_pd power_down_a 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_4

* REFERENCES
* A deck may set the threshold's reference by vref_level.
.param vref_level=0.4
vvrst vrst_source 0 0.6
rvrst vrst_source vrst 1k
vvref vref_source 0 {vref_level}
rvref vref_source vref 1k

* BENCH RAMP GENERATOR
* 0.5 uA into 10 pF gives 50 mV/us. The charge current fades within 2 mV of 0.65 V so the ramp
* rests there without a hard clamp, and a switch returns it to 0.15 V while RAMP_START is low.
* An ideal follower and 1 kohm feed the column. Decks of the unit place it as xramp; the column has its own.
.subckt ramp_generator ramp_start ramp
cramp ramp_hold 0 10p
bramp 0 ramp_hold i = 0.5u * 0.5 * (1 + tanh((v(ramp_start) - {vdd/2}) / 0.05)) * 0.5 * (1 - tanh((v(ramp_hold) - 0.6505) / 0.0005))
vramp_floor ramp_floor 0 0.15
sramp ramp_hold ramp_floor 0 ramp_start ramp_return
.model ramp_return sw vt={-vdd/2} vh=0.05 ron=100 roff=1e13
eramp ramp_follow 0 ramp_hold 0 1
rramp ramp_follow ramp 1k
.ends ramp_generator

* An outside ramp: the bench ramp generator, released from the line as EXT_RAMP falls, so that it never
* fights ramp_gen's buffer once PD_RAMP falls at the next conversion boundary.
.subckt outside_ramp ramp_start ext_ramp ramp
xdriver ramp_start driven ramp_generator
srelease driven ramp ext_ramp 0 ramp_release
.model ramp_release sw vt={vdd/2} vh=0.05 ron=1 roff=1e13
.ends outside_ramp

* BENCH MODELS
* The bias sink stands for a cascoded reference: 1 uA with 1 Gohm and 1 pF.
.subckt bias_sink pin
ibias pin 0 1u
rbias pin 0 1g
cbias pin 0 1p
.ends bias_sink

* Where ramp_gen is powered down, IBIAS_RAMP takes the wide-swing cascode sink, from its own supply.
.include cascode_sink.inc
vsink_supply sink_supply 0 {vdd}

* A photodiode is a current with 10 fF. Its level after reset is sampled once the reset pedestal has
* settled, 70 ns after PIX_RST falls, and its light then stops once the pixel has fallen by 0.6 V less
* the level on the node named level, so every pixel lands on its level whatever its capacitance. A
* level of 0.6 V or more is a dark pixel. The light is masked while the sample is taken, and is on
* again at full strength from then on, through the ramp after the shutter has opened. The delay runs
* on a copy of PIX_RST, so the model reads the line without loading it. The light starts 0.05 V of the
* delayed PIX_RST below the point where the sample switch opens, so the sample never takes light.
.subckt photodiode pd pix_rst level iph=400n
ssample pd sampled pix_rst_late 0 light_sample
.model light_sample sw vt={vdd/2} vh=0.05 ron=1k roff=1e15
csample sampled 0 1p
bcopy pix_rst_copy 0 v = v(pix_rst)
rlate pix_rst_copy pix_rst_late 100k
clate pix_rst_late 0 1p
blight pd 0 i = {iph} * (v(level) < 0.5995 ? 1 : 0) * (v(pix_rst_late) < {vdd/2 - 0.1} ? 1 : 0) * 0.5 * (1 + tanh((v(pd) - v(sampled) + 0.6 - v(level)) / 0.2m))
cdiode pd 0 10f
.ends photodiode
