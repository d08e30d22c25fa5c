v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_vbp lab=VBP}
C {devices/ipin.sym} -400 -180 0 0 {name=p_pd lab=PD}
C {devices/ipin.sym} -400 -140 0 0 {name=p_sense lab=SENSE}
C {devices/ipin.sym} -400 -100 0 0 {name=p_ramp lab=RAMP}
C {devices/opin.sym} -400 -60 0 0 {name=p_pwm lab=PWM}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MT1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {unit source, 0.5 uA from VBP} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MT2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=VDD}
T {unit source, 0.5 uA from VBP} 260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MT3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=VDD}
T {unit source, 0.5 uA from VBP} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MT4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 lab=VDD}
T {unit source, 0.5 uA from VBP} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 L=1 W=26 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=SENSE}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l19 lab=mirror}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l20 lab=VDD}
T {26 um2 for 3.0 mV pair sigma} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP2 L=1 W=26 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=RAMP}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l23 lab=out1}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l24 lab=VDD}
T {matches MP1, well at VDD for the 0.2 V end} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 L=1.2 W=36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 20 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l28 lab=VSS}
T {low threshold for 0.15 V on the held device at fs_hot; W/L 30, 43 um2 for 1.5 mV} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN2 L=1.2 W=36 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l29 lab=out1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 320 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l32 lab=VSS}
T {matches MN1} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l35 lab=out2}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l36 lab=VDD}
T {about 0.9 uA from VBP; 1 um2 of gate, so its trip into triode barely kicks VBP} 760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l39 lab=out2}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l40 lab=VDD}
T {about 0.9 uA from VBP; 1 um2 of gate, so its trip into triode barely kicks VBP} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN3 L=0.3 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l49 lab=out2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l50 lab=out1}
C {devices/lab_pin.sym} 720 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l52 lab=VSS}
T {low threshold like the mirror, so out1 trips near balance; W/L 80} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l54 lab=out2}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l55 lab=PWM}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l56 lab=VDD}
T {drives one XOR input} 1160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l57 lab=PWM}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l58 lab=out2}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l60 lab=VSS}
T {drives one XOR input} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l61 lab=out1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l62 lab=PD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l64 lab=VSS}
T {PD clamp to VSS; minimum W, L 0.5 for low leakage and little charge from PD} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 170 0 1 {name=l65 lab=out2}
C {devices/lab_pin.sym} 680 200 0 0 {name=l66 lab=PD}
C {devices/lab_pin.sym} 720 230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 720 200 0 1 {name=l68 lab=VSS}
T {PD clamp to VSS, so PWM sits high; sized as MC1} 760 180 0 0 0.2 0.2 {}
