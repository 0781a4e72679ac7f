v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PH dir=in}
L 4 -100 -20 -80 -20 {}
T {PH} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLR dir=in}
L 4 -100 0 -80 0 {}
T {CLR} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=P dir=out}
L 4 80 -20 100 -20 {}
T {P} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=PB dir=out}
L 4 80 0 100 0 {}
T {PB} 75 -6 0 1 0.15 0.15 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
L 4 -20 -60 -20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VSS dir=inout}
L 4 20 -60 20 -40 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 45 0 0 0.2 0.2 {}
