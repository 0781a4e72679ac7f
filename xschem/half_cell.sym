v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
L 4 60 20 80 20 {}
T {Y} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBN dir=in}
L 4 -80 40 -60 40 {}
T {VBN} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VBP dir=in}
L 4 -80 60 -60 60 {}
T {VBP} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VDD dir=inout}
L 4 -80 80 -60 80 {}
T {VDD} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VSS dir=inout}
L 4 -80 100 -60 100 {}
T {VSS} -55 94 0 0 0.15 0.15 {}
T {@symname} -50 145 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
