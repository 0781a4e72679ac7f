* matrix_beh: behavioural view of the PH matrix (same ports as spice/matrix.spice). PHj = R[k+j-1]
* for j = 1..6 (bank A one-hot k), PH7..9 = B[b][1..3] (bank B one-hot b), as sums weighted by the
* select bits; each output keeps its 22.5 fF of PH wire behind 100 ohm.
.subckt matrix_beh R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3 A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 VDD VSS
Bph1 p1 VSS V = sel(v(A0))*v(R0) + sel(v(A1))*v(R1) + sel(v(A2))*v(R2) + sel(v(A3))*v(R3) + sel(v(A4))*v(R4) + sel(v(A5))*v(R5) + sel(v(A6))*v(R6) + sel(v(A7))*v(R7) + sel(v(A8))*v(R8) + sel(v(A9))*v(R9)
Bph2 p2 VSS V = sel(v(A9))*v(R0) + sel(v(A0))*v(R1) + sel(v(A1))*v(R2) + sel(v(A2))*v(R3) + sel(v(A3))*v(R4) + sel(v(A4))*v(R5) + sel(v(A5))*v(R6) + sel(v(A6))*v(R7) + sel(v(A7))*v(R8) + sel(v(A8))*v(R9)
Bph3 p3 VSS V = sel(v(A8))*v(R0) + sel(v(A9))*v(R1) + sel(v(A0))*v(R2) + sel(v(A1))*v(R3) + sel(v(A2))*v(R4) + sel(v(A3))*v(R5) + sel(v(A4))*v(R6) + sel(v(A5))*v(R7) + sel(v(A6))*v(R8) + sel(v(A7))*v(R9)
Bph4 p4 VSS V = sel(v(A7))*v(R0) + sel(v(A8))*v(R1) + sel(v(A9))*v(R2) + sel(v(A0))*v(R3) + sel(v(A1))*v(R4) + sel(v(A2))*v(R5) + sel(v(A3))*v(R6) + sel(v(A4))*v(R7) + sel(v(A5))*v(R8) + sel(v(A6))*v(R9)
Bph5 p5 VSS V = sel(v(A6))*v(R0) + sel(v(A7))*v(R1) + sel(v(A8))*v(R2) + sel(v(A9))*v(R3) + sel(v(A0))*v(R4) + sel(v(A1))*v(R5) + sel(v(A2))*v(R6) + sel(v(A3))*v(R7) + sel(v(A4))*v(R8) + sel(v(A5))*v(R9)
Bph6 p6 VSS V = sel(v(A5))*v(R0) + sel(v(A6))*v(R1) + sel(v(A7))*v(R2) + sel(v(A8))*v(R3) + sel(v(A9))*v(R4) + sel(v(A0))*v(R5) + sel(v(A1))*v(R6) + sel(v(A2))*v(R7) + sel(v(A3))*v(R8) + sel(v(A4))*v(R9)
Bph7 p7 VSS V = sel(v(BB0))*v(B0_1) + sel(v(BB1))*v(B1_1) + sel(v(BB2))*v(B2_1) + sel(v(BB3))*v(B3_1) + sel(v(BB4))*v(B4_1) + sel(v(BB5))*v(B5_1) + sel(v(BB6))*v(B6_1) + sel(v(BB7))*v(B7_1) + sel(v(BB8))*v(B8_1) + sel(v(BB9))*v(B9_1)
Bph8 p8 VSS V = sel(v(BB0))*v(B0_2) + sel(v(BB1))*v(B1_2) + sel(v(BB2))*v(B2_2) + sel(v(BB3))*v(B3_2) + sel(v(BB4))*v(B4_2) + sel(v(BB5))*v(B5_2) + sel(v(BB6))*v(B6_2) + sel(v(BB7))*v(B7_2) + sel(v(BB8))*v(B8_2) + sel(v(BB9))*v(B9_2)
Bph9 p9 VSS V = sel(v(BB0))*v(B0_3) + sel(v(BB1))*v(B1_3) + sel(v(BB2))*v(B2_3) + sel(v(BB3))*v(B3_3) + sel(v(BB4))*v(B4_3) + sel(v(BB5))*v(B5_3) + sel(v(BB6))*v(B6_3) + sel(v(BB7))*v(B7_3) + sel(v(BB8))*v(B8_3) + sel(v(BB9))*v(B9_3)
Rph1 p1 PH1 100
Cph1 PH1 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph2 p2 PH2 100
Cph2 PH2 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph3 p3 PH3 100
Cph3 PH3 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph4 p4 PH4 100
Cph4 PH4 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph5 p5 PH5 100
Cph5 PH5 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph6 p6 PH6 100
Cph6 PH6 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph7 p7 PH7 100
Cph7 PH7 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph8 p8 PH8 100
Cph8 PH8 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
Rph9 p9 PH9 100
Cph9 PH9 VSS 22.5f   ; PH wire, 150 um at 0.15 fF/um
.ends matrix_beh
