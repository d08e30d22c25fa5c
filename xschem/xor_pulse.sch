v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=A}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=B}
C {devices/opin.sym} -400 0 0 0 {name=p5 lab=X}
C {devices/opin.sym} -400 60 0 0 {name=p6 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPAI L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=AN}
T {5 um so X never glitches high} 70 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNAI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l6 lab=AN}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l8 lab=VSS}
T {weak pull-down, trip near 1.2 V} 70 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPBI L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l9 lab=B}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l12 lab=BN}
T {5 um so X never glitches high} 470 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MNBI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l13 lab=B}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l14 lab=BN}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l16 lab=VSS}
T {weak pull-down, trip near 1.2 V} 470 -460 0 0 0.2 0.2 {}
T {X = A xor B} -20 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MPX1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l17 lab=AN}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l20 lab=px1}
T {series pair, 1.3 um evens rise and fall} 70 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPX2 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l21 lab=B}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l22 lab=px1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l24 lab=X}
T {series pair, 1.3 um evens rise and fall} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPX3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l25 lab=A}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l28 lab=px2}
T {series pair, 1.3 um evens rise and fall} 470 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPX4 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l29 lab=BN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l30 lab=px2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l32 lab=X}
T {series pair, 1.3 um evens rise and fall} 470 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNX1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 160 0 0 {name=l33 lab=A}
C {devices/lab_pin.sym} 20 130 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 20 160 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l36 lab=nx1}
T {series pair, 0.5 um for sub-ns edges} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNX2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 320 0 0 {name=l37 lab=B}
C {devices/lab_pin.sym} 20 290 0 1 {name=l38 lab=nx1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 350 0 1 {name=l40 lab=VSS}
T {series pair, 0.5 um for sub-ns edges} 70 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MNX3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 160 0 0 {name=l41 lab=AN}
C {devices/lab_pin.sym} 420 130 0 1 {name=l42 lab=X}
C {devices/lab_pin.sym} 420 160 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 190 0 1 {name=l44 lab=nx2}
T {series pair, 0.5 um for sub-ns edges} 470 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNX4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 320 0 0 {name=l45 lab=BN}
C {devices/lab_pin.sym} 420 290 0 1 {name=l46 lab=nx2}
C {devices/lab_pin.sym} 420 320 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 350 0 1 {name=l48 lab=VSS}
T {series pair, 0.5 um for sub-ns edges} 470 300 0 0 0.2 0.2 {}
T {XB = A xnor B, same stage depth as X} 780 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MPY1 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l49 lab=AN}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l52 lab=py1}
T {series pair, 1.3 um evens rise and fall} 870 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPY2 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 0 0 0 {name=l53 lab=BN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l54 lab=py1}
C {devices/lab_pin.sym} 820 0 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=l56 lab=XB}
T {series pair, 1.3 um evens rise and fall} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=MPY3 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l57 lab=A}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l60 lab=py2}
T {series pair, 1.3 um evens rise and fall} 1270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPY4 L=0.15 W=1.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l61 lab=B}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l62 lab=py2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l64 lab=XB}
T {series pair, 1.3 um evens rise and fall} 1270 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MNY1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 160 0 0 {name=l65 lab=A}
C {devices/lab_pin.sym} 820 130 0 1 {name=l66 lab=XB}
C {devices/lab_pin.sym} 820 160 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 190 0 1 {name=l68 lab=ny1}
T {series pair, 0.5 um for sub-ns edges} 870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNY2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 320 0 0 {name=l69 lab=BN}
C {devices/lab_pin.sym} 820 290 0 1 {name=l70 lab=ny1}
C {devices/lab_pin.sym} 820 320 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 820 350 0 1 {name=l72 lab=VSS}
T {series pair, 0.5 um for sub-ns edges} 870 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MNY3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l73 lab=AN}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l74 lab=XB}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l76 lab=ny2}
T {series pair, 0.5 um for sub-ns edges} 1270 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNY4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l77 lab=B}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l78 lab=ny2}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l80 lab=VSS}
T {series pair, 0.5 um for sub-ns edges} 1270 300 0 0 0.2 0.2 {}
