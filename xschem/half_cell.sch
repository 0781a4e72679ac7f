v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {half_cell: the combiner's replica of half a dly_cell. The same circuit as dly_cell (one-shot: RSTB precharges X; A discharges X through X - M13 - M2 - M17 - N - starve; three inverters restore the edge; the idle leg M21/M32/M33, gated by G = NAND(A, YB, RSTB), carries the starve current whenever X is not being discharged, so the starve nfet carries its current at all times and N rests where the stack puts it; RST forces Y low and cuts the discharge path on both sides of the input switch, M17 by EN = NOR(RST, Y)), with every device of the discharge path, of the idle leg and of the clears on its nodes doubled (m=2) and every device on X as in dly_cell: from the same bias the path carries 2I at the same node voltages, so X ramps twice as fast and the delay's starved part is half of dly_cell's at any bias, corner and temperature. Y rises about td/2 after A rises (plus half the restore chain's delay, which pulse_gen's start trim takes off). pulse_gen drives RST/RSTB: the cell is reset at the end of its pulse and released once PH is low.} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=RST}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=RSTB}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=VBNC}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RSTB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset: as dly_cell (its drain is part of X's capacitance)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=D1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {input switch: dly_cell's (W=2), m=2 (twice the current at the same drop); its gate is most of the PH load} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=N}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBNC}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {starve: two of dly_cell's starve nfet (W=4 L=2), so it carries 2I from VBNC (the idac's static copy of VBN, DR-27: the combiner's edges stay off the line's bias) at the same drain voltage} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {X capacitor: the trim, with pulse_gen's MNE1 at L=0.52 (runs comb_*_b: duty 48.8-52.5 % at ss_hot, tt, ff_cold); L=0.5 takes about 5 fF off X. History: minimum W as dly_cell, L=1 against its 2 (about 3.5 fF, 6 % of X, off): with L=2 the doubled path gave a high time of td/2 + 0.089 td - 99 ps at tt (combiner bench: +123 ps at 400 MHz, +49 ps at 600), as X also carries M13's doubled drain and the pulse_gen start trim was set for the old cell; L=1 takes the slope to about 0.05 td, centring the duty at 400 and 600 MHz} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {keeper: as dly_cell} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=X}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=XB}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {restore 1 p: as dly_cell (same trip point on X, same gate capacitance on X)} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=XB}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=X}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {restore 1 n: as dly_cell} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=XB}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=YB}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VDD}
T {restore 2 p: as dly_cell (skewed: YB falls early)} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=YB}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=XB}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=YS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {restore 2 n: as dly_cell (NAND with M14)} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 20 1830 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 20 1800 0 1 {name=l40 lab=VDD}
T {output p: W=4, not dly_cell's 5 (dly_cell's 5 is for the next ring cell's input; Y here drives only pulse_gen, and pulse_gen's start output MPD2 copies this W=4 so PHD rises as Y does)} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l41 lab=Y}
C {lab_pin.sym} -20 2000 0 0 {name=l42 lab=YB}
C {lab_pin.sym} 20 2030 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l44 lab=VSS}
T {output n: as dly_cell} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M12 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l45 lab=Y}
C {lab_pin.sym} -20 2200 0 0 {name=l46 lab=RST}
C {lab_pin.sym} 20 2230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l48 lab=VSS}
T {reset of Y: as dly_cell; ends the half_cell's own high time about 0.1 ns after pulse_gen's RST} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l49 lab=X}
C {lab_pin.sym} -20 2400 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 2430 0 1 {name=l51 lab=D1}
C {lab_pin.sym} 20 2400 0 1 {name=l52 lab=VSS}
T {upper cut: dly_cell's (W=2), m=2 (the same drop at 2I)} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l53 lab=YS}
C {lab_pin.sym} -20 2600 0 0 {name=l54 lab=RSTB}
C {lab_pin.sym} 20 2630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2600 0 1 {name=l56 lab=VSS}
T {NAND series n: as dly_cell} 60 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l58 lab=RSTB}
C {lab_pin.sym} 20 2830 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 20 2800 0 1 {name=l60 lab=VDD}
T {NAND pull-up: as dly_cell} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l61 lab=D1}
C {lab_pin.sym} -20 3000 0 0 {name=l62 lab=RST}
C {lab_pin.sym} 20 3030 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l64 lab=VSS}
T {clear D1: dly_cell's, m=2 (D1 is twice dly_cell's node)} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l65 lab=D2}
C {lab_pin.sym} -20 3200 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 20 3230 0 1 {name=l67 lab=N}
C {lab_pin.sym} 20 3200 0 1 {name=l68 lab=VSS}
T {lower cut, gate EN = NOR(RST, Y): dly_cell's (W=2), m=2 (the same drop at 2I, so the starve pair sees dly_cell's drain voltage)} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l73 lab=D2}
C {lab_pin.sym} -20 3600 0 0 {name=l74 lab=RST}
C {lab_pin.sym} 20 3630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l76 lab=VSS}
T {clear D2: dly_cell's, m=2 (D2 is twice dly_cell's node)} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l77 lab=XB}
C {lab_pin.sym} -20 3800 0 0 {name=l78 lab=RST}
C {lab_pin.sym} 20 3830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 3800 0 1 {name=l80 lab=VSS}
T {XB clear: as dly_cell} 60 3790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=M21 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} -20 4000 0 0 {name=l82 lab=G}
C {lab_pin.sym} 20 4030 0 1 {name=l83 lab=NI1}
C {lab_pin.sym} 20 4000 0 1 {name=l84 lab=VSS}
T {idle leg: dly_cell's, m=2 (as M13: the same drop at 2I, so N rests where the doubled stack puts it when A rises, as in dly_cell, at every current and corner; and the starve pair carries 2I at all times, so VBNC sees no start or stop of the half_cells' current)} 60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4170 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 4200 0 0 {name=l86 lab=RST}
C {lab_pin.sym} 20 4230 0 1 {name=l87 lab=E1}
C {lab_pin.sym} 20 4200 0 1 {name=l88 lab=VDD}
T {EN = NOR(RST, Y) p, series: as dly_cell (EN drives M17's two gates, W=4 in all, as dly_cell's one W=2 plus slack)} 60 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4370 0 1 {name=l89 lab=E1}
C {lab_pin.sym} -20 4400 0 0 {name=l90 lab=Y}
C {lab_pin.sym} 20 4430 0 1 {name=l91 lab=EN}
C {lab_pin.sym} 20 4400 0 1 {name=l92 lab=VDD}
T {EN NOR p (Y): as dly_cell} 60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4570 0 1 {name=l93 lab=EN}
C {lab_pin.sym} -20 4600 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 20 4630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 20 4600 0 1 {name=l96 lab=VSS}
T {EN NOR n (RST): as dly_cell} 60 4590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l97 lab=EN}
C {lab_pin.sym} -20 4800 0 0 {name=l98 lab=Y}
C {lab_pin.sym} 20 4830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 4800 0 1 {name=l100 lab=VSS}
T {EN NOR n (Y): as dly_cell} 60 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5000 0 0 {name=M26 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4970 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 5000 0 0 {name=l102 lab=A}
C {lab_pin.sym} 20 5030 0 1 {name=l103 lab=G}
C {lab_pin.sym} 20 5000 0 1 {name=l104 lab=VDD}
T {G = NAND(A, YB, RSTB) p (A): as dly_cell (the same trip on A, so the idle leg lets go where the input switch starts to conduct); not doubled: G drives two W=2 gates, a light load} 60 4990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5200 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5170 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 5200 0 0 {name=l106 lab=YB}
C {lab_pin.sym} 20 5230 0 1 {name=l107 lab=G}
C {lab_pin.sym} 20 5200 0 1 {name=l108 lab=VDD}
T {G NAND p (YB): as dly_cell} 60 5190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5400 0 0 {name=M28 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5370 0 1 {name=l109 lab=G}
C {lab_pin.sym} -20 5400 0 0 {name=l110 lab=A}
C {lab_pin.sym} 20 5430 0 1 {name=l111 lab=G1}
C {lab_pin.sym} 20 5400 0 1 {name=l112 lab=VSS}
T {G NAND n (A): as dly_cell (see M26)} 60 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5570 0 1 {name=l113 lab=G1}
C {lab_pin.sym} -20 5600 0 0 {name=l114 lab=YB}
C {lab_pin.sym} 20 5630 0 1 {name=l115 lab=G2}
C {lab_pin.sym} 20 5600 0 1 {name=l116 lab=VSS}
T {G NAND n (YB): as dly_cell} 60 5590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5800 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5770 0 1 {name=l117 lab=G2}
C {lab_pin.sym} -20 5800 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 20 5830 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 5800 0 1 {name=l120 lab=VSS}
T {G NAND n (RSTB): as dly_cell} 60 5790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 5970 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 6000 0 0 {name=l122 lab=RSTB}
C {lab_pin.sym} 20 6030 0 1 {name=l123 lab=G}
C {lab_pin.sym} 20 6000 0 1 {name=l124 lab=VDD}
T {G NAND p (RSTB): as dly_cell} 60 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6200 0 0 {name=M32 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6170 0 1 {name=l125 lab=NI1}
C {lab_pin.sym} -20 6200 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 20 6230 0 1 {name=l127 lab=NI2}
C {lab_pin.sym} 20 6200 0 1 {name=l128 lab=VSS}
T {idle leg copy of the input switch M2: dly_cell's, m=2 (its drop at 2I)} 60 6190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 6400 0 0 {name=M33 L=0.15 W=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=l129 lab=NI2}
C {lab_pin.sym} -20 6400 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 20 6430 0 1 {name=l131 lab=N}
C {lab_pin.sym} 20 6400 0 1 {name=l132 lab=VSS}
T {idle leg copy of the lower cut M17: dly_cell's, m=2 (its drop at 2I)} 60 6390 0 0 0.2 0.2 {}
