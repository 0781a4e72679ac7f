v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_mux: ring cell input. Y = SEL ? INJ : R_PREV. The INJ leg is a T: two TGs with the middle node shunted to VSS while off, so INJ edges barely reach Y when this cell is not the injection cell.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=R_PREV}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=INJ}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=SEL}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=SELB}
C {opin.sym} -300 -220 0 0 {name=p5 lab=Y}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=R_PREV}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SELB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {ring leg n: the tg element (lvt for a low Ron at mid swing; >= 0.42 for a valid model)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=R_PREV}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {ring leg p: 2x the n width balances the two halves of the TG's Ron} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=INJ}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=M}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {INJ leg outer n: tg element} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=INJ}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=SELB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=M}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {INJ leg outer p: tg element} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=M}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=SEL}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {INJ leg inner n: tg element; Y sees two TG ends (ring leg + this) in every inj_mux} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=M}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=SELB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {INJ leg inner p: tg element} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=M}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=SELB}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {shunt: minimum; M at VSS while off, so INJ couples into Y only through two off TGs in series} 60 1190 0 0 0.2 0.2 {}
