integrator gain, pedestal, current and droop

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 1u
rbias vbp 0 1g
cbias vbp 0 1p

* REFERENCE AND RESET
vref_source ref_source 0 0.4
rref ref_source vref 1k
vrst_source rst_source 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
rrst rst_source int_rst 1k

* CONVERSIONS
* Both comparator pulses rise together at 7 us. A falls at 7.5 us and B falls T later, so X is high for T.
.subckt conversion vdd vbp int_rst vref vint width=1u
va a_source 0 pulse(0 {vdd} 7u 1n 1n 0.5u 100u)
vb b_source 0 pulse(0 {vdd} 7u 1n 1n {0.5u + width} 100u)
ra a_source a 1k
rb b_source b 1k
xgate vdd 0 a b x xb xor_pulse
xint vdd 0 vbp x xb int_rst vint integrator
* edge comparator input pair as the load on VINT
itail vdd tail 2u
xload_int 0 vint tail tail sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
xload_ref 0 vref tail tail sky130_fd_pr__pfet_01v8_lvt W=6.5 L=4 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58
.ends

xzero vdd vbp int_rst vref vint_zero conversion width=0
x0p6 vdd vbp int_rst vref vint_0p6 conversion width=0.6u
x1p2 vdd vbp int_rst vref vint_1p2 conversion width=1.2u
x2p4 vdd vbp int_rst vref vint_2p4 conversion width=2.4u

* CURRENT INTO A HELD VINT
vhigh high 0 {vdd}
rhigh high x_on 1k
rlow 0 xb_off 1k
xheld_low vdd 0 vbp x_on xb_off 0 held_low integrator
vmeter_low held_low level_low 0
vlevel_low level_low 0 0.1
xheld_mid vdd 0 vbp x_on xb_off 0 held_mid integrator
vmeter_mid held_mid level_mid 0
vlevel_mid level_mid 0 0.4
xheld_top vdd 0 vbp x_on xb_off 0 held_top integrator
vmeter_top held_top level_top 0
vlevel_top level_top 0 0.6

.control
set num_threads=1
save v(vint_zero) v(vint_0p6) v(vint_1p2) v(vint_2p4) v(vbp) i(vmeter_low) i(vmeter_mid) i(vmeter_top)
* Keep the step at 50 ps or less: X can glitch inside a 1 ns input edge when A and B fall
* together, and a coarser step hides the charge it lets into VINT.
tran 20p 12.2u 0 50p

* VINT after each pulse
meas tran vint_0p6us find v(vint_0p6) at=8.301u
meas tran vint_1p2us find v(vint_1p2) at=8.901u
meas tran vint_2p4us find v(vint_2p4) at=10.101u
meas tran vint_zero find v(vint_zero) at=8.901u
meas tran vint_1p2us_late find v(vint_1p2) at=10.901u
meas tran vint_2p4us_late find v(vint_2p4) at=12.101u
let gain_v_per_us = (vint_2p4us - vint_0p6us) / 1.8
let pedestal_mv = vint_zero * 1000
let droop_mv = (vint_1p2us - vint_1p2us_late) * 1000
let droop_2p4us_mv = (vint_2p4us - vint_2p4us_late) * 1000

* current and its flatness
meas tran current_low find i(vmeter_low) at=8u
meas tran current_mid find i(vmeter_mid) at=8u
meas tran current_top find i(vmeter_top) at=8u
meas tran vbp_level find v(vbp) at=8u
let i_int_ua = current_mid * 1e6
let i_int_slope_pct = (current_low - current_top) / current_mid * 100
let i_int_ratio = current_mid / ((1u + vbp_level / 1g) / 2)

echo "vint_0p6us = $&vint_0p6us"
echo "vint_1p2us = $&vint_1p2us"
echo "vint_2p4us = $&vint_2p4us"
echo "gain_v_per_us = $&gain_v_per_us"
echo "pedestal_mv = $&pedestal_mv"
echo "i_int_ua = $&i_int_ua"
echo "i_int_ratio = $&i_int_ratio"
echo "i_int_slope_pct = $&i_int_slope_pct"
echo "droop_mv = $&droop_mv"
echo "droop_2p4us_mv = $&droop_2p4us_mv"
.endc
.end
