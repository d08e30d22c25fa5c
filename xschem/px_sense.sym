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
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VRST dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=PIX_RST dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=SHUTTER dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=PD dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=SENSE dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {VSS} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {VRST} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {PIX_RST} -75 34 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {SHUTTER} -75 74 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
T {PD} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {SENSE} 75 -46 0 1 0.2 0.2 {}
T {@symname} -70 -150 0 0 0.25 0.25 {}
T {@name} 70 125 0 1 0.2 0.2 {}
