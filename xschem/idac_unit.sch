v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idac_unit: one coarse unit finger, Iu = 1.25 IBIAS/4 = 3.125 uA from VREF, switched into OUT by EN (1 = on). idac.spice uses 4 fingers a unit (the VBN diode carries 4 cell currents); the base current is 4 units of these, always on, and one more (2 fingers at the fine path's x2 scale) is the standing current of fine_lpf.} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {inverter for the pfet switch: minimum} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {inverter: minimum} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=D}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {unit source: same finger as the VREFP diode; L=2 for matching; at the top band (VBN 1.14 V at 105 C, 1.71 V) V_SD - V_DSAT is still 0.20 V (idac bench unit_headroom_top_v)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=D}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {pfet switch: VBN is up to 1.1 V, too high for an nfet pass; minimum for small drain charge} 60 590 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=EN}
C {opin.sym} -300 -280 0 0 {name=p2 lab=OUT}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VREF}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}
