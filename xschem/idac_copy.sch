v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac_copy: the combiner's own bias VBNC, a static copy of VBN (DR-27). M1 (the line's starve nfet, gate VBN) carries the cell current I into the pfet diode PC; the pfet mirror M3 (2 x M2) gives 2I to the VBNC diode M4 (2 x the starve nfet), so VBNC = VBN and each starve nfet on VBNC carries I. Nothing that switches touches VBN: M1's drain is PC, a diode node with its own decap and no switching device on it, and the only path from VBNC back is Cgd(M3) into PC, then Cgd(M1) into VBN. C2 holds VBNC against the half_cells' edges. No PDN port: with VBN clamped to VSS, M1 is off and no current flows.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {copy: exactly the line's starve nfet and one finger of the VBN diode, so it carries I; its drain PC is still (no switching device on it: a 60 mV p-p kick on VBNC moves PC 0.1 mV and VBN under 0.1 uV)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=4 W=8 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=PC}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=PC}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {pfet diode, low Vt: puts PC near VBN, so M1 sees about the VBN diode's V_DS (VBNC within -6..+3 mV of VBN at bands 0..15, tt/ss_hot/ff_cold); L=4 for matching and low CLM} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=4 W=8 nf=1 mult=10 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PC}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VBNC}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {mirror: 2 x M2's fingers, 2I into the VBNC diode; V_SD within 0.25 V of M2's} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=2 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VBNC}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=VBNC}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VSS}
T {VBNC diode: 2 x the starve nfet at 2I, so VBNC = VBN; two fingers double gm for the decap C2} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=C1 L=10 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VDD}
T {PC decap to VDD, about 0.8 pF, low Vt so it stays inverted at PC = 1.1 V (ff_cold): holds PC against Cgd(M3) from VBNC} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=C2 L=10 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -20 1000 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 20 1030 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l24 lab=VSS}
T {VBNC decap to VSS, about 1.7 pF: the half_cells' edges} 60 990 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=VBN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=VBNC}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
