v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tg: transmission gate (matrix switch and the rotor's input element). On: 1.2 k (0.1 V), 4.4 k (0.9 V), 2.6 k (1.7 V), run rotor/tg_ron.cir.} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {lvt nfet W=0.84 L=0.15: lvt and L min for a low Ron at low and mid swing (W >= 0.42 for a valid model); 2x the minimum: ~0.1 ns into a 30 fF PH net, while each off tg adds only ~1.5 fF to a tap (six per tap)} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=Y}
T {pfet W=1.68 L=0.15: 2x the nfet width, so the upper swing (where the lvt nfet's Vgs is small) is as fast as the lower one}  60 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=Y}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=ENB}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=VSS}
