v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=X}
C {devices/ipin.sym} -400 0 0 0 {name=p5 lab=XB}
C {devices/ipin.sym} -400 60 0 0 {name=p6 lab=INT_RST}
C {devices/opin.sym} -400 120 0 0 {name=p7 lab=VINT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MSRC L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=VBP}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l4 lab=SRC}
T {unit source 0.5 uA, as bias diode} 70 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MDSRC L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l8 lab=DUMP}
T {unit source, keeps MDUMP on} 670 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSWI L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=SRC}
C {devices/lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l12 lab=VINT}
T {L=0.5 for low off leakage} 70 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MSWD L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=XB}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 lab=SRC}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 30 0 1 {name=l16 lab=DUMP}
T {matches MSWI} 370 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=MDUMP L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 200 0 0 {name=l17 lab=DUMP}
C {devices/lab_pin.sym} 620 170 0 1 {name=l18 lab=DUMP}
C {devices/lab_pin.sym} 620 200 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 230 0 1 {name=l20 lab=VSS}
T {lvt, 0.41 to 0.43 V at 0.5 to 1 uA} 670 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRST L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l21 lab=INT_RST}
C {devices/lab_pin.sym} 20 170 0 1 {name=l22 lab=VINT}
C {devices/lab_pin.sym} 20 200 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l24 lab=VSS}
T {min W, L=0.5, small injection} 70 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 250 0 0 {name=CINT W=26.55 L=26.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 220 0 1 {name=l25 lab=VINT}
C {devices/lab_pin.sym} -300 280 0 1 {name=l26 lab=VSS}
T {26.55 um square: 1.5 pF in all at VINT} -230 230 0 0 0.2 0.2 {}
