v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_latch: one select bit. Transparent while EN (ENB low): X = D; holds while EN is low. The storage loop is two small internal nodes, X and XB (XB = not X, fed back to X through an inverter clocked by EN/ENB), so capture waits only on them, never on the loaded outputs. QB = not X and Q = not XB are output drivers outside the loop. Bank A's outputs must settle inside RST_RING (DR-31): the ring reset ends only after sel_copy, a copy of this cell with a copy of bank A's loads, has settled, so these drivers set RST_RING's width; their p is 2 x n, so a rising output is the slower edge, the one sel_copy watches. 12 devices.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input TG n: W=2.5 (was 1.5) for the larger storage and QB driver gates on X (about 18 fF)} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {input TG p: passes a full high to X; W=2.5 as n; ENB falls a gate after EN, so this leg finishes a rising X} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {storage inverter n: XB carries the feedback and the Q driver gates (9 um); W=1.5} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=XB}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {storage inverter p: twice n} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=X}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=f1}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {feedback n: minimum; clocked, so it never fights the input TG} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=f1}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VSS}
T {feedback clock n: on while EN is low} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=f2}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=XB}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=X}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VDD}
T {feedback p: minimum (holds only)} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 920 350 0 1 {name=l31 lab=f2}
C {lab_pin.sym} 920 320 0 1 {name=l32 lab=VDD}
T {feedback clock p: on while EN is low} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MN5 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 1780 320 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1820 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l36 lab=VSS}
T {QB driver n: bank A's AB load is 9 p TG gates (W=1.68), 2 lvt n, 3 shunt n and 15 fF wire, about 50 fF; W=3 (was 1): bank A's settling sets RST_RING's width (DR-31); at W=2 A rose 0.24 ns after RST_RING at tt (run n1)} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP5 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=QB}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
T {QB driver p: twice n: the rising edge, slower than the fall, is the one sel_copy watches} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VSS}
T {Q driver n: bank A's A load is 9 lvt n TG gates, 2 p and 15 fF wire, about 35 fF, but its n gates turn on as A rises (full channel charge), so A rising is bank A's slowest edge: W=4 (at W=3 A rose 53 ps after the last AB edge at tt, run n3)} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP6 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VDD}
T {Q driver p: twice n, as QB} 1920 470 0 0 0.2 0.2 {}
