* matrix: the PH matrix of speck-rotor. Nine 10:1 multiplexers of transmission gates (tg leaf cell:
* nfet_01v8_lvt + pfet_01v8, ports A Y EN ENB VDD VSS) pick the nine phases of one reference cycle
* out of the ring taps R0..R9 and the branch taps B0_1..B9_3.
*   Rows j = 1..6 (bank A, one-hot injection cell k): the tg of column i joins R[i] to PHj and is
*     enabled by A[(i-j+1) mod 10], so PHj = R[(k+j-1) mod 10].
*   Rows 7..9 (bank B, one-hot branch b = k+5): the tg of column b joins B[b][m] to PH(6+m) and is
*     enabled by BB[b], so PH7..PH9 = B[b][1..3].
* Load symmetry (PH path skew sigma <= 2 ps, DR-3): every PH net has exactly ten tg outputs on it, one
* of them on, whatever k is, so its load does not depend on the selection. Every R node sees six tg
* inputs (one per row 1..6) and every B node one; the rotor pads the B nodes with five dummies so
* ring and branch taps carry the same load.
* Bank signals are rail to rail: A/AB, BB/BBB true and complement from the retimer's latches.
.subckt matrix R0 R1 R2 R3 R4 R5 R6 R7 R8 R9
+ B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9
+ PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 VDD VSS
* row 1: PH1 = R[k+0]; column i enabled by A[(i-0) mod 10]
Xr1c0 R0 PH1 A0 AB0 VDD VSS tg
Xr1c1 R1 PH1 A1 AB1 VDD VSS tg
Xr1c2 R2 PH1 A2 AB2 VDD VSS tg
Xr1c3 R3 PH1 A3 AB3 VDD VSS tg
Xr1c4 R4 PH1 A4 AB4 VDD VSS tg
Xr1c5 R5 PH1 A5 AB5 VDD VSS tg
Xr1c6 R6 PH1 A6 AB6 VDD VSS tg
Xr1c7 R7 PH1 A7 AB7 VDD VSS tg
Xr1c8 R8 PH1 A8 AB8 VDD VSS tg
Xr1c9 R9 PH1 A9 AB9 VDD VSS tg
* row 2: PH2 = R[k+1]; column i enabled by A[(i-1) mod 10]
Xr2c0 R0 PH2 A9 AB9 VDD VSS tg
Xr2c1 R1 PH2 A0 AB0 VDD VSS tg
Xr2c2 R2 PH2 A1 AB1 VDD VSS tg
Xr2c3 R3 PH2 A2 AB2 VDD VSS tg
Xr2c4 R4 PH2 A3 AB3 VDD VSS tg
Xr2c5 R5 PH2 A4 AB4 VDD VSS tg
Xr2c6 R6 PH2 A5 AB5 VDD VSS tg
Xr2c7 R7 PH2 A6 AB6 VDD VSS tg
Xr2c8 R8 PH2 A7 AB7 VDD VSS tg
Xr2c9 R9 PH2 A8 AB8 VDD VSS tg
* row 3: PH3 = R[k+2]; column i enabled by A[(i-2) mod 10]
Xr3c0 R0 PH3 A8 AB8 VDD VSS tg
Xr3c1 R1 PH3 A9 AB9 VDD VSS tg
Xr3c2 R2 PH3 A0 AB0 VDD VSS tg
Xr3c3 R3 PH3 A1 AB1 VDD VSS tg
Xr3c4 R4 PH3 A2 AB2 VDD VSS tg
Xr3c5 R5 PH3 A3 AB3 VDD VSS tg
Xr3c6 R6 PH3 A4 AB4 VDD VSS tg
Xr3c7 R7 PH3 A5 AB5 VDD VSS tg
Xr3c8 R8 PH3 A6 AB6 VDD VSS tg
Xr3c9 R9 PH3 A7 AB7 VDD VSS tg
* row 4: PH4 = R[k+3]; column i enabled by A[(i-3) mod 10]
Xr4c0 R0 PH4 A7 AB7 VDD VSS tg
Xr4c1 R1 PH4 A8 AB8 VDD VSS tg
Xr4c2 R2 PH4 A9 AB9 VDD VSS tg
Xr4c3 R3 PH4 A0 AB0 VDD VSS tg
Xr4c4 R4 PH4 A1 AB1 VDD VSS tg
Xr4c5 R5 PH4 A2 AB2 VDD VSS tg
Xr4c6 R6 PH4 A3 AB3 VDD VSS tg
Xr4c7 R7 PH4 A4 AB4 VDD VSS tg
Xr4c8 R8 PH4 A5 AB5 VDD VSS tg
Xr4c9 R9 PH4 A6 AB6 VDD VSS tg
* row 5: PH5 = R[k+4]; column i enabled by A[(i-4) mod 10]
Xr5c0 R0 PH5 A6 AB6 VDD VSS tg
Xr5c1 R1 PH5 A7 AB7 VDD VSS tg
Xr5c2 R2 PH5 A8 AB8 VDD VSS tg
Xr5c3 R3 PH5 A9 AB9 VDD VSS tg
Xr5c4 R4 PH5 A0 AB0 VDD VSS tg
Xr5c5 R5 PH5 A1 AB1 VDD VSS tg
Xr5c6 R6 PH5 A2 AB2 VDD VSS tg
Xr5c7 R7 PH5 A3 AB3 VDD VSS tg
Xr5c8 R8 PH5 A4 AB4 VDD VSS tg
Xr5c9 R9 PH5 A5 AB5 VDD VSS tg
* row 6: PH6 = R[k+5]; column i enabled by A[(i-5) mod 10]
Xr6c0 R0 PH6 A5 AB5 VDD VSS tg
Xr6c1 R1 PH6 A6 AB6 VDD VSS tg
Xr6c2 R2 PH6 A7 AB7 VDD VSS tg
Xr6c3 R3 PH6 A8 AB8 VDD VSS tg
Xr6c4 R4 PH6 A9 AB9 VDD VSS tg
Xr6c5 R5 PH6 A0 AB0 VDD VSS tg
Xr6c6 R6 PH6 A1 AB1 VDD VSS tg
Xr6c7 R7 PH6 A2 AB2 VDD VSS tg
Xr6c8 R8 PH6 A3 AB3 VDD VSS tg
Xr6c9 R9 PH6 A4 AB4 VDD VSS tg
* row 7: PH7 = B[b][1]; column b enabled by BB[b]
Xr7c0 B0_1 PH7 BB0 BBB0 VDD VSS tg
Xr7c1 B1_1 PH7 BB1 BBB1 VDD VSS tg
Xr7c2 B2_1 PH7 BB2 BBB2 VDD VSS tg
Xr7c3 B3_1 PH7 BB3 BBB3 VDD VSS tg
Xr7c4 B4_1 PH7 BB4 BBB4 VDD VSS tg
Xr7c5 B5_1 PH7 BB5 BBB5 VDD VSS tg
Xr7c6 B6_1 PH7 BB6 BBB6 VDD VSS tg
Xr7c7 B7_1 PH7 BB7 BBB7 VDD VSS tg
Xr7c8 B8_1 PH7 BB8 BBB8 VDD VSS tg
Xr7c9 B9_1 PH7 BB9 BBB9 VDD VSS tg
* row 8: PH8 = B[b][2]; column b enabled by BB[b]
Xr8c0 B0_2 PH8 BB0 BBB0 VDD VSS tg
Xr8c1 B1_2 PH8 BB1 BBB1 VDD VSS tg
Xr8c2 B2_2 PH8 BB2 BBB2 VDD VSS tg
Xr8c3 B3_2 PH8 BB3 BBB3 VDD VSS tg
Xr8c4 B4_2 PH8 BB4 BBB4 VDD VSS tg
Xr8c5 B5_2 PH8 BB5 BBB5 VDD VSS tg
Xr8c6 B6_2 PH8 BB6 BBB6 VDD VSS tg
Xr8c7 B7_2 PH8 BB7 BBB7 VDD VSS tg
Xr8c8 B8_2 PH8 BB8 BBB8 VDD VSS tg
Xr8c9 B9_2 PH8 BB9 BBB9 VDD VSS tg
* row 9: PH9 = B[b][3]; column b enabled by BB[b]
Xr9c0 B0_3 PH9 BB0 BBB0 VDD VSS tg
Xr9c1 B1_3 PH9 BB1 BBB1 VDD VSS tg
Xr9c2 B2_3 PH9 BB2 BBB2 VDD VSS tg
Xr9c3 B3_3 PH9 BB3 BBB3 VDD VSS tg
Xr9c4 B4_3 PH9 BB4 BBB4 VDD VSS tg
Xr9c5 B5_3 PH9 BB5 BBB5 VDD VSS tg
Xr9c6 B6_3 PH9 BB6 BBB6 VDD VSS tg
Xr9c7 B7_3 PH9 BB7 BBB7 VDD VSS tg
Xr9c8 B8_3 PH9 BB8 BBB8 VDD VSS tg
Xr9c9 B9_3 PH9 BB9 BBB9 VDD VSS tg
* wire load of each undrawn PH net: 150 um at 0.15 fF/um (architecture section 3)
Cw1 PH1 VSS 22.5f
Cw2 PH2 VSS 22.5f
Cw3 PH3 VSS 22.5f
Cw4 PH4 VSS 22.5f
Cw5 PH5 VSS 22.5f
Cw6 PH6 VSS 22.5f
Cw7 PH7 VSS 22.5f
Cw8 PH8 VSS 22.5f
Cw9 PH9 VSS 22.5f
.ends matrix
