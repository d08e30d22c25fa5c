px_comp trip offset with its pair and load terms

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
vsense sense_src 0 0.4
rsense sense_src sense 1k
vramp ramp_src 0 0.4
rramp ramp_src ramp 1k

* DEVICE UNDER TEST
x1 vdd 0 vbp 0 sense ramp pwm px_comp
xload pwm 0 0 vdd vdd load_y sky130_fd_sc_hd__inv_1

* KIT MATCHING CONSTANTS
.csparam pair_avt = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
.csparam load_avt = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}

.control
set num_threads=1
save vdd pwm
+ @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[delvto] @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[delvto]
+ @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[delvto]
+ @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[w] @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[l]
+ @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[w] @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[l]
+ @m.x1.xmt1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xmt1.msky130_fd_pr__pfet_01v8[id]

* TRIP POINT
dc vramp 0.37 0.43 0.05m
let half = 0.5 * v(vdd)[0]
meas dc ramp_trip when v(pwm)=half fall=1
let trip_offset_mv = 1000 * (ramp_trip - 0.4)
print trip_offset_mv

* DEVICE TERMS AT BALANCE
alter vramp dc=ramp_trip
op
let gm_p = 0.5 * (@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm])
let gm_n = 0.5 * (@m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm])
let gm_ratio = gm_n / gm_p
print gm_ratio

* Sigmas from the kit's matching constants, with W and L in um.
let pair_area = 1e12 * @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[w] * @m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[l]
let load_area = 1e12 * @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[w] * @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[l]
let pair_sigma_mv = 1000 * pair_avt * sqrt(2 / pair_area)
let load_sigma_mv = 1000 * load_avt * sqrt(2 / load_area) * gm_ratio
let offset_sigma_mv = sqrt(pair_sigma_mv^2 + load_sigma_mv^2)
print pair_sigma_mv load_sigma_mv offset_sigma_mv

* This draw's terms, from each device's own threshold shift
let pair_offset_mv = -1000 * (@m.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[delvto] - @m.x1.xmp2.msky130_fd_pr__pfet_01v8_lvt[delvto])
let load_offset_mv = 1000 * (@m.x1.xmn2.msky130_fd_pr__nfet_01v8_lvt[delvto] - @m.x1.xmn1.msky130_fd_pr__nfet_01v8_lvt[delvto]) * gm_ratio
print pair_offset_mv load_offset_mv

* TAIL SATURATION AT THE TOP OF THE RANGE
alter vsense dc=0.65
alter vramp dc=0.65
op
let vdsat_tail_0p65 = abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
let tail_ua_0p65 = 4e6 * abs(@m.x1.xmt1.msky130_fd_pr__pfet_01v8[id])
print vdsat_tail_0p65 tail_ua_0p65
.endc
.end
