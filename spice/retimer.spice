* retimer: the ring reset, the branch reset and the select banks (architecture section 2, DR-15, DR-16).
* Three rst_pulse cells, each a fixed-width pulse (a gate-delay chain, w = 0.30 ns at tt) started a
* gate or two after its PH rises; CLR forces all three high, so every latch is transparent in reset:
*   RST_RING from PH7 (7 td + d_rs): ring cells cleared; bank A (A/AB, one-hot k') transparent to the
*     pre-bank register while every ring node is low.
*   BRST from PH4 of the next cycle (12 td): branch cells cleared; bank B (BB/BBB, one-hot b = k'+5)
*     transparent to bank A rotated by 5 while every branch node is low (DR-1, DR-2, DR-9).
*   LD3 from PH3 (3 td): the pre-bank register (PQ) takes SEL_NXT; it holds one value from PH3 to the
*     next PH3, so bank A never sees a moving select, even when REF (and the logic's sel_nxt update)
*     lands inside the ring reset (DR-16).
* No bias ports: the pulse widths are gate delays, not half_cells.
* Leaves: rst_pulse, sel_latch (capture on two small internal nodes, outputs settle after the pulse).
.subckt retimer PH3 PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9
+ CLR RST_RING RST_RINGB BRST BRSTB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDD VSS
* ring reset: drives 10 ring cells' reset gates and bank A's enables
Xrp7 PH7 CLR RST_RING RST_RINGB VDD VSS rst_pulse
Crr  RST_RING  VSS 30f          ; reset wire along the ring, 200 um at 0.15 fF/um (undrawn)
Crrb RST_RINGB VSS 30f          ; its complement, the same run
* branch reset and bank B load: drives 30 branch cells' reset gates and bank B's enables
Xrp4 PH4 CLR BRST BRSTB VDD VSS rst_pulse
Cbr  BRST  VSS 30f              ; reset wire along the branches, 200 um (undrawn)
Cbrb BRSTB VSS 30f              ; its complement, the same run
* pre-bank register load: drives 10 latch enables only
Xrp3 PH3 CLR LD3 LD3B VDD VSS rst_pulse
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
.ends retimer
