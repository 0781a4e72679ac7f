v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_latch: one select bit. Transparent while EN (ENB low): Q = D, QB = not D; holds while EN is low. Feedback from Q through a TG, so the two output drivers are the storage loop (8 devices).} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QB}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input TG n, minimum: X carries only the QB driver gate; D is a logic output} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=D}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {input TG p, minimum: passes a full high to X} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=QB}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {QB driver n: 2 lvt n + 8 p TG gates + 15 fF wire; 10-90 % in 0.12-0.16 ns} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=QB}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {QB driver p: twice n for equal edges} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=QB}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {Q driver n: 8 lvt n + 2 p TG gates + 15 fF; bank A settles 0.31 ns into a 0.96 ns RST_RING} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=Q}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VDD}
T {Q driver p: twice n for equal edges} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=X}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=Q}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {hold TG n, minimum: on only while EN is low} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 880 320 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 920 350 0 1 {name=l31 lab=X}
C {lab_pin.sym} 920 320 0 1 {name=l32 lab=VDD}
T {hold TG p, minimum} 1020 310 0 0 0.2 0.2 {}
