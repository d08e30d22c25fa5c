px_comp delay against input level

* SUPPLY AND BIAS
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
isink vbp 0 1u
rsink vbp 0 1G
csink vbp 0 1p

* SHARED RAMP
vramp ramp_src 0 pwl(0 0.15 1u 0.15 11u 0.65)
rramp ramp_src ramp 1k

* FIVE COMPARATORS
vsense2 s2_src 0 0.2
rsense2 s2_src s2 1k
x2 vdd 0 vbp 0 s2 ramp pwm2 px_comp
xload2 pwm2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_1

vsense3 s3_src 0 0.3
rsense3 s3_src s3 1k
x3 vdd 0 vbp 0 s3 ramp pwm3 px_comp
xload3 pwm3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_1

vsense4 s4_src 0 0.4
rsense4 s4_src s4 1k
x4 vdd 0 vbp 0 s4 ramp pwm4 px_comp
xload4 pwm4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_1

vsense5 s5_src 0 0.5
rsense5 s5_src s5 1k
x5 vdd 0 vbp 0 s5 ramp pwm5 px_comp
xload5 pwm5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_1

vsense6 s6_src 0 0.6
rsense6 s6_src s6 1k
x6 vdd 0 vbp 0 s6 ramp pwm6 px_comp
xload6 pwm6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd ramp pwm2 pwm3 pwm4 pwm5 pwm6
tran 2n 11.5u 0 5n
let half = 0.5 * v(vdd)[0]

* CROSSINGS
meas tran cross_0p2 when v(ramp)=0.2 rise=1
meas tran cross_0p3 when v(ramp)=0.3 rise=1
meas tran cross_0p4 when v(ramp)=0.4 rise=1
meas tran cross_0p5 when v(ramp)=0.5 rise=1
meas tran cross_0p6 when v(ramp)=0.6 rise=1
meas tran trip_0p2 when v(pwm2)=half fall=1
meas tran trip_0p3 when v(pwm3)=half fall=1
meas tran trip_0p4 when v(pwm4)=half fall=1
meas tran trip_0p5 when v(pwm5)=half fall=1
meas tran trip_0p6 when v(pwm6)=half fall=1

let delay_0p2_ns = 1e9 * (trip_0p2 - cross_0p2)
let delay_0p3_ns = 1e9 * (trip_0p3 - cross_0p3)
let delay_0p4_ns = 1e9 * (trip_0p4 - cross_0p4)
let delay_0p5_ns = 1e9 * (trip_0p5 - cross_0p5)
let delay_0p6_ns = 1e9 * (trip_0p6 - cross_0p6)
print delay_0p2_ns delay_0p3_ns delay_0p4_ns delay_0p5_ns delay_0p6_ns

* Curvature is the delay's departure from the line through the end points, in percent of the 8 us span.
let bow_0p3 = 0.1 * (delay_0p3_ns - delay_0p2_ns - 0.25 * (delay_0p6_ns - delay_0p2_ns)) / 8
let bow_0p4 = 0.1 * (delay_0p4_ns - delay_0p2_ns - 0.5 * (delay_0p6_ns - delay_0p2_ns)) / 8
let bow_0p5 = 0.1 * (delay_0p5_ns - delay_0p2_ns - 0.75 * (delay_0p6_ns - delay_0p2_ns)) / 8
print bow_0p3 bow_0p4 bow_0p5
.endc
.end
