v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulse_gen: P = PH AND NOT D, one pulse per PH rising edge. D is the output of this PH's replica half_cell, so P lasts one half_cell delay (td/2); a falling PH makes no pulse (D is still high when PH falls). Sizes: see the notes beside each device.} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI L=0.25 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PHB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {PH input n: 1 um2 so its threshold spread is small (DR-12); W/L=16 pulls PHB down fast, starting the pulse} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPI L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=PHB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {PH input p: 4 um2 (DR-12); L=1 keeps its drain small, PHB rises only when PH falls (not timed)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MND L=0.55 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=P}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=D}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {ends the pulse: weak on purpose, trims the CLKOUT high time to the half_cell delay (+8 ps at td=2 ns; L=0.6 gives +29, W=0.5 L=0.5 gives -65)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=P}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=PHB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {holds P low while PH is low; never timed: minimum} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPD L=0.3 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=D}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=pm}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {stack, VDD side: carries the timed rise of P; 1.2 um2 so its mismatch adds < 1 ps (never scrambled); pm precharged while D is low} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPB L=0.3 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=pm}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=PHB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=P}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {stack, output side: starts the pulse; 1.2 um2 for < 1 ps mismatch, W=4 rises P into the NOR2 input} 60 990 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=PH}
C {ipin.sym} -200 -180 0 0 {name=p2 lab=D}
C {opin.sym} -200 -160 0 0 {name=p3 lab=P}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VSS}
