v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 10 -80 10 {}
L 4 -100 40 -80 40 {}
L 4 -100 70 -80 70 {}
L 4 80 0 100 0 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IBIAS_RAMP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VRAMP_LO dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=RAMP_START dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD_RAMP dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=RAMP dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=RAMP_SENSE dir=in}
T {VDD} 5 -87.5 0 0 0.2 0.2 {}
T {VSS} 5 72.5 0 0 0.2 0.2 {}
T {IBIAS_RAMP} -75 -57.5 0 0 0.2 0.2 {}
T {VRAMP_LO} -75 -27.5 0 0 0.2 0.2 {}
T {RAMP_START} -75 2.5 0 0 0.2 0.2 {}
T {PD_RAMP} -75 32.5 0 0 0.2 0.2 {}
T {RAMP_SENSE} -75 62.5 0 0 0.2 0.2 {}
T {RAMP} 75 -7.5 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} 85 -110 0 0 0.2 0.2 {}
