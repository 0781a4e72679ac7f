v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ph_buf: the PH buffer after every matrix output (DR-21, DR-36). Two inverters, non-inverting: A is the matrix row's internal net PMj (ten tg outputs, the on one driven from a tap), Y the PH net (22.5 fF of wire and the equal set of reader inputs, real or dummy: one combiner input, bbpd's data and clear inputs, inj_latch's and rst_pulse's). Sized in the one-path bench build/phbuf/size/buf.sp (the tap driven by dly_cell's output devices): PMj slews 5.5 mV/ps at tt (4.3 ss_hot), so stage 1's threshold spread sets the path's skew; Y 19.9 mV/ps rising at tt, 16.2 at ss_hot, 24.4 at ff_cold (20-80 %); PMj -> Y 101 ps at tt, 131 ss_hot, 72 ff_cold (part of d_m; deck build/phbuf/size/buf_cell.sp).} 0 -400 0 0 0.3 0.3 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=A}
C {opin.sym} -300 -280 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 -240 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=YB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {stage 1 n: W=4 (1:1 with p) puts the trip below VDD/2, where the tg-driven PMj ramp is steepest; 1.2 um2 of input with p: sigma(PMj -> Y) 1.35 ps over 30 mismatch seeds at tt (build/phbuf/size/mc30_cell.txt) (2.17 ps at W 2/4, 3.7 ps at 1/2), inside the 2 ps PH skew budget (DR-12); more area slows PMj further} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=YB}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VDD}
T {stage 1 p: W=4, equal to n: see MN1; the falling edge (in reset) 197 ps tap -> PH at tt against 175 rising} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=Y}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
T {stage 2 n: W=4: PH falls at 15.4 mV/ps at ss_hot (20-80 %)} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP2 L=0.15 W=11 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=VDD}
T {stage 2 p: W=11: PH rises at 16.2 mV/ps at ss_hot into its equal load (about 13 with W=8), DR-12's 10 with room for the real readers' Miller charge} 60 590 0 0 0.2 0.2 {}
