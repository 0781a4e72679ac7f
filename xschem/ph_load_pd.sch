v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph_load_pd: the detector's data input on one PH net (bbpd's PH9 or PH1 pin, the two are copies), as a dummy on a buffered PH net that bbpd's latches do not read (DR-21, DR-36: every buffered PH net carries the same load whatever reads it). Each gate that bbpd's PH9 drives, as a MOS capacitor of the same type, W, L and multiplicity with drain and source on its own rail (an nfet on VSS, a pfet on VDD). The drain swing of the real devices (their Miller charge) is left out. No device here carries current but gate leakage.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {bbpd's arm pfet MP91 (W=0.42 L=0.15)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {bbpd's set pfet MP93 (W=1.0 L=0.15)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {bbpd's set nfet MN93 (W=4.0 L=0.15; its source is the series node s91 in bbpd, VSS here): most of this load} 60 390 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PH}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
