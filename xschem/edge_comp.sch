v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -480 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -420 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=PD_B}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=VINT}
C {devices/ipin.sym} -400 -240 0 0 {name=p7 lab=VREF}
C {devices/opin.sym} -400 -180 0 0 {name=p8 lab=DEC}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {0.5 uA unit} -30 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=M2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l8 lab=VDD}
T {0.5 uA unit} 170 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M3 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l12 lab=VDD}
T {0.5 uA unit} 370 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l16 lab=VDD}
T {0.5 uA unit} 570 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M5 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l19 lab=out2}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l20 lab=VDD}
T {0.5 uA unit} 970 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M6 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l23 lab=out2}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l24 lab=VDD}
T {0.5 uA unit} 1170 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M7 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l27 lab=out2}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l28 lab=VDD}
T {0.5 uA unit} 1370 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M8 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l31 lab=out2}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l32 lab=VDD}
T {0.5 uA unit} 1570 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M9 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l33 lab=VINT}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l35 lab=diode}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l36 lab=tail}
T {20 um2 each for 3.4 mV pair sigma} 90 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=M10 L=2 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l37 lab=VREF}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l39 lab=out1}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l40 lab=tail}
T {same as M9, common centroid} 690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M11 L=0.8 W=28 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l41 lab=diode}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l42 lab=diode}
C {devices/lab_pin.sym} 20 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l44 lab=VSS}
T {low threshold, W/L 35: 0.1 V of pair V_SD at VREF 0.2 V, fs_hot; 22 um2 keeps today's sigma V_T} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M12 L=0.8 W=28 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l45 lab=diode}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l46 lab=out1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l48 lab=VSS}
T {same as M11, interdigitated with it} 690 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M13 L=0.8 W=56 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l49 lab=out1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l50 lab=out2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=VSS}
T {twice M11 at the same L, balances 2 uA at the trip} 1290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M14 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l53 lab=out2}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l55 lab=DEC}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l56 lab=VDD}
T {L 1 limits crowbar near the trip} 1890 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M15 L=1 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l57 lab=out2}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l58 lab=DEC}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l60 lab=VSS}
T {drives the latch D input only} 1890 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M16 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l61 lab=PD}
C {devices/lab_pin.sym} 620 270 0 1 {name=l62 lab=out1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l64 lab=VSS}
T {holds out1 and so XM13 off in power-down; minimum W, L 0.5 for little leakage and charge on out1} 690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M17 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l65 lab=PD_B}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l67 lab=out2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l68 lab=VDD}
T {holds out2 at VDD in power-down, so DEC is 0; minimum W, L 0.5 like M16} 1290 290 0 0 0.2 0.2 {}
T {power-down clamps} 600 200 0 0 0.2 0.2 {}
T {tail, 4 unit sources of 0.5 uA} 0 -700 0 0 0.2 0.2 {}
T {second stage, 4 unit sources of 0.5 uA} 1000 -700 0 0 0.2 0.2 {}
