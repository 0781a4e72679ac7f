v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_lpf: the fine DAC's one path to VBN (DR-19, DR-24, DR-30). The binary fine units and a standing current (1 Iu a cell, part of Ibase) enter the nfet diode Y at twice the cell scale; Y reaches the gate G of a matched nfet through R1, with C1 on G, so the fine current is low-pass filtered (tau = R1 C_G, about 200 ns); the copy's current returns through the pfet mirror P (gain 2.15, M5 against M6) into OUT (VBN, which carries 4 cell currents). FILT = 0 (gears above 2, band search) closes M7 across R1: G follows Y within C/gm, about 1 ns, so C1 always holds the present value and opening or closing M7 moves only M7's own charge: FILT's inverters make FB (M7's gate) and then FD, one gate later, which drives two dummies, M8 on G and M12 on Y, so that the dummies move after M7 both ways. Opening, M7 leaves its charge on Y and G and M8 then takes G's share back from the isolated G; closing, M7 draws its charge from Y and G together and M8 and M12 give it back. PDN pulls Y to VSS, so the copy and the mirror carry nothing in standby.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FILT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=FB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {FILT inverter: minimum, drives M7's gate and the FD inverter (a three times wider one turned M7 off faster and moved G's residue by +0.06 to +0.11 mV at every corner without narrowing its spread)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=FB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=FILT}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {inverter: minimum} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {Y diode: low Vt and W/L = 4 put it near weak inversion (most gm for its 6 to 14 uA, so C/gm stays about 1 ns with FILT = 0) and Y near 0.5 V, where M7 has a full 1.2 V of gate drive; its mismatch with M4 scales the whole fine path (standing current and LSB alike), so it gives no DNL} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=P}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=G}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {copy of M3 on the filtered gate G: the filtered fine current into the pfet diode P} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 L=0.5 W=1.86 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=P}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=P}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {P diode: L = 0.5 keeps P's pole (3 gates over its gm) under 0.5 ns; W = 1.86, not 2, sets the gain to 2.15, so F = 15 spans 1.27 Iu as the direct units did (at 2.0 it spanned 1.18: the fine steps lost 6 % on the way, and the tt line's band overlap fell to 9.8 %); its mismatch with M6 is a gain of the whole path, not DNL} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 L=0.5 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=P}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {out to VBN: two W=2 fingers against M5's 1.86 (gain 2.15), the path running at twice the cell scale into a diode of four cell currents; V_SD = VDD - VBN stays near M5's own V_SG} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=Y}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=FB}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=G}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {bypass switch across R1 (on when FILT = 0): about 1 kohm, far below 1/gm of M3 and R1's 2.5 Mohm; W 0.84 = twice the smallest W, so its dummies on G and Y can be near half its size} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M8 L=0.15 W=0.43 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=G}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=FD}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=G}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {dummy on G: drain and source on G, gate on FD, so it turns on only after M7 is off and takes its charge from the isolated G, not from Y through M7 (with its gate on FILT, ahead of FB, PH9 moved 6.45 ps at tt on opening). W 0.43, not half of M7's 0.84: C1 makes G the larger node, so M7 leaves a little more than half its charge there; at 0.42 G stayed 0.10 to 0.27 mV low (PH9 1.76 to 3.75 ps), at 0.44 up to 0.24 mV high, at 0.43 within 0.1 mV (1.55 ps at most) at the three corners} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l33 lab=Y}
C {lab_pin.sym} -20 1600 0 0 {name=l34 lab=PDN}
C {lab_pin.sym} 20 1630 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l36 lab=VSS}
T {PDN: Y (and through R1, G) to VSS, the path off in standby} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1800 0 0 {name=R1 L=440 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 0 1830 0 1 {name=l38 lab=G}
C {lab_pin.sym} -20 1800 0 0 {name=l39 lab=VSS}
T {filter resistor: xhigh poly, tau = R1 C_G: 230 ns at tt, at least 160 ns (8 T_ref at 50 MHz) at ff_cold with the low resistor corner (at L = 380: 150 ns there)} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l40 lab=G}
C {lab_pin.sym} 0 2030 0 1 {name=l41 lab=VSS}
T {filter capacitor: MIM, linear and referred to VSS like M4's source; small, so Y's pole with FILT = 0 stays about 1 ns} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -20 2200 0 0 {name=l43 lab=FB}
C {lab_pin.sym} 20 2230 0 1 {name=l44 lab=FD}
C {lab_pin.sym} 20 2200 0 1 {name=l45 lab=VDD}
T {FD inverter: minimum; one gate delay after FB, so the dummies M8 and M12 move after the switch M7 in both directions} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l46 lab=FD}
C {lab_pin.sym} -20 2400 0 0 {name=l47 lab=FB}
C {lab_pin.sym} 20 2430 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=l49 lab=VSS}
T {inverter: minimum} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l50 lab=Y}
C {lab_pin.sym} -20 2600 0 0 {name=l51 lab=FD}
C {lab_pin.sym} 20 2630 0 1 {name=l52 lab=Y}
C {lab_pin.sym} 20 2600 0 1 {name=l53 lab=VSS}
T {dummy on Y: half of M7, like M8: when M7 closes it draws its whole channel charge from Y and G together, and M8 gives back only half, so Y and G would step up and decay with tau_fast (the closing move); M12 gives back the other half. At opening its charge lands on Y, which G no longer sees} 60 2590 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=Y}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=FILT}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=PDN}
C {opin.sym} -300 -240 0 0 {name=p4 lab=OUT}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VSS}
