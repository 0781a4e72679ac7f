v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 77.5 -62.5 82.5 -57.5 {name=VBND dir=inout}
L 4 60 -60 80 -60 {}
T {VBND} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VBN dir=out}
L 4 60 -40 80 -40 {}
T {VBN} 55 -46 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=out}
L 4 60 -20 80 -20 {}
T {VBP} 55 -26 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PDN dir=in}
L 4 -80 0 -60 0 {}
T {PDN} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=PDNB dir=in}
L 4 -80 20 -60 20 {}
T {PDNB} -55 14 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout}
L 4 60 40 80 40 {}
T {VDD} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
L 4 60 60 80 60 {}
T {VSS} 55 54 0 1 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
