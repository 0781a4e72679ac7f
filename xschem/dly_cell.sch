v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_cell: one-shot starved rotor cell. RSTB precharges X; A discharges X at the starve current I through X - M13 - M2 - M17 - starve; three inverters restore the edge (Y rises td after A). Y rises only; RST clears it. In reset (RST high) the discharge path is cut on both sides of the input switch (M13, M17) and the nodes between are held at VSS (M16, M19), so no reset current reaches the starve nfet whatever A does, and every cell leaves the reset in the same state (DR-4, DR-17); XB and YB are forced at once, so Y falls within 0.1 ns.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset: charges X alone (input path cut); W=8 puts X within 2 mV of VDD 0.22 ns after RST at tt, 0.25 ns at ss_hot (w = 0.45 ns there, 30 % to spare needs 0.33)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input switch: the only device on A (the rotor's dummy loads copy this gate); triode; 0.15 um2 Vt spread ~13 mV on a 10 mV/ps input = 1.3 ps (0.07 % td)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=N}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {starve: the idac diode's exact size, so it carries I; L=2 for sigma(td)/td (DR-10)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=1.37 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {X capacitor: nfet gate, inverted over the whole 1.8->0.9 V swing (flat C, Vt spread off the path); trimmed with the reset devices on X to td=2.00 ns at 40 uA} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {keeper: weak (L=1), finishes X to 0 after Y rises, so a falling input keeps the edge; off at once in reset (Y forced low)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {restore 1 p: 4 um2 input area (DR-12); L=1 limits the crowbar current on the slow X ramp} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {restore 1 n: 1 um2 input area (DR-12); p/n 4:1 puts the trip point near VDD/2} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {restore 2 p: small, drives only stage 3} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=YS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {restore 2 n: NAND with M14; W=1 (was 0.5 alone) so the two in series keep the YB fall and the Y slew} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {output p: ~1 mA into ~45 fF tap load, Y slews >= 10 mV/ps (DR-12); one stage alone gave 3 mV/ps} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=Y}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {output n: pulls Y low with M12 once YB is forced high in reset} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=Y}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {reset of Y: W=3 with M11 takes the 45 fF tap below 10 % VDD 0.07 ns after RST (W=1 against the on output pfet needed the whole chain)} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VSS}
T {upper cut: X off the input path in reset, so M1 charges X alone; W=1 as the input switch (triode, ~20 mV at 61 uA)} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=YS}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
T {NAND series n: opens stage 2's pull-down in reset, so M15 lifts YB without a fight; at VSS side, so YS is at 0 before XB rises} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VDD}
T {NAND pull-up: forces YB high at once in reset, turning the output pfet off; W=2 (W=1 left Y at 10 % after 0.107 ns)} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=D1}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VSS}
T {clear D1: minimum; every cell, fired or not, leaves the reset with D1 at 0, so X shares the same charge with it (history-free X, DR-4)} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=D2}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=RSTB}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=N}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
T {lower cut: the starve drain off the input path in reset, so A falling in reset (M2's gate charge) does not reach N and VBN (DR-17); W=0.84 keeps the stack's drop small at 61 uA} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l69 lab=N}
C {lab_pin.sym} -20 3400 0 0 {name=l70 lab=RST}
C {lab_pin.sym} 20 3430 0 1 {name=l71 lab=N}
C {lab_pin.sym} 20 3400 0 1 {name=l72 lab=VSS}
T {dummy: drain and source on N, gate RST; takes back the charge M17 puts on N at each reset edge; W=0.64 from the bench (0.42, half of M17, left N 6 mV low after RST rose and 12 mV high after it fell; 0.64: +4 and +2.5 mV)} 60 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=D2}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VSS}
T {clear D2: minimum; takes M2's charge when A falls in reset to VSS, not into N, and leaves D2 at 0 so nothing is dumped into N when M17 closes} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=XB}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VSS}
T {XB clear: XB falls at once, not late through the L=1 restore nfet, whose slow edge pulled X 4 mV down through M6/M7 near the end of the reset} 60 3790 0 0 0.2 0.2 {}
