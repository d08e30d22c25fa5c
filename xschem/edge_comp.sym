v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VBP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PD dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PD_B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VINT dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VREF dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=DEC dir=out}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 68 0 0 0.2 0.2 {}
T {VBP} -75 -68 0 0 0.2 0.2 {}
T {PD} -75 -48 0 0 0.2 0.2 {}
T {PD_B} -75 -28 0 0 0.2 0.2 {}
T {VINT} -75 12 0 0 0.2 0.2 {}
T {VREF} -75 32 0 0 0.2 0.2 {}
T {DEC} 45 -8 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
