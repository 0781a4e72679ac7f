* rotor_beh: behavioural view of the rotor (same ports as spice/rotor.spice): ten one-shot ring
* cells and ten three-cell branches (cell_beh of cells_beh.spice); inj_mux and br_steer are sums
* weighted by the select bits. RSTB, BRSTB and AB are used by the transistor view only.
.subckt rotor_beh INJ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 RST RSTB BRST BRSTB VBN R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3 VDD VSS
Bin0 in0 VSS V = sel(v(A0)) * v(INJ) + (1 - sel(v(A0))) * v(R9)   ; inj_mux 0
Xr0 in0 R0 RST VBN VDD VSS cell_beh
Bin1 in1 VSS V = sel(v(A1)) * v(INJ) + (1 - sel(v(A1))) * v(R0)   ; inj_mux 1
Xr1 in1 R1 RST VBN VDD VSS cell_beh
Bin2 in2 VSS V = sel(v(A2)) * v(INJ) + (1 - sel(v(A2))) * v(R1)   ; inj_mux 2
Xr2 in2 R2 RST VBN VDD VSS cell_beh
Bin3 in3 VSS V = sel(v(A3)) * v(INJ) + (1 - sel(v(A3))) * v(R2)   ; inj_mux 3
Xr3 in3 R3 RST VBN VDD VSS cell_beh
Bin4 in4 VSS V = sel(v(A4)) * v(INJ) + (1 - sel(v(A4))) * v(R3)   ; inj_mux 4
Xr4 in4 R4 RST VBN VDD VSS cell_beh
Bin5 in5 VSS V = sel(v(A5)) * v(INJ) + (1 - sel(v(A5))) * v(R4)   ; inj_mux 5
Xr5 in5 R5 RST VBN VDD VSS cell_beh
Bin6 in6 VSS V = sel(v(A6)) * v(INJ) + (1 - sel(v(A6))) * v(R5)   ; inj_mux 6
Xr6 in6 R6 RST VBN VDD VSS cell_beh
Bin7 in7 VSS V = sel(v(A7)) * v(INJ) + (1 - sel(v(A7))) * v(R6)   ; inj_mux 7
Xr7 in7 R7 RST VBN VDD VSS cell_beh
Bin8 in8 VSS V = sel(v(A8)) * v(INJ) + (1 - sel(v(A8))) * v(R7)   ; inj_mux 8
Xr8 in8 R8 RST VBN VDD VSS cell_beh
Bin9 in9 VSS V = sel(v(A9)) * v(INJ) + (1 - sel(v(A9))) * v(R8)   ; inj_mux 9
Xr9 in9 R9 RST VBN VDD VSS cell_beh
Bbr0 bin0 VSS V = sel(v(A5)) * v(R0)   ; br_steer 0: tap 0 enters its branch when k = 5
Xb0_1 bin0 B0_1 BRST VBN VDD VSS cell_beh
Xb0_2 B0_1 B0_2 BRST VBN VDD VSS cell_beh
Xb0_3 B0_2 B0_3 BRST VBN VDD VSS cell_beh
Bbr1 bin1 VSS V = sel(v(A6)) * v(R1)   ; br_steer 1: tap 1 enters its branch when k = 6
Xb1_1 bin1 B1_1 BRST VBN VDD VSS cell_beh
Xb1_2 B1_1 B1_2 BRST VBN VDD VSS cell_beh
Xb1_3 B1_2 B1_3 BRST VBN VDD VSS cell_beh
Bbr2 bin2 VSS V = sel(v(A7)) * v(R2)   ; br_steer 2: tap 2 enters its branch when k = 7
Xb2_1 bin2 B2_1 BRST VBN VDD VSS cell_beh
Xb2_2 B2_1 B2_2 BRST VBN VDD VSS cell_beh
Xb2_3 B2_2 B2_3 BRST VBN VDD VSS cell_beh
Bbr3 bin3 VSS V = sel(v(A8)) * v(R3)   ; br_steer 3: tap 3 enters its branch when k = 8
Xb3_1 bin3 B3_1 BRST VBN VDD VSS cell_beh
Xb3_2 B3_1 B3_2 BRST VBN VDD VSS cell_beh
Xb3_3 B3_2 B3_3 BRST VBN VDD VSS cell_beh
Bbr4 bin4 VSS V = sel(v(A9)) * v(R4)   ; br_steer 4: tap 4 enters its branch when k = 9
Xb4_1 bin4 B4_1 BRST VBN VDD VSS cell_beh
Xb4_2 B4_1 B4_2 BRST VBN VDD VSS cell_beh
Xb4_3 B4_2 B4_3 BRST VBN VDD VSS cell_beh
Bbr5 bin5 VSS V = sel(v(A0)) * v(R5)   ; br_steer 5: tap 5 enters its branch when k = 0
Xb5_1 bin5 B5_1 BRST VBN VDD VSS cell_beh
Xb5_2 B5_1 B5_2 BRST VBN VDD VSS cell_beh
Xb5_3 B5_2 B5_3 BRST VBN VDD VSS cell_beh
Bbr6 bin6 VSS V = sel(v(A1)) * v(R6)   ; br_steer 6: tap 6 enters its branch when k = 1
Xb6_1 bin6 B6_1 BRST VBN VDD VSS cell_beh
Xb6_2 B6_1 B6_2 BRST VBN VDD VSS cell_beh
Xb6_3 B6_2 B6_3 BRST VBN VDD VSS cell_beh
Bbr7 bin7 VSS V = sel(v(A2)) * v(R7)   ; br_steer 7: tap 7 enters its branch when k = 2
Xb7_1 bin7 B7_1 BRST VBN VDD VSS cell_beh
Xb7_2 B7_1 B7_2 BRST VBN VDD VSS cell_beh
Xb7_3 B7_2 B7_3 BRST VBN VDD VSS cell_beh
Bbr8 bin8 VSS V = sel(v(A3)) * v(R8)   ; br_steer 8: tap 8 enters its branch when k = 3
Xb8_1 bin8 B8_1 BRST VBN VDD VSS cell_beh
Xb8_2 B8_1 B8_2 BRST VBN VDD VSS cell_beh
Xb8_3 B8_2 B8_3 BRST VBN VDD VSS cell_beh
Bbr9 bin9 VSS V = sel(v(A4)) * v(R9)   ; br_steer 9: tap 9 enters its branch when k = 4
Xb9_1 bin9 B9_1 BRST VBN VDD VSS cell_beh
Xb9_2 B9_1 B9_2 BRST VBN VDD VSS cell_beh
Xb9_3 B9_2 B9_3 BRST VBN VDD VSS cell_beh
.ends rotor_beh
