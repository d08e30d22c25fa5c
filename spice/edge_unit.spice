.subckt edge_unit VDD VSS IBIAS VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD_A PD_B FLAG

* BIAS DIODE
* Two unit devices carry the 1 uA drawn out of IBIAS; every current source is one such device per 0.5 uA.
xbias_0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias_1 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* BIAS DECOUPLING
* Gate capacitance to VDD, about 1.7 pF in inversion, holds VBP against the comparators' trips.
xdecouple_0 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xdecouple_1 VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* PIXELS
xsense_a VDD VSS VRST PIX_RST SHUTTER PD_A sense_a px_sense
xsense_b VDD VSS VRST PIX_RST SHUTTER PD_B sense_b px_sense
xcomp_a VDD VSS IBIAS sense_a RAMP pwm_a px_comp
xcomp_b VDD VSS IBIAS sense_b RAMP pwm_b px_comp

* DIFFERENCE AND INTEGRATION
xxor VDD VSS pwm_a pwm_b x xb xor_pulse
xint VDD VSS IBIAS x xb INT_RST vint integrator
xedge VDD VSS IBIAS vint VREF dec edge_comp
xlatch dec FLAG_LATCH VSS VSS VDD VDD FLAG sky130_fd_sc_hd__dlxtp_1

.ends edge_unit
