integrator current against the bias diode, for mismatch samples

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
vlevel level 0 0.4

* INTEGRATORS HELD AT THE THRESHOLD
xint1 vdd 0 vbp x_on xb_off 0 held1 integrator
vmeter1 held1 level 0
xint2 vdd 0 vbp x_on xb_off 0 held2 integrator
vmeter2 held2 level 0
xint3 vdd 0 vbp x_on xb_off 0 held3 integrator
vmeter3 held3 level 0
xint4 vdd 0 vbp x_on xb_off 0 held4 integrator
vmeter4 held4 level 0

.control
set num_threads=1
op
let diode_half = (1u + v(vbp) / 1g) / 2
let i_int_ratio_1 = i(vmeter1) / diode_half
let i_int_ratio_2 = i(vmeter2) / diode_half
let i_int_ratio_3 = i(vmeter3) / diode_half
let i_int_ratio_4 = i(vmeter4) / diode_half
echo "i_int_ratio_1 = $&i_int_ratio_1"
echo "i_int_ratio_2 = $&i_int_ratio_2"
echo "i_int_ratio_3 = $&i_int_ratio_3"
echo "i_int_ratio_4 = $&i_int_ratio_4"
.endc
.end
