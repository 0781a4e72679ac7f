v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comb_buf: the output set/reset latch and buffer. S (the start tree's pulse, high) pulls Q low: CLKOUT rises; R (the end tree's equal pulse) through one small inverter lifts Q: CLKOUT falls. The start and end trees are equal, so the width is the half_cell's delay plus this cell's own rise/fall difference (one small inverter and Q's pull-up against its pull-down, trimmed equal at tt). A weak keeper holds Q between pulses. Then three inverters tapered about x4 a stage drive CLKOUT (250 fF) at about 15 mV/ps (20-80 %). Ports: S R Y.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=R}
C {opin.sym} -300 -260 0 0 {name=p3 lab=Y}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {set: pulls Q low (CLKOUT rises); W=2 overrides the keeper within the start pulse at every corner} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNSD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=S}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {dummy gate on S: S and R carry the same load (R drives the inverter MNR + MPR, 3 um of gate), so both trees' last stages run alike} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=RB}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=R}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {reset inverter n: the timed fall of RB; small and lightly loaded (one pfet gate), so it adds one short gate delay} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPR L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=R}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=RB}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {reset inverter p: twice n} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPQ L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {reset: lifts Q (CLKOUT falls); W=4, twice the set nfet, so Q's rise and fall are about equal} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=K}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {keeper sense n: minimum} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPK1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=K}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VDD}
T {keeper sense p: minimum} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNK2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=Q}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=K}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {keeper hold n: weak (L=1), loses to MPQ at once} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPK2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=K}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VDD}
T {keeper hold p: weak (L=1), loses to MNS at once} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=B1}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VSS}
T {stage 1 n: x5 taper to stage 2} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=B1}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VDD}
T {stage 1 p: 2.5x n for equal rise and fall} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=B2}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=B1}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {stage 2 n: x5 of stage 1} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP2 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=B1}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=B2}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VDD}
T {stage 2 p: 2.5x n} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MN3 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=Y}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=B2}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
T {stage 3 n: x4; 250 fF falls at 15 mV/ps} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MP3 L=0.15 W=30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=B2}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=Y}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VDD}
T {stage 3 p: 2.5x n, equal rise and fall into 250 fF} 60 2790 0 0 0.2 0.2 {}
