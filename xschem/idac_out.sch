v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac_out: the output diodes. The DAC current 4I enters the VBN diode, four fingers of the rotor starve nfet (W=4 L=2): M1 (drain VBND, probed) and M6 (three fingers), so each starve nfet carries I and the diode's gm is four cells' (DR-25: tau = C/gm <= 13.3 ns with C3, the decap against the ring's kicks, DR-34); an nfet copy of one finger pulls I from a diode pfet W=8 L=2 to make VBP.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBND}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {VBN diode, probed finger: exactly the starve nfet, so each cell carries I = i(Vmeas_i)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PDN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {PDN: VBN to VSS, the line is dead} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {copy of I for VBP: the starve nfet again} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {VBP diode: exactly the half cell starve pfet} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=C1 L=8 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {VBP decap to VDD, about 0.5 pF: Cgd kicks of 12 half cells} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=PDNB}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VBP}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VDD}
T {PDN: VBP to VDD} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M6 L=2 W=4 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l25 lab=VBN}
C {lab_pin.sym} -20 1200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 20 1230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l28 lab=VSS}
T {VBN diode, the other three fingers: the diode carries 4I, so its gm is four times a cell's (DR-25)} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=C3 L=18 W=20 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 20 1430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l32 lab=VSS}
T {VBN decap to VSS, 2 x 360 um2, about 6 pF (2.5 x the 52 starve gates): holds VBN against the ring's starve-drain kicks (DR-34, a quarter of the ripple); sized so tau stays <= 13.3 ns with the 4I diode at the twelve points (11.2 ns at ss, 105 C, 1.71 V)} 60 1390 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBND}
C {opin.sym} -300 -280 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 -260 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=PDN}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=PDNB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p7 lab=VSS}
