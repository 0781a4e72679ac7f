v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {brst_pulse: the branch reset BRST, its own fixed-width pulse from PH4 rising (architecture section 2, DR-31). As rst_pulse, but phdb is PH through seven inverters (five of them L=0.35): x = not((PH and phdb) or CLR) is low from PH rising until phdb falls: 0.79 ns into 30 branch cells at tt, 1.04 at ss_hot, 0.60 at ff_cold (600 MHz points, runs f_tt, f_ss, f_ff), a gate-delay chain, never td, so no bias port. It need only end before the next edge reaches a branch, two td after PH4 (td >= 1.67 ns), and must outlast a branch cell's restore (X within 50 mV of VDD, Y low) at every corner: with the former 0.22 ns pulse (at tt) branch Y was still at 0.38 V when BRST fell; now every branch Y is below 5 mV and every X at VDD when BRSTB rises, at every corner. While PH stays high phdb holds x high; the chain re-arms about w after PH falls (PH4 is low from RST_RING until the next PH4, about 4 td). P = not x (PH -> P in two gates); PB = not P through xb (one gate later). CLR forces x low: P high, PB low. The PH input devices are rst_pulse's, so PH4 sees the same load as PH3 and PH7. Sized for 30 branch cells (RST W=5.5, RSTB pfet W=8 + switch gates each) and 10 latch enables.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=CLR}
C {opin.sym} -400 -260 0 0 {name=p3 lab=P}
C {opin.sym} -400 -240 0 0 {name=p4 lab=PB}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND1 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {width chain 1 (n): rst_pulse's first stage, so PH sees the same small load}  120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPD1 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {width chain 1 (p): twice n for equal edges} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MND2 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=d1}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {width chain 2 (n): minimum W, L=0.35: stages 2 to 6 set the width (five at L=0.4 gave 0.90 ns at tt, run n1)} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPD2 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {width chain 2 (p): twice n, L=0.35} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MND7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=phdb}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=d6}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {width chain 7 (n): L=0.15, a square edge into the x gate} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MPD7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=d6}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=phdb}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VDD}
T {width chain 7 (p): twice n} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNX1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=x}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=PH}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=nx}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VSS}
T {x AOI21 n, PH leg: on top, PH arrives last; 2 in series, W=4 pulls x (about 45 fF) low in 60 ps (d_rs)} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNX2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=nx}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=phdb}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VSS}
T {x AOI21 n, phdb leg: as MNX1} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=x}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=CLR}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {x AOI21 n, CLR leg: minimum, CLR is static} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPX1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l53 lab=px}
C {lab_pin.sym} 880 640 0 0 {name=l54 lab=PH}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=x}
C {lab_pin.sym} 920 640 0 1 {name=l56 lab=VDD}
T {x AOI21 p, PH leg: holds x high while PH is low (re-armed)} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MPX2 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l57 lab=px}
C {lab_pin.sym} 1780 640 0 0 {name=l58 lab=phdb}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1820 640 0 1 {name=l60 lab=VDD}
T {x AOI21 p, phdb leg: ends the pulse; W=3 with MPX3 in series lifts x in about 50 ps} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPX3 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=CLR}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=px}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VDD}
T {x AOI21 p, CLR leg: in series with both, twice their W so it adds little to the pulse's end} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNP L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l65 lab=P}
C {lab_pin.sym} 880 800 0 0 {name=l66 lab=x}
C {lab_pin.sym} 920 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l68 lab=VSS}
T {P driver n: ends the reset; 30 branch resets load P to about 300 fF (rst_pulse's first cut, W=8 at 4: P rose too slowly at ff_cold)} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPP L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1820 830 0 1 {name=l71 lab=P}
C {lab_pin.sym} 1820 800 0 1 {name=l72 lab=VDD}
T {P driver p: starts the reset; twice n, P reaches VDD within w at every corner} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=xb}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=x}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {xb inverter n: drives the PB driver (24 um of gate), fan-out about 3} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPB L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l78 lab=x}
C {lab_pin.sym} 920 990 0 1 {name=l79 lab=xb}
C {lab_pin.sym} 920 960 0 1 {name=l80 lab=VDD}
T {xb inverter p: twice n} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNQ L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l81 lab=PB}
C {lab_pin.sym} 1780 960 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 1820 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l84 lab=VSS}
T {PB driver n: starts the reset of X (RSTB); 65 ps behind P at tt (one gate more)} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPQ L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=xb}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=PB}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=VDD}
T {PB driver p: reopens the cells' input paths; 30 x (4 + 1 um) of gate, single device so no series stack slows it} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MND3 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l100 lab=d3}
C {lab_pin.sym} -20 320 0 0 {name=l101 lab=d2}
C {lab_pin.sym} 20 350 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=l103 lab=VSS}
T {width chain 3 (n): as chain 2} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPD3 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=l105 lab=d2}
C {lab_pin.sym} 920 350 0 1 {name=l106 lab=d3}
C {lab_pin.sym} 920 320 0 1 {name=l107 lab=VDD}
T {width chain 3 (p): as chain 2} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MND4 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=l110 lab=d4}
C {lab_pin.sym} 1780 320 0 0 {name=l111 lab=d3}
C {lab_pin.sym} 1820 350 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=l113 lab=VSS}
T {width chain 4 (n): as chain 2} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1280 0 0 {name=MPD4 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l115 lab=d3}
C {lab_pin.sym} 20 1310 0 1 {name=l116 lab=d4}
C {lab_pin.sym} 20 1280 0 1 {name=l117 lab=VDD}
T {width chain 4 (p): as chain 2} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MND5 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=l120 lab=d5}
C {lab_pin.sym} 880 1280 0 0 {name=l121 lab=d4}
C {lab_pin.sym} 920 1310 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 920 1280 0 1 {name=l123 lab=VSS}
T {width chain 5 (n): as chain 2} 1020 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1280 0 0 {name=MPD5 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1780 1280 0 0 {name=l125 lab=d4}
C {lab_pin.sym} 1820 1310 0 1 {name=l126 lab=d5}
C {lab_pin.sym} 1820 1280 0 1 {name=l127 lab=VDD}
T {width chain 5 (p): as chain 2} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MND6 L=0.35 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l130 lab=d6}
C {lab_pin.sym} -20 1440 0 0 {name=l131 lab=d5}
C {lab_pin.sym} 20 1470 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l133 lab=VSS}
T {width chain 6 (n): as chain 2} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MPD6 L=0.35 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 880 1440 0 0 {name=l135 lab=d5}
C {lab_pin.sym} 920 1470 0 1 {name=l136 lab=d6}
C {lab_pin.sym} 920 1440 0 1 {name=l137 lab=VDD}
T {width chain 6 (p): as chain 2} 1020 1430 0 0 0.2 0.2 {}
