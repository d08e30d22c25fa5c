px_comp headroom at both ends of the input range

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
isink vbp 0 1u
rsink vbp 0 1G
csink vbp 0 1p

* INPUTS
* Both inputs sit at the same level, which is the balance point of the trip.
vsense sense_src 0 0.2
rsense sense_src sense 1k
vramp ramp_src 0 0.2
rramp ramp_src ramp 1k

* DEVICE UNDER TEST
x1 vdd 0 vbp 0 sense ramp pwm px_comp
xload pwm 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd vbp x1.tail x1.mirror x1.out1
op
let vsd_held_0p2 = v(x1.tail) - v(x1.mirror)
let tail_v_0p2 = v(x1.tail)
let vsg_bias = v(vdd) - v(vbp)
print vsd_held_0p2 tail_v_0p2 vsg_bias

alter vsense dc=0.65
alter vramp dc=0.65
op
let vsd_tail_0p65 = v(vdd) - v(x1.tail)
let vsd_held_0p65 = v(x1.tail) - v(x1.mirror)
print vsd_tail_0p65 vsd_held_0p65
.endc
.end
