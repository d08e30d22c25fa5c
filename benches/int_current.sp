integrator current into a held VINT at the bottom, middle and top of its range

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 1u
rbias vbp 0 1g
cbias vbp 0 1p

* STEERING TO VINT
vhigh high 0 {vdd}
rhigh high x_on 1k
rlow 0 xb_off 1k

* INTEGRATORS HELD AT THREE LEVELS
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
op
let diode_half = (1u + v(vbp) / 1g) / 2
let i_int_ua = 1e6 * i(vmeter_mid)
let i_int_ratio = i(vmeter_mid) / diode_half
let i_int_slope_pct = 100 * (i(vmeter_low) - i(vmeter_top)) / i(vmeter_mid)
print i_int_ua i_int_ratio i_int_slope_pct
.endc
.end
