v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=PH dir=in}
L 4 -60 0 -40 0 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
L 4 -20 -60 -20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VSS dir=inout}
L 4 20 -60 20 -40 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
