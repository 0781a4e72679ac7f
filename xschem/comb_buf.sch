v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comb_buf: inverting output buffer, three inverters tapered about x4 a stage, driving CLKOUT (250 fF) at 15 mV/ps (20-80 %) so supply and threshold noise turn into little jitter.} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {stage 1 n: the last NOR2 drives it; x5 taper to stage 2} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {stage 1 p: 2.5x n for equal rise and fall} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=x2}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {stage 2 n: x5 of stage 1} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=7.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=x2}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {stage 2 p: 2.5x n} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=Y}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {stage 3 n: x4; 250 fF falls at 15 mV/ps} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP3 L=0.15 W=30 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {stage 3 p: 2.5x n, equal rise and fall into 250 fF} 60 990 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=A}
C {opin.sym} -200 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VSS}
