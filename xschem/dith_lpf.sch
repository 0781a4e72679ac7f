v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dith_lpf: the delta-sigma bit steers one LSB into X or into a matched dump; X is a capacitor drained through a common-gate pfet into the nfet diode Y, so the LSB is low-pass filtered (tau = C/gm, about 170 ns at tt). X also carries 12 LSB = Iu of the base current. Y is copied into OUT (VBN) through an nfet and a pfet mirror of gain 4 (the VBN diode carries 4 cell currents): X never sees VBN, so a band step leaves X alone (DR-33: on VBN directly, X followed VBN by 15 mV between bands 0 and 15 and gave a 170 ns tail).} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=DITH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=DB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {inverter: minimum} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=DB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=DITH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {inverter: minimum} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VREFF}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=D}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {the dither LSB: one VREFF finger} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=D}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=DB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=X}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {steer to X when DITH = 1: minimum} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=DITH}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=DUMP}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {steer to DUMP when DITH = 0: D stays near X, so no charge is lost per toggle} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=2 W=0.42 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VREFF}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=X}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {12 LSB = Iu standing current: biases the common-gate pfet; counts as one unit of Ibase} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M7 L=2 W=0.42 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=VREFF}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=DUMP}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
T {the same 12 LSB into DUMP: DUMP then sits at the voltage of X} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=X}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=G}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {common gate: 1/gm = 56 kohm with C1 sets tau; W=2 L=2 keeps X = VSG near 1.3 V; its drain Y sits at 0.5 V, not on VBN, so it stays saturated and X never follows VBN (DR-33)} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=DUMP}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDD}
T {replica of M8 into VSS: DUMP = X} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=C1 L=20 W=12 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VSS}
T {filter cap: 480 um2 nfet gate, about 4 pF at X = 1.4 V: tau >= 128 ns at ff_cold with the 1.25 unit and M8 saturated (400 um2 gave 125 ns)} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 2000 0 0 {name=R1 L=32 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l41 lab=PDN}
C {lab_pin.sym} 0 2030 0 1 {name=l42 lab=G}
C {lab_pin.sym} -20 2000 0 0 {name=l43 lab=VSS}
T {100 kohm: with C2 delays the turn-on of M8 on wake until VREFF is back, so X does not drain into VBN} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=C2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l45 lab=G}
C {lab_pin.sym} 20 2230 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l47 lab=VDD}
T {about 130 fF: with R1 about 13 ns} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2400 0 0 {name=M10 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l48 lab=Y}
C {lab_pin.sym} -20 2400 0 0 {name=l49 lab=Y}
C {lab_pin.sym} 20 2430 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l51 lab=VSS}
T {Y diode: low Vt, so Y (about 0.5 V) stays far below M8's |Vt| and M8 saturated at every corner; L=4 for matching} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2600 0 0 {name=M11 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l52 lab=P}
C {lab_pin.sym} -20 2600 0 0 {name=l53 lab=Y}
C {lab_pin.sym} 20 2630 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l55 lab=VSS}
T {copy of M10: the filtered current into the pfet diode P} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M12 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l57 lab=P}
C {lab_pin.sym} 20 2830 0 1 {name=l58 lab=P}
C {lab_pin.sym} 20 2800 0 1 {name=l59 lab=VDD}
T {P diode: L=2 like the DAC fingers} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M13 L=2 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l61 lab=P}
C {lab_pin.sym} 20 3030 0 1 {name=l62 lab=OUT}
C {lab_pin.sym} 20 3000 0 1 {name=l63 lab=VDD}
T {out to VBN: 4 x M12, as every DAC unit is 4 fingers (the VBN diode carries 4 cell currents, DR-25); saturated like the DAC units} 60 2990 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=DITH}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=PDN}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VREFF}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
