v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rst_pulse: a pulse from PH rising (architecture section 2). x = not(CLR or (PH and HOLD)): x falls when PH rises (PH -> P in two gates, d_rs) and rises when HOLD falls, while PH stays high. PHDB is PH through three inverters (a gate-delay chain, no bias port). LD3: HOLD = its own PHDB, a fixed width of the chain's delay. RST_RING: HOLD = sel_copy's BUSY, which falls once a copy of bank A's latches, drivers and loads has settled, so the ring inputs reopen only after the injection muxes have switched (DR-31); its width is bank A's settling, not the chain's: 0.38 ns at tt, 0.47 ss_hot, 0.29 ff_cold, RSTB rising 0.26, 0.32, 0.21 ns after bank A's last output crossed VDD/2 (runs f_tt, f_ss, f_ff). HOLD stays low until PH falls, so there is one pulse a PH edge; the cell re-arms after PH falls (PHDB or BUSY high again). P = not x; PB = not P through xb (one gate later). CLR forces x low: P high, PB low. ARM (the chain's first node, high while PH is low) re-arms sel_copy. Sized for the ring's 10 cells and 12 latch enables.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PH}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=CLR}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=HOLD}
C {opin.sym} -400 -240 0 0 {name=p3 lab=P}
C {opin.sym} -400 -220 0 0 {name=p4 lab=PB}
C {opin.sym} -400 -200 0 0 {name=p10 lab=ARM}
C {opin.sym} -400 -180 0 0 {name=p11 lab=PHDB}
C {iopin.sym} -400 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND1 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ARM}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {width chain 1 (n): minimum W, L=0.2 trims w to 0.31 ns at tt (L=0.25: 0.34; five stages at L=0.16: 0.37 with the drawn parasitics); small, so PH sees little; its output ARM also drives sel_copy's clear inverter and clear gate} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPD1 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=PH}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=ARM}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDD}
T {width chain 1 (p): twice n for equal edges} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MND2 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l9 lab=d2}
C {lab_pin.sym} 1780 0 0 0 {name=l10 lab=ARM}
C {lab_pin.sym} 1820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l12 lab=VSS}
T {width chain 2 (n): as chain 1} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPD2 L=0.2 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 160 0 0 {name=l14 lab=ARM}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=d2}
C {lab_pin.sym} 20 160 0 1 {name=l16 lab=VDD}
T {width chain 2 (p): as chain 1} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l17 lab=PHDB}
C {lab_pin.sym} 880 160 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 920 190 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l20 lab=VSS}
T {width chain 3 (n): L=0.15, a square edge into the x gate} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 160 0 0 {name=MPD3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 160 0 0 {name=l22 lab=d2}
C {lab_pin.sym} 1820 190 0 1 {name=l23 lab=PHDB}
C {lab_pin.sym} 1820 160 0 1 {name=l24 lab=VDD}
T {width chain 3 (p): twice n} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MNX1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=x}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=PH}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=nx}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=VSS}
T {x n, PH leg: on top, PH arrives last; W=4 (PH7's load kept as before); with MNX2 x falls 0.12 ns after PH crosses VDD/2 at tt (d_rs, run f_tt)} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MNX2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l45 lab=nx}
C {lab_pin.sym} 1780 480 0 0 {name=l46 lab=HOLD}
C {lab_pin.sym} 1820 510 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=l48 lab=VSS}
T {x n, HOLD leg: W=8, twice MNX1 (HOLD is not a PH net, so it may load it): x falls about 20 ps sooner than with W=4 (d_rs, runs n5 and n6)} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MNX3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l49 lab=x}
C {lab_pin.sym} -20 640 0 0 {name=l50 lab=CLR}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l52 lab=VSS}
T {x n, CLR leg: minimum, CLR is static} 120 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=MPX1 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l53 lab=px}
C {lab_pin.sym} 880 640 0 0 {name=l54 lab=PH}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=x}
C {lab_pin.sym} 920 640 0 1 {name=l56 lab=VDD}
T {x p, PH leg: holds x high while PH is low (re-armed)} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 640 0 0 {name=MPX2 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 610 0 1 {name=l57 lab=px}
C {lab_pin.sym} 1780 640 0 0 {name=l58 lab=HOLD}
C {lab_pin.sym} 1820 670 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1820 640 0 1 {name=l60 lab=VDD}
T {x p, HOLD leg: ends the pulse; W=12 with MPX3 in series lifts x 75 ps after BUSY falls at tt (a three-device stack with the chain, W=8 each, took 130 ps at tt, run n2)} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPX3 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=CLR}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=px}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VDD}
T {x p, CLR leg: in series with both legs; CLR is static, so W=24 costs no speed and adds little to the pulse's end} 120 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNP L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l65 lab=P}
C {lab_pin.sym} 880 800 0 0 {name=l66 lab=x}
C {lab_pin.sym} 920 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l68 lab=VSS}
T {P driver n: ends the reset; W=12 (was 8): RST_RING (10 ring resets, 12 latch enables, 30 fF) falls about 60 ps after x rises at tt, on bank A's end path (DR-31)} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=MPP L=0.15 W=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1780 800 0 0 {name=l70 lab=x}
C {lab_pin.sym} 1820 830 0 1 {name=l71 lab=P}
C {lab_pin.sym} 1820 800 0 1 {name=l72 lab=VDD}
T {P driver p: starts the reset; W=20 (was 16): d_rs 0.22 ns at tt, 0.28 ss_hot, 0.15 ff_cold (0.2 asked at tt; runs f_tt, f_ss, f_ff)} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=xb}
C {lab_pin.sym} -20 960 0 0 {name=l74 lab=x}
C {lab_pin.sym} 20 990 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l76 lab=VSS}
T {xb inverter n: drives the PB driver (28 um of gate), fan-out about 3; W=4} 120 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MPB L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 880 960 0 0 {name=l78 lab=x}
C {lab_pin.sym} 920 990 0 1 {name=l79 lab=xb}
C {lab_pin.sym} 920 960 0 1 {name=l80 lab=VDD}
T {xb inverter p: twice n} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MNQ L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l81 lab=PB}
C {lab_pin.sym} 1780 960 0 0 {name=l82 lab=xb}
C {lab_pin.sym} 1820 990 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l84 lab=VSS}
T {PB driver n: starts the reset of X (RSTB) and opens bank A's input p legs; W=12 (was 8): RSTB (10 cells, about 250 fF) falls about 50 ps after P at tt} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=MPQ L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -20 1120 0 0 {name=l86 lab=xb}
C {lab_pin.sym} 20 1150 0 1 {name=l87 lab=PB}
C {lab_pin.sym} 20 1120 0 1 {name=l88 lab=VDD}
T {PB driver p: reopens the cells' input paths; 30 x (4 + 1 um) of gate, single device so no series stack slows it} 120 1110 0 0 0.2 0.2 {}
