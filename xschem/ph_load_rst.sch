v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph_load_rst: the retimer's pulse input on one PH net (rst_pulse's PH pin; brst_pulse's differ since the reset path was sped up, so ph_load_brst is a kind of its own), as a dummy on a buffered PH net that no retimer pulse reads (DR-21, DR-36: every buffered PH net carries the same load whatever reads it). Each gate that rst_pulse's PH drives, as a MOS capacitor of the same type, W, L and multiplicity with drain and source on its own rail (an nfet on VSS, a pfet on VDD). The drain swing of the real devices (their Miller charge) is left out. No device here carries current but gate leakage.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {rst_pulse's chain inverter nfet MND1 (W=0.42 L=0.2)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {rst_pulse's chain inverter pfet MPD1 (W=0.84 L=0.2)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {rst_pulse's gate nfet MNX1 (lvt, W=6 L=0.15; a series device in rst_pulse, on VSS here): most of this load} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=PH}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {rst_pulse's gate pfet MPX1 (W=1 L=0.15; a series device in rst_pulse, on VDD here)} 60 590 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PH}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VSS}
