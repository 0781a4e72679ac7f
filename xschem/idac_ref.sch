v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac_ref: bias input. IBIAS into an nfet diode NR through a transmission gate (M3, M13); mirrors make VREFP (coarse unit gate, 50 uA) and VREFF (fine LSB gate, 12.5 uA). PDN cuts IBIAS and parks both gates at VDD.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PDN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PDNB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PDN inverter: minimum, drives 6 switch gates} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=PDNB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PDN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {PDN inverter: minimum} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=IBIAS}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PDNB}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=NR}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {IBIAS series switch: W=1 so its drop at 10 uA is a few mV; opens in PDN} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=PDNB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=IBIAS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {PDN: pin to VDD, the host source then carries no current (standby)} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=NR}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=PDN}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {PDN: NR to VSS, every mirror off} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 L=2 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=NR}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=NR}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {IBIAS diode: 4 x W=1 L=2, 2.5 uA each, L=2 for matching} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=2 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VREFP}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=NR}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {20 x the diode finger: 5 IBIAS = 50 uA into 16 fingers, Iu = 1.25 IBIAS/4 = 3.125 uA (the range: f_high >= 600 MHz at ss, 1.71 V)} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=2 W=2 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=VREFP}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VREFP}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {coarse diode: 16 unit fingers W=2 L=2 at Iu = 3.125 uA each} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=PDNB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VREFP}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDD}
T {PDN: VREFP to VDD, all coarse units off} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M10 L=2 W=1 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VREFF}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=NR}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VSS}
T {5 x the diode finger: 1.25 IBIAS = 12.5 uA into the fine diode (LSB = Iu/12 with the 1.25 unit)} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M11 L=2 W=0.42 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=VREFF}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VREFF}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VDD}
T {fine diode: 48 LSB fingers, so one finger = 12.5 uA/48 = Iu/12 exactly by count} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=PDNB}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VREFF}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VDD}
T {PDN: VREFF to VDD, all fine units off} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=IBIAS}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=PDN}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=NR}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VDD}
T {IBIAS series pfet beside M3 (gate PDN): where M3 runs out of gate drive (ss, -40 C, 1.71 V: only 75 % of IBIAS reached NR, the pin rose above the supply) the pin rises and this pfet carries the rest; opens in PDN} 60 2390 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=PDN}
C {opin.sym} -300 -260 0 0 {name=p3 lab=PDNB}
C {opin.sym} -300 -240 0 0 {name=p4 lab=VREFP}
C {opin.sym} -300 -220 0 0 {name=p5 lab=VREFF}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
