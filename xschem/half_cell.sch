v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half_cell: starved inverter (both edges starved) at half the dly_cell X capacitance, then the dly_cell's restoring chain. Y follows A: rising A -> Y rises after td/2; falling A re-arms (Y falls).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VBN}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=VBP}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=P}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {starve p: the idac pfet diode's exact size, so it carries I on the re-arm edge} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=P}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=X}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {p switch: W=1, not 2: its drain cap on X counts; still a triode switch (<40 mV) at 61 uA} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=N}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {n switch: as dly_cell's input nfet, so the edge starts alike} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=N}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {starve n: the idac diode's exact size (as dly_cell)} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.32 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=X}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {X trim capacitor: the restore gate and switches already give 0.49 td; 0.13 um2 makes the rising delay td/2 at 40 uA} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {restore 1 p: as dly_cell (4 um2, DR-12)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {restore 1 n: as dly_cell (1 um2, DR-12)} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {restore 2 p: as dly_cell} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {restore 2 n: as dly_cell} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {output p: as dly_cell} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=Y}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {output n: as dly_cell} 60 1990 0 0 0.2 0.2 {}
