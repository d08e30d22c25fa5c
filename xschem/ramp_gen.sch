v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=IBIAS_RAMP}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=VRAMP_LO}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=RAMP_START}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=PD_RAMP}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=RAMP}
C {devices/ipin.sym} -600 -20 0 0 {name=p8 lab=RAMP_SENSE}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MBIAS1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l1 lab=VBPR}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=VBPR}
T {unit diode, as the unit bias} 50 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=MBIAS2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l5 lab=VBPR}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l8 lab=VBPR}
T {unit diode, as the unit bias} 350 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1200 0 0 {name=MDEC1 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l9 lab=VBPR}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 620 -1200 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l12 lab=VDD}
T {eight 10/10 gates, -33 dB supply to RAMP at 1 MHz, wake in 6.6 us at ss_cold} 650 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1200 0 0 {name=MDEC2 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -1200 0 0 {name=l13 lab=VBPR}
C {devices/lab_pin.sym} 920 -1230 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 920 -1200 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 -1170 0 1 {name=l16 lab=VDD}
T {as MDEC1} 950 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -1200 0 0 {name=MDEC3 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -1200 0 0 {name=l17 lab=VBPR}
C {devices/lab_pin.sym} 1220 -1230 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1220 -1200 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1220 -1170 0 1 {name=l20 lab=VDD}
T {as MDEC1} 1250 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -1200 0 0 {name=MDEC4 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1480 -1200 0 0 {name=l21 lab=VBPR}
C {devices/lab_pin.sym} 1520 -1230 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1520 -1200 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1520 -1170 0 1 {name=l24 lab=VDD}
T {as MDEC1} 1550 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1200 0 0 {name=MDEC5 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l25 lab=VBPR}
C {devices/lab_pin.sym} 1820 -1230 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1820 -1200 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1820 -1170 0 1 {name=l28 lab=VDD}
T {as MDEC1} 1850 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1200 0 0 {name=MDEC6 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 -1200 0 0 {name=l29 lab=VBPR}
C {devices/lab_pin.sym} 2120 -1230 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 2120 -1200 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2120 -1170 0 1 {name=l32 lab=VDD}
T {as MDEC1} 2150 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1200 0 0 {name=MDEC7 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2380 -1200 0 0 {name=l33 lab=VBPR}
C {devices/lab_pin.sym} 2420 -1230 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2420 -1200 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 2420 -1170 0 1 {name=l36 lab=VDD}
T {as MDEC1} 2450 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -1200 0 0 {name=MDEC8 L=10 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2680 -1200 0 0 {name=l37 lab=VBPR}
C {devices/lab_pin.sym} 2720 -1230 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2720 -1200 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 2720 -1170 0 1 {name=l40 lab=VDD}
T {as MDEC1} 2750 -1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MSRC L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l41 lab=VBPR}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l44 lab=vcr}
T {unit source 0.5 uA, replica of the integrator} 1250 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=CR1 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l45 lab=vcr}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l46 lab=VSS}
T {C_r plate, C_int's less 0.65 um: 60 mV at tt} 1550 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -600 0 0 {name=CR2 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -630 0 1 {name=l47 lab=vcr}
C {devices/lab_pin.sym} 1650 -570 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=CR3 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l49 lab=vcr}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 -600 0 0 {name=CR4 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -630 0 1 {name=l51 lab=vcr}
C {devices/lab_pin.sym} 1950 -570 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -600 0 0 {name=CR5 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l53 lab=vcr}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -600 0 0 {name=CR6 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 -630 0 1 {name=l55 lab=vcr}
C {devices/lab_pin.sym} 2250 -570 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -600 0 0 {name=CR7 W=25.9 L=25.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l57 lab=vcr}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -900 0 0 {name=MSW L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l59 lab=pdb}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l60 lab=IBIAS_RAMP}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l62 lab=VBPR}
T {bias switch, NMOS to pass the pin at 0.39 V (ss_cold), L 1 for low leakage} 50 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MPU L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l63 lab=pdb}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l66 lab=VBPR}
T {VBPR to VDD in power-down, L 1 so its leakage steals no bias} 350 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -900 0 0 {name=MPDF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l67 lab=PD_RAMP}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l68 lab=first}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l70 lab=VSS}
T {minimum clamp, output gate to VSS in power-down} 650 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -900 0 0 {name=MPDP L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l71 lab=PD_RAMP}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l74 lab=pdb}
T {L 1, since L 0.15 leaked 35 nA at ff_hot in power-down} 950 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -900 0 0 {name=MPDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l75 lab=PD_RAMP}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l76 lab=pdb}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l78 lab=VSS}
T {small inverter for the switch gates} 1250 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MRST L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l79 lab=rst}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l80 lab=vcr}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l82 lab=VRAMP_LO}
T {settles C_r in reset, small injection} 50 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MRSTP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l83 lab=RAMP_START}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l84 lab=VDD}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l86 lab=rst}
T {NAND, rst high while RAMP_START is low or PD_RAMP high} 350 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MRSTP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l87 lab=pdb}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l90 lab=rst}
T {as MRSTP1} 650 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MRSTN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l91 lab=RAMP_START}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l92 lab=stack}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l94 lab=VSS}
T {NAND pull-down, two in series} 950 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -300 0 0 {name=MRSTN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l95 lab=pdb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l96 lab=rst}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l98 lab=stack}
T {as MRSTN1} 1250 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL L=4 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l99 lab=VBPR}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l102 lab=tail}
T {tail, four unit fingers, 2 uA} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MIN1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l103 lab=RAMP_SENSE}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l104 lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l106 lab=mirror}
T {lvt, W/L 4 sets gm/I near 13 for slew} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MIN2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l107 lab=vcr}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l108 lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 620 30 0 1 {name=l110 lab=first}
T {same as MIN1} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MLD1 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l111 lab=mirror}
C {devices/lab_pin.sym} 320 270 0 1 {name=l112 lab=mirror}
C {devices/lab_pin.sym} 320 300 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 320 330 0 1 {name=l114 lab=VSS}
T {lvt mirror, leaves the pair headroom at 0.15 V} 350 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=MLD2 L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 300 0 0 {name=l115 lab=mirror}
C {devices/lab_pin.sym} 620 270 0 1 {name=l116 lab=first}
C {devices/lab_pin.sym} 620 300 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 620 330 0 1 {name=l118 lab=VSS}
T {same as MLD1} 650 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPOUT L=4 W=48 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 0 0 0 {name=l119 lab=VBPR}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 920 30 0 1 {name=l122 lab=RAMP}
T {twelve unit fingers, 6 uA for the line} 950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MOUT L=1 W=24 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 300 0 0 {name=l123 lab=first}
C {devices/lab_pin.sym} 920 270 0 1 {name=l124 lab=RAMP}
C {devices/lab_pin.sym} 920 300 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l126 lab=VSS}
T {six times MLD1, no systematic offset} 950 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RZ L=260 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l127 lab=first}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l128 lab=zero}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l129 lab=VSS}
T {about 290 kohm, zero near the output pole with 36 pF of line} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CC W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l130 lab=zero}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l131 lab=RAMP}
T {1.9 pF, unity gain 1.3 to 1.9 MHz with 36 pF of line} 1250 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CL1 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l132 lab=RAMP}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l133 lab=VSS}
T {nine stacks, 36 pF to VSS, a 60 fC crowd dips the line under 1.8 mV} 1550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 300 0 0 {name=CLS1 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l135 lab=RAMP}
T {stacked m4 to m5 over CL, clears its bottom-plate strip} 1550 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CL2 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l136 lab=RAMP}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l137 lab=VSS}
T {as CL1} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 300 0 0 {name=CLS2 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l139 lab=RAMP}
T {as CLS1} 1850 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CL3 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l140 lab=RAMP}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l141 lab=VSS}
T {as CL1} 2150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2100 300 0 0 {name=CLS3 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l143 lab=RAMP}
T {as CLS1} 2150 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CL4 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l144 lab=RAMP}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l145 lab=VSS}
T {as CL1} 2450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2400 300 0 0 {name=CLS4 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 270 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2400 330 0 1 {name=l147 lab=RAMP}
T {as CLS1} 2450 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=CL5 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -30 0 1 {name=l148 lab=RAMP}
C {devices/lab_pin.sym} 2700 30 0 1 {name=l149 lab=VSS}
T {as CL1} 2750 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2700 300 0 0 {name=CLS5 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l151 lab=RAMP}
T {as CLS1} 2750 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=CL6 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l152 lab=RAMP}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l153 lab=VSS}
T {as CL1} 1550 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 900 0 0 {name=CLS6 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 870 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1500 930 0 1 {name=l155 lab=RAMP}
T {as CLS1} 1550 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=CL7 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l156 lab=RAMP}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l157 lab=VSS}
T {as CL1} 1850 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1800 900 0 0 {name=CLS7 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 1800 870 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1800 930 0 1 {name=l159 lab=RAMP}
T {as CLS1} 1850 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=CL8 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l160 lab=RAMP}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l161 lab=VSS}
T {as CL1} 2150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2100 900 0 0 {name=CLS8 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 2100 930 0 1 {name=l163 lab=RAMP}
T {as CLS1} 2150 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CL9 W=25.9 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 1 {name=l164 lab=RAMP}
C {devices/lab_pin.sym} 2400 630 0 1 {name=l165 lab=VSS}
T {as CL1} 2450 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2400 900 0 0 {name=CLS9 W=23.4 L=40 MF=1 model=cap_mim_m3_2 spiceprefix=X}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l167 lab=RAMP}
T {as CLS1} 2450 880 0 0 0.2 0.2 {}
