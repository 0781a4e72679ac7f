* retimer: the ring reset and the select banks (architecture section 2; docs/design.md cycle table).
* RST_RING = PH7 rising -> one half_cell wide (7 td .. 7.5 td), BRST = PH4 rising -> one half_cell wide
* (12 td .. 12.5 td, PH4 of the next cycle); CLR forces both high. Bank A (A/AB, one-hot k) is transparent
* to SEL_NXT while RST_RING is high, when every ring node is low; bank B (BB/BBB, one-hot b = k+5) is
* transparent to bank A rotated by 5 while BRST is high, when every branch node is low (DR-1, DR-2, DR-9).
* Leaves: half_cell (the pulse width, the rotor's replica of the starved stage), rst_pulse, sel_latch.
.subckt retimer PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9
+ CLR VBN VBP RST_RING RST_RINGB BRST BRSTB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDD VSS
* ring reset: PH7 starts the pulse, its half_cell copy (hc7 -> ph7d) ends it and re-arms at once;
* the drivers carry 10 ring cells' reset gates
Xhc7  hc7 ph7d VBN VBP VDD VSS half_cell
Xrp7  PH7 ph7d CLR hc7 RST_RING RST_RINGB VDD VSS rst_pulse
* branch reset and bank B load: the same from PH4; the drivers carry 30 branch cells' reset gates
Xhc4  hc4 ph4d VBN VBP VDD VSS half_cell
Xrp4  PH4 ph4d CLR hc4 BRST BRSTB VDD VSS rst_pulse
* bank A: bit i takes SEL_NXT i (k') while RST_RING
XA0 SEL_NXT0 RST_RING RST_RINGB A0 AB0 VDD VSS sel_latch
XA1 SEL_NXT1 RST_RING RST_RINGB A1 AB1 VDD VSS sel_latch
XA2 SEL_NXT2 RST_RING RST_RINGB A2 AB2 VDD VSS sel_latch
XA3 SEL_NXT3 RST_RING RST_RINGB A3 AB3 VDD VSS sel_latch
XA4 SEL_NXT4 RST_RING RST_RINGB A4 AB4 VDD VSS sel_latch
XA5 SEL_NXT5 RST_RING RST_RINGB A5 AB5 VDD VSS sel_latch
XA6 SEL_NXT6 RST_RING RST_RINGB A6 AB6 VDD VSS sel_latch
XA7 SEL_NXT7 RST_RING RST_RINGB A7 AB7 VDD VSS sel_latch
XA8 SEL_NXT8 RST_RING RST_RINGB A8 AB8 VDD VSS sel_latch
XA9 SEL_NXT9 RST_RING RST_RINGB A9 AB9 VDD VSS sel_latch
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
