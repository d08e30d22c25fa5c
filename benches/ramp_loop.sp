* Ramp buffer loop gain with the whole column as its load, at RAMP 0.15, 0.4 and 0.7 V

.include $ROOT/spice/edge_unit.spice
.include $ROOT/spice/edge_column.spice

* SUPPLY
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
cdecouple vdd 0 100p

* GENERATOR
* RAMP_START is held low, so the reset switch holds vcr at VRAMP_LO. The loop is broken at the
* buffer's feedback gate: 1 GH keeps the operating point, and 1 F brings the test signal in.
xgen vdd 0 ibias_ramp vramp_lo ramp_start pd_ramp ramp ramp_sense ramp_gen
vibias_ramp ibias_ramp ibias_ramp_sink 0
xsink_ramp ibias_ramp_sink bias_sink
vlevel level_source 0 0.15
rlevel level_source vramp_lo 1k
vstart start_source 0 0
rstart start_source ramp_start 100
vpd pd_source 0 0
rpd pd_source pd_ramp 100
vunits_pd units_pd_source 0 0
runits_pd units_pd_source pd 100
lbreak ramp ramp_sense 1g
cinject inject ramp_sense 1
vinject inject 0 dc 0 ac 1

* COLUMN
* Every pixel is held in reset at VRST (0.6 V), so the comparators are short of their trip at
* 0.15 and 0.4 V and past it at 0.7 V. Each photodiode pin is tied to VRST through its anti-blooming switch.
xarray vdd 0 vrst vref ramp pix_rst shutter int_rst flag_latch pd
+ ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
+ pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 pd_a8 pd_a9 pd_a10 pd_a11
+ pd_b0 pd_b1 pd_b2 pd_b3 pd_b4 pd_b5 pd_b6 pd_b7 pd_b8 pd_b9 pd_b10 pd_b11
+ flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11
+ edge_array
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
cpd_a0 pd_a0 0 10f
cpd_a1 pd_a1 0 10f
cpd_a2 pd_a2 0 10f
cpd_a3 pd_a3 0 10f
cpd_a4 pd_a4 0 10f
cpd_a5 pd_a5 0 10f
cpd_a6 pd_a6 0 10f
cpd_a7 pd_a7 0 10f
cpd_a8 pd_a8 0 10f
cpd_a9 pd_a9 0 10f
cpd_a10 pd_a10 0 10f
cpd_a11 pd_a11 0 10f
cpd_b0 pd_b0 0 10f
cpd_b1 pd_b1 0 10f
cpd_b2 pd_b2 0 10f
cpd_b3 pd_b3 0 10f
cpd_b4 pd_b4 0 10f
cpd_b5 pd_b5 0 10f
cpd_b6 pd_b6 0 10f
cpd_b7 pd_b7 0 10f
cpd_b8 pd_b8 0 10f
cpd_b9 pd_b9 0 10f
cpd_b10 pd_b10 0 10f
cpd_b11 pd_b11 0 10f
xflag_load0 flag0 0 0 vdd vdd flag_out0 sky130_fd_sc_hd__buf_1
xflag_load1 flag1 0 0 vdd vdd flag_out1 sky130_fd_sc_hd__buf_1
xflag_load2 flag2 0 0 vdd vdd flag_out2 sky130_fd_sc_hd__buf_1
xflag_load3 flag3 0 0 vdd vdd flag_out3 sky130_fd_sc_hd__buf_1
xflag_load4 flag4 0 0 vdd vdd flag_out4 sky130_fd_sc_hd__buf_1
xflag_load5 flag5 0 0 vdd vdd flag_out5 sky130_fd_sc_hd__buf_1
xflag_load6 flag6 0 0 vdd vdd flag_out6 sky130_fd_sc_hd__buf_1
xflag_load7 flag7 0 0 vdd vdd flag_out7 sky130_fd_sc_hd__buf_1
xflag_load8 flag8 0 0 vdd vdd flag_out8 sky130_fd_sc_hd__buf_1
xflag_load9 flag9 0 0 vdd vdd flag_out9 sky130_fd_sc_hd__buf_1
xflag_load10 flag10 0 0 vdd vdd flag_out10 sky130_fd_sc_hd__buf_1
xflag_load11 flag11 0 0 vdd vdd flag_out11 sky130_fd_sc_hd__buf_1

* REFERENCES AND CONTROLS
* Held at the levels of the ramp phase: pixels in reset, integrators in reset, latches closed.
vvrst vrst_source 0 0.6
rvrst vrst_source vrst 1k
vvref vref_source 0 0.4
rvref vref_source vref 1k
vpix pix_source 0 {vdd}
rpix pix_source pix_rst 100
vshutter shutter_source 0 0
rshutter shutter_source shutter 100
vint int_source 0 {vdd}
rint int_source int_rst 100
vlatch latch_source 0 0
rlatch latch_source flag_latch 100

* BENCH MODELS
* The bias sink stands for a cascoded reference: 1 uA with 1 Gohm and 1 pF.
.subckt bias_sink pin
ibias pin 0 1u
rbias pin 0 1g
cbias pin 0 1p
.ends bias_sink

.control
* The loop gain is T = -v(ramp)/v(ramp_sense). The phase and gain margins are read at its first
* crossings of 0 dB and -180 degrees; a missing crossing fails the measure and voids the run.
compose levels values 0.15 0.4 0.7
let pm = vector(3)
let gm = vector(3)
let fu = vector(3)
let index = 0
save ramp ramp_sense
while index < 3
  alter vlevel dc = levels[index]
  ac dec 40 10 100g
  let loop_gain = -v(ramp) / v(ramp_sense)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  meas ac unity_hz when loop_db = 0 fall = 1
  meas ac phase_unity find loop_phase at = unity_hz
  meas ac flip_hz when loop_phase = -180 fall = 1
  meas ac db_flip find loop_db at = flip_hz
  let pm[index] = 180 + phase_unity
  let gm[index] = -db_flip
  let fu[index] = unity_hz
  unlet unity_hz phase_unity flip_hz db_flip
  let index = index + 1
end
let phase_margin_0p15_deg = pm[0]
let phase_margin_0p4_deg = pm[1]
let phase_margin_0p7_deg = pm[2]
let gain_margin_0p15_db = gm[0]
let gain_margin_0p4_db = gm[1]
let gain_margin_0p7_db = gm[2]
let unity_0p15_mhz = fu[0] / 1e6
let unity_0p4_mhz = fu[1] / 1e6
let unity_0p7_mhz = fu[2] / 1e6
let phase_margin_deg = vecmin(pm)
let gain_margin_db = vecmin(gm)
print phase_margin_0p15_deg phase_margin_0p4_deg phase_margin_0p7_deg
print gain_margin_0p15_db gain_margin_0p4_db gain_margin_0p7_db
print unity_0p15_mhz unity_0p4_mhz unity_0p7_mhz
print phase_margin_deg gain_margin_db
.endc
.end
