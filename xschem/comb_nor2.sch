v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comb_nor2: 2-input NOR of the combiner tree, drawn symmetric: two pfet stacks in opposite order, so each input sees the same stack position and every pulse reaches CLKOUT with the same delay (period spread < 1 ps).} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.3 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {pull-down of A: carries the timed CLKOUT rise; 0.36 um2 (L=0.3) so per-input mismatch stays near 1 ps; strength of W=0.6 L=0.15} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNB L=0.3 W=1.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {pull-down of B: as MNA} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=p1}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {stack 1, A at the output: the two stacks of W=3 act as one pfet of W=3; sets the untimed CLKOUT fall} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=p1}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {stack 1, B at VDD} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP3 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=p2}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=B}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {stack 2, B at the output (mirror of stack 1)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP4 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=A}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=p2}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {stack 2, A at VDD} 60 990 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=B}
C {opin.sym} -200 -160 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
