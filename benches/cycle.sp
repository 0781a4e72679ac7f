* cycle bench (DR-32): the whole analog core (mdll_top) with ideal logic drives, open loop.
* Run by benches/cycle.py, which writes into the run folder, before each run:
*   cycle_inc.spice  the corner's models and leaf cells (SIGNOFF_HEADER, SIGNOFF_NETLIST) and the SPICE
*                    blocks above them (spice/*.spice), as benches/loop.py includes them
*   cycle_drv.spice  the drives: one PWL source a logic net, in logic units (0 or 1), written from the
*                    script's cases in the logic's timing (outputs a clock-to-output after REF rising),
*                    and .param tstop (the end of the run)
* and measures what this deck writes (cycle_*.txt) with model/edges.py.
.include cycle_inc.spice
.include cycle_drv.spice

* Supplies: VDD from the corner's {vdd}; the host's reference current from {ibias_ua}.
Vdd VDD 0 {vdd}
Ib VDD IBIAS {ibias_ua*1u}

* Ideal logic outputs at full swing: each is its PWL level (0 or 1) times VDD. REF is the reference.
EREF REF 0 REF_L 0 {vdd}
ECLR CLR 0 CLR_L 0 {vdd}
EPDN PDN 0 PDN_L 0 {vdd}
EFILT FILT 0 FILT_L 0 {vdd}
EB0 BAND0 0 BAND0_L 0 {vdd}
EB1 BAND1 0 BAND1_L 0 {vdd}
EB2 BAND2 0 BAND2_L 0 {vdd}
EB3 BAND3 0 BAND3_L 0 {vdd}
EB4 BAND4 0 BAND4_L 0 {vdd}
EB5 BAND5 0 BAND5_L 0 {vdd}
EB6 BAND6 0 BAND6_L 0 {vdd}
EB7 BAND7 0 BAND7_L 0 {vdd}
EB8 BAND8 0 BAND8_L 0 {vdd}
EB9 BAND9 0 BAND9_L 0 {vdd}
EB10 BAND10 0 BAND10_L 0 {vdd}
EB11 BAND11 0 BAND11_L 0 {vdd}
EB12 BAND12 0 BAND12_L 0 {vdd}
EB13 BAND13 0 BAND13_L 0 {vdd}
EB14 BAND14 0 BAND14_L 0 {vdd}
EF0 FINE0 0 FINE0_L 0 {vdd}
EF1 FINE1 0 FINE1_L 0 {vdd}
EF2 FINE2 0 FINE2_L 0 {vdd}
EF3 FINE3 0 FINE3_L 0 {vdd}
ES0 SEL_NXT0 0 SEL_NXT0_L 0 {vdd}
ES1 SEL_NXT1 0 SEL_NXT1_L 0 {vdd}
ES2 SEL_NXT2 0 SEL_NXT2_L 0 {vdd}
ES3 SEL_NXT3 0 SEL_NXT3_L 0 {vdd}
ES4 SEL_NXT4 0 SEL_NXT4_L 0 {vdd}
ES5 SEL_NXT5 0 SEL_NXT5_L 0 {vdd}
ES6 SEL_NXT6 0 SEL_NXT6_L 0 {vdd}
ES7 SEL_NXT7 0 SEL_NXT7_L 0 {vdd}
ES8 SEL_NXT8 0 SEL_NXT8_L 0 {vdd}
ES9 SEL_NXT9 0 SEL_NXT9_L 0 {vdd}

* The analog core, its output load as in the loop bench (250 fF, architecture section 3).
X1 REF IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14
+ FINE0 FINE1 FINE2 FINE3 FILT PDN SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9
+ CLR CLKOUT EARLY SLIP VDD 0 mdll_top
Cload CLKOUT 0 250f

* DR-9: the run starts with the pre-bank register and both select banks at zero (as the loop bench);
* CLR, high at the start, makes them transparent to SEL_NXT.
.ic v(x1.xret.PQ0)=0 v(x1.xret.PQ1)=0 v(x1.xret.PQ2)=0 v(x1.xret.PQ3)=0 v(x1.xret.PQ4)=0
+ v(x1.xret.PQ5)=0 v(x1.xret.PQ6)=0 v(x1.xret.PQ7)=0 v(x1.xret.PQ8)=0 v(x1.xret.PQ9)=0
+ v(x1.A0)=0 v(x1.A1)=0 v(x1.A2)=0 v(x1.A3)=0 v(x1.A4)=0 v(x1.A5)=0 v(x1.A6)=0 v(x1.A7)=0 v(x1.A8)=0 v(x1.A9)=0
+ v(x1.BB0)=0 v(x1.BB1)=0 v(x1.BB2)=0 v(x1.BB3)=0 v(x1.BB4)=0 v(x1.BB5)=0 v(x1.BB6)=0 v(x1.BB7)=0 v(x1.BB8)=0 v(x1.BB9)=0

* No XSPICE device here, so the analog trtol (7) holds. reltol 1e-3 and a 100 ps step bound (the loop
* bench's): against a reference run (reltol 1e-4, trtol 1, 25 ps) over six cycles at tt, PH1 within
* 21 ps and PH9 - PH1 within 30 ps, VBN within 0.006 mV (runs build/lead/prof/tt_b100,
* tt_ref). trtol 1 with a 50 ps bound comes within 3.4 ps but costs 2.0 to 2.1 times the CPU, too much
* for CI's time at ff_cold (`docs/failures.md`). rshunt (1 Tohm, at most 1.9 pA a node) as in the
* steps bench, which stopped without it on a bank latch output at band 13.
.options method=trap klu reltol=1e-3 rshunt=1e12
.csparam tstop={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(REF) v(CLR) v(PDN) v(EARLY) v(SLIP) v(CLKOUT) v(x1.INJ) v(x1.RST_RING) v(x1.RST_RINGB) v(x1.BRST) v(x1.BRSTB) v(x1.VBN) v(x1.VBP) i(Vdd)
save v(x1.PH1) v(x1.PH2) v(x1.PH3) v(x1.PH4) v(x1.PH5) v(x1.PH6) v(x1.PH7) v(x1.PH8) v(x1.PH9)
save v(x1.A0) v(x1.A1) v(x1.A2) v(x1.A3) v(x1.A4) v(x1.A5) v(x1.A6) v(x1.A7) v(x1.A8) v(x1.A9)
save v(x1.R0) v(x1.R1) v(x1.R2) v(x1.R3) v(x1.R4) v(x1.R5) v(x1.R6) v(x1.R7) v(x1.R8) v(x1.R9)
save v(x1.xrot.RI0) v(x1.xrot.RI1) v(x1.xrot.RI2) v(x1.xrot.RI3) v(x1.xrot.RI4) v(x1.xrot.RI5) v(x1.xrot.RI6) v(x1.xrot.RI7) v(x1.xrot.RI8) v(x1.xrot.RI9)
save v(x1.xrot.xr0.x) v(x1.xrot.xr1.x) v(x1.xrot.xr2.x) v(x1.xrot.xr3.x) v(x1.xrot.xr4.x) v(x1.xrot.xr5.x) v(x1.xrot.xr6.x) v(x1.xrot.xr7.x) v(x1.xrot.xr8.x) v(x1.xrot.xr9.x)
save v(x1.B0_1) v(x1.B0_2) v(x1.B0_3) v(x1.B1_1) v(x1.B1_2) v(x1.B1_3) v(x1.B2_1) v(x1.B2_2) v(x1.B2_3) v(x1.B3_1) v(x1.B3_2) v(x1.B3_3) v(x1.B4_1) v(x1.B4_2) v(x1.B4_3)
save v(x1.B5_1) v(x1.B5_2) v(x1.B5_3) v(x1.B6_1) v(x1.B6_2) v(x1.B6_3) v(x1.B7_1) v(x1.B7_2) v(x1.B7_3) v(x1.B8_1) v(x1.B8_2) v(x1.B8_3) v(x1.B9_1) v(x1.B9_2) v(x1.B9_3)
save v(x1.xrot.xb0_1.x) v(x1.xrot.xb0_2.x) v(x1.xrot.xb0_3.x) v(x1.xrot.xb1_1.x) v(x1.xrot.xb1_2.x) v(x1.xrot.xb1_3.x) v(x1.xrot.xb2_1.x) v(x1.xrot.xb2_2.x) v(x1.xrot.xb2_3.x) v(x1.xrot.xb3_1.x) v(x1.xrot.xb3_2.x) v(x1.xrot.xb3_3.x) v(x1.xrot.xb4_1.x) v(x1.xrot.xb4_2.x) v(x1.xrot.xb4_3.x)
save v(x1.xrot.xb5_1.x) v(x1.xrot.xb5_2.x) v(x1.xrot.xb5_3.x) v(x1.xrot.xb6_1.x) v(x1.xrot.xb6_2.x) v(x1.xrot.xb6_3.x) v(x1.xrot.xb7_1.x) v(x1.xrot.xb7_2.x) v(x1.xrot.xb7_3.x) v(x1.xrot.xb8_1.x) v(x1.xrot.xb8_2.x) v(x1.xrot.xb8_3.x) v(x1.xrot.xb9_1.x) v(x1.xrot.xb9_2.x) v(x1.xrot.xb9_3.x)
tran 100p $&tstop 0 100p
wrdata cycle_main.txt v(REF) v(CLR) v(PDN) v(EARLY) v(SLIP) v(CLKOUT) v(x1.INJ) v(x1.RST_RING) v(x1.RST_RINGB) v(x1.BRST) v(x1.BRSTB) v(x1.VBN) v(x1.VBP) i(Vdd)
wrdata cycle_ph.txt v(x1.PH1) v(x1.PH2) v(x1.PH3) v(x1.PH4) v(x1.PH5) v(x1.PH6) v(x1.PH7) v(x1.PH8) v(x1.PH9) v(x1.A0) v(x1.A1) v(x1.A2) v(x1.A3) v(x1.A4) v(x1.A5) v(x1.A6) v(x1.A7) v(x1.A8) v(x1.A9)
wrdata cycle_ring.txt v(x1.R0) v(x1.R1) v(x1.R2) v(x1.R3) v(x1.R4) v(x1.R5) v(x1.R6) v(x1.R7) v(x1.R8) v(x1.R9) v(x1.xrot.RI0) v(x1.xrot.RI1) v(x1.xrot.RI2) v(x1.xrot.RI3) v(x1.xrot.RI4) v(x1.xrot.RI5) v(x1.xrot.RI6) v(x1.xrot.RI7) v(x1.xrot.RI8) v(x1.xrot.RI9)
wrdata cycle_ringx.txt v(x1.xrot.xr0.x) v(x1.xrot.xr1.x) v(x1.xrot.xr2.x) v(x1.xrot.xr3.x) v(x1.xrot.xr4.x) v(x1.xrot.xr5.x) v(x1.xrot.xr6.x) v(x1.xrot.xr7.x) v(x1.xrot.xr8.x) v(x1.xrot.xr9.x)
wrdata cycle_br1.txt v(x1.B0_1) v(x1.B0_2) v(x1.B0_3) v(x1.B1_1) v(x1.B1_2) v(x1.B1_3) v(x1.B2_1) v(x1.B2_2) v(x1.B2_3) v(x1.B3_1) v(x1.B3_2) v(x1.B3_3) v(x1.B4_1) v(x1.B4_2) v(x1.B4_3)
wrdata cycle_br2.txt v(x1.B5_1) v(x1.B5_2) v(x1.B5_3) v(x1.B6_1) v(x1.B6_2) v(x1.B6_3) v(x1.B7_1) v(x1.B7_2) v(x1.B7_3) v(x1.B8_1) v(x1.B8_2) v(x1.B8_3) v(x1.B9_1) v(x1.B9_2) v(x1.B9_3)
wrdata cycle_brx1.txt v(x1.xrot.xb0_1.x) v(x1.xrot.xb0_2.x) v(x1.xrot.xb0_3.x) v(x1.xrot.xb1_1.x) v(x1.xrot.xb1_2.x) v(x1.xrot.xb1_3.x) v(x1.xrot.xb2_1.x) v(x1.xrot.xb2_2.x) v(x1.xrot.xb2_3.x) v(x1.xrot.xb3_1.x) v(x1.xrot.xb3_2.x) v(x1.xrot.xb3_3.x) v(x1.xrot.xb4_1.x) v(x1.xrot.xb4_2.x) v(x1.xrot.xb4_3.x)
wrdata cycle_brx2.txt v(x1.xrot.xb5_1.x) v(x1.xrot.xb5_2.x) v(x1.xrot.xb5_3.x) v(x1.xrot.xb6_1.x) v(x1.xrot.xb6_2.x) v(x1.xrot.xb6_3.x) v(x1.xrot.xb7_1.x) v(x1.xrot.xb7_2.x) v(x1.xrot.xb7_3.x) v(x1.xrot.xb8_1.x) v(x1.xrot.xb8_2.x) v(x1.xrot.xb8_3.x) v(x1.xrot.xb9_1.x) v(x1.xrot.xb9_2.x) v(x1.xrot.xb9_3.x)
quit
.endc
.end
