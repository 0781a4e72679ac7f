v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half_cell: the combiner's replica of half a dly_cell. The same circuit as dly_cell (one-shot: RSTB precharges X; A discharges X through X - M13 - M2 - M17 - starve; three inverters restore the edge; RST forces Y low and cuts the discharge path on both sides of the input switch), with every device of the discharge path doubled (m=2) and every device on X as in dly_cell: from the same bias the path carries 2I at the same node voltages, so X ramps twice as fast and the delay's starved part is half of dly_cell's at any bias, corner and temperature. Y rises about td/2 after A rises (trim: M4). pulse_gen drives RST/RSTB: the cell is reset at the end of its pulse and released once PH is low.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=VBNC}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset: as dly_cell (its drain is part of X's capacitance)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input switch: dly_cell's, m=2 (twice the current at the same drop); its gate is the PH load} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=N}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {starve: two of dly_cell's starve nfet (W=4 L=2), so it carries 2I from VBNC (the idac's static copy of VBN, DR-27: the combiner's edges stay off the line's bias) at the same drain voltage} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {X capacitor: W=1.65 against dly_cell's 1.37, so th - td/2 stays flat over the bias (the delay's fixed part does not halve): helper trials with the cell in its rotor load gave th - td/2 rising 83 to 93 ps from 25 to 70 uA at W=1.6 and falling 143 to 117 ps at W=1.75 (tt), flat at 1.7 at ss_hot and at 1.6 at ff_cold; the rest is taken off the start edge in pulse_gen} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {keeper: as dly_cell} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {restore 1 p: as dly_cell (same trip point on X)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {restore 1 n: as dly_cell} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {restore 2 p: as dly_cell} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=YS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {restore 2 n: as dly_cell (NAND with M14)} 60 1590 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=Y}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {reset of Y: as dly_cell; ends the half_cell's own high time about 0.1 ns after pulse_gen's RST} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VSS}
T {upper cut: dly_cell's, m=2 (the same drop at 2I)} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=YS}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
T {NAND series n: as dly_cell} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VDD}
T {NAND pull-up: as dly_cell} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=D1}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VSS}
T {clear D1: dly_cell's, m=2 (D1 is twice dly_cell's node)} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=D2}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=RSTB}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=N}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
T {lower cut: dly_cell's, m=2 (the same drop at 2I, so the starve pair sees dly_cell's drain voltage)} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3400 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l69 lab=N}
C {lab_pin.sym} -20 3400 0 0 {name=l70 lab=RST}
C {lab_pin.sym} 20 3430 0 1 {name=l71 lab=N}
C {lab_pin.sym} 20 3400 0 1 {name=l72 lab=VSS}
T {dummy: dly_cell's, m=2 (takes back M17's charge on N)} 60 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=D2}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VSS}
T {clear D2: dly_cell's, m=2} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=XB}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VSS}
T {XB clear: as dly_cell} 60 3790 0 0 0.2 0.2 {}
