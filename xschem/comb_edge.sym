v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
B 5 -72.5 -12.5 -67.5 -7.5 {name=IN dir=in}
L 4 -70 -10 -50 -10 {}
T {IN} -45 -16 0 0 0.15 0.15 {}
B 5 67.5 -12.5 72.5 -7.5 {name=XB dir=out}
L 4 70 -10 50 -10 {}
T {XB} 45 -16 0 1 0.15 0.15 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=VDD dir=inout}
L 4 -20 -50 -20 -30 {}
B 5 17.5 -52.5 22.5 -47.5 {name=VSS dir=inout}
L 4 20 -50 20 -30 {}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 35 0 0 0.2 0.2 {}
