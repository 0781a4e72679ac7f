v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_latch: one select bit. Transparent while EN (ENB low): X = D; holds while EN is low. The storage loop is two small internal nodes, X and XB (XB = not X, fed back to X through an inverter clocked by EN/ENB), so capture waits only on them, never on the loaded outputs: X, XB settle within about 0.1 ns of EN (half of w at ss_hot). QB = not X and Q = not XB are output drivers outside the loop; they may finish after the pulse. 12 devices.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input TG n: 2 x min, drives X (about 6 fF) to D in about 40 ps at tt} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {input TG p: passes a full high to X} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=XB}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {storage inverter n, minimum: XB carries the feedback and the Q driver gates only} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 lab=QB}
C {lab_pin.sym} 1780 320 0 0 {name=l34 lab=X}
C {lab_pin.sym} 1820 350 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l36 lab=VSS}
T {QB driver n: 2 lvt n + 8 p TG gates + 15 fF wire (as the first build's)} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=X}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=QB}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
T {QB driver p: twice n for equal edges} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=XB}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VSS}
T {Q driver n: 8 lvt n + 2 p TG gates + 15 fF; settles after the pulse, well before the next injection} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=XB}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=Q}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VDD}
T {Q driver p: twice n for equal edges} 1920 470 0 0 0.2 0.2 {}
