v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_latch: INJ rises on REF rising unless INJ or RST_RING is high; such an edge is held (pending, request flop set) and INJ rises when RST_RING falls (DR-5). RST_RING clears INJ, CLR clears all. SLIP = busy sampled on REF rising. A request flop is set by every REF rising edge and cleared by a short ack pulse once the INJ latch has set.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=RST_RING}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=CLR}
C {opin.sym} -400 -240 0 0 {name=p4 lab=INJ}
C {opin.sym} -400 -220 0 0 {name=p5 lab=SLIP}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clrb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLR}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CLR inverter, minimum: static (n)} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=CLR}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=clrb}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {CLR inverter, minimum: static (p)} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=refb}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=REF}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {REF inverter: clocks 2 flops (8 TG gates); p twice n (n)} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=REF}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=refb}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {REF inverter: clocks 2 flops (8 TG gates); p twice n (p)} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=rstb}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=RST_RING}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {RST_RING inverter for busy; p twice n (n)} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=RST_RING}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=rstb}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VDD}
T {RST_RING inverter for busy; p twice n (p)} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNF1_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=F1_m}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=refb}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {request flop, set on REF rising: master TG, minimum (n)} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPF1_1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l30 lab=REF}
C {lab_pin.sym} 920 350 0 1 {name=l31 lab=F1_m}
C {lab_pin.sym} 920 320 0 1 {name=l32 lab=VDD}
T {request flop, set on REF rising: master TG, minimum (p)} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MNF1_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 lab=F1_mb}
C {lab_pin.sym} 1780 320 0 0 {name=l34 lab=F1_m}
C {lab_pin.sym} 1820 350 0 1 {name=l35 lab=F1_x1}
C {lab_pin.sym} 1820 320 0 1 {name=l36 lab=VSS}
T {request flop, set on REF rising: master NAND(m, clrb), minimum} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MNF1_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=F1_x1}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=clrrb}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VSS}
T {request flop, set on REF rising: master NAND, clrb leg} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=MPF1_2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=F1_m}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=F1_mb}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VDD}
T {request flop, set on REF rising: master NAND p, minimum} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MPF1_3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=clrrb}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=F1_mb}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VDD}
T {request flop, set on REF rising: CLR forces mb high} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNF1_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=F1_mf}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=F1_mb}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {request flop, set on REF rising: master keeper, minimum (n)} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPF1_4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 880 640 0 0 {name=l54 lab=F1_mb}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=F1_mf}
C {lab_pin.sym} 920 640 0 1 {name=l56 lab=VDD}
T {request flop, set on REF rising: master keeper, minimum (p)} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MNF1_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l57 lab=F1_m}
C {lab_pin.sym} 1780 640 0 0 {name=l58 lab=REF}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=F1_mf}
C {lab_pin.sym} 1820 640 0 1 {name=l60 lab=VSS}
T {request flop, set on REF rising: master hold TG, minimum (n)} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPF1_5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=F1_mf}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=refb}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=F1_m}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VDD}
T {request flop, set on REF rising: master hold TG, minimum (p)} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNF1_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l65 lab=F1_s}
C {lab_pin.sym} 880 800 0 0 {name=l66 lab=REF}
C {lab_pin.sym} 920 830 0 1 {name=l67 lab=F1_mb}
C {lab_pin.sym} 920 800 0 1 {name=l68 lab=VSS}
T {request flop, set on REF rising: slave TG, minimum (n)} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPF1_6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l69 lab=F1_mb}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=refb}
C {lab_pin.sym} 1820 830 0 1 {name=l71 lab=F1_s}
C {lab_pin.sym} 1820 800 0 1 {name=l72 lab=VDD}
T {request flop, set on REF rising: slave TG, minimum (p)} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNF1_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=rq}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=F1_s}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {request flop, set on REF rising: slave NOR(s, CLR) n} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNF1_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l77 lab=rq}
C {lab_pin.sym} 880 960 0 0 {name=l78 lab=clrr}
C {lab_pin.sym} 920 990 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 920 960 0 1 {name=l80 lab=VSS}
T {request flop, set on REF rising: CLR forces Q low} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MPF1_7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l81 lab=F1_x2}
C {lab_pin.sym} 1780 960 0 0 {name=l82 lab=F1_s}
C {lab_pin.sym} 1820 990 0 1 {name=l83 lab=rq}
C {lab_pin.sym} 1820 960 0 1 {name=l84 lab=VDD}
T {request flop, set on REF rising: slave NOR p, 2 x min for the series pair} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPF1_8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=clrr}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=F1_x2}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=VDD}
T {request flop, set on REF rising: slave NOR p, CLR leg} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1120 0 0 {name=MNF1_9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=l89 lab=rqb}
C {lab_pin.sym} 880 1120 0 0 {name=l90 lab=rq}
C {lab_pin.sym} 920 1150 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 920 1120 0 1 {name=l92 lab=VSS}
T {request flop, set on REF rising: slave keeper, gives QB (n)} 1020 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=MPF1_9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1780 1120 0 0 {name=l94 lab=rq}
C {lab_pin.sym} 1820 1150 0 1 {name=l95 lab=rqb}
C {lab_pin.sym} 1820 1120 0 1 {name=l96 lab=VDD}
T {request flop, set on REF rising: slave keeper, gives QB (p)} 1920 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNF1_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l97 lab=F1_s}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=refb}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=rqb}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=VSS}
T {request flop, set on REF rising: slave hold TG, minimum (n)} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=MPF1_10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l101 lab=rqb}
C {lab_pin.sym} 880 1280 0 0 {name=l102 lab=REF}
C {lab_pin.sym} 920 1310 0 1 {name=l103 lab=F1_s}
C {lab_pin.sym} 920 1280 0 1 {name=l104 lab=VDD}
T {request flop, set on REF rising: slave hold TG, minimum (p)} 1020 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l105 lab=s}
C {lab_pin.sym} 1780 1280 0 0 {name=l106 lab=F1_s}
C {lab_pin.sym} 1820 1310 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 1280 0 1 {name=l108 lab=VSS}
T {set = NOR2(request slave node, blk): n minimum} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l109 lab=s}
C {lab_pin.sym} -20 1440 0 0 {name=l110 lab=blk}
C {lab_pin.sym} 20 1470 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l112 lab=VSS}
T {set NOR2: blk = RST_RING or CLR blocks the set} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MPS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=l113 lab=xs1}
C {lab_pin.sym} 880 1440 0 0 {name=l114 lab=F1_s}
C {lab_pin.sym} 920 1470 0 1 {name=l115 lab=s}
C {lab_pin.sym} 920 1440 0 1 {name=l116 lab=VDD}
T {set NOR2 p: the slave node falls last, so it sits at the output} 1020 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MPS2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1780 1440 0 0 {name=l118 lab=blk}
C {lab_pin.sym} 1820 1470 0 1 {name=l119 lab=xs1}
C {lab_pin.sym} 1820 1440 0 1 {name=l120 lab=VDD}
T {set NOR2 p: 2 in series, 2 um each for a fast s} 1920 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=blkb}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=RST_RING}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=VSS}
T {blkb = NOR2(RST_RING, CLR): off the REF path, minimum} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l125 lab=blkb}
C {lab_pin.sym} 880 1600 0 0 {name=l126 lab=CLR}
C {lab_pin.sym} 920 1630 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l128 lab=VSS}
T {blkb NOR2 n, minimum} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPS3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l129 lab=xs2}
C {lab_pin.sym} 1780 1600 0 0 {name=l130 lab=RST_RING}
C {lab_pin.sym} 1820 1630 0 1 {name=l131 lab=blkb}
C {lab_pin.sym} 1820 1600 0 1 {name=l132 lab=VDD}
T {blkb NOR2 p: 2 in series} 1920 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPS4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l134 lab=CLR}
C {lab_pin.sym} 20 1790 0 1 {name=l135 lab=xs2}
C {lab_pin.sym} 20 1760 0 1 {name=l136 lab=VDD}
T {blkb NOR2 p} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MNS5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l137 lab=blk}
C {lab_pin.sym} 880 1760 0 0 {name=l138 lab=blkb}
C {lab_pin.sym} 920 1790 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 920 1760 0 1 {name=l140 lab=VSS}
T {blk inverter, minimum} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=MPS5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1780 1760 0 0 {name=l142 lab=blkb}
C {lab_pin.sym} 1820 1790 0 1 {name=l143 lab=blk}
C {lab_pin.sym} 1820 1760 0 1 {name=l144 lab=VDD}
T {blk inverter p: twice n} 1920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNB1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l145 lab=qbl}
C {lab_pin.sym} -20 1920 0 0 {name=l146 lab=s}
C {lab_pin.sym} 20 1950 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=l148 lab=VSS}
T {latch QB = NOR2(s, ql): s pulls qbl down fast into the 8 um INJ driver gate} 120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1890 0 1 {name=l149 lab=qbl}
C {lab_pin.sym} 880 1920 0 0 {name=l150 lab=ql}
C {lab_pin.sym} 920 1950 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 920 1920 0 1 {name=l152 lab=VSS}
T {latch QB: ql holds it low, minimum} 1020 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=MPB1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l153 lab=xb1}
C {lab_pin.sym} 1780 1920 0 0 {name=l154 lab=s}
C {lab_pin.sym} 1820 1950 0 1 {name=l155 lab=qbl}
C {lab_pin.sym} 1820 1920 0 1 {name=l156 lab=VDD}
T {latch QB p: qbl rises to clear INJ, 2 in series} 1920 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPB2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l158 lab=ql}
C {lab_pin.sym} 20 2110 0 1 {name=l159 lab=xb1}
C {lab_pin.sym} 20 2080 0 1 {name=l160 lab=VDD}
T {latch QB p: as MPB1} 120 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MNL1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l161 lab=ql}
C {lab_pin.sym} 880 2080 0 0 {name=l162 lab=RST_RING}
C {lab_pin.sym} 920 2110 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 920 2080 0 1 {name=l164 lab=VSS}
T {latch Q = NOR3(RST_RING, CLR, qbl): RST_RING clears it} 1020 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MNL2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 1 {name=l165 lab=ql}
C {lab_pin.sym} 1780 2080 0 0 {name=l166 lab=CLR}
C {lab_pin.sym} 1820 2110 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1820 2080 0 1 {name=l168 lab=VSS}
T {latch Q: CLR clears it, minimum} 1920 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNL3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l169 lab=ql}
C {lab_pin.sym} -20 2240 0 0 {name=l170 lab=qbl}
C {lab_pin.sym} 20 2270 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=l172 lab=VSS}
T {latch Q: minimum} 120 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2210 0 1 {name=l173 lab=xl1}
C {lab_pin.sym} 880 2240 0 0 {name=l174 lab=qbl}
C {lab_pin.sym} 920 2270 0 1 {name=l175 lab=ql}
C {lab_pin.sym} 920 2240 0 1 {name=l176 lab=VDD}
T {latch Q p: 3 in series, not on the INJ path} 1020 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2240 0 0 {name=MPL2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 1 {name=l177 lab=xl2}
C {lab_pin.sym} 1780 2240 0 0 {name=l178 lab=RST_RING}
C {lab_pin.sym} 1820 2270 0 1 {name=l179 lab=xl1}
C {lab_pin.sym} 1820 2240 0 1 {name=l180 lab=VDD}
T {latch Q p: as MPL1} 1920 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l182 lab=CLR}
C {lab_pin.sym} 20 2430 0 1 {name=l183 lab=xl2}
C {lab_pin.sym} 20 2400 0 1 {name=l184 lab=VDD}
T {latch Q p: as MPL1} 120 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l185 lab=INJ}
C {lab_pin.sym} 880 2400 0 0 {name=l186 lab=qbl}
C {lab_pin.sym} 920 2430 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 920 2400 0 1 {name=l188 lab=VSS}
T {INJ driver n: clears 60 fF, not timed} 1020 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPI L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1780 2400 0 0 {name=l190 lab=qbl}
C {lab_pin.sym} 1820 2430 0 1 {name=l191 lab=INJ}
C {lab_pin.sym} 1820 2400 0 1 {name=l192 lab=VDD}
T {INJ driver p: 30 fF wire + 10 inj_mux legs; 0.10 ns 10-90 %, 19 mV/ps at 50 %} 1920 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2560 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l193 lab=d1}
C {lab_pin.sym} -20 2560 0 0 {name=l194 lab=ql}
C {lab_pin.sym} 20 2590 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 20 2560 0 1 {name=l196 lab=VSS}
T {ack delay 1: minimum (n)} 120 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2530 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 880 2560 0 0 {name=l198 lab=ql}
C {lab_pin.sym} 920 2590 0 1 {name=l199 lab=d1}
C {lab_pin.sym} 920 2560 0 1 {name=l200 lab=VDD}
T {ack delay 1: minimum (p)} 1020 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2560 0 0 {name=MND2 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 1 {name=l201 lab=d2}
C {lab_pin.sym} 1780 2560 0 0 {name=l202 lab=d1}
C {lab_pin.sym} 1820 2590 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1820 2560 0 1 {name=l204 lab=VSS}
T {ack delay 2: L=0.4 stretches ack to about 0.25 ns (n)} 1920 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MPD2 L=0.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l206 lab=d1}
C {lab_pin.sym} 20 2750 0 1 {name=l207 lab=d2}
C {lab_pin.sym} 20 2720 0 1 {name=l208 lab=VDD}
T {ack delay 2: L=0.4 stretches ack to about 0.25 ns (p)} 120 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MND3 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2690 0 1 {name=l209 lab=d3}
C {lab_pin.sym} 880 2720 0 0 {name=l210 lab=d2}
C {lab_pin.sym} 920 2750 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 920 2720 0 1 {name=l212 lab=VSS}
T {ack delay 3: L=0.4 stretches ack to about 0.25 ns (n)} 1020 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2720 0 0 {name=MPD3 L=0.4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2690 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1780 2720 0 0 {name=l214 lab=d2}
C {lab_pin.sym} 1820 2750 0 1 {name=l215 lab=d3}
C {lab_pin.sym} 1820 2720 0 1 {name=l216 lab=VDD}
T {ack delay 3: L=0.4 stretches ack to about 0.25 ns (p)} 1920 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2880 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l217 lab=d4}
C {lab_pin.sym} -20 2880 0 0 {name=l218 lab=d3}
C {lab_pin.sym} 20 2910 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 20 2880 0 1 {name=l220 lab=VSS}
T {ack delay 4: minimum, squares the edge (n)} 120 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MPD4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2850 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 880 2880 0 0 {name=l222 lab=d3}
C {lab_pin.sym} 920 2910 0 1 {name=l223 lab=d4}
C {lab_pin.sym} 920 2880 0 1 {name=l224 lab=VDD}
T {ack delay 4: minimum, squares the edge (p)} 1020 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2880 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 1 {name=l225 lab=ack}
C {lab_pin.sym} 1780 2880 0 0 {name=l226 lab=d1}
C {lab_pin.sym} 1820 2910 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1820 2880 0 1 {name=l228 lab=VSS}
T {ack = NOR2(d1, d4): ql rising, about 3 delays wide} 1920 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3010 0 1 {name=l229 lab=ack}
C {lab_pin.sym} -20 3040 0 0 {name=l230 lab=d4}
C {lab_pin.sym} 20 3070 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 3040 0 1 {name=l232 lab=VSS}
T {ack NOR2 n: ends the pulse} 120 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3040 0 0 {name=MPK1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3010 0 1 {name=l233 lab=xk1}
C {lab_pin.sym} 880 3040 0 0 {name=l234 lab=d1}
C {lab_pin.sym} 920 3070 0 1 {name=l235 lab=ack}
C {lab_pin.sym} 920 3040 0 1 {name=l236 lab=VDD}
T {ack NOR2 p: 2 in series} 1020 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3040 0 0 {name=MPK2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3010 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 1780 3040 0 0 {name=l238 lab=d4}
C {lab_pin.sym} 1820 3070 0 1 {name=l239 lab=xk1}
C {lab_pin.sym} 1820 3040 0 1 {name=l240 lab=VDD}
T {ack NOR2 p} 1920 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MNK3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l241 lab=clrrb}
C {lab_pin.sym} -20 3200 0 0 {name=l242 lab=CLR}
C {lab_pin.sym} 20 3230 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 20 3200 0 1 {name=l244 lab=VSS}
T {clrrb = NOR2(CLR, ack): the request flop's clear} 120 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3200 0 0 {name=MNK4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3170 0 1 {name=l245 lab=clrrb}
C {lab_pin.sym} 880 3200 0 0 {name=l246 lab=ack}
C {lab_pin.sym} 920 3230 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 920 3200 0 1 {name=l248 lab=VSS}
T {clrrb NOR2 n} 1020 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3200 0 0 {name=MPK3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l249 lab=xk2}
C {lab_pin.sym} 1780 3200 0 0 {name=l250 lab=CLR}
C {lab_pin.sym} 1820 3230 0 1 {name=l251 lab=clrrb}
C {lab_pin.sym} 1820 3200 0 1 {name=l252 lab=VDD}
T {clrrb NOR2 p: 2 in series} 1920 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MPK4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} -20 3360 0 0 {name=l254 lab=ack}
C {lab_pin.sym} 20 3390 0 1 {name=l255 lab=xk2}
C {lab_pin.sym} 20 3360 0 1 {name=l256 lab=VDD}
T {clrrb NOR2 p} 120 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3360 0 0 {name=MNK5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3330 0 1 {name=l257 lab=clrr}
C {lab_pin.sym} 880 3360 0 0 {name=l258 lab=clrrb}
C {lab_pin.sym} 920 3390 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 920 3360 0 1 {name=l260 lab=VSS}
T {clrr = not clrrb, minimum (n)} 1020 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3360 0 0 {name=MPK5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3330 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1780 3360 0 0 {name=l262 lab=clrrb}
C {lab_pin.sym} 1820 3390 0 1 {name=l263 lab=clrr}
C {lab_pin.sym} 1820 3360 0 1 {name=l264 lab=VDD}
T {clrr = not clrrb, minimum (p)} 1920 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3520 0 0 {name=MNY1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l265 lab=busy}
C {lab_pin.sym} -20 3520 0 0 {name=l266 lab=qbl}
C {lab_pin.sym} 20 3550 0 1 {name=l267 lab=xy1}
C {lab_pin.sym} 20 3520 0 1 {name=l268 lab=VSS}
T {busy = NAND3(qbl, rstb, rqb) = INJ or RST_RING or pending} 120 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 3520 0 0 {name=MNY2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3490 0 1 {name=l269 lab=xy1}
C {lab_pin.sym} 880 3520 0 0 {name=l270 lab=rstb}
C {lab_pin.sym} 920 3550 0 1 {name=l271 lab=xy2}
C {lab_pin.sym} 920 3520 0 1 {name=l272 lab=VSS}
T {busy NAND3 n: 2 x min, busy falls fast after RST_RING (SLIP setup)} 1020 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3520 0 0 {name=MNY3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3490 0 1 {name=l273 lab=xy2}
C {lab_pin.sym} 1780 3520 0 0 {name=l274 lab=rqb}
C {lab_pin.sym} 1820 3550 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1820 3520 0 1 {name=l276 lab=VSS}
T {busy NAND3 n: 2 x min} 1920 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=MPY1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3650 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} -20 3680 0 0 {name=l278 lab=qbl}
C {lab_pin.sym} 20 3710 0 1 {name=l279 lab=busy}
C {lab_pin.sym} 20 3680 0 1 {name=l280 lab=VDD}
T {busy NAND3 p, minimum} 120 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3680 0 0 {name=MPY2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3650 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 880 3680 0 0 {name=l282 lab=rstb}
C {lab_pin.sym} 920 3710 0 1 {name=l283 lab=busy}
C {lab_pin.sym} 920 3680 0 1 {name=l284 lab=VDD}
T {busy NAND3 p, minimum} 1020 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3680 0 0 {name=MPY3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3650 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 1780 3680 0 0 {name=l286 lab=rqb}
C {lab_pin.sym} 1820 3710 0 1 {name=l287 lab=busy}
C {lab_pin.sym} 1820 3680 0 1 {name=l288 lab=VDD}
T {busy NAND3 p, minimum} 1920 3670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MNF3_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l289 lab=F3_m}
C {lab_pin.sym} -20 3840 0 0 {name=l290 lab=refb}
C {lab_pin.sym} 20 3870 0 1 {name=l291 lab=busy}
C {lab_pin.sym} 20 3840 0 1 {name=l292 lab=VSS}
T {SLIP samples busy on REF rising: master TG, minimum (n)} 120 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3840 0 0 {name=MPF3_1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3810 0 1 {name=l293 lab=busy}
C {lab_pin.sym} 880 3840 0 0 {name=l294 lab=REF}
C {lab_pin.sym} 920 3870 0 1 {name=l295 lab=F3_m}
C {lab_pin.sym} 920 3840 0 1 {name=l296 lab=VDD}
T {SLIP samples busy on REF rising: master TG, minimum (p)} 1020 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3840 0 0 {name=MNF3_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3810 0 1 {name=l297 lab=F3_mb}
C {lab_pin.sym} 1780 3840 0 0 {name=l298 lab=F3_m}
C {lab_pin.sym} 1820 3870 0 1 {name=l299 lab=F3_x1}
C {lab_pin.sym} 1820 3840 0 1 {name=l300 lab=VSS}
T {SLIP samples busy on REF rising: master NAND(m, clrb), minimum} 1920 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNF3_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l301 lab=F3_x1}
C {lab_pin.sym} -20 4000 0 0 {name=l302 lab=clrb}
C {lab_pin.sym} 20 4030 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 20 4000 0 1 {name=l304 lab=VSS}
T {SLIP samples busy on REF rising: master NAND, clrb leg} 120 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4000 0 0 {name=MPF3_2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3970 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 880 4000 0 0 {name=l306 lab=F3_m}
C {lab_pin.sym} 920 4030 0 1 {name=l307 lab=F3_mb}
C {lab_pin.sym} 920 4000 0 1 {name=l308 lab=VDD}
T {SLIP samples busy on REF rising: master NAND p, minimum} 1020 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4000 0 0 {name=MPF3_3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1780 4000 0 0 {name=l310 lab=clrb}
C {lab_pin.sym} 1820 4030 0 1 {name=l311 lab=F3_mb}
C {lab_pin.sym} 1820 4000 0 1 {name=l312 lab=VDD}
T {SLIP samples busy on REF rising: CLR forces mb high} 1920 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MNF3_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l313 lab=F3_mf}
C {lab_pin.sym} -20 4160 0 0 {name=l314 lab=F3_mb}
C {lab_pin.sym} 20 4190 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 20 4160 0 1 {name=l316 lab=VSS}
T {SLIP samples busy on REF rising: master keeper, minimum (n)} 120 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4160 0 0 {name=MPF3_4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4130 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 880 4160 0 0 {name=l318 lab=F3_mb}
C {lab_pin.sym} 920 4190 0 1 {name=l319 lab=F3_mf}
C {lab_pin.sym} 920 4160 0 1 {name=l320 lab=VDD}
T {SLIP samples busy on REF rising: master keeper, minimum (p)} 1020 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4160 0 0 {name=MNF3_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4130 0 1 {name=l321 lab=F3_m}
C {lab_pin.sym} 1780 4160 0 0 {name=l322 lab=REF}
C {lab_pin.sym} 1820 4190 0 1 {name=l323 lab=F3_mf}
C {lab_pin.sym} 1820 4160 0 1 {name=l324 lab=VSS}
T {SLIP samples busy on REF rising: master hold TG, minimum (n)} 1920 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4320 0 0 {name=MPF3_5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l325 lab=F3_mf}
C {lab_pin.sym} -20 4320 0 0 {name=l326 lab=refb}
C {lab_pin.sym} 20 4350 0 1 {name=l327 lab=F3_m}
C {lab_pin.sym} 20 4320 0 1 {name=l328 lab=VDD}
T {SLIP samples busy on REF rising: master hold TG, minimum (p)} 120 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4320 0 0 {name=MNF3_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4290 0 1 {name=l329 lab=F3_s}
C {lab_pin.sym} 880 4320 0 0 {name=l330 lab=REF}
C {lab_pin.sym} 920 4350 0 1 {name=l331 lab=F3_mb}
C {lab_pin.sym} 920 4320 0 1 {name=l332 lab=VSS}
T {SLIP samples busy on REF rising: slave TG, minimum (n)} 1020 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4320 0 0 {name=MPF3_6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4290 0 1 {name=l333 lab=F3_mb}
C {lab_pin.sym} 1780 4320 0 0 {name=l334 lab=refb}
C {lab_pin.sym} 1820 4350 0 1 {name=l335 lab=F3_s}
C {lab_pin.sym} 1820 4320 0 1 {name=l336 lab=VDD}
T {SLIP samples busy on REF rising: slave TG, minimum (p)} 1920 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4480 0 0 {name=MNF3_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4450 0 1 {name=l337 lab=SLIP}
C {lab_pin.sym} -20 4480 0 0 {name=l338 lab=F3_s}
C {lab_pin.sym} 20 4510 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 20 4480 0 1 {name=l340 lab=VSS}
T {SLIP samples busy on REF rising: slave NOR(s, CLR) n} 120 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4480 0 0 {name=MNF3_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4450 0 1 {name=l341 lab=SLIP}
C {lab_pin.sym} 880 4480 0 0 {name=l342 lab=CLR}
C {lab_pin.sym} 920 4510 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 920 4480 0 1 {name=l344 lab=VSS}
T {SLIP samples busy on REF rising: CLR forces Q low} 1020 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4480 0 0 {name=MPF3_7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4450 0 1 {name=l345 lab=F3_x2}
C {lab_pin.sym} 1780 4480 0 0 {name=l346 lab=F3_s}
C {lab_pin.sym} 1820 4510 0 1 {name=l347 lab=SLIP}
C {lab_pin.sym} 1820 4480 0 1 {name=l348 lab=VDD}
T {SLIP samples busy on REF rising: slave NOR p, 2 x min for the series pair} 1920 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4640 0 0 {name=MPF3_8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} -20 4640 0 0 {name=l350 lab=CLR}
C {lab_pin.sym} 20 4670 0 1 {name=l351 lab=F3_x2}
C {lab_pin.sym} 20 4640 0 1 {name=l352 lab=VDD}
T {SLIP samples busy on REF rising: slave NOR p, CLR leg} 120 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4640 0 0 {name=MNF3_9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4610 0 1 {name=l353 lab=slipb}
C {lab_pin.sym} 880 4640 0 0 {name=l354 lab=SLIP}
C {lab_pin.sym} 920 4670 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 920 4640 0 1 {name=l356 lab=VSS}
T {SLIP samples busy on REF rising: slave keeper, gives QB (n)} 1020 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4640 0 0 {name=MPF3_9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4610 0 1 {name=l357 lab=VDD}
C {lab_pin.sym} 1780 4640 0 0 {name=l358 lab=SLIP}
C {lab_pin.sym} 1820 4670 0 1 {name=l359 lab=slipb}
C {lab_pin.sym} 1820 4640 0 1 {name=l360 lab=VDD}
T {SLIP samples busy on REF rising: slave keeper, gives QB (p)} 1920 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=MNF3_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l361 lab=F3_s}
C {lab_pin.sym} -20 4800 0 0 {name=l362 lab=refb}
C {lab_pin.sym} 20 4830 0 1 {name=l363 lab=slipb}
C {lab_pin.sym} 20 4800 0 1 {name=l364 lab=VSS}
T {SLIP samples busy on REF rising: slave hold TG, minimum (n)} 120 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4800 0 0 {name=MPF3_10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4770 0 1 {name=l365 lab=slipb}
C {lab_pin.sym} 880 4800 0 0 {name=l366 lab=REF}
C {lab_pin.sym} 920 4830 0 1 {name=l367 lab=F3_s}
C {lab_pin.sym} 920 4800 0 1 {name=l368 lab=VDD}
T {SLIP samples busy on REF rising: slave hold TG, minimum (p)} 1020 4790 0 0 0.2 0.2 {}
