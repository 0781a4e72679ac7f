v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inj_latch (architecture section 2, DR-15, DR-22, DR-23). REF rising (a pulse of three inverter delays, refp_b) sets the request latch pend. INJ is a set/clear latch: set when pend and not busy and PH2 low, cleared by PH2 rising (INJ falls at PH2, long before RST_RING) or CLR. busy is set while INJ is high and cleared while RST_RING is high (clear wins), so the ring is busy from its injection until RST_RING rises; busy set again when RST_RING falls if a released INJ is still high. A REF that finds the ring busy is held in pend and injects when busy ends (RST_RING rising) and PH2 is low. INJ clears pend. SLIP is a flop on REF sampling busy: a REF that found the ring busy, held until the next REF rising; CLR clears pend, INJ, busy and SLIP.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=REF}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PH2}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=RST_RING}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=CLR}
C {opin.sym} -400 -220 0 0 {name=p5 lab=INJ}
C {opin.sym} -400 -200 0 0 {name=p6 lab=SLIP}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNC L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=k1a lab=clrb}
C {lab_pin.sym} -20 0 0 0 {name=k1b lab=CLR}
C {lab_pin.sym} 20 30 0 1 {name=k1c lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=k1d lab=VSS}
T {CLR inverter, minimum: static (n)} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPC L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=k2a lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=k2b lab=CLR}
C {lab_pin.sym} 920 30 0 1 {name=k2c lab=clrb}
C {lab_pin.sym} 920 0 0 1 {name=k2d lab=VDD}
T {CLR inverter (p): twice n} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=k3a lab=ph2b}
C {lab_pin.sym} 1780 0 0 0 {name=k3b lab=PH2}
C {lab_pin.sym} 1820 30 0 1 {name=k3c lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=k3d lab=VSS}
T {PH2 inverter, minimum: PH2 sees about 2 fF; clears INJ in four gates after PH2 rising} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPH L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=k4a lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=k4b lab=PH2}
C {lab_pin.sym} 20 190 0 1 {name=k4c lab=ph2b}
C {lab_pin.sym} 20 160 0 1 {name=k4d lab=VDD}
T {PH2 inverter (p): twice n} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MNR1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=k5a lab=refb}
C {lab_pin.sym} 880 160 0 0 {name=k5b lab=REF}
C {lab_pin.sym} 920 190 0 1 {name=k5c lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=k5d lab=VSS}
T {REF inverter: clocks the SLIP flop (8 TG gates) and starts the pulse delay; 2 x min} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MPR1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=k6a lab=VDD}
C {lab_pin.sym} 1780 160 0 0 {name=k6b lab=REF}
C {lab_pin.sym} 1820 190 0 1 {name=k6c lab=refb}
C {lab_pin.sym} 1820 160 0 1 {name=k6d lab=VDD}
T {REF inverter (p): twice n} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=k7a lab=r2}
C {lab_pin.sym} -20 320 0 0 {name=k7b lab=refb}
C {lab_pin.sym} 20 350 0 1 {name=k7c lab=VSS}
C {lab_pin.sym} 20 320 0 1 {name=k7d lab=VSS}
T {REF pulse delay 2, minimum (n)} 120 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=MPR2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=k8a lab=VDD}
C {lab_pin.sym} 880 320 0 0 {name=k8b lab=refb}
C {lab_pin.sym} 920 350 0 1 {name=k8c lab=r2}
C {lab_pin.sym} 920 320 0 1 {name=k8d lab=VDD}
T {REF pulse delay 2, minimum (p)} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 290 0 1 {name=k9a lab=r3}
C {lab_pin.sym} 1780 320 0 0 {name=k9b lab=r2}
C {lab_pin.sym} 1820 350 0 1 {name=k9c lab=VSS}
C {lab_pin.sym} 1820 320 0 1 {name=k9d lab=VSS}
T {REF pulse delay 3, minimum (n): r3 = REF delayed and inverted} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=k10a lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=k10b lab=r2}
C {lab_pin.sym} 20 510 0 1 {name=k10c lab=r3}
C {lab_pin.sym} 20 480 0 1 {name=k10d lab=VDD}
T {REF pulse delay 3, minimum (p)} 120 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNE1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=k11a lab=refp_b}
C {lab_pin.sym} 880 480 0 0 {name=k11b lab=REF}
C {lab_pin.sym} 920 510 0 1 {name=k11c lab=ne}
C {lab_pin.sym} 920 480 0 1 {name=k11d lab=VSS}
T {refp_b = NAND2(REF, r3): low for three inverter delays after REF rising; REF on top, it arrives last} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNE2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=k12a lab=ne}
C {lab_pin.sym} 1780 480 0 0 {name=k12b lab=r3}
C {lab_pin.sym} 1820 510 0 1 {name=k12c lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=k12d lab=VSS}
T {refp_b NAND2 n: 2 in series, W=1 each} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=k13a lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=k13b lab=REF}
C {lab_pin.sym} 20 670 0 1 {name=k13c lab=refp_b}
C {lab_pin.sym} 20 640 0 1 {name=k13d lab=VDD}
T {refp_b NAND2 p, REF leg} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=k14a lab=VDD}
C {lab_pin.sym} 880 640 0 0 {name=k14b lab=r3}
C {lab_pin.sym} 920 670 0 1 {name=k14c lab=refp_b}
C {lab_pin.sym} 920 640 0 1 {name=k14d lab=VDD}
T {refp_b NAND2 p, r3 leg: ends the pulse} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=k15a lab=pend}
C {lab_pin.sym} 1780 640 0 0 {name=k15b lab=refp_b}
C {lab_pin.sym} 1820 670 0 1 {name=k15c lab=nq}
C {lab_pin.sym} 1820 640 0 1 {name=k15d lab=VSS}
T {request latch: pend = NAND2(refp_b, pendb) (n)} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=k16a lab=nq}
C {lab_pin.sym} -20 800 0 0 {name=k16b lab=pendb}
C {lab_pin.sym} 20 830 0 1 {name=k16c lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=k16d lab=VSS}
T {request latch pend NAND2 n: series pair} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPQ1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=k17a lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=k17b lab=refp_b}
C {lab_pin.sym} 920 830 0 1 {name=k17c lab=pend}
C {lab_pin.sym} 920 800 0 1 {name=k17d lab=VDD}
T {pend NAND2 p, set leg: on the REF -> INJ path, W=1.5 raises pend fast} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPQ2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=k18a lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=k18b lab=pendb}
C {lab_pin.sym} 1820 830 0 1 {name=k18c lab=pend}
C {lab_pin.sym} 1820 800 0 1 {name=k18d lab=VDD}
T {pend NAND2 p, hold leg: minimum} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNQ3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=k19a lab=pendb}
C {lab_pin.sym} -20 960 0 0 {name=k19b lab=pend}
C {lab_pin.sym} 20 990 0 1 {name=k19c lab=nq3}
C {lab_pin.sym} 20 960 0 1 {name=k19d lab=VSS}
T {pendb = NAND3(pend, injr_b, clrb): INJ set (injr_b low) or CLR clears the request; 3 in series} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 960 0 0 {name=MNQ4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=k20a lab=nq3}
C {lab_pin.sym} 880 960 0 0 {name=k20b lab=injr_b}
C {lab_pin.sym} 920 990 0 1 {name=k20c lab=nq4}
C {lab_pin.sym} 920 960 0 1 {name=k20d lab=VSS}
T {pendb NAND3 n, injr_b leg} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNQ5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=k21a lab=nq4}
C {lab_pin.sym} 1780 960 0 0 {name=k21b lab=clrb}
C {lab_pin.sym} 1820 990 0 1 {name=k21c lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=k21d lab=VSS}
T {pendb NAND3 n, clrb leg} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPQ3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=k22a lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=k22b lab=pend}
C {lab_pin.sym} 20 1150 0 1 {name=k22c lab=pendb}
C {lab_pin.sym} 20 1120 0 1 {name=k22d lab=VDD}
T {pendb NAND3 p, minimum} 120 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1120 0 0 {name=MPQ4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=k23a lab=VDD}
C {lab_pin.sym} 880 1120 0 0 {name=k23b lab=injr_b}
C {lab_pin.sym} 920 1150 0 1 {name=k23c lab=pendb}
C {lab_pin.sym} 920 1120 0 1 {name=k23d lab=VDD}
T {pendb NAND3 p, minimum} 1020 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1120 0 0 {name=MPQ5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 1 {name=k24a lab=VDD}
C {lab_pin.sym} 1780 1120 0 0 {name=k24b lab=clrb}
C {lab_pin.sym} 1820 1150 0 1 {name=k24c lab=pendb}
C {lab_pin.sym} 1820 1120 0 1 {name=k24d lab=VDD}
T {pendb NAND3 p, minimum} 1920 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNS1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=k25a lab=set_b}
C {lab_pin.sym} -20 1280 0 0 {name=k25b lab=pend}
C {lab_pin.sym} 20 1310 0 1 {name=k25c lab=ns1}
C {lab_pin.sym} 20 1280 0 1 {name=k25d lab=VSS}
T {set_b = NAND3(pend, bq, ph2b): a request that finds the ring not busy and PH2 low; pend on top (arrives last); 3 in series, W=1.5} 120 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1280 0 0 {name=MNS2 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1250 0 1 {name=k26a lab=ns1}
C {lab_pin.sym} 880 1280 0 0 {name=k26b lab=bq}
C {lab_pin.sym} 920 1310 0 1 {name=k26c lab=ns2}
C {lab_pin.sym} 920 1280 0 1 {name=k26d lab=VSS}
T {set_b NAND3 n, not-busy leg} 1020 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1280 0 0 {name=MNS3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1250 0 1 {name=k27a lab=ns2}
C {lab_pin.sym} 1780 1280 0 0 {name=k27b lab=ph2b}
C {lab_pin.sym} 1820 1310 0 1 {name=k27c lab=VSS}
C {lab_pin.sym} 1820 1280 0 1 {name=k27d lab=VSS}
T {set_b NAND3 n, PH2-low leg} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=k28a lab=VDD}
C {lab_pin.sym} -20 1440 0 0 {name=k28b lab=pend}
C {lab_pin.sym} 20 1470 0 1 {name=k28c lab=set_b}
C {lab_pin.sym} 20 1440 0 1 {name=k28d lab=VDD}
T {set_b NAND3 p, minimum: its rise is not timed} 120 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1440 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1410 0 1 {name=k29a lab=VDD}
C {lab_pin.sym} 880 1440 0 0 {name=k29b lab=bq}
C {lab_pin.sym} 920 1470 0 1 {name=k29c lab=set_b}
C {lab_pin.sym} 920 1440 0 1 {name=k29d lab=VDD}
T {set_b NAND3 p, minimum} 1020 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=k30a lab=VDD}
C {lab_pin.sym} 1780 1440 0 0 {name=k30b lab=ph2b}
C {lab_pin.sym} 1820 1470 0 1 {name=k30c lab=set_b}
C {lab_pin.sym} 1820 1440 0 1 {name=k30d lab=VDD}
T {set_b NAND3 p, minimum} 1920 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MNL1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=k31a lab=inj_i}
C {lab_pin.sym} -20 1600 0 0 {name=k31b lab=set_b}
C {lab_pin.sym} 20 1630 0 1 {name=k31c lab=nl1}
C {lab_pin.sym} 20 1600 0 1 {name=k31d lab=VSS}
T {INJ latch: inj_i = NAND2(set_b, injr_b) (n); its fall (INJ clear) is not timed} 120 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1600 0 0 {name=MNL2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=k32a lab=nl1}
C {lab_pin.sym} 880 1600 0 0 {name=k32b lab=injr_b}
C {lab_pin.sym} 920 1630 0 1 {name=k32c lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=k32d lab=VSS}
T {inj_i NAND2 n: series pair} 1020 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=MPL1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=k33a lab=VDD}
C {lab_pin.sym} 1780 1600 0 0 {name=k33b lab=set_b}
C {lab_pin.sym} 1820 1630 0 1 {name=k33c lab=inj_i}
C {lab_pin.sym} 1820 1600 0 1 {name=k33d lab=VDD}
T {inj_i NAND2 p, set leg: on the REF -> INJ path; W=2 for about 8 fF} 1920 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MPL2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=k34a lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=k34b lab=injr_b}
C {lab_pin.sym} 20 1790 0 1 {name=k34c lab=inj_i}
C {lab_pin.sym} 20 1760 0 1 {name=k34d lab=VDD}
T {inj_i NAND2 p, hold leg: minimum} 120 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1760 0 0 {name=MNL3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=k35a lab=injr_b}
C {lab_pin.sym} 880 1760 0 0 {name=k35b lab=inj_i}
C {lab_pin.sym} 920 1790 0 1 {name=k35c lab=nl3}
C {lab_pin.sym} 920 1760 0 1 {name=k35d lab=VSS}
T {injr_b = NAND3(inj_i, ph2b, clrb): PH2 rising or CLR clears INJ; 3 in series} 1020 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MNL4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 1 {name=k36a lab=nl3}
C {lab_pin.sym} 1780 1760 0 0 {name=k36b lab=ph2b}
C {lab_pin.sym} 1820 1790 0 1 {name=k36c lab=nl4}
C {lab_pin.sym} 1820 1760 0 1 {name=k36d lab=VSS}
T {injr_b NAND3 n, PH2 leg} 1920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNL5 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=k37a lab=nl4}
C {lab_pin.sym} -20 1920 0 0 {name=k37b lab=clrb}
C {lab_pin.sym} 20 1950 0 1 {name=k37c lab=VSS}
C {lab_pin.sym} 20 1920 0 1 {name=k37d lab=VSS}
T {injr_b NAND3 n, CLR leg} 120 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1920 0 0 {name=MPL3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1890 0 1 {name=k38a lab=VDD}
C {lab_pin.sym} 880 1920 0 0 {name=k38b lab=inj_i}
C {lab_pin.sym} 920 1950 0 1 {name=k38c lab=injr_b}
C {lab_pin.sym} 920 1920 0 1 {name=k38d lab=VDD}
T {injr_b NAND3 p} 1020 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1920 0 0 {name=MPL4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=k39a lab=VDD}
C {lab_pin.sym} 1780 1920 0 0 {name=k39b lab=ph2b}
C {lab_pin.sym} 1820 1950 0 1 {name=k39c lab=injr_b}
C {lab_pin.sym} 1820 1920 0 1 {name=k39d lab=VDD}
T {injr_b NAND3 p, PH2 leg: INJ falls at PH2 rising (DR-23)} 1920 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MPL5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=k40a lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=k40b lab=clrb}
C {lab_pin.sym} 20 2110 0 1 {name=k40c lab=injr_b}
C {lab_pin.sym} 20 2080 0 1 {name=k40d lab=VDD}
T {injr_b NAND3 p, CLR leg} 120 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=MNI1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=k41a lab=inj_m}
C {lab_pin.sym} 880 2080 0 0 {name=k41b lab=inj_i}
C {lab_pin.sym} 920 2110 0 1 {name=k41c lab=VSS}
C {lab_pin.sym} 920 2080 0 1 {name=k41d lab=VSS}
T {INJ predriver n: drives the 8 um driver gates in about 30 ps} 1020 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2080 0 0 {name=MPI1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2050 0 1 {name=k42a lab=VDD}
C {lab_pin.sym} 1780 2080 0 0 {name=k42b lab=inj_i}
C {lab_pin.sym} 1820 2110 0 1 {name=k42c lab=inj_m}
C {lab_pin.sym} 1820 2080 0 1 {name=k42d lab=VDD}
T {INJ predriver p: twice n} 1920 2070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2240 0 0 {name=MNI L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=k43a lab=INJ}
C {lab_pin.sym} -20 2240 0 0 {name=k43b lab=inj_m}
C {lab_pin.sym} 20 2270 0 1 {name=k43c lab=VSS}
C {lab_pin.sym} 20 2240 0 1 {name=k43d lab=VSS}
T {INJ driver n (first build's): clears 60 fF at PH2, about 5 td before the reset} 120 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MPI L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2210 0 1 {name=k44a lab=VDD}
C {lab_pin.sym} 880 2240 0 0 {name=k44b lab=inj_m}
C {lab_pin.sym} 920 2270 0 1 {name=k44c lab=INJ}
C {lab_pin.sym} 920 2240 0 1 {name=k44d lab=VDD}
T {INJ driver p (first build's): 30 fF wire + 10 inj_mux legs; 0.10 ns 10-90 %} 1020 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2240 0 0 {name=MNY1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 1 {name=k45a lab=busy}
C {lab_pin.sym} 1780 2240 0 0 {name=k45b lab=RST_RING}
C {lab_pin.sym} 1820 2270 0 1 {name=k45c lab=VSS}
C {lab_pin.sym} 1820 2240 0 1 {name=k45d lab=VSS}
T {busy = NOR3(RST_RING, CLR, bq): RST_RING rising ends busy in one gate, W=1} 1920 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNY2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=k46a lab=busy}
C {lab_pin.sym} -20 2400 0 0 {name=k46b lab=CLR}
C {lab_pin.sym} 20 2430 0 1 {name=k46c lab=VSS}
C {lab_pin.sym} 20 2400 0 1 {name=k46d lab=VSS}
T {busy NOR3 n, CLR leg: minimum} 120 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2400 0 0 {name=MNY3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=k47a lab=busy}
C {lab_pin.sym} 880 2400 0 0 {name=k47b lab=bq}
C {lab_pin.sym} 920 2430 0 1 {name=k47c lab=VSS}
C {lab_pin.sym} 920 2400 0 1 {name=k47d lab=VSS}
T {busy NOR3 n, latch leg: minimum} 1020 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MPY1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=k48a lab=VDD}
C {lab_pin.sym} 1780 2400 0 0 {name=k48b lab=bq}
C {lab_pin.sym} 1820 2430 0 1 {name=k48c lab=py1}
C {lab_pin.sym} 1820 2400 0 1 {name=k48d lab=VDD}
T {busy NOR3 p: 3 in series, 3 x min; busy rises after the SLIP flop has closed on this REF} 1920 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2560 0 0 {name=MPY2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=k49a lab=py1}
C {lab_pin.sym} -20 2560 0 0 {name=k49b lab=CLR}
C {lab_pin.sym} 20 2590 0 1 {name=k49c lab=py2}
C {lab_pin.sym} 20 2560 0 1 {name=k49d lab=VDD}
T {busy NOR3 p, CLR leg} 120 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2560 0 0 {name=MPY3 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2530 0 1 {name=k50a lab=py2}
C {lab_pin.sym} 880 2560 0 0 {name=k50b lab=RST_RING}
C {lab_pin.sym} 920 2590 0 1 {name=k50c lab=busy}
C {lab_pin.sym} 920 2560 0 1 {name=k50d lab=VDD}
T {busy NOR3 p, RST_RING leg} 1020 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2560 0 0 {name=MNY4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 1 {name=k51a lab=bq}
C {lab_pin.sym} 1780 2560 0 0 {name=k51b lab=inj_i}
C {lab_pin.sym} 1820 2590 0 1 {name=k51c lab=VSS}
C {lab_pin.sym} 1820 2560 0 1 {name=k51d lab=VSS}
T {bq = NOR3(inj_i, busy, CLR): INJ sets busy, and bq low blocks a second set at once; 2 x min} 1920 2550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2720 0 0 {name=MNY5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=k52a lab=bq}
C {lab_pin.sym} -20 2720 0 0 {name=k52b lab=busy}
C {lab_pin.sym} 20 2750 0 1 {name=k52c lab=VSS}
C {lab_pin.sym} 20 2720 0 1 {name=k52d lab=VSS}
T {bq NOR3 n, busy leg: minimum} 120 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2720 0 0 {name=MNY6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2690 0 1 {name=k53a lab=bq}
C {lab_pin.sym} 880 2720 0 0 {name=k53b lab=CLR}
C {lab_pin.sym} 920 2750 0 1 {name=k53c lab=VSS}
C {lab_pin.sym} 920 2720 0 1 {name=k53d lab=VSS}
T {bq NOR3 n, CLR leg: CLR blocks every set (INJ gated)} 1020 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2720 0 0 {name=MPY4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2690 0 1 {name=k54a lab=VDD}
C {lab_pin.sym} 1780 2720 0 0 {name=k54b lab=inj_i}
C {lab_pin.sym} 1820 2750 0 1 {name=k54c lab=py4}
C {lab_pin.sym} 1820 2720 0 1 {name=k54d lab=VDD}
T {bq NOR3 p: 3 in series, 4 x min; bq rising releases a held request} 1920 2710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MPY5 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=k55a lab=py4}
C {lab_pin.sym} -20 2880 0 0 {name=k55b lab=busy}
C {lab_pin.sym} 20 2910 0 1 {name=k55c lab=py5}
C {lab_pin.sym} 20 2880 0 1 {name=k55d lab=VDD}
T {bq NOR3 p, busy leg} 120 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MPY6 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2850 0 1 {name=k56a lab=py5}
C {lab_pin.sym} 880 2880 0 0 {name=k56b lab=CLR}
C {lab_pin.sym} 920 2910 0 1 {name=k56c lab=bq}
C {lab_pin.sym} 920 2880 0 1 {name=k56d lab=VDD}
T {bq NOR3 p, CLR leg} 1020 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MNF3_1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l289 lab=F3_m}
C {lab_pin.sym} -20 3840 0 0 {name=l290 lab=refb}
C {lab_pin.sym} 20 3870 0 1 {name=l291 lab=busy}
C {lab_pin.sym} 20 3840 0 1 {name=l292 lab=VSS}
T {SLIP flop on REF (busy sampled): master TG, minimum (n)} 120 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3840 0 0 {name=MPF3_1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3810 0 1 {name=l293 lab=busy}
C {lab_pin.sym} 880 3840 0 0 {name=l294 lab=REF}
C {lab_pin.sym} 920 3870 0 1 {name=l295 lab=F3_m}
C {lab_pin.sym} 920 3840 0 1 {name=l296 lab=VDD}
T {SLIP flop on REF (busy sampled): master TG, minimum (p)} 1020 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3840 0 0 {name=MNF3_2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3810 0 1 {name=l297 lab=F3_mb}
C {lab_pin.sym} 1780 3840 0 0 {name=l298 lab=F3_m}
C {lab_pin.sym} 1820 3870 0 1 {name=l299 lab=F3_x1}
C {lab_pin.sym} 1820 3840 0 1 {name=l300 lab=VSS}
T {SLIP flop on REF (busy sampled): master NAND(m, clrb), minimum} 1920 3830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4000 0 0 {name=MNF3_3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l301 lab=F3_x1}
C {lab_pin.sym} -20 4000 0 0 {name=l302 lab=clrb}
C {lab_pin.sym} 20 4030 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 20 4000 0 1 {name=l304 lab=VSS}
T {SLIP flop on REF (busy sampled): master NAND, clrb leg} 120 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4000 0 0 {name=MPF3_2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3970 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 880 4000 0 0 {name=l306 lab=F3_m}
C {lab_pin.sym} 920 4030 0 1 {name=l307 lab=F3_mb}
C {lab_pin.sym} 920 4000 0 1 {name=l308 lab=VDD}
T {SLIP flop on REF (busy sampled): master NAND p, minimum} 1020 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4000 0 0 {name=MPF3_3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3970 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1780 4000 0 0 {name=l310 lab=clrb}
C {lab_pin.sym} 1820 4030 0 1 {name=l311 lab=F3_mb}
C {lab_pin.sym} 1820 4000 0 1 {name=l312 lab=VDD}
T {SLIP flop on REF (busy sampled): CLR forces mb high} 1920 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MNF3_4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l313 lab=F3_mf}
C {lab_pin.sym} -20 4160 0 0 {name=l314 lab=F3_mb}
C {lab_pin.sym} 20 4190 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 20 4160 0 1 {name=l316 lab=VSS}
T {SLIP flop on REF (busy sampled): master keeper, minimum (n)} 120 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4160 0 0 {name=MPF3_4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4130 0 1 {name=l317 lab=VDD}
C {lab_pin.sym} 880 4160 0 0 {name=l318 lab=F3_mb}
C {lab_pin.sym} 920 4190 0 1 {name=l319 lab=F3_mf}
C {lab_pin.sym} 920 4160 0 1 {name=l320 lab=VDD}
T {SLIP flop on REF (busy sampled): master keeper, minimum (p)} 1020 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4160 0 0 {name=MNF3_5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4130 0 1 {name=l321 lab=F3_m}
C {lab_pin.sym} 1780 4160 0 0 {name=l322 lab=REF}
C {lab_pin.sym} 1820 4190 0 1 {name=l323 lab=F3_mf}
C {lab_pin.sym} 1820 4160 0 1 {name=l324 lab=VSS}
T {SLIP flop on REF (busy sampled): master hold TG, minimum (n)} 1920 4150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4320 0 0 {name=MPF3_5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4290 0 1 {name=l325 lab=F3_mf}
C {lab_pin.sym} -20 4320 0 0 {name=l326 lab=refb}
C {lab_pin.sym} 20 4350 0 1 {name=l327 lab=F3_m}
C {lab_pin.sym} 20 4320 0 1 {name=l328 lab=VDD}
T {SLIP flop on REF (busy sampled): master hold TG, minimum (p)} 120 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4320 0 0 {name=MNF3_6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4290 0 1 {name=l329 lab=F3_s}
C {lab_pin.sym} 880 4320 0 0 {name=l330 lab=REF}
C {lab_pin.sym} 920 4350 0 1 {name=l331 lab=F3_mb}
C {lab_pin.sym} 920 4320 0 1 {name=l332 lab=VSS}
T {SLIP flop on REF (busy sampled): slave TG, minimum (n)} 1020 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4320 0 0 {name=MPF3_6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4290 0 1 {name=l333 lab=F3_mb}
C {lab_pin.sym} 1780 4320 0 0 {name=l334 lab=refb}
C {lab_pin.sym} 1820 4350 0 1 {name=l335 lab=F3_s}
C {lab_pin.sym} 1820 4320 0 1 {name=l336 lab=VDD}
T {SLIP flop on REF (busy sampled): slave TG, minimum (p)} 1920 4310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4480 0 0 {name=MNF3_7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4450 0 1 {name=l337 lab=SLIP}
C {lab_pin.sym} -20 4480 0 0 {name=l338 lab=F3_s}
C {lab_pin.sym} 20 4510 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 20 4480 0 1 {name=l340 lab=VSS}
T {SLIP flop on REF (busy sampled): slave NOR(s, CLR) n} 120 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4480 0 0 {name=MNF3_8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4450 0 1 {name=l341 lab=SLIP}
C {lab_pin.sym} 880 4480 0 0 {name=l342 lab=CLR}
C {lab_pin.sym} 920 4510 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 920 4480 0 1 {name=l344 lab=VSS}
T {SLIP flop on REF (busy sampled): CLR forces Q low} 1020 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4480 0 0 {name=MPF3_7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4450 0 1 {name=l345 lab=F3_x2}
C {lab_pin.sym} 1780 4480 0 0 {name=l346 lab=F3_s}
C {lab_pin.sym} 1820 4510 0 1 {name=l347 lab=SLIP}
C {lab_pin.sym} 1820 4480 0 1 {name=l348 lab=VDD}
T {SLIP flop on REF (busy sampled): slave NOR p, 2 x min for the series pair} 1920 4470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4640 0 0 {name=MPF3_8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4610 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} -20 4640 0 0 {name=l350 lab=CLR}
C {lab_pin.sym} 20 4670 0 1 {name=l351 lab=F3_x2}
C {lab_pin.sym} 20 4640 0 1 {name=l352 lab=VDD}
T {SLIP flop on REF (busy sampled): slave NOR p, CLR leg} 120 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4640 0 0 {name=MNF3_9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4610 0 1 {name=l353 lab=slipb}
C {lab_pin.sym} 880 4640 0 0 {name=l354 lab=SLIP}
C {lab_pin.sym} 920 4670 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 920 4640 0 1 {name=l356 lab=VSS}
T {SLIP flop on REF (busy sampled): slave keeper, gives QB (n)} 1020 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4640 0 0 {name=MPF3_9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4610 0 1 {name=l357 lab=VDD}
C {lab_pin.sym} 1780 4640 0 0 {name=l358 lab=SLIP}
C {lab_pin.sym} 1820 4670 0 1 {name=l359 lab=slipb}
C {lab_pin.sym} 1820 4640 0 1 {name=l360 lab=VDD}
T {SLIP flop on REF (busy sampled): slave keeper, gives QB (p)} 1920 4630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=MNF3_10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4770 0 1 {name=l361 lab=F3_s}
C {lab_pin.sym} -20 4800 0 0 {name=l362 lab=refb}
C {lab_pin.sym} 20 4830 0 1 {name=l363 lab=slipb}
C {lab_pin.sym} 20 4800 0 1 {name=l364 lab=VSS}
T {SLIP flop on REF (busy sampled): slave hold TG, minimum (n)} 120 4790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 4800 0 0 {name=MPF3_10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 4770 0 1 {name=l365 lab=slipb}
C {lab_pin.sym} 880 4800 0 0 {name=l366 lab=REF}
C {lab_pin.sym} 920 4830 0 1 {name=l367 lab=F3_s}
C {lab_pin.sym} 920 4800 0 1 {name=l368 lab=VDD}
T {SLIP flop on REF (busy sampled): slave hold TG, minimum (p)} 1020 4790 0 0 0.2 0.2 {}
