v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 70 80 -70 80 {}
L 4 -70 80 -70 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 20 -70 20 {}
L 4 -90 50 -70 50 {}
L 4 70 0 90 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=VBP dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=X dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=XB dir=in}
B 5 -92.5 47.5 -87.5 52.5 {name=INT_RST dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=VINT dir=out}
T {VDD} 5 -77.5 0 0 0.2 0.2 {}
T {VSS} 5 62.5 0 0 0.2 0.2 {}
T {VBP} -65 -47.5 0 0 0.2 0.2 {}
T {X} -65 -17.5 0 0 0.2 0.2 {}
T {XB} -65 12.5 0 0 0.2 0.2 {}
T {INT_RST} -65 42.5 0 0 0.2 0.2 {}
T {VINT} 65 -7.5 0 1 0.2 0.2 {}
T {@symname} -40 -65 0 0 0.25 0.25 {}
T {@name} 75 -100 0 0 0.2 0.2 {}
