* Wide-swing cascode NMOS mirror sinking 1 uA, for a bias pin that a power-down switch can open, where an
* ideal sink would drive the open pin towards -1000 V. The cascode gate comes from a long diode, so the
* mirror device keeps about 0.1 V of V_DS and the output needs about 0.25 V. The 1 uA references are
* bench sources, fed from supply.
.subckt cascode_sink pin supply
iref supply gate 1u
icas supply cascode 1u
xmref_cas gate cascode ref_mid 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmref ref_mid gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmbias cascode cascode 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xmcas pin cascode mid 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xmmirror mid gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
cpin pin 0 1p
.ends cascode_sink
