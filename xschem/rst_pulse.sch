v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_pulse: x = NAND3(PH, doneb, not PHD) is low for one half_cell delay from PH rising: HC = not x feeds the half_cell, PHD (its output) ends the pulse, and done holds x high until PH falls, so the half_cell re-arms at once. P = not x or CLR in two gates from PH; PB its complement.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PHD}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=CLR}
C {opin.sym} -400 -240 0 0 {name=p4 lab=HC}
C {opin.sym} -400 -220 0 0 {name=p5 lab=P}
C {opin.sym} -400 -200 0 0 {name=p6 lab=PB}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clrb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLR}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CLR inverter, minimum: static signal} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=CLR}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=clrb}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {CLR inverter, minimum: static signal} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=phdb}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=PHD}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {PHD inverter: drives the 3 um end pfet of x; its delay adds to the width} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=PHD}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=phdb}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {PHD inverter p: twice n} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=doneb}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=PH}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=n0}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {doneb = not((PHD or done) and PH): PH low clears done; 2 x min in series} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=n0}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=PHD}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VSS}
T {OAI: PHD rising sets done; 2 x min in series} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=n0}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=done}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=VSS}
T {OAI: done holds itself while PH is high} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l30 lab=PH}
C {lab_pin.sym} 920 350 0 1 {name=l31 lab=doneb}
C {lab_pin.sym} 920 320 0 1 {name=l32 lab=VDD}
T {OAI p: PH low forces doneb high} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 320 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l33 lab=p0}
C {lab_pin.sym} 1780 320 0 0 {name=l34 lab=PHD}
C {lab_pin.sym} 1820 350 0 1 {name=l35 lab=doneb}
C {lab_pin.sym} 1820 320 0 1 {name=l36 lab=VDD}
T {OAI p: series pair, 2 x min} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l38 lab=done}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=p0}
C {lab_pin.sym} 20 480 0 1 {name=l40 lab=VDD}
T {OAI p: series pair, 2 x min} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=done}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=doneb}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VSS}
T {done inverter, minimum: one OAI input} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=doneb}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=done}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VDD}
T {done inverter, minimum} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN7 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=x}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=PH}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=n1}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {x = NAND3(PH, doneb, phdb): PH on top, it arrives last; 3 in series} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 640 0 0 {name=MN8 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 880 640 0 0 {name=l54 lab=doneb}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=n2}
C {lab_pin.sym} 920 640 0 1 {name=l56 lab=VSS}
T {NAND3 series n: x falls 60 ps after PH into 20 fF} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MN9 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 1780 640 0 0 {name=l58 lab=phdb}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 640 0 1 {name=l60 lab=VSS}
T {NAND3 series n: as MN8} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=PH}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=x}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VDD}
T {NAND3 p: small, so PH sees about 6 fF in all} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l66 lab=doneb}
C {lab_pin.sym} 920 830 0 1 {name=l67 lab=x}
C {lab_pin.sym} 920 800 0 1 {name=l68 lab=VDD}
T {NAND3 p: keeps x high after the pulse while PH is high} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MP9 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=phdb}
C {lab_pin.sym} 1820 830 0 1 {name=l71 lab=x}
C {lab_pin.sym} 1820 800 0 1 {name=l72 lab=VDD}
T {NAND3 p: ends the pulse one inverter after PHD rises; 3 um lifts x (20 fF) in 50 ps} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=HC}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=x}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {HC inverter: drives one half_cell input (n W=1 + p W=1)} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l78 lab=x}
C {lab_pin.sym} 920 990 0 1 {name=l79 lab=HC}
C {lab_pin.sym} 920 960 0 1 {name=l80 lab=VDD}
T {HC inverter p: twice n} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MN11 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l81 lab=P}
C {lab_pin.sym} 1780 960 0 0 {name=l82 lab=x}
C {lab_pin.sym} 1820 990 0 1 {name=l83 lab=n3}
C {lab_pin.sym} 1820 960 0 1 {name=l84 lab=VSS}
T {P = NAND2(x, clrb): drives 30 reset nfets W=1 + 10 latch TGs + 30 fF; 2 in series} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=n3}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=clrb}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=VSS}
T {P NAND series n: as MN11} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1120 0 0 {name=MP11 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 880 1120 0 0 {name=l90 lab=x}
C {lab_pin.sym} 920 1150 0 1 {name=l91 lab=P}
C {lab_pin.sym} 920 1120 0 1 {name=l92 lab=VDD}
T {P NAND p: starts the pulse, P rises in two gates from PH} 1020 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=MP12 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1780 1120 0 0 {name=l94 lab=clrb}
C {lab_pin.sym} 1820 1150 0 1 {name=l95 lab=P}
C {lab_pin.sym} 1820 1120 0 1 {name=l96 lab=VDD}
T {P NAND p: CLR forces P high} 1920 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN13 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l97 lab=xb}
C {lab_pin.sym} -20 1280 0 0 {name=l98 lab=x}
C {lab_pin.sym} 20 1310 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1280 0 1 {name=l100 lab=VSS}
T {xb inverter: drives the PB NOR gate (3 + 12 um)} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1280 0 0 {name=MP13 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 880 1280 0 0 {name=l102 lab=x}
C {lab_pin.sym} 920 1310 0 1 {name=l103 lab=xb}
C {lab_pin.sym} 920 1280 0 1 {name=l104 lab=VDD}
T {xb inverter p: twice n} 1020 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=MN14 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l105 lab=PB}
C {lab_pin.sym} 1780 1280 0 0 {name=l106 lab=xb}
C {lab_pin.sym} 1820 1310 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1820 1280 0 1 {name=l108 lab=VSS}
T {PB = NOR2(xb, CLR): 30 reset pfets W=2 + 10 latch TGs + 30 fF} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MN15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l109 lab=PB}
C {lab_pin.sym} -20 1440 0 0 {name=l110 lab=CLR}
C {lab_pin.sym} 20 1470 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l112 lab=VSS}
T {PB NOR n: CLR holds PB low (static)} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MP14 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=l113 lab=p1}
C {lab_pin.sym} 880 1440 0 0 {name=l114 lab=xb}
C {lab_pin.sym} 920 1470 0 1 {name=l115 lab=PB}
C {lab_pin.sym} 920 1440 0 1 {name=l116 lab=VDD}
T {PB NOR p: ends the pulse; 2 in series, 6 um each} 1020 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MP15 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1780 1440 0 0 {name=l118 lab=CLR}
C {lab_pin.sym} 1820 1470 0 1 {name=l119 lab=p1}
C {lab_pin.sym} 1820 1440 0 1 {name=l120 lab=VDD}
T {PB NOR p: series pair, as MP14} 1920 1430 0 0 0.2 0.2 {}
