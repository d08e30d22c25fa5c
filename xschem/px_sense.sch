v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p_vdd lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p_vss lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p_vrst lab=VRST}
C {devices/ipin.sym} -400 -180 0 0 {name=p_pix_rst lab=PIX_RST}
C {devices/ipin.sym} -400 -140 0 0 {name=p_shutter lab=SHUTTER}
C {devices/iopin.sym} -400 -100 0 0 {name=p_pd lab=PD}
C {devices/iopin.sym} -400 -60 0 0 {name=p_sense lab=SENSE}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MR L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=VRST}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=PIX_RST}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=SENSE}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {L 0.5 for under 1 mV droop in 12 us at 85 C} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MSH L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l5 lab=PD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 lab=SHUTTER}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=SENSE}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VSS}
T {L 0.5, PD sits at VRST during the hold} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MAB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l9 lab=VRST}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l10 lab=shutter_b}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l11 lab=PD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l12 lab=VSS}
T {carries the photocurrent while closed} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MIP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 lab=SHUTTER}
C {devices/lab_pin.sym} 620 130 0 1 {name=l15 lab=shutter_b}
C {devices/lab_pin.sym} 620 100 0 1 {name=l16 lab=VDD}
T {weak pull-up, late turn-on of MAB} 660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 lab=shutter_b}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 lab=SHUTTER}
C {devices/lab_pin.sym} 620 330 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l20 lab=VSS}
T {strong pull-down, low threshold} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 0 200 0 0 {name=CH model=cap_mim_m3_2 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l21 lab=SENSE}
C {devices/lab_pin.sym} 0 230 0 0 {name=l22 lab=VSS}
T {0.24 pF keeps the shutter step under 8 mV} 40 190 0 0 0.2 0.2 {}
