v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: bang-bang phase detector. PH9 rising sets latch A (edge: arm node YA recharges only while PH9 is low), PH5 or CLR clears it. PH1 sets latch B, an identical copy (the matched delay, same load on PH1 and PH9), whose Q clocks a StrongARM reading latch A's Q/QB. An SR latch holds the decision: EARLY = 1 when PH9 came before PH1. CLR clears both latches and holds EARLY at 0.} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH9}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PH1}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=PH5}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=CLR}
C {opin.sym} -400 -220 0 0 {name=p5 lab=EARLY}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPC1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH5}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=rc1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPC1 W=1.0 L=0.15: clear NOR pfet (PH5): the clear is not timed (2 td before PH9)} 70 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPC2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=rc1}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=CLR}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=RB}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=VDD}
T {MPC2 W=1.0 L=0.15: clear NOR series pfet: 1.0 so RB rises in < 100 ps} 770 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l9 lab=RB}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=PH5}
C {lab_pin.sym} 1420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l12 lab=VSS}
T {MNC1 W=0.42 L=0.15: clear NOR: PH5 pulls RB low, min size (PH5 load)} 1470 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=RB}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=CLR}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VSS}
T {MNC2 W=0.42 L=0.15: clear NOR: CLR pulls RB low, min size} 2170 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MPC3 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 20 280 0 1 {name=l19 lab=CL}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=VDD}
T {MPC3 W=1.0 L=0.15: CL = not RB: drives the two arm pulldowns} 70 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MNC3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l21 lab=CL}
C {lab_pin.sym} 680 250 0 0 {name=l22 lab=RB}
C {lab_pin.sym} 720 280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 250 0 1 {name=l24 lab=VSS}
T {MNC3 W=0.42 L=0.15: CL inverter nfet, min size} 770 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MP91 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1380 250 0 0 {name=l26 lab=PH9}
C {lab_pin.sym} 1420 280 0 1 {name=l27 lab=y91}
C {lab_pin.sym} 1420 250 0 1 {name=l28 lab=VDD}
T {MP91 W=0.42 L=0.15: arm: Y9 recharges only with PH9 low (edge set), min size} 1470 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=MP92 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 220 0 1 {name=l29 lab=y91}
C {lab_pin.sym} 2080 250 0 0 {name=l30 lab=CL}
C {lab_pin.sym} 2120 280 0 1 {name=l31 lab=Y9}
C {lab_pin.sym} 2120 250 0 1 {name=l32 lab=VDD}
T {MP92 W=0.42 L=0.15: arm: off during clear, min size} 2170 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN91 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 lab=Y9}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=CL}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VSS}
T {MN91 W=0.42 L=0.15: arm: clear disarms, min size} 70 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=MP93 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l38 lab=PH9}
C {lab_pin.sym} 720 530 0 1 {name=l39 lab=SB9}
C {lab_pin.sym} 720 500 0 1 {name=l40 lab=VDD}
T {MP93 W=1.0 L=0.15: set NAND pfet: restores SB9 when PH9 falls, not timed} 770 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MP94 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1380 500 0 0 {name=l42 lab=Y9}
C {lab_pin.sym} 1420 530 0 1 {name=l43 lab=SB9}
C {lab_pin.sym} 1420 500 0 1 {name=l44 lab=VDD}
T {MP94 W=1.0 L=0.15: set NAND pfet: restores SB on clear} 1470 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=MN93 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l45 lab=SB9}
C {lab_pin.sym} 2080 500 0 0 {name=l46 lab=PH9}
C {lab_pin.sym} 2120 530 0 1 {name=l47 lab=s91}
C {lab_pin.sym} 2120 500 0 1 {name=l48 lab=VSS}
T {MN93 W=4.0 L=0.15: set NAND, PH9 on top (arrives last): W=4 for low Vt mismatch on the timing edge} 2170 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MN94 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l49 lab=s91}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=Y9}
C {lab_pin.sym} 20 780 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l52 lab=VSS}
T {MN94 W=4.0 L=0.15: set NAND, arm below: static high, W=4 as its pair} 70 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=MP95 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 720 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 680 750 0 0 {name=l54 lab=SB9}
C {lab_pin.sym} 720 780 0 1 {name=l55 lab=Q9}
C {lab_pin.sym} 720 750 0 1 {name=l56 lab=VDD}
T {MP95 W=2.0 L=0.15: Q9 = NAND(SB,QN9): the timed pull-up, W=2 for a ~50 ps rise} 770 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 750 0 0 {name=MP96 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 720 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 750 0 0 {name=l58 lab=QN9}
C {lab_pin.sym} 1420 780 0 1 {name=l59 lab=Q9}
C {lab_pin.sym} 1420 750 0 1 {name=l60 lab=VDD}
T {MP96 W=1.0 L=0.15: latch feedback pfet, not timed} 1470 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MN95 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 1 {name=l61 lab=Q9}
C {lab_pin.sym} 2080 750 0 0 {name=l62 lab=SB9}
C {lab_pin.sym} 2120 780 0 1 {name=l63 lab=q91}
C {lab_pin.sym} 2120 750 0 1 {name=l64 lab=VSS}
T {MN95 W=1.0 L=0.15: latch pulldown (clear path), not timed} 2170 740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN96 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=q91}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=QN9}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VSS}
T {MN96 W=1.0 L=0.15: latch pulldown, not timed} 70 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MP97 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 680 1000 0 0 {name=l70 lab=RB}
C {lab_pin.sym} 720 1030 0 1 {name=l71 lab=QN9}
C {lab_pin.sym} 720 1000 0 1 {name=l72 lab=VDD}
T {MP97 W=1.0 L=0.15: QN9 = NAND(RB,Q9): clear pull-up, not timed} 770 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MP98 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l74 lab=Q9}
C {lab_pin.sym} 1420 1030 0 1 {name=l75 lab=QN9}
C {lab_pin.sym} 1420 1000 0 1 {name=l76 lab=VDD}
T {MP98 W=1.0 L=0.15: latch feedback pfet} 1470 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MN97 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l77 lab=QN9}
C {lab_pin.sym} 2080 1000 0 0 {name=l78 lab=Q9}
C {lab_pin.sym} 2120 1030 0 1 {name=l79 lab=b91}
C {lab_pin.sym} 2120 1000 0 1 {name=l80 lab=VSS}
T {MN97 W=2.0 L=0.15: QN9 falls on Q9: timed pulldown, W=2 matches MP5's speed} 2170 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=MN98 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l81 lab=b91}
C {lab_pin.sym} -20 1250 0 0 {name=l82 lab=RB}
C {lab_pin.sym} 20 1280 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l84 lab=VSS}
T {MN98 W=2.0 L=0.15: series with MN7, static on, W=2} 70 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1250 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 680 1250 0 0 {name=l86 lab=PH1}
C {lab_pin.sym} 720 1280 0 1 {name=l87 lab=y11}
C {lab_pin.sym} 720 1250 0 1 {name=l88 lab=VDD}
T {MP11 W=0.42 L=0.15: arm: Y1 recharges only with PH1 low (edge set), min size} 770 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1250 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 1 {name=l89 lab=y11}
C {lab_pin.sym} 1380 1250 0 0 {name=l90 lab=CL}
C {lab_pin.sym} 1420 1280 0 1 {name=l91 lab=Y1}
C {lab_pin.sym} 1420 1250 0 1 {name=l92 lab=VDD}
T {MP12 W=0.42 L=0.15: arm: off during clear, min size} 1470 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1250 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1220 0 1 {name=l93 lab=Y1}
C {lab_pin.sym} 2080 1250 0 0 {name=l94 lab=CL}
C {lab_pin.sym} 2120 1280 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 1250 0 1 {name=l96 lab=VSS}
T {MN11 W=0.42 L=0.15: arm: clear disarms, min size} 2170 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP13 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=PH1}
C {lab_pin.sym} 20 1530 0 1 {name=l99 lab=SB1}
C {lab_pin.sym} 20 1500 0 1 {name=l100 lab=VDD}
T {MP13 W=1.0 L=0.15: set NAND pfet: restores SB1 when PH1 falls, not timed} 70 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1500 0 0 {name=MP14 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 680 1500 0 0 {name=l102 lab=Y1}
C {lab_pin.sym} 720 1530 0 1 {name=l103 lab=SB1}
C {lab_pin.sym} 720 1500 0 1 {name=l104 lab=VDD}
T {MP14 W=1.0 L=0.15: set NAND pfet: restores SB on clear} 770 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MN13 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l105 lab=SB1}
C {lab_pin.sym} 1380 1500 0 0 {name=l106 lab=PH1}
C {lab_pin.sym} 1420 1530 0 1 {name=l107 lab=s11}
C {lab_pin.sym} 1420 1500 0 1 {name=l108 lab=VSS}
T {MN13 W=4.0 L=0.15: set NAND, PH1 on top (arrives last): W=4 for low Vt mismatch on the timing edge} 1470 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=MN14 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l109 lab=s11}
C {lab_pin.sym} 2080 1500 0 0 {name=l110 lab=Y1}
C {lab_pin.sym} 2120 1530 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 1500 0 1 {name=l112 lab=VSS}
T {MN14 W=4.0 L=0.15: set NAND, arm below: static high, W=4 as its pair} 2170 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1750 0 0 {name=MP15 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l114 lab=SB1}
C {lab_pin.sym} 20 1780 0 1 {name=l115 lab=Q1}
C {lab_pin.sym} 20 1750 0 1 {name=l116 lab=VDD}
T {MP15 W=2.0 L=0.15: Q1 = NAND(SB,QN1): the timed pull-up, W=2 for a ~50 ps rise} 70 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1750 0 0 {name=MP16 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1720 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 680 1750 0 0 {name=l118 lab=QN1}
C {lab_pin.sym} 720 1780 0 1 {name=l119 lab=Q1}
C {lab_pin.sym} 720 1750 0 1 {name=l120 lab=VDD}
T {MP16 W=1.0 L=0.15: latch feedback pfet, not timed} 770 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=MN15 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1720 0 1 {name=l121 lab=Q1}
C {lab_pin.sym} 1380 1750 0 0 {name=l122 lab=SB1}
C {lab_pin.sym} 1420 1780 0 1 {name=l123 lab=q11}
C {lab_pin.sym} 1420 1750 0 1 {name=l124 lab=VSS}
T {MN15 W=1.0 L=0.15: latch pulldown (clear path), not timed} 1470 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1750 0 0 {name=MN16 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1720 0 1 {name=l125 lab=q11}
C {lab_pin.sym} 2080 1750 0 0 {name=l126 lab=QN1}
C {lab_pin.sym} 2120 1780 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1750 0 1 {name=l128 lab=VSS}
T {MN16 W=1.0 L=0.15: latch pulldown, not timed} 2170 1740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP17 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l130 lab=RB}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=QN1}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VDD}
T {MP17 W=1.0 L=0.15: QN1 = NAND(RB,Q1): clear pull-up, not timed} 70 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2000 0 0 {name=MP18 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 680 2000 0 0 {name=l134 lab=Q1}
C {lab_pin.sym} 720 2030 0 1 {name=l135 lab=QN1}
C {lab_pin.sym} 720 2000 0 1 {name=l136 lab=VDD}
T {MP18 W=1.0 L=0.15: latch feedback pfet} 770 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2000 0 0 {name=MN17 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 1 {name=l137 lab=QN1}
C {lab_pin.sym} 1380 2000 0 0 {name=l138 lab=Q1}
C {lab_pin.sym} 1420 2030 0 1 {name=l139 lab=b11}
C {lab_pin.sym} 1420 2000 0 1 {name=l140 lab=VSS}
T {MN17 W=2.0 L=0.15: QN1 falls on Q1: timed pulldown, W=2 matches MP5's speed} 1470 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MN18 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l141 lab=b11}
C {lab_pin.sym} 2080 2000 0 0 {name=l142 lab=RB}
C {lab_pin.sym} 2120 2030 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l144 lab=VSS}
T {MN18 W=2.0 L=0.15: series with MN7, static on, W=2} 2170 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2250 0 0 {name=MPK L=0.15 W=4.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l146 lab=SB1}
C {lab_pin.sym} 20 2280 0 1 {name=l147 lab=CK}
C {lab_pin.sym} 20 2250 0 1 {name=l148 lab=VDD}
T {MPK W=4.7 L=0.15: SA clock driver: W=4.7 trims the offset to 0 (4: -2.2 ps, 5: +0.9 ps, run bbpd)} 70 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2250 0 0 {name=MNK L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2220 0 1 {name=l149 lab=CK}
C {lab_pin.sym} 680 2250 0 0 {name=l150 lab=SB1}
C {lab_pin.sym} 720 2280 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 720 2250 0 1 {name=l152 lab=VSS}
T {MNK W=1.0 L=0.15: SA clock driver nfet: CK falls at the clear, not timed} 770 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2250 0 0 {name=MPKD L=0.15 W=4.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2220 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1380 2250 0 0 {name=l154 lab=SB9}
C {lab_pin.sym} 1420 2280 0 1 {name=l155 lab=ckd}
C {lab_pin.sym} 1420 2250 0 1 {name=l156 lab=VDD}
T {MPKD W=4.7 L=0.15: dummy of MPK on SB9: SB9 and SB1 see the same load} 1470 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2250 0 0 {name=MNKD L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2220 0 1 {name=l157 lab=ckd}
C {lab_pin.sym} 2080 2250 0 0 {name=l158 lab=SB9}
C {lab_pin.sym} 2120 2280 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2120 2250 0 1 {name=l160 lab=VSS}
T {MNKD W=1.0 L=0.15: dummy of MNK on SB9} 2170 2240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MNT L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l161 lab=tail}
C {lab_pin.sym} -20 2500 0 0 {name=l162 lab=CK}
C {lab_pin.sym} 20 2530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l164 lab=VSS}
T {MNT W=2.0 L=0.15: SA tail: W=2 resolves 20 ps in ~300 ps} 70 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2500 0 0 {name=MNIP L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2470 0 1 {name=l165 lab=xp}
C {lab_pin.sym} 680 2500 0 0 {name=l166 lab=Q9}
C {lab_pin.sym} 720 2530 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 720 2500 0 1 {name=l168 lab=VSS}
T {MNIP W=2.0 L=0.15: SA input (Q9): W=2, its Vt offset is < 1 ps against the Q9/QN9 slew} 770 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2500 0 0 {name=MNIN L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l169 lab=xn}
C {lab_pin.sym} 1380 2500 0 0 {name=l170 lab=QN9}
C {lab_pin.sym} 1420 2530 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 1420 2500 0 1 {name=l172 lab=VSS}
T {MNIN W=2.0 L=0.15: SA input (QN9): as MNIP} 1470 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2500 0 0 {name=MNXP L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 1 {name=l173 lab=OP}
C {lab_pin.sym} 2080 2500 0 0 {name=l174 lab=ON}
C {lab_pin.sym} 2120 2530 0 1 {name=l175 lab=xp}
C {lab_pin.sym} 2120 2500 0 1 {name=l176 lab=VSS}
T {MNXP W=1.0 L=0.15: SA regenerative nfet: W=1, half the input pair} 2170 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=MNXN L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2720 0 1 {name=l177 lab=ON}
C {lab_pin.sym} -20 2750 0 0 {name=l178 lab=OP}
C {lab_pin.sym} 20 2780 0 1 {name=l179 lab=xn}
C {lab_pin.sym} 20 2750 0 1 {name=l180 lab=VSS}
T {MNXN W=1.0 L=0.15: SA regenerative nfet: W=1, half the input pair} 70 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2750 0 0 {name=MPXP L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2720 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 680 2750 0 0 {name=l182 lab=ON}
C {lab_pin.sym} 720 2780 0 1 {name=l183 lab=OP}
C {lab_pin.sym} 720 2750 0 1 {name=l184 lab=VDD}
T {MPXP W=1.0 L=0.15: SA regenerative pfet: W=1, holds OP/ON for 4 td} 770 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2750 0 0 {name=MPXN L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2720 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1380 2750 0 0 {name=l186 lab=OP}
C {lab_pin.sym} 1420 2780 0 1 {name=l187 lab=ON}
C {lab_pin.sym} 1420 2750 0 1 {name=l188 lab=VDD}
T {MPXN W=1.0 L=0.15: SA regenerative pfet: W=1, holds OP/ON for 4 td} 1470 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2750 0 0 {name=MPP1 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2720 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 2080 2750 0 0 {name=l190 lab=CK}
C {lab_pin.sym} 2120 2780 0 1 {name=l191 lab=OP}
C {lab_pin.sym} 2120 2750 0 1 {name=l192 lab=VDD}
T {MPP1 W=0.5 L=0.15: SA precharge OP: 4 td to precharge, small so CK load stays low} 2170 2740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MPP2 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l194 lab=CK}
C {lab_pin.sym} 20 3030 0 1 {name=l195 lab=ON}
C {lab_pin.sym} 20 3000 0 1 {name=l196 lab=VDD}
T {MPP2 W=0.5 L=0.15: SA precharge ON} 70 2990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3000 0 0 {name=MPP3 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2970 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 680 3000 0 0 {name=l198 lab=CK}
C {lab_pin.sym} 720 3030 0 1 {name=l199 lab=xp}
C {lab_pin.sym} 720 3000 0 1 {name=l200 lab=VDD}
T {MPP3 W=0.5 L=0.15: SA precharge xp: no memory between decisions} 770 2990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3000 0 0 {name=MPP4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1380 3000 0 0 {name=l202 lab=CK}
C {lab_pin.sym} 1420 3030 0 1 {name=l203 lab=xn}
C {lab_pin.sym} 1420 3000 0 1 {name=l204 lab=VDD}
T {MPP4 W=0.5 L=0.15: SA precharge xn} 1470 2990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3000 0 0 {name=MPE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2080 3000 0 0 {name=l206 lab=OP}
C {lab_pin.sym} 2120 3030 0 1 {name=l207 lab=E}
C {lab_pin.sym} 2120 3000 0 1 {name=l208 lab=VDD}
T {MPE W=0.84 L=0.15: E = NOT OP: the same load on OP whatever EARLY holds} 2170 2990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3250 0 0 {name=MNE L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3220 0 1 {name=l209 lab=E}
C {lab_pin.sym} -20 3250 0 0 {name=l210 lab=OP}
C {lab_pin.sym} 20 3280 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 20 3250 0 1 {name=l212 lab=VSS}
T {MNE W=0.42 L=0.15: OP buffer nfet} 70 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3250 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3220 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 680 3250 0 0 {name=l214 lab=ON}
C {lab_pin.sym} 720 3280 0 1 {name=l215 lab=L}
C {lab_pin.sym} 720 3250 0 1 {name=l216 lab=VDD}
T {MPL W=0.84 L=0.15: L = NOT ON: as MPE} 770 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3250 0 0 {name=MNL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3220 0 1 {name=l217 lab=L}
C {lab_pin.sym} 1380 3250 0 0 {name=l218 lab=ON}
C {lab_pin.sym} 1420 3280 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1420 3250 0 1 {name=l220 lab=VSS}
T {MNL W=0.42 L=0.15: ON buffer nfet} 1470 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3250 0 0 {name=MPO1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3220 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 2080 3250 0 0 {name=l222 lab=E}
C {lab_pin.sym} 2120 3280 0 1 {name=l223 lab=o1}
C {lab_pin.sym} 2120 3250 0 1 {name=l224 lab=VDD}
T {MPO1 W=1.0 L=0.15: EARLYB NOR2 pfet} 2170 3240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3500 0 0 {name=MPO2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3470 0 1 {name=l225 lab=o1}
C {lab_pin.sym} -20 3500 0 0 {name=l226 lab=EARLY}
C {lab_pin.sym} 20 3530 0 1 {name=l227 lab=EARLYB}
C {lab_pin.sym} 20 3500 0 1 {name=l228 lab=VDD}
T {MPO2 W=1.0 L=0.15: EARLYB NOR2 pfet} 70 3490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3500 0 0 {name=MNO1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3470 0 1 {name=l229 lab=EARLYB}
C {lab_pin.sym} 680 3500 0 0 {name=l230 lab=E}
C {lab_pin.sym} 720 3530 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 720 3500 0 1 {name=l232 lab=VSS}
T {MNO1 W=0.84 L=0.15: E resets EARLYB: sets EARLY} 770 3490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3500 0 0 {name=MNO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3470 0 1 {name=l233 lab=EARLYB}
C {lab_pin.sym} 1380 3500 0 0 {name=l234 lab=EARLY}
C {lab_pin.sym} 1420 3530 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1420 3500 0 1 {name=l236 lab=VSS}
T {MNO2 W=0.42 L=0.15: hold: min size, keeps the state only} 1470 3490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3500 0 0 {name=MPO3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2080 3500 0 0 {name=l238 lab=CLR}
C {lab_pin.sym} 2120 3530 0 1 {name=l239 lab=o2}
C {lab_pin.sym} 2120 3500 0 1 {name=l240 lab=VDD}
T {MPO3 W=1.5 L=0.15: EARLY NOR3 pfet: 1.5, three in series} 2170 3490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3750 0 0 {name=MPO4 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3720 0 1 {name=l241 lab=o2}
C {lab_pin.sym} -20 3750 0 0 {name=l242 lab=L}
C {lab_pin.sym} 20 3780 0 1 {name=l243 lab=o3}
C {lab_pin.sym} 20 3750 0 1 {name=l244 lab=VDD}
T {MPO4 W=1.5 L=0.15: EARLY NOR3 pfet} 70 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 3750 0 0 {name=MPO5 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 3720 0 1 {name=l245 lab=o3}
C {lab_pin.sym} 680 3750 0 0 {name=l246 lab=EARLYB}
C {lab_pin.sym} 720 3780 0 1 {name=l247 lab=EARLY}
C {lab_pin.sym} 720 3750 0 1 {name=l248 lab=VDD}
T {MPO5 W=1.5 L=0.15: EARLY NOR3 pfet} 770 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 3750 0 0 {name=MNO3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 3720 0 1 {name=l249 lab=EARLY}
C {lab_pin.sym} 1380 3750 0 0 {name=l250 lab=L}
C {lab_pin.sym} 1420 3780 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1420 3750 0 1 {name=l252 lab=VSS}
T {MNO3 W=0.84 L=0.15: L resets EARLY} 1470 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3750 0 0 {name=MNO4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3720 0 1 {name=l253 lab=EARLY}
C {lab_pin.sym} 2080 3750 0 0 {name=l254 lab=EARLYB}
C {lab_pin.sym} 2120 3780 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2120 3750 0 1 {name=l256 lab=VSS}
T {MNO4 W=0.42 L=0.15: hold: min size, keeps the state only} 2170 3740 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNO5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l257 lab=EARLY}
C {lab_pin.sym} -20 4000 0 0 {name=l258 lab=CLR}
C {lab_pin.sym} 20 4030 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 20 4000 0 1 {name=l260 lab=VSS}
T {MNO5 W=0.42 L=0.15: CLR holds EARLY at 0} 70 3990 0 0 0.15 0.15 {}
