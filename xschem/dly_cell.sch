v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dly_cell: one-shot starved rotor cell. RSTB precharges X; A discharges X at the starve current I through X - M13 - M2 - M17 - N - starve; three inverters restore the edge (Y rises td after A). Y rises only; RST clears it. The starve nfet carries I at all times (DR-34): while the cell is not discharging X (A low, Y risen, or reset) the idle leg M21 carries it from VDD, so the starve drain N never leaves saturation and the starve gate's channel charge (7.5 fC at 40 uA between a drain at 0 V and a saturated one) is never moved into VBN; the reset adds no current to it (DR-17). In reset the discharge path is cut on both sides of the input switch (M13; M17 by EN) and the nodes between are held at VSS (M16, M19), so every cell leaves the reset in the same state (DR-4); XB and YB are forced at once, so Y falls within 0.1 ns. Cost: I from VDD in every cell, fired or not.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset: charges X alone (input path cut); W=8 puts X within 50 mV of VDD 0.11 ns after RST at tt (0.13 ss_hot, 0.10 ff_cold) and within 2 mV after 0.18 ns (0.21 ss_hot, 0.15 ff_cold): inside RST_RING (0.3-0.5 ns at ss_hot) and BRST (0.7 ns)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input switch: W=2 (range change: the stack's drop at 1.71 V put the starve nfet in triode); triode; with the NAND's M26, M28 the gates on A (the rotor's dummy loads copy them)} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=N}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {starve: the idac diode's exact size, so it carries I; L=2 for sigma(td)/td (DR-10)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {X capacitor: nfet gate, inverted over the whole 1.8->0.9 V swing (flat C, Vt spread off the path); minimum W at L=2 (was 1.37): X no longer shares charge with a starve drain at 0 V when A rises (N rests near 0.7 V), so the cell needs less C for the range change's td (1.61 ns at 40 uA, 1.18 ns at 61 uA, tt)} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {keeper: weak (L=1), finishes X to 0 after Y rises, so a falling input keeps the edge; off at once in reset (Y forced low)} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {restore 1 p: 4 um2 input area (DR-12); L=0.5 W=8 (range change: at L=1 this stage held 0.73 ns of the 1.556 ns td at 61 uA). Not low-Vt: pfet_01v8_lvt put the trip near 0.9 V and kept N above 0.53 V at the handover, but its Vt spread took sigma(td)/td to 0.96 % (0.89 % at W=8 L=1), against 0.60 % with this device (DR-10)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {restore 1 n: 1 um2 input area (DR-12); L=0.5 W=2, p/n 4:1 puts the trip point near VDD/2} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {restore 2 p: minimum: YB rises only in reset, where M15 lifts it; a weak p puts stage 2's trip low, so YB falls early} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=YS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {restore 2 n: NAND with M14; W=4 (was 1), with M8 minimum, so YB falls early and the idle leg (G from YB) takes the current sooner (DR-34)} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M10 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {output p: ~1 mA into ~45 fF tap load, Y slews >= 10 mV/ps (DR-12); one stage alone gave 3 mV/ps; W=5 (was 4) for the heavier next-cell input (M2, M26, M28): 9.2 mV/ps at ss_hot with 4, 11.6 with 5} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=Y}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {output n: pulls Y low with M12 once YB is forced high in reset} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=Y}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {reset of Y: W=3 with M11 takes the 45 fF tap below 10 % VDD 0.10 ns after RST at tt, 0.12 ns at ss_hot (W=1 against the on output pfet needed the whole chain)} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VSS}
T {upper cut: X off the input path in reset, so M1 charges X alone; W=2 as the input switch (range change)} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=YS}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
T {NAND series n: opens stage 2's pull-down in reset, so M15 lifts YB without a fight; at VSS side, so YS is at 0 before XB rises; W=4 with M9} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VDD}
T {NAND pull-up: forces YB high at once in reset, turning the output pfet off; W=2 (W=1 left Y at 10 % after 0.107 ns)} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=D1}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VSS}
T {clear D1: minimum; every cell, fired or not, leaves the reset with D1 at 0, so X shares the same charge with it (history-free X, DR-4)} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=D2}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=N}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
T {lower cut, gate EN = NOR(RST, Y): the stack off N in reset and once Y has risen, so the idle leg holds N and nothing feeds X from it; A falling in reset does not reach N (DR-17); W=2 as the switches (range change); N is driven (I flows in every state), so the old dummy on N is gone} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=D2}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VSS}
T {clear D2: minimum; takes M2's charge when A falls in reset to VSS, not into N, and leaves D2 at 0 so nothing is dumped into N when M17 closes} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=XB}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VSS}
T {XB clear: XB falls at once, not late through the L=1 restore nfet, whose slow edge pulled X 4 mV down through M6/M7 near the end of the reset} 60 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=l82 lab=G}
C {lab_pin.sym} 20 4030 0 1 {name=l83 lab=NI1}
C {lab_pin.sym} 20 4000 0 1 {name=l84 lab=VSS}
T {idle leg (DR-34): carries the starve current from VDD whenever the cell is not discharging X, so the starve nfet carries I at all times: the channel charge of its gate (7.5 fC at 40 uA between a drain at 0 V and a saturated one) is never moved into VBN. M21, M32, M33 copy the stack's three W=2 devices (M21 the follower, as M13), so N rests at the level the stack gives it when A rises, at every current and corner (0.72 V at 40 uA, tt; with M21 alone N rested 0.1 V higher: 0.17 fC into VBN at each start). Left: N follows X down from the trip point until YB turns this leg on (0.42 V at 40 uA, 0.35 V at 61 uA, tt): 0.54 fC p-p a firing at band 8} 60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 4200 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 20 4230 0 1 {name=l87 lab=E1}
C {lab_pin.sym} 20 4200 0 1 {name=l88 lab=VDD}
T {EN = NOR(RST, Y) p, series: EN high only while the cell may discharge X (out of reset, Y low)} 60 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l89 lab=E1}
C {lab_pin.sym} -20 4400 0 0 {name=l90 lab=Y}
C {lab_pin.sym} 20 4430 0 1 {name=l91 lab=EN}
C {lab_pin.sym} 20 4400 0 1 {name=l92 lab=VDD}
T {EN NOR p (Y): with M22 lifts EN at the reset's end; drives only M17 and the NAND} 60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l93 lab=EN}
C {lab_pin.sym} -20 4600 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 20 4630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l96 lab=VSS}
T {EN NOR n (RST): cuts the lower switch at the reset} 60 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l97 lab=EN}
C {lab_pin.sym} -20 4800 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 20 4830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 4800 0 1 {name=l100 lab=VSS}
T {EN NOR n (Y): once Y has risen (X past its trip point) the stack is cut and the idle leg takes the current, so X falls to 0 on the keeper and nothing feeds X from N} 60 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=M26 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 5000 0 0 {name=l102 lab=A}
C {lab_pin.sym} 20 5030 0 1 {name=l103 lab=G}
C {lab_pin.sym} 20 5000 0 1 {name=l104 lab=VDD}
T {G = NAND(A, YB, RSTB) p (A): G high (idle leg on) unless A is high, Y low and the reset off; p 2/0.3 against M28's 0.84/0.3 puts the NAND's trip on A high, near where the input switch starts to conduct, so N has a leg throughout (N fell to 0.49 V at A rising with 0.42 against 1); L=0.3 for the Vt spread: at 1/0.15 and 0.42/0.15 the moment the idle leg lets go took sigma(td)/td from 0.53 % to 0.68 % (DR-10); on A beside M2 and M28 (the rotor's dummy inputs copy all three)} 60 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 5200 0 0 {name=l106 lab=YB}
C {lab_pin.sym} 20 5230 0 1 {name=l107 lab=G}
C {lab_pin.sym} 20 5200 0 1 {name=l108 lab=VDD}
T {G NAND p (YB): turns the idle leg on as YB falls, one stage before Y rises and two before EN cuts the stack, so N always has a leg (G from EN left a gap: N fell to 0.2 V); W=1 so G rises fast} 60 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5400 0 0 {name=M28 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l109 lab=G}
C {lab_pin.sym} -20 5400 0 0 {name=l110 lab=A}
C {lab_pin.sym} 20 5430 0 1 {name=l111 lab=G1}
C {lab_pin.sym} 20 5400 0 1 {name=l112 lab=VSS}
T {G NAND n (A): see M26} 60 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l113 lab=G1}
C {lab_pin.sym} -20 5600 0 0 {name=l114 lab=YB}
C {lab_pin.sym} 20 5630 0 1 {name=l115 lab=G2}
C {lab_pin.sym} 20 5600 0 1 {name=l116 lab=VSS}
T {G NAND n (YB): series, high while the cell waits} 60 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5800 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l117 lab=G2}
C {lab_pin.sym} -20 5800 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 20 5830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 5800 0 1 {name=l120 lab=VSS}
T {G NAND n (RSTB): at VSS side, so G1 and G2 are already low when A rises} 60 5790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 6000 0 0 {name=l122 lab=RSTB}
C {lab_pin.sym} 20 6030 0 1 {name=l123 lab=G}
C {lab_pin.sym} 20 6000 0 1 {name=l124 lab=VDD}
T {G NAND p (RSTB): idle leg on through the reset} 60 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6200 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6170 0 1 {name=l125 lab=NI1}
C {lab_pin.sym} -20 6200 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 20 6230 0 1 {name=l127 lab=NI2}
C {lab_pin.sym} 20 6200 0 1 {name=l128 lab=VSS}
T {idle leg copy of the input switch M2 (on): its drop at I} 60 6190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6400 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=l129 lab=NI2}
C {lab_pin.sym} -20 6400 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 20 6430 0 1 {name=l131 lab=N}
C {lab_pin.sym} 20 6400 0 1 {name=l132 lab=VSS}
T {idle leg copy of the lower cut M17 (on): its drop at I} 60 6390 0 0 0.2 0.2 {}
