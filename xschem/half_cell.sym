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
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=Y dir=out}
L 4 60 20 80 20 {}
T {Y} 55 14 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RST dir=in}
L 4 -80 40 -60 40 {}
T {RST} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RSTB dir=in}
L 4 -80 60 -60 60 {}
T {RSTB} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBNC dir=in}
L 4 -80 80 -60 80 {}
T {VBNC} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
L 4 -80 100 -60 100 {}
T {VDD} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -80 120 -60 120 {}
T {VSS} -55 114 0 0 0.15 0.15 {}
T {@symname} -50 165 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
