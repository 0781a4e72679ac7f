v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel_copy: a copy of a bank A select latch (sel_latch) and its loads, on the end path of RST_RING (architecture section 2, DR-31). Both copies are enabled by RST_RING and RST_RINGB, as bank A. Copy 1 has D at VDD and its X cleared low between pulses: QA rises as A[k'] does, into a copy of an A net's gates. Copy 2 has D at VSS and its X preset high: QBA rises as AB[k] does, into a copy of an AB net's gates (the 15 fF wires are in retimer.spice, as bank A's). BUSY = not(QA and QBA) falls once both rising outputs, bank A's slower edges (sel_latch's p drivers), are past the NAND's trip point; rst_pulse then ends RST_RING, so the ring inputs reopen after the injection muxes have switched. ARM (high while PH7 is low, from rst_pulse's chain) re-arms both copies after the pulse, only while EN is low, so BUSY stays low until PH7 falls and no second pulse starts. CLR: both copies follow D (no fight).} -400 -500 0 0 0.3 0.3 {}
T {Column 1: copy 1 (QA). Column 2: copy 2 (QBA). Column 3: the arm inverter and the BUSY NAND. Column 4: the copies of bank A's loads.} -400 -380 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ARM}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=BUSY}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QA}
C {opin.sym} -400 -200 0 0 {name=p6 lab=QBA}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {copy 1 input TG n: sel_latch's MN1 with D at VDD, so X1 rises in the pulse as the new select bit's X} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1A L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=X1}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VDD}
T {copy 1 input TG p: sel_latch's MP1} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN2A L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=XB1}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=X1}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=VSS}
T {copy 1 storage inverter n: sel_latch's MN2} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP2A L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=X1}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=XB1}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=VDD}
T {copy 1 storage inverter p: sel_latch's MP2} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN3A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l17 lab=X1}
C {lab_pin.sym} -20 640 0 0 {name=l18 lab=XB1}
C {lab_pin.sym} 20 670 0 1 {name=l19 lab=f1a}
C {lab_pin.sym} 20 640 0 1 {name=l20 lab=VSS}
T {copy 1 feedback n: sel_latch's MN3} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN4A L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 lab=f1a}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 20 830 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l24 lab=VSS}
T {copy 1 feedback clock n: sel_latch's MN4} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP3A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l25 lab=f2a}
C {lab_pin.sym} -20 960 0 0 {name=l26 lab=XB1}
C {lab_pin.sym} 20 990 0 1 {name=l27 lab=X1}
C {lab_pin.sym} 20 960 0 1 {name=l28 lab=VDD}
T {copy 1 feedback p: sel_latch's MP3} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MP4A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l30 lab=EN}
C {lab_pin.sym} 20 1150 0 1 {name=l31 lab=f2a}
C {lab_pin.sym} 20 1120 0 1 {name=l32 lab=VDD}
T {copy 1 feedback clock p: sel_latch's MP4} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN5A L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l33 lab=qb1}
C {lab_pin.sym} -20 1280 0 0 {name=l34 lab=X1}
C {lab_pin.sym} 20 1310 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l36 lab=VSS}
T {copy 1 QB driver n: sel_latch's MN5 (on X1's load; its output is not watched)} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP5A L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=l38 lab=X1}
C {lab_pin.sym} 20 1470 0 1 {name=l39 lab=qb1}
C {lab_pin.sym} 20 1440 0 1 {name=l40 lab=VDD}
T {copy 1 QB driver p: sel_latch's MP5} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN6A L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l41 lab=QA}
C {lab_pin.sym} -20 1600 0 0 {name=l42 lab=XB1}
C {lab_pin.sym} 20 1630 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l44 lab=VSS}
T {copy 1 Q driver n: sel_latch's MN6} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MP6A L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l46 lab=XB1}
C {lab_pin.sym} 20 1790 0 1 {name=l47 lab=QA}
C {lab_pin.sym} 20 1760 0 1 {name=l48 lab=VDD}
T {copy 1 Q driver p: sel_latch's MP6; QA rises into a copy of an A net, as A[k'] does: bank A's slowest edge (its lvt n gates turn on); at tt QA crosses VDD/2 5 ps before A[k'], BUSY falls 33 ps after it (run f_tt)} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNC1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l49 lab=X1}
C {lab_pin.sym} -20 1920 0 0 {name=l50 lab=ARM}
C {lab_pin.sym} 20 1950 0 1 {name=l51 lab=c1}
C {lab_pin.sym} 20 1920 0 1 {name=l52 lab=VSS}
T {copy 1 clear: X1 to VSS while PH is low (ARM high) and EN is low (MNC2), so the copy starts every reset from the other state; 2 x min overcomes the feedback p pair} 120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MNC2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l53 lab=c1}
C {lab_pin.sym} -20 2080 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 20 2110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=l56 lab=VSS}
T {copy 1 clear, EN leg: off in the pulse and in CLR, so it never fights the input TG} 120 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1B L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l57 lab=X2}
C {lab_pin.sym} 980 0 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 1020 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l60 lab=VSS}
T {copy 2 input TG n: D at VSS, so X2 falls in the pulse as the outgoing select bit's X} 1120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MP1B L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l62 lab=ENB}
C {lab_pin.sym} 1020 190 0 1 {name=l63 lab=X2}
C {lab_pin.sym} 1020 160 0 1 {name=l64 lab=VDD}
T {copy 2 input TG p} 1120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MN2B L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l65 lab=XB2}
C {lab_pin.sym} 980 320 0 0 {name=l66 lab=X2}
C {lab_pin.sym} 1020 350 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 320 0 1 {name=l68 lab=VSS}
T {copy 2 storage inverter n} 1120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MP2B L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 980 480 0 0 {name=l70 lab=X2}
C {lab_pin.sym} 1020 510 0 1 {name=l71 lab=XB2}
C {lab_pin.sym} 1020 480 0 1 {name=l72 lab=VDD}
T {copy 2 storage inverter p} 1120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MN3B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l73 lab=X2}
C {lab_pin.sym} 980 640 0 0 {name=l74 lab=XB2}
C {lab_pin.sym} 1020 670 0 1 {name=l75 lab=f1b}
C {lab_pin.sym} 1020 640 0 1 {name=l76 lab=VSS}
T {copy 2 feedback n} 1120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4B L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l77 lab=f1b}
C {lab_pin.sym} 980 800 0 0 {name=l78 lab=ENB}
C {lab_pin.sym} 1020 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l80 lab=VSS}
T {copy 2 feedback clock n} 1120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 960 0 0 {name=MP3B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l81 lab=f2b}
C {lab_pin.sym} 980 960 0 0 {name=l82 lab=XB2}
C {lab_pin.sym} 1020 990 0 1 {name=l83 lab=X2}
C {lab_pin.sym} 1020 960 0 1 {name=l84 lab=VDD}
T {copy 2 feedback p} 1120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1120 0 0 {name=MP4B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1090 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 1120 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 1020 1150 0 1 {name=l87 lab=f2b}
C {lab_pin.sym} 1020 1120 0 1 {name=l88 lab=VDD}
T {copy 2 feedback clock p} 1120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1280 0 0 {name=MN5B L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1250 0 1 {name=l89 lab=QBA}
C {lab_pin.sym} 980 1280 0 0 {name=l90 lab=X2}
C {lab_pin.sym} 1020 1310 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 1280 0 1 {name=l92 lab=VSS}
T {copy 2 QB driver n} 1120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1440 0 0 {name=MP5B L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 980 1440 0 0 {name=l94 lab=X2}
C {lab_pin.sym} 1020 1470 0 1 {name=l95 lab=QBA}
C {lab_pin.sym} 1020 1440 0 1 {name=l96 lab=VDD}
T {copy 2 QB driver p: QBA rises into a copy of an AB net, as AB[k] does} 1120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MN6B L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l97 lab=q2}
C {lab_pin.sym} 980 1600 0 0 {name=l98 lab=XB2}
C {lab_pin.sym} 1020 1630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1020 1600 0 1 {name=l100 lab=VSS}
T {copy 2 Q driver n (on XB2's load; its output is not watched)} 1120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1760 0 0 {name=MP6B L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 980 1760 0 0 {name=l102 lab=XB2}
C {lab_pin.sym} 1020 1790 0 1 {name=l103 lab=q2}
C {lab_pin.sym} 1020 1760 0 1 {name=l104 lab=VDD}
T {copy 2 Q driver p} 1120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=MPC1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 1 {name=l105 lab=c2}
C {lab_pin.sym} 980 1920 0 0 {name=l106 lab=armb}
C {lab_pin.sym} 1020 1950 0 1 {name=l107 lab=X2}
C {lab_pin.sym} 1020 1920 0 1 {name=l108 lab=VDD}
T {copy 2 preset: X2 to VDD while PH is low (armb low) and EN is low (MPC2); W=2 overcomes the feedback n pair} 1120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2080 0 0 {name=MPC2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 980 2080 0 0 {name=l110 lab=EN}
C {lab_pin.sym} 1020 2110 0 1 {name=l111 lab=c2}
C {lab_pin.sym} 1020 2080 0 1 {name=l112 lab=VDD}
T {copy 2 preset, EN leg: off in the pulse and in CLR} 1120 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l113 lab=armb}
C {lab_pin.sym} 1980 0 0 0 {name=l114 lab=ARM}
C {lab_pin.sym} 2020 30 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l116 lab=VSS}
T {arm inverter n, minimum: armb = not ARM, static between pulses} 2120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 160 0 0 {name=l118 lab=ARM}
C {lab_pin.sym} 2020 190 0 1 {name=l119 lab=armb}
C {lab_pin.sym} 2020 160 0 1 {name=l120 lab=VDD}
T {arm inverter p: twice n} 2120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=MNN1 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 290 0 1 {name=l121 lab=BUSY}
C {lab_pin.sym} 1980 320 0 0 {name=l122 lab=QA}
C {lab_pin.sym} 2020 350 0 1 {name=l123 lab=nb}
C {lab_pin.sym} 2020 320 0 1 {name=l124 lab=VSS}
T {BUSY = not(QA and QBA), n QA leg: the series pair trips above VDD/2, so the copy is judged settled late, never early} 2120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MNN2 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 450 0 1 {name=l125 lab=nb}
C {lab_pin.sym} 1980 480 0 0 {name=l126 lab=QBA}
C {lab_pin.sym} 2020 510 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2020 480 0 1 {name=l128 lab=VSS}
T {BUSY NAND n, QBA leg; W=5 pulls rst_pulse's HOLD gates (16 um) low in about 35 ps} 2120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPN1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 610 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1980 640 0 0 {name=l130 lab=QA}
C {lab_pin.sym} 2020 670 0 1 {name=l131 lab=BUSY}
C {lab_pin.sym} 2020 640 0 1 {name=l132 lab=VDD}
T {BUSY NAND p, QA leg: its rise (re-arm, after PH falls) is not timed} 2120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPN2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1980 800 0 0 {name=l134 lab=QBA}
C {lab_pin.sym} 2020 830 0 1 {name=l135 lab=BUSY}
C {lab_pin.sym} 2020 800 0 1 {name=l136 lab=VDD}
T {BUSY NAND p, QBA leg} 2120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MLA1 L=0.15 W=0.84 nf=1 mult=10 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2980 0 0 0 {name=l138 lab=QA}
C {lab_pin.sym} 3020 30 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l140 lab=VSS}
T {A load copy: 10 lvt n TG gates on an A net (six matrix rows, inj_mux SEL legs M3 and M5, br_steer M1 and its DUM hold M7), their channels at VSS as the ring's nodes in reset} 3120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 160 0 0 {name=MLA2 L=0.15 W=1.68 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2980 160 0 0 {name=l142 lab=QA}
C {lab_pin.sym} 3020 190 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3020 160 0 1 {name=l144 lab=VDD}
T {A load copy: 3 p TG gates (inj_mux M2, br_steer M4 and its Y hold M6)} 3120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=MLA4 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 2980 320 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 3020 350 0 1 {name=l147 lab=QA}
C {lab_pin.sym} 3020 320 0 1 {name=l148 lab=VSS}
T {A load copy: bank B's input TG n (sel_latch MN1, off), its source on the A net} 3120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MLA5 L=0.15 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l149 lab=QA}
C {lab_pin.sym} 2980 480 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 3020 510 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3020 480 0 1 {name=l152 lab=VDD}
T {A load copy: bank B's input TG p (sel_latch MP1, off), its source on the A net} 3120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MLB1 L=0.15 W=1.68 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 2980 640 0 0 {name=l154 lab=QBA}
C {lab_pin.sym} 3020 670 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3020 640 0 1 {name=l156 lab=VDD}
T {AB load copy: 10 p TG gates on an AB net (six matrix rows, inj_mux M4 and M6, br_steer M2 and its DUM hold M8)} 3120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 800 0 0 {name=MLB2 L=0.15 W=0.84 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 2980 800 0 0 {name=l158 lab=QBA}
C {lab_pin.sym} 3020 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3020 800 0 1 {name=l160 lab=VSS}
T {AB load copy: 3 lvt n TG gates (inj_mux M1, br_steer M3 and its Y hold M5)} 3120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=MLB3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 2980 960 0 0 {name=l162 lab=QBA}
C {lab_pin.sym} 3020 990 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3020 960 0 1 {name=l164 lab=VSS}
T {AB load copy: the inj_mux shunt (M7)} 3120 950 0 0 0.2 0.2 {}
