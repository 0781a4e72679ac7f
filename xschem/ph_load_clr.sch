v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph_load_clr: the detector's clear input on one PH net (bbpd's PH5 pin), as a dummy on a buffered PH net that does not clear bbpd (DR-21, DR-36: every buffered PH net carries the same load whatever reads it). Each gate that bbpd's PH5 drives, as a MOS capacitor of the same type, W, L and multiplicity with drain and source on its own rail (an nfet on VSS, a pfet on VDD). The drain swing of the real devices (their Miller charge) is left out. No device here carries current but gate leakage.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {bbpd's clear NOR pfet MPC1 (W=1.0 L=0.15)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {bbpd's clear NOR nfet MNC1 (W=0.42 L=0.15)} 60 190 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PH}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
