v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {br_steer: a ring tap A goes to the branch input Y (EN=1) or to a dummy input DUM (EN=0); the idle output is shunted to VSS. A always drives one on TG into one cell input, whatever EN.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -300 -240 0 0 {name=p4 lab=Y}
C {opin.sym} -300 -220 0 0 {name=p5 lab=DUM}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {branch leg n: the tg element, as a ring cell's input} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {branch leg p: the tg element} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=A}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=DUM}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {dummy leg n: same element, so A's load does not depend on EN} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=A}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=DUM}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {dummy leg p: same element} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=Y}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {shunt: holds the one-shot branch input low while not selected (no floating input)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=DUM}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {shunt: holds DUM low while not used; matches M5} 60 990 0 0 0.2 0.2 {}
