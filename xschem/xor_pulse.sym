v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=X dir=out}
B 5 77.5 17.5 82.5 22.5 {name=XB dir=out}
T {VDD} 5 -57.5 0 0 0.2 0.2 {}
T {VSS} 5 42.5 0 0 0.2 0.2 {}
T {A} -55 -27.5 0 0 0.2 0.2 {}
T {B} -55 12.5 0 0 0.2 0.2 {}
T {X} 55 -27.5 0 1 0.2 0.2 {}
T {XB} 55 12.5 0 1 0.2 0.2 {}
T {@symname} -50 -5 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
