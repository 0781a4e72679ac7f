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
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=PH dir=in}
L 4 -80 0 -60 0 {}
T {PH} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=HY dir=in}
L 4 -80 20 -60 20 {}
T {HY} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=PHD dir=out}
L 4 60 0 80 0 {}
T {PHD} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=EB dir=out}
L 4 60 10 80 10 {}
T {EB} 55 4 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=HRST dir=out}
L 4 60 20 80 20 {}
T {HRST} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=HRSTB dir=out}
L 4 60 40 80 40 {}
T {HRSTB} 55 34 0 1 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDD} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.15 0.15 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} -50 -40 0 0 0.2 0.2 {}
