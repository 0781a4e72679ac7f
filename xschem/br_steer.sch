v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {br_steer: a ring tap A goes to the branch input Y (EN=1) or to a dummy input DUM (EN=0); the idle output is held at VSS through a TG. A always drives one on TG into one cell input, whatever EN, and Y (DUM) then carries one off TG end whose far end is at VSS: the element a ring cell's input carries in its inj_mux (the off INJ leg), so the branch's entry is the ring's hop (DR-3).} 0 -400 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {Y hold n: the tg element from VSS, on while not selected (holds the one-shot branch input low); off while selected, it is the off INJ leg that every ring cell input carries (inj_mux M5/M6, far end at VSS): the same element, not a capacitor (it was a W=0.42 shunt drain and a 1.36 fF cap: branch entry 1.6 ps long, DR-3)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {Y hold p: the tg element's p half (never conducts a low level; there for the off leg's capacitance)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=DUM}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {DUM hold n: as M5 for the dummy side, so A's load is the same whatever EN} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=DUM}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {DUM hold p: as M6} 60 1390 0 0 0.2 0.2 {}
