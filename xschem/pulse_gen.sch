v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen: the control of one PH's half_cell, and both edges of its output pulse (DR-20). The half_cell's input is PH itself (as a ring cell's input is its tap), so the width is the replica's delay from the PH edge. Fired latch F = HY or (F and PH): the half_cell's rising output HY sets it, F (HRST) resets the half_cell at once (X precharged, input path cut, HY forced low), and F holds while PH stays high, so a long-high PH fires the cell once; PH low clears F and releases the cell (re-armed, with X precharged since the pulse's end). Start edge: PHD is PH through a long-L trim inverter and an output inverter of the half_cell's own size (so PHD rises as HY does), into a comb_edge; the trim takes off the half_cell's fixed delay beyond td/2 (its restoring chain drives a light load, the line cell's a heavy one). End edge: EB = NAND(HY, FBD), the comb_edge's gate on HY, low from HY rising until the fired latch has set (FBD falls after the AOI and the reset delay, about 0.4 ns at tt; the half_cell is precharged 0.59 ns after it fires, benches/half_cell.sp). Ports: PH HY PHD EB HRST HRSTB.}} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=PH}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=HY}
C {opin.sym} -300 -260 0 0 {name=p3 lab=PHD}
C {opin.sym} -300 -250 0 0 {name=p8 lab=EB}
C {opin.sym} -300 -240 0 0 {name=p4 lab=HRST}
C {opin.sym} -300 -220 0 0 {name=p5 lab=HRSTB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNEA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=EB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HY}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=em}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {end edge n, HY (at EB): the timed fall of EB, as comb_edge's MNA on the start edge (same size, same stack place), so both edges of the output pulse enter equal trees through the same gate} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPEA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=HY}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=EB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {end edge p, HY: as comb_edge's MPA (untimed)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=PHD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PE1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {start output n: the half_cell's output nfet (W=1.5; untimed, PH falling)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPD2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=PE1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=PHD}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {start output p: the timed rise of PHD into comb_edge; the half_cell's output pfet (W=4), so PHD rises as HY does and drives a like load} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=FB}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=HY}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {AOI21 n, HY leg: sets F once the half_cell fires; W=1 pulls FB down in a gate delay (the half_cell's Y stays high about 0.15 ns)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=FB}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=HRST}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=fm}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {AOI21 n, hold leg (F): holds F while PH is high} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=fm}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {AOI21 n, hold leg (PH)} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPH L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=HY}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=fp}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {AOI21 p, HY (VDD side)} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPF L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=fp}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=HRST}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=FB}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDD}
T {AOI21 p, F: with MPP, lifts FB when PH falls (the release, untimed)} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=fp}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=PH}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=FB}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {AOI21 p, PH} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=HRST}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=FBD}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {F = HRST driver n: the release} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPR L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=FBD}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=HRST}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VDD}
T {F = HRST driver p: raises the half_cell's RST (about 7 um of nfet gate: Y and XB forced low, D1, D2 cleared) and the RSTB inverter} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNRB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=HRSTB}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=HRST}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VSS}
T {HRSTB driver n: turns on the half_cell's W=8 precharge pfet and cuts its path (about 15 um of gate), one gate after RST as in the ring's rst_pulse} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPRB L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=HRST}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=HRSTB}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VDD}
T {HRSTB driver p: the release (reopens the path), twice n} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNX1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=FD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=FB}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VSS}
T {reset delay 1 n: L=0.5; with the three stages after it, the half_cell's Y stays high about 0.4 ns at tt, as long as comb_edge's start pulse, so the end pulse EB is as wide as the start pulse (re-arm has many ns to spare)} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MPX1 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=FB}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=FD}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VDD}
T {reset delay 1 p: twice n} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNX2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=FBD}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=FD}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
T {reset delay 2 n: as delay 1} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MPX2 L=0.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -20 3400 0 0 {name=l70 lab=FD}
C {lab_pin.sym} 20 3430 0 1 {name=l71 lab=FBD}
C {lab_pin.sym} 20 3400 0 1 {name=l72 lab=VDD}
T {reset delay 2 p: twice n} 60 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MNE1 L=0.52 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=PE1}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=PH}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VSS}
T {start delay n: the timed (falling) edge of PE1; L TRIM (0.52 with the half_cell of the new dly_cell, its M4 at L=0.5: the new restore chain's fixed delay is shorter; runs comb_*_b: width minus td/2 -5/-19 ps ss_hot, +49/+20 tt, +63/+26 ff_cold at 400/600 MHz; 0.82 was for the old cell): the start edge is delayed by the half_cell's fixed delay beyond td/2, so the width is td/2 at 400 and 600 MHz (combiner bench, width minus td/2 at 400 and 600 MHz: L 0.32 gave +97 to +112 ps and 0.7 gave +26 to +40 ps at tt; 0.82 gives +6 to +21 ps at tt, -16 to -6 ps at ss_hot, +6 to +38 ps at ff_cold)} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MPE1 L=0.32 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=PH}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=PE1}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VDD}
T {start delay p: twice n, L as the previous four-inverter delay (untimed: PH falling)} 60 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNEB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l81 lab=em}
C {lab_pin.sym} -20 4000 0 0 {name=l82 lab=FBD}
C {lab_pin.sym} 20 4030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 4000 0 1 {name=l84 lab=VSS}
T {end edge series n, FBD: on before HY rises (as comb_edge's MNB on n5), so EB falls through the same stack as the start pulse; FBD falls when the fired latch has set (AOI and the reset delay, about 0.4 ns at tt), which ends the end pulse even if HY stayed high, so a stuck HY cannot hold the output latch in reset (a level EB = not HY gave eight runts in the first cycle of a loop run from a metastable DC start)} 60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MPEB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 4200 0 0 {name=l86 lab=FBD}
C {lab_pin.sym} 20 4230 0 1 {name=l87 lab=EB}
C {lab_pin.sym} 20 4200 0 1 {name=l88 lab=VDD}
T {end edge p, FBD: ends the end pulse (untimed), as comb_edge's MPB} 60 4190 0 0 0.2 0.2 {}
