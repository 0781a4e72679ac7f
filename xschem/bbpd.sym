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
B 5 -102.5 -62.5 -97.5 -57.5 {name=PH9 dir=in}
L 4 -100 -60 -80 -60 {}
T {PH9} -75 -68 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PH1 dir=in}
L 4 -100 -20 -80 -20 {}
T {PH1} -75 -28 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PH5 dir=in}
L 4 -100 20 -80 20 {}
T {PH5} -75 12 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CLR dir=in}
L 4 -100 60 -80 60 {}
T {CLR} -75 52 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=EARLY dir=out}
L 4 80 0 100 0 {}
T {EARLY} 25 -8 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} -12 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 80 0 100 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
