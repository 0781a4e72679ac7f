* rotor: the rotational delay line. Ten one-shot ring cells (dly_cell) with an inj_mux at each input,
* ten three-cell branches, each entered from tap b = k+5 through br_steer b. Every cell input is one
* TG away from the node that drives it, and every node R[i], B[b][m] carries the same load: one
* next-cell input through one TG, one br_steer input, six matrix TGs and the 7.5 fF tap wire.
* Bank A: A[i] = 1 for the injection cell k (one-hot), AB its complement. Branch b opens with
* A[(b-5) mod 10]. RST/RSTB reset the ring cells (RST_RING), BRST/BRSTB the branch cells.
* No VBP port: dly_cell is one-shot and starves only its discharge (nfet, VBN); no half_cell here.
*
* Dummy loads. A load that carries no signal is a capacitor to VSS; a TG through which an edge passes
* (even into a dummy) stays a real tg, since its nonlinear on-resistance sets how much of the load
* behind it the edge sees before it crosses vdd/2. Each capacitor is the value that gives the same
* delay, summed over the node's own cell and the next cell (the next cell sees the node's slew), as
* the devices it replaces, at tt, 40 uA (runs/rotor2, chr2.log and chr3.log; Q/VDD over a 0 -> VDD
* edge is given beside it: gate charge above vdd/2 arrives after the crossing, so Q/VDD overstates
* the delay of gate loads).  Kept real: the inj_mux of every ring cell, the br_steer of every tap,
* every dly_cell, the TG into each branch cell (the on leg of the inj_mux the previous netlist used),
* the on leg of each dummy steer on a B node and of B[b][3]'s dummy next-cell input.
* The cell input element is the same everywhere (DR-3): every cell input, ring or branch, and every
* dummy input sits behind one on TG and carries one off TG end whose far end is at VSS (in a ring
* cell, the inj_mux's off INJ leg; at branch cell 1, br_steer's hold TG; at branch cells 2 and 3 and
* at B[b][3]'s dummy next cell, a real off tg). These off legs are real devices, not capacitors: as a
* W=0.42 shunt drain and a 1.36 fF cap the branch entry R[b] -> B[b][1] ran 1.56 ps (0.077 %) longer
* than a ring hop, 0.16 ps as the same element (line circuit, VBN held, banks at the rails;
* runs h_dr3/r3_held_ron10 and h_dr3/r6_held_ron10_new).
* Every cell input is dly_cell's own A, so a new input switch or stack in dly_cell moves ring and
* branch hops alike. The TG element is the same devices in inj_mux, br_steer and tg (lvt nfet
* W=0.84, pfet W=1.68, L=0.15): a size change goes into all three. Only the dummy cell input behind an
* idle leg (CBD, CBY, CBM_4: 1.02 fF, the nfet W=1 L=0.15 gate) is a capacitor, sized for the
* present dly_cell: it stands for a real cell input on the taps that do not enter the branch and
* behind B[b][3], so it is re-matched (PH5 -> PH6 and PH8 -> PH9
* against the other ring hops) when dly_cell's input device changes.
* Matrix TGs: the matrix loads each R[i] with six tg and each B[b][m] with one; the other five of a
* B node are a capacitor here.

.subckt rotor INJ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 RST RSTB BRST BRSTB VBN
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9
+ B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3 VDD VSS
.param cin_dum = 5.41f   ; a dummy cell input: dly_cell's input (nfet 2/0.15, NAND nfet 0.84/0.3 and pfet 2/0.3) draws 12.0 fC on a rising A at rest against 2.26 fC for the first cut's nfet 1/0.15 (run build/lead/cin, tt), so the first cut's matched 1.02f scaled by 5.3
* ring slice 0: R9 or INJ -> cell 0 -> R0; tap 0 -> branch 0 when A5
XIM0 R9 INJ A0 AB0 RI0 VDD VSS inj_mux
XR0 RI0 R0 RST RSTB VBN VDD VSS dly_cell
XBS0 R0 A5 AB5 BI0_1 BD0 VDD VSS br_steer
CBD0 BD0 VSS {cin_dum}   ; the idle leg's dummy cell input
CR0 R0 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 0: three cells, each input through a TG on (the ring's input element)
XB0_1 BI0_1 B0_1 BRST BRSTB VBN VDD VSS dly_cell
XBM0_2 B0_1 BI0_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO0_2 VSS BI0_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB0_2 BI0_2 B0_2 BRST BRSTB VBN VDD VSS dly_cell
XBM0_3 B0_2 BI0_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO0_3 VSS BI0_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB0_3 BI0_3 B0_3 BRST BRSTB VBN VDD VSS dly_cell
XBM0_4 B0_3 BI0_4 VDD VSS VDD VSS tg   ; B0_3's next-cell load: a TG on into a dummy input
XBO0_4 VSS BI0_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM0_4 BI0_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS0_1 B0_1 BY0_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH0_1 VSS BY0_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY0_1 BY0_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX0_1 B0_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB0_1 B0_1 VSS 7.5f   ; tap wire
XBS0_2 B0_2 BY0_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH0_2 VSS BY0_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY0_2 BY0_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX0_2 B0_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB0_2 B0_2 VSS 7.5f   ; tap wire
XBS0_3 B0_3 BY0_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH0_3 VSS BY0_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY0_3 BY0_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX0_3 B0_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB0_3 B0_3 VSS 7.5f   ; tap wire
* ring slice 1: R0 or INJ -> cell 1 -> R1; tap 1 -> branch 1 when A6
XIM1 R0 INJ A1 AB1 RI1 VDD VSS inj_mux
XR1 RI1 R1 RST RSTB VBN VDD VSS dly_cell
XBS1 R1 A6 AB6 BI1_1 BD1 VDD VSS br_steer
CBD1 BD1 VSS {cin_dum}   ; the idle leg's dummy cell input
CR1 R1 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 1: three cells, each input through a TG on (the ring's input element)
XB1_1 BI1_1 B1_1 BRST BRSTB VBN VDD VSS dly_cell
XBM1_2 B1_1 BI1_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO1_2 VSS BI1_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB1_2 BI1_2 B1_2 BRST BRSTB VBN VDD VSS dly_cell
XBM1_3 B1_2 BI1_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO1_3 VSS BI1_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB1_3 BI1_3 B1_3 BRST BRSTB VBN VDD VSS dly_cell
XBM1_4 B1_3 BI1_4 VDD VSS VDD VSS tg   ; B1_3's next-cell load: a TG on into a dummy input
XBO1_4 VSS BI1_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM1_4 BI1_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS1_1 B1_1 BY1_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH1_1 VSS BY1_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY1_1 BY1_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX1_1 B1_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB1_1 B1_1 VSS 7.5f   ; tap wire
XBS1_2 B1_2 BY1_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH1_2 VSS BY1_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY1_2 BY1_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX1_2 B1_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB1_2 B1_2 VSS 7.5f   ; tap wire
XBS1_3 B1_3 BY1_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH1_3 VSS BY1_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY1_3 BY1_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX1_3 B1_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB1_3 B1_3 VSS 7.5f   ; tap wire
* ring slice 2: R1 or INJ -> cell 2 -> R2; tap 2 -> branch 2 when A7
XIM2 R1 INJ A2 AB2 RI2 VDD VSS inj_mux
XR2 RI2 R2 RST RSTB VBN VDD VSS dly_cell
XBS2 R2 A7 AB7 BI2_1 BD2 VDD VSS br_steer
CBD2 BD2 VSS {cin_dum}   ; the idle leg's dummy cell input
CR2 R2 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 2: three cells, each input through a TG on (the ring's input element)
XB2_1 BI2_1 B2_1 BRST BRSTB VBN VDD VSS dly_cell
XBM2_2 B2_1 BI2_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO2_2 VSS BI2_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB2_2 BI2_2 B2_2 BRST BRSTB VBN VDD VSS dly_cell
XBM2_3 B2_2 BI2_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO2_3 VSS BI2_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB2_3 BI2_3 B2_3 BRST BRSTB VBN VDD VSS dly_cell
XBM2_4 B2_3 BI2_4 VDD VSS VDD VSS tg   ; B2_3's next-cell load: a TG on into a dummy input
XBO2_4 VSS BI2_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM2_4 BI2_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS2_1 B2_1 BY2_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH2_1 VSS BY2_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY2_1 BY2_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX2_1 B2_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB2_1 B2_1 VSS 7.5f   ; tap wire
XBS2_2 B2_2 BY2_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH2_2 VSS BY2_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY2_2 BY2_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX2_2 B2_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB2_2 B2_2 VSS 7.5f   ; tap wire
XBS2_3 B2_3 BY2_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH2_3 VSS BY2_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY2_3 BY2_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX2_3 B2_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB2_3 B2_3 VSS 7.5f   ; tap wire
* ring slice 3: R2 or INJ -> cell 3 -> R3; tap 3 -> branch 3 when A8
XIM3 R2 INJ A3 AB3 RI3 VDD VSS inj_mux
XR3 RI3 R3 RST RSTB VBN VDD VSS dly_cell
XBS3 R3 A8 AB8 BI3_1 BD3 VDD VSS br_steer
CBD3 BD3 VSS {cin_dum}   ; the idle leg's dummy cell input
CR3 R3 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 3: three cells, each input through a TG on (the ring's input element)
XB3_1 BI3_1 B3_1 BRST BRSTB VBN VDD VSS dly_cell
XBM3_2 B3_1 BI3_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO3_2 VSS BI3_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB3_2 BI3_2 B3_2 BRST BRSTB VBN VDD VSS dly_cell
XBM3_3 B3_2 BI3_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO3_3 VSS BI3_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB3_3 BI3_3 B3_3 BRST BRSTB VBN VDD VSS dly_cell
XBM3_4 B3_3 BI3_4 VDD VSS VDD VSS tg   ; B3_3's next-cell load: a TG on into a dummy input
XBO3_4 VSS BI3_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM3_4 BI3_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS3_1 B3_1 BY3_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH3_1 VSS BY3_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY3_1 BY3_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX3_1 B3_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB3_1 B3_1 VSS 7.5f   ; tap wire
XBS3_2 B3_2 BY3_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH3_2 VSS BY3_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY3_2 BY3_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX3_2 B3_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB3_2 B3_2 VSS 7.5f   ; tap wire
XBS3_3 B3_3 BY3_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH3_3 VSS BY3_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY3_3 BY3_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX3_3 B3_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB3_3 B3_3 VSS 7.5f   ; tap wire
* ring slice 4: R3 or INJ -> cell 4 -> R4; tap 4 -> branch 4 when A9
XIM4 R3 INJ A4 AB4 RI4 VDD VSS inj_mux
XR4 RI4 R4 RST RSTB VBN VDD VSS dly_cell
XBS4 R4 A9 AB9 BI4_1 BD4 VDD VSS br_steer
CBD4 BD4 VSS {cin_dum}   ; the idle leg's dummy cell input
CR4 R4 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 4: three cells, each input through a TG on (the ring's input element)
XB4_1 BI4_1 B4_1 BRST BRSTB VBN VDD VSS dly_cell
XBM4_2 B4_1 BI4_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO4_2 VSS BI4_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB4_2 BI4_2 B4_2 BRST BRSTB VBN VDD VSS dly_cell
XBM4_3 B4_2 BI4_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO4_3 VSS BI4_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB4_3 BI4_3 B4_3 BRST BRSTB VBN VDD VSS dly_cell
XBM4_4 B4_3 BI4_4 VDD VSS VDD VSS tg   ; B4_3's next-cell load: a TG on into a dummy input
XBO4_4 VSS BI4_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM4_4 BI4_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS4_1 B4_1 BY4_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH4_1 VSS BY4_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY4_1 BY4_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX4_1 B4_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB4_1 B4_1 VSS 7.5f   ; tap wire
XBS4_2 B4_2 BY4_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH4_2 VSS BY4_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY4_2 BY4_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX4_2 B4_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB4_2 B4_2 VSS 7.5f   ; tap wire
XBS4_3 B4_3 BY4_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH4_3 VSS BY4_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY4_3 BY4_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX4_3 B4_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB4_3 B4_3 VSS 7.5f   ; tap wire
* ring slice 5: R4 or INJ -> cell 5 -> R5; tap 5 -> branch 5 when A0
XIM5 R4 INJ A5 AB5 RI5 VDD VSS inj_mux
XR5 RI5 R5 RST RSTB VBN VDD VSS dly_cell
XBS5 R5 A0 AB0 BI5_1 BD5 VDD VSS br_steer
CBD5 BD5 VSS {cin_dum}   ; the idle leg's dummy cell input
CR5 R5 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 5: three cells, each input through a TG on (the ring's input element)
XB5_1 BI5_1 B5_1 BRST BRSTB VBN VDD VSS dly_cell
XBM5_2 B5_1 BI5_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO5_2 VSS BI5_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB5_2 BI5_2 B5_2 BRST BRSTB VBN VDD VSS dly_cell
XBM5_3 B5_2 BI5_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO5_3 VSS BI5_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB5_3 BI5_3 B5_3 BRST BRSTB VBN VDD VSS dly_cell
XBM5_4 B5_3 BI5_4 VDD VSS VDD VSS tg   ; B5_3's next-cell load: a TG on into a dummy input
XBO5_4 VSS BI5_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM5_4 BI5_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS5_1 B5_1 BY5_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH5_1 VSS BY5_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY5_1 BY5_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX5_1 B5_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB5_1 B5_1 VSS 7.5f   ; tap wire
XBS5_2 B5_2 BY5_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH5_2 VSS BY5_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY5_2 BY5_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX5_2 B5_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB5_2 B5_2 VSS 7.5f   ; tap wire
XBS5_3 B5_3 BY5_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH5_3 VSS BY5_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY5_3 BY5_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX5_3 B5_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB5_3 B5_3 VSS 7.5f   ; tap wire
* ring slice 6: R5 or INJ -> cell 6 -> R6; tap 6 -> branch 6 when A1
XIM6 R5 INJ A6 AB6 RI6 VDD VSS inj_mux
XR6 RI6 R6 RST RSTB VBN VDD VSS dly_cell
XBS6 R6 A1 AB1 BI6_1 BD6 VDD VSS br_steer
CBD6 BD6 VSS {cin_dum}   ; the idle leg's dummy cell input
CR6 R6 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 6: three cells, each input through a TG on (the ring's input element)
XB6_1 BI6_1 B6_1 BRST BRSTB VBN VDD VSS dly_cell
XBM6_2 B6_1 BI6_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO6_2 VSS BI6_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB6_2 BI6_2 B6_2 BRST BRSTB VBN VDD VSS dly_cell
XBM6_3 B6_2 BI6_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO6_3 VSS BI6_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB6_3 BI6_3 B6_3 BRST BRSTB VBN VDD VSS dly_cell
XBM6_4 B6_3 BI6_4 VDD VSS VDD VSS tg   ; B6_3's next-cell load: a TG on into a dummy input
XBO6_4 VSS BI6_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM6_4 BI6_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS6_1 B6_1 BY6_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH6_1 VSS BY6_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY6_1 BY6_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX6_1 B6_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB6_1 B6_1 VSS 7.5f   ; tap wire
XBS6_2 B6_2 BY6_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH6_2 VSS BY6_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY6_2 BY6_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX6_2 B6_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB6_2 B6_2 VSS 7.5f   ; tap wire
XBS6_3 B6_3 BY6_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH6_3 VSS BY6_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY6_3 BY6_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX6_3 B6_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB6_3 B6_3 VSS 7.5f   ; tap wire
* ring slice 7: R6 or INJ -> cell 7 -> R7; tap 7 -> branch 7 when A2
XIM7 R6 INJ A7 AB7 RI7 VDD VSS inj_mux
XR7 RI7 R7 RST RSTB VBN VDD VSS dly_cell
XBS7 R7 A2 AB2 BI7_1 BD7 VDD VSS br_steer
CBD7 BD7 VSS {cin_dum}   ; the idle leg's dummy cell input
CR7 R7 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 7: three cells, each input through a TG on (the ring's input element)
XB7_1 BI7_1 B7_1 BRST BRSTB VBN VDD VSS dly_cell
XBM7_2 B7_1 BI7_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO7_2 VSS BI7_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB7_2 BI7_2 B7_2 BRST BRSTB VBN VDD VSS dly_cell
XBM7_3 B7_2 BI7_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO7_3 VSS BI7_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB7_3 BI7_3 B7_3 BRST BRSTB VBN VDD VSS dly_cell
XBM7_4 B7_3 BI7_4 VDD VSS VDD VSS tg   ; B7_3's next-cell load: a TG on into a dummy input
XBO7_4 VSS BI7_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM7_4 BI7_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS7_1 B7_1 BY7_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH7_1 VSS BY7_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY7_1 BY7_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX7_1 B7_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB7_1 B7_1 VSS 7.5f   ; tap wire
XBS7_2 B7_2 BY7_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH7_2 VSS BY7_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY7_2 BY7_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX7_2 B7_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB7_2 B7_2 VSS 7.5f   ; tap wire
XBS7_3 B7_3 BY7_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH7_3 VSS BY7_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY7_3 BY7_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX7_3 B7_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB7_3 B7_3 VSS 7.5f   ; tap wire
* ring slice 8: R7 or INJ -> cell 8 -> R8; tap 8 -> branch 8 when A3
XIM8 R7 INJ A8 AB8 RI8 VDD VSS inj_mux
XR8 RI8 R8 RST RSTB VBN VDD VSS dly_cell
XBS8 R8 A3 AB3 BI8_1 BD8 VDD VSS br_steer
CBD8 BD8 VSS {cin_dum}   ; the idle leg's dummy cell input
CR8 R8 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 8: three cells, each input through a TG on (the ring's input element)
XB8_1 BI8_1 B8_1 BRST BRSTB VBN VDD VSS dly_cell
XBM8_2 B8_1 BI8_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO8_2 VSS BI8_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB8_2 BI8_2 B8_2 BRST BRSTB VBN VDD VSS dly_cell
XBM8_3 B8_2 BI8_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO8_3 VSS BI8_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB8_3 BI8_3 B8_3 BRST BRSTB VBN VDD VSS dly_cell
XBM8_4 B8_3 BI8_4 VDD VSS VDD VSS tg   ; B8_3's next-cell load: a TG on into a dummy input
XBO8_4 VSS BI8_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM8_4 BI8_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS8_1 B8_1 BY8_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH8_1 VSS BY8_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY8_1 BY8_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX8_1 B8_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB8_1 B8_1 VSS 7.5f   ; tap wire
XBS8_2 B8_2 BY8_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH8_2 VSS BY8_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY8_2 BY8_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX8_2 B8_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB8_2 B8_2 VSS 7.5f   ; tap wire
XBS8_3 B8_3 BY8_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH8_3 VSS BY8_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY8_3 BY8_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX8_3 B8_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB8_3 B8_3 VSS 7.5f   ; tap wire
* ring slice 9: R8 or INJ -> cell 9 -> R9; tap 9 -> branch 9 when A4
XIM9 R8 INJ A9 AB9 RI9 VDD VSS inj_mux
XR9 RI9 R9 RST RSTB VBN VDD VSS dly_cell
XBS9 R9 A4 AB4 BI9_1 BD9 VDD VSS br_steer
CBD9 BD9 VSS {cin_dum}   ; the idle leg's dummy cell input
CR9 R9 VSS 7.5f   ; tap wire: 50 um at 0.15 fF/um (undrawn)
* branch 9: three cells, each input through a TG on (the ring's input element)
XB9_1 BI9_1 B9_1 BRST BRSTB VBN VDD VSS dly_cell
XBM9_2 B9_1 BI9_2 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO9_2 VSS BI9_2 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB9_2 BI9_2 B9_2 BRST BRSTB VBN VDD VSS dly_cell
XBM9_3 B9_2 BI9_3 VDD VSS VDD VSS tg   ; the inj_mux ring leg (on)
XBO9_3 VSS BI9_3 VSS VDD VDD VSS tg   ; the inj_mux's off INJ leg: a real tg, off, far end at VSS (the ring's element)
XB9_3 BI9_3 B9_3 BRST BRSTB VBN VDD VSS dly_cell
XBM9_4 B9_3 BI9_4 VDD VSS VDD VSS tg   ; B9_3's next-cell load: a TG on into a dummy input
XBO9_4 VSS BI9_4 VSS VDD VDD VSS tg   ; its off INJ leg: a real tg, as on every ring cell input
CBM9_4 BI9_4 VSS {cin_dum}   ; the dummy next cell's input, as CBD
XBS9_1 B9_1 BY9_1 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH9_1 VSS BY9_1 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY9_1 BY9_1 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX9_1 B9_1 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB9_1 B9_1 VSS 7.5f   ; tap wire
XBS9_2 B9_2 BY9_2 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH9_2 VSS BY9_2 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY9_2 BY9_2 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX9_2 B9_2 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB9_2 B9_2 VSS 7.5f   ; tap wire
XBS9_3 B9_3 BY9_3 VDD VSS VDD VSS tg   ; dummy steer load: its idle leg (on)
XBH9_3 VSS BY9_3 VSS VDD VDD VSS tg   ; behind it, as behind a ring tap's idle steer leg: the hold tg (off) ...
CBY9_3 BY9_3 VSS {cin_dum}   ; ... and a cell input, as CBD
CBX9_3 B9_3 VSS 8.10f   ; the steer's off leg (1.35f) and five matrix tg (off, 6.75f); Q/VDD 8.34f (rotor2/chr2)
CB9_3 B9_3 VSS 7.5f   ; tap wire
.ends rotor
