v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comb_edge: one short low pulse on XB for each rising edge of IN (pulse_gen's PHD, already a fast edge from an output stage like the half_cell's). Three long-L inverters make n5 = not IN a gate-chain later; XB = NAND(IN, n5) is low from IN rising to n5 falling (about 0.4 ns at tt). The combiner uses one comb_edge on each PH's start edge; the end edge (the half_cell's output HY, itself a pulse of about 0.4 ns) enters its tree through pulse_gen's equal NAND gate, so both edges of every output pulse pass the same gates (DR-20) without a second width chain.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=XB}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=n3}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {width chain 1 n: minimum W, L=0.4: the pulse (about 0.4 ns at tt) must outlast the trees, which shorten it by about 0.1 ns a gate (their timed edges are the slow ones); with MP3 its gate is about the load that pulse_gen's fired latch puts on HY, so IN and HY carry like loads} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP3 L=0.4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=n3}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {width chain 1 p: twice n} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN4 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=n4}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=n3}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {width chain 2 n: as chain 1} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP4 L=0.4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=n3}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=n4}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {width chain 2 p: as chain 1} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN5 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=n5}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {width chain 3 n: ends the pulse (untimed)} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP5 L=0.4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=n4}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=n5}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {width chain 3 p: as chain 1} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=XB}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=xm}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {NAND n, IN (at XB, arrives last): W=2 in series with MNB pulls XB (a comb_nand2 input, about 5 fF) down fast: the timed edge; pulse_gen's end edge has the same gate on HY} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=xm}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=n5}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {NAND n, n5 (at VSS, on before the edge)} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=IN}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=XB}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VDD}
T {NAND p, IN: as pulse_gen's end-edge pfet (untimed)} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=n5}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=XB}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VDD}
T {NAND p, n5: ends the pulse (untimed)} 60 2590 0 0 0.2 0.2 {}
