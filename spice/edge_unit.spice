.subckt edge_unit VDD VSS IBIAS VRST VREF RAMP PIX_RST SHUTTER INT_RST FLAG_LATCH PD PD_A PD_B FLAG SIGN

* POWER-DOWN
* PD opens the bias pin's switch and pulls the bias line to VDD, so every current source is off and the
* outside sink draws nothing. The switch is an NMOS because the pin sits as low as 0.44 V (ss_cold),
* where a PMOS would not pass; 1 uA through it drops about 2 mV. The complement is pd_bar, since SPICE
* names ignore case and pd_b would be the photodiode pin PD_B.
xpd_inv PD VSS VSS VDD VDD pd_bar sky130_fd_sc_hd__inv_1
xbias_switch IBIAS pd_bar vbp VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xbias_pullup vbp pd_bar VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* BIAS DIODE
* Two unit devices carry the 1 uA drawn out of IBIAS; every current source is one such device per 0.5 uA.
xbias_0 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xbias_1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* BIAS DECOUPLING
* Gate capacitance to VDD, about 1.7 pF in inversion, holds VBP against the comparators' trips.
xdecouple_0 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xdecouple_1 VDD vbp VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* PIXELS
xsense_a VDD VSS VRST PIX_RST SHUTTER PD_A sense_a px_sense
xsense_b VDD VSS VRST PIX_RST SHUTTER PD_B sense_b px_sense
xcomp_a VDD VSS vbp PD sense_a RAMP pwm_a px_comp
xcomp_b VDD VSS vbp PD sense_b RAMP pwm_b px_comp

* DIFFERENCE AND INTEGRATION
xxor VDD VSS pwm_a pwm_b x xb xor_pulse
xint VDD VSS vbp x xb INT_RST vint integrator
xedge VDD VSS vbp PD pd_bar vint VREF dec edge_comp
xlatch dec FLAG_LATCH VSS VSS VDD VDD FLAG sky130_fd_sc_hd__dlxtp_1

* SIGN
* The flop samples pwm_a as pwm_b falls, when B trips. Wherever FLAG is 1, pwm_a has then been steady
* for 1.2 us or more, whichever pixel trips first; a flop clocked by X would sample pwm_a one XOR delay
* after it fell whenever A trips first.
xsign_inv pwm_b VSS VSS VDD VDD pwm_b_n sky130_fd_sc_hd__inv_1
xsign_flop pwm_b_n pwm_a VSS VSS VDD VDD sign_sample sky130_fd_sc_hd__dfxtp_1
xsign_latch sign_sample FLAG_LATCH VSS VSS VDD VDD SIGN sky130_fd_sc_hd__dlxtp_1

.ends edge_unit
