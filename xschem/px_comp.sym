v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 140 80 140 {}
L 4 -80 -120 -80 140 {}
L 4 80 -120 80 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PD dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=SENSE dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=RAMP dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=PWM dir=out}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VBP} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {PD} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {SENSE} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {RAMP} -75 114 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {PWM} 75 -86 0 1 0.2 0.2 {}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} 70 145 0 1 0.2 0.2 {}
