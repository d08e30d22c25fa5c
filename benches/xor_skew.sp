xor_pulse rise and fall delays into the steering switches

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 100p
xbias1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias vbp 0 1u
rbias vbp 0 1g
cbias vbp 0 1p
vhalf half 0 {vdd / 2}

* INPUTS
* A alone, B alone, A with B high, B with A high, then both together.
va a_source 0 pwl(0 0 20n 0 21n {vdd} 40n {vdd} 41n 0 100n 0 101n {vdd} 120n {vdd} 121n 0
+ 160n 0 161n {vdd} 220n {vdd} 221n 0 240n 0 241n {vdd} 260n {vdd} 261n 0)
vb b_source 0 pwl(0 0 60n 0 61n {vdd} 80n {vdd} 81n 0 90n 0 91n {vdd} 140n {vdd} 141n 0
+ 180n 0 181n {vdd} 200n {vdd} 201n 0 240n 0 241n {vdd} 260n {vdd} 261n 0)
ra a_source a 1k
rb b_source b 1k

* GATE AND ITS LOAD
xgate vdd 0 a b x xb xor_pulse
xint vdd 0 vbp x xb 0 vint integrator

.control
set num_threads=1
save v(a) v(b) v(x) v(xb) v(half)
tran 20p 280n 0 20p

let level = v(half)[0]

* input edges
meas tran a_up1 when v(a)=$&level rise=1
meas tran a_down1 when v(a)=$&level fall=1
meas tran b_up1 when v(b)=$&level rise=1
meas tran b_down1 when v(b)=$&level fall=1
meas tran a_up2 when v(a)=$&level rise=2
meas tran a_down2 when v(a)=$&level fall=2
meas tran b_up3 when v(b)=$&level rise=3
meas tran b_down3 when v(b)=$&level fall=3

* X and XB edges
meas tran x_up1 when v(x)=$&level rise=1
meas tran x_down1 when v(x)=$&level fall=1
meas tran x_up2 when v(x)=$&level rise=2
meas tran x_down2 when v(x)=$&level fall=2
meas tran x_down3 when v(x)=$&level fall=3
meas tran x_up4 when v(x)=$&level rise=4
meas tran x_down5 when v(x)=$&level fall=5
meas tran x_up6 when v(x)=$&level rise=6
meas tran xb_down1 when v(xb)=$&level fall=1
meas tran xb_up1 when v(xb)=$&level rise=1
meas tran xb_down2 when v(xb)=$&level fall=2
meas tran xb_up2 when v(xb)=$&level rise=2
meas tran xb_up3 when v(xb)=$&level rise=3
meas tran xb_down4 when v(xb)=$&level fall=4
meas tran xb_up5 when v(xb)=$&level rise=5
meas tran xb_down6 when v(xb)=$&level fall=6

* both inputs together
meas tran glitch_x_rise_v max v(x) from=238n to=255n
meas tran glitch_x_fall_v max v(x) from=258n to=280n
meas tran glitch_xb_rise_v min v(xb) from=238n to=255n
meas tran glitch_xb_fall_v min v(xb) from=258n to=280n

* delays in ns
let x_a_rise = (x_up1 - a_up1) * 1e9
let xb_a_rise = (xb_down1 - a_up1) * 1e9
let x_a_fall = (x_down1 - a_down1) * 1e9
let xb_a_fall = (xb_up1 - a_down1) * 1e9
let x_b_rise = (x_up2 - b_up1) * 1e9
let xb_b_rise = (xb_down2 - b_up1) * 1e9
let x_b_fall = (x_down2 - b_down1) * 1e9
let xb_b_fall = (xb_up2 - b_down1) * 1e9
let x_a_rise_b_high = (x_down3 - a_up2) * 1e9
let xb_a_rise_b_high = (xb_up3 - a_up2) * 1e9
let x_a_fall_b_high = (x_up4 - a_down2) * 1e9
let xb_a_fall_b_high = (xb_down4 - a_down2) * 1e9
let x_b_rise_a_high = (x_down5 - b_up3) * 1e9
let xb_b_rise_a_high = (xb_up5 - b_up3) * 1e9
let x_b_fall_a_high = (x_up6 - b_down3) * 1e9
let xb_b_fall_a_high = (xb_down6 - b_down3) * 1e9

let delays = vector(16)
let delays[0] = x_a_rise
let delays[1] = xb_a_rise
let delays[2] = x_a_fall
let delays[3] = xb_a_fall
let delays[4] = x_b_rise
let delays[5] = xb_b_rise
let delays[6] = x_b_fall
let delays[7] = xb_b_fall
let delays[8] = x_a_rise_b_high
let delays[9] = xb_a_rise_b_high
let delays[10] = x_a_fall_b_high
let delays[11] = xb_a_fall_b_high
let delays[12] = x_b_rise_a_high
let delays[13] = xb_b_rise_a_high
let delays[14] = x_b_fall_a_high
let delays[15] = xb_b_fall_a_high
let delay_mismatch_ns = maximum(delays) - minimum(delays)

let skews = vector(8)
let skews[0] = abs(x_a_rise - xb_a_rise)
let skews[1] = abs(x_a_fall - xb_a_fall)
let skews[2] = abs(x_b_rise - xb_b_rise)
let skews[3] = abs(x_b_fall - xb_b_fall)
let skews[4] = abs(x_a_rise_b_high - xb_a_rise_b_high)
let skews[5] = abs(x_a_fall_b_high - xb_a_fall_b_high)
let skews[6] = abs(x_b_rise_a_high - xb_b_rise_a_high)
let skews[7] = abs(x_b_fall_a_high - xb_b_fall_a_high)
let x_xb_skew_ns = maximum(skews)

echo "x_a_rise_ns = $&x_a_rise"
echo "xb_a_rise_ns = $&xb_a_rise"
echo "x_a_fall_ns = $&x_a_fall"
echo "xb_a_fall_ns = $&xb_a_fall"
echo "x_b_rise_ns = $&x_b_rise"
echo "xb_b_rise_ns = $&xb_b_rise"
echo "x_b_fall_ns = $&x_b_fall"
echo "xb_b_fall_ns = $&xb_b_fall"
echo "x_a_rise_b_high_ns = $&x_a_rise_b_high"
echo "xb_a_rise_b_high_ns = $&xb_a_rise_b_high"
echo "x_a_fall_b_high_ns = $&x_a_fall_b_high"
echo "xb_a_fall_b_high_ns = $&xb_a_fall_b_high"
echo "x_b_rise_a_high_ns = $&x_b_rise_a_high"
echo "xb_b_rise_a_high_ns = $&xb_b_rise_a_high"
echo "x_b_fall_a_high_ns = $&x_b_fall_a_high"
echo "xb_b_fall_a_high_ns = $&xb_b_fall_a_high"
echo "delay_mismatch_ns = $&delay_mismatch_ns"
echo "x_xb_skew_ns = $&x_xb_skew_ns"
echo "glitch_x_rise_v = $&glitch_x_rise_v"
echo "glitch_x_fall_v = $&glitch_x_fall_v"
echo "glitch_xb_rise_v = $&glitch_xb_rise_v"
echo "glitch_xb_fall_v = $&glitch_xb_fall_v"
.endc
.end
