* retimer: the ring reset, the branch reset and the select banks (architecture section 2, DR-15, DR-16,
* DR-31). Three pulses started a gate or two after their PH rises; CLR forces all three high, so every
* latch is transparent in reset:
*   RST_RING from PH7 (7 td + d_rs): ring cells cleared; bank A (A/AB, one-hot k') transparent to the
*     pre-bank register while every ring node is low. Its end waits for bank A (DR-31): it passes
*     sel_copy, two copies of a bank A latch (sel_latch) with copies of an A and an AB net's gates and
*     wire, enabled by RST_RING as bank A; rst_pulse's x rises when sel_copy's BUSY falls, so the
*     injection muxes have switched before any ring input reopens (RST_RINGB rising). w = 0.38 ns at
*     tt, 0.47 ss_hot, 0.29 ff_cold; RSTB rises 0.26, 0.32, 0.21 ns after bank A's last output crossing
*     (600 MHz points, runs f_tt, f_ss, f_ff).
*   BRST from PH4 of the next cycle (12 td): its own pulse (brst_pulse) of gate delays, not td: 0.79 ns
*     at tt, 1.04 ss_hot, 0.60 ff_cold. Branch cells cleared: every branch node back before it ends, at
*     every corner (DR-31); it need only end before the next edge reaches the branch, two td after PH4.
*     Bank B (BB/BBB, one-hot b = k'+5) transparent to bank A rotated by 5 while every branch node is
*     low (DR-1, DR-2, DR-9).
*   LD3 from PH3 (3 td): the pre-bank register (PQ) takes SEL_NXT; it holds one value from PH3 to the
*     next PH3, so bank A never sees a moving select, even when REF (and the logic's sel_nxt update)
*     lands inside the ring reset (DR-16). rst_pulse with HOLD on its own chain (PHDB): w about 0.3 ns.
* No bias ports: the pulse widths are gate delays, not half_cells.
* Leaves: rst_pulse, brst_pulse, sel_copy, sel_latch (capture on two small internal nodes; the output
* drivers set RST_RING's width through sel_copy).
.subckt retimer PH3 PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9
+ CLR RST_RING RST_RINGB BRST BRSTB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDD VSS
* ring reset: drives 10 ring cells' reset gates, bank A's enables and sel_copy's; ends on BUSY
Xrp7 PH7 CLR BUSY RST_RING RST_RINGB ARM7 PHDB7 VDD VSS rst_pulse
Crr  RST_RING  VSS 30f          ; reset wire along the ring, 200 um at 0.15 fF/um (undrawn)
Crrb RST_RINGB VSS 30f          ; its complement, the same run
* bank A's copy: BUSY falls once a copy of bank A's rising outputs has settled into copies of its loads
Xcp ARM7 RST_RING RST_RINGB BUSY QA QBA VDD VSS sel_copy
Cqa  QA  VSS 15f                ; copy of an A net's wire (as Ca below)
Cqba QBA VSS 15f                ; copy of an AB net's wire (as Cab below)
* branch reset and bank B load: drives 30 branch cells' reset gates and bank B's enables
Xrp4 PH4 CLR BRST BRSTB VDD VSS brst_pulse
Cbr  BRST  VSS 30f              ; reset wire along the branches, 200 um (undrawn)
Cbrb BRSTB VSS 30f              ; its complement, the same run
* pre-bank register load: drives 10 latch enables only; HOLD = its own chain's output, which sets the width
Xrp3 PH3 CLR PHDB3 LD3 LD3B ARM3 PHDB3 VDD VSS rst_pulse
* pre-bank register: bit i takes SEL_NXT i while LD3 (PH3 + w)
XP0 SEL_NXT0 LD3 LD3B PQ0 PQB0 VDD VSS sel_latch
XP1 SEL_NXT1 LD3 LD3B PQ1 PQB1 VDD VSS sel_latch
XP2 SEL_NXT2 LD3 LD3B PQ2 PQB2 VDD VSS sel_latch
XP3 SEL_NXT3 LD3 LD3B PQ3 PQB3 VDD VSS sel_latch
XP4 SEL_NXT4 LD3 LD3B PQ4 PQB4 VDD VSS sel_latch
XP5 SEL_NXT5 LD3 LD3B PQ5 PQB5 VDD VSS sel_latch
XP6 SEL_NXT6 LD3 LD3B PQ6 PQB6 VDD VSS sel_latch
XP7 SEL_NXT7 LD3 LD3B PQ7 PQB7 VDD VSS sel_latch
XP8 SEL_NXT8 LD3 LD3B PQ8 PQB8 VDD VSS sel_latch
XP9 SEL_NXT9 LD3 LD3B PQ9 PQB9 VDD VSS sel_latch
* bank A: bit i takes the pre-bank register's bit i (k') while RST_RING
XA0 PQ0 RST_RING RST_RINGB A0 AB0 VDD VSS sel_latch
XA1 PQ1 RST_RING RST_RINGB A1 AB1 VDD VSS sel_latch
XA2 PQ2 RST_RING RST_RINGB A2 AB2 VDD VSS sel_latch
XA3 PQ3 RST_RING RST_RINGB A3 AB3 VDD VSS sel_latch
XA4 PQ4 RST_RING RST_RINGB A4 AB4 VDD VSS sel_latch
XA5 PQ5 RST_RING RST_RINGB A5 AB5 VDD VSS sel_latch
XA6 PQ6 RST_RING RST_RINGB A6 AB6 VDD VSS sel_latch
XA7 PQ7 RST_RING RST_RINGB A7 AB7 VDD VSS sel_latch
XA8 PQ8 RST_RING RST_RINGB A8 AB8 VDD VSS sel_latch
XA9 PQ9 RST_RING RST_RINGB A9 AB9 VDD VSS sel_latch
* bank B: bit b takes A[(b-5) mod 10] while BRST, so BB is one-hot of b = k+5
XB0 A5 BRST BRSTB BB0 BBB0 VDD VSS sel_latch
XB1 A6 BRST BRSTB BB1 BBB1 VDD VSS sel_latch
XB2 A7 BRST BRSTB BB2 BBB2 VDD VSS sel_latch
XB3 A8 BRST BRSTB BB3 BBB3 VDD VSS sel_latch
XB4 A9 BRST BRSTB BB4 BBB4 VDD VSS sel_latch
XB5 A0 BRST BRSTB BB5 BBB5 VDD VSS sel_latch
XB6 A1 BRST BRSTB BB6 BBB6 VDD VSS sel_latch
XB7 A2 BRST BRSTB BB7 BBB7 VDD VSS sel_latch
XB8 A3 BRST BRSTB BB8 BBB8 VDD VSS sel_latch
XB9 A4 BRST BRSTB BB9 BBB9 VDD VSS sel_latch
* bank A and bank B output wires: 100 um each at 0.15 fF/um (undrawn), to the inj_muxes, br_steers and matrix;
* sel_latch's driver notes assumed them, the netlist lacked them
Ca0 A0 VSS 15f
Cab0 AB0 VSS 15f
Ca1 A1 VSS 15f
Cab1 AB1 VSS 15f
Ca2 A2 VSS 15f
Cab2 AB2 VSS 15f
Ca3 A3 VSS 15f
Cab3 AB3 VSS 15f
Ca4 A4 VSS 15f
Cab4 AB4 VSS 15f
Ca5 A5 VSS 15f
Cab5 AB5 VSS 15f
Ca6 A6 VSS 15f
Cab6 AB6 VSS 15f
Ca7 A7 VSS 15f
Cab7 AB7 VSS 15f
Ca8 A8 VSS 15f
Cab8 AB8 VSS 15f
Ca9 A9 VSS 15f
Cab9 AB9 VSS 15f
Cbb0 BB0 VSS 15f
Cbbb0 BBB0 VSS 15f
Cbb1 BB1 VSS 15f
Cbbb1 BBB1 VSS 15f
Cbb2 BB2 VSS 15f
Cbbb2 BBB2 VSS 15f
Cbb3 BB3 VSS 15f
Cbbb3 BBB3 VSS 15f
Cbb4 BB4 VSS 15f
Cbbb4 BBB4 VSS 15f
Cbb5 BB5 VSS 15f
Cbbb5 BBB5 VSS 15f
Cbb6 BB6 VSS 15f
Cbbb6 BBB6 VSS 15f
Cbb7 BB7 VSS 15f
Cbbb7 BBB7 VSS 15f
Cbb8 BB8 VSS 15f
Cbbb8 BBB8 VSS 15f
Cbb9 BB9 VSS 15f
Cbbb9 BBB9 VSS 15f
.ends retimer
