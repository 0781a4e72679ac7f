v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comb_load: the combiner's input load on one PH net, for the loop bench's runs that simulate the combiner apart (benches/loop.py, --comb load). The gates that PH drives in one half_cell and one pulse_gen, each as a MOS capacitor of the same type, W, L and multiplicity with drain and source on its own rail (an nfet on VSS, a pfet on VDD), and the gate that VBNC drives in one half_cell (its starve nfet) on VSS. Their channel and overlap charge is the PH net's load; the drain swing of the real devices (their Miller charge) is left out, and the loop bench's comparison with the whole combiner (docs/bringup.md) measures what that changes. No device here carries current from the supply but gate leakage.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {half_cell's input switch M2 (W=2 L=0.15 m=2): most of the PH load} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {half_cell's idle-leg NAND pfet M26 (W=2 L=0.3)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {half_cell's idle-leg NAND nfet M28 (W=0.84 L=0.3)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=PH}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {pulse_gen's fired-latch nfet MNP (W=1 L=0.15)} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=PH}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {pulse_gen's fired-latch pfet MPP (W=2 L=0.15)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.52 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=PH}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {pulse_gen's start-trim nfet MNE1 (W=0.42 L=0.52)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.32 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
T {pulse_gen's start-trim pfet MPE1 (W=0.84 L=0.32)} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M8 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=VBNC}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {half_cell's starve nfet M3 (W=4 L=2 m=2) on VBNC} 60 1390 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PH}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=VBNC}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
