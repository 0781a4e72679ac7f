* mdll_top: the analog core of the x8 rotational MDLL, every block in transistors (architecture,
* sections 1 and 3). The logic (rtl/mdll_ctrl.sv) sits outside: it drives BAND, FINE, FILT, SEL_NXT,
* CLR and PDN, and reads EARLY and SLIP at REF rising. Undrawn nets carry wire loads at 0.15 fF/um:
* INJ 200 um, bias 300 um (taps and PH nets carry theirs inside rotor and matrix).
.subckt mdll_top REF IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14
+ FINE0 FINE1 FINE2 FINE3 FILT PDN SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9
+ CLR CLKOUT EARLY SLIP VDD VSS
Xidac IBIAS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 BAND6 BAND7 BAND8 BAND9 BAND10 BAND11 BAND12 BAND13 BAND14 FINE0 FINE1 FINE2 FINE3 FILT PDN VBN VBP VDD VSS idac
Cvbn VBN VSS 45f                ; bias wire, 300 um
Cvbp VBP VSS 45f                ; bias wire, 300 um
Xinj REF PH2 RST_RING CLR INJ SLIP VDD VSS inj_latch
Cinj INJ VSS 30f                ; INJ wire, 200 um
Xrot INJ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 RST_RING RST_RINGB BRST BRSTB VBN
+ R0 R1 R2 R3 R4 R5 R6 R7 R8 R9
+ B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3 VDD VSS rotor
Xmat R0 R1 R2 R3 R4 R5 R6 R7 R8 R9
+ B0_1 B0_2 B0_3 B1_1 B1_2 B1_3 B2_1 B2_2 B2_3 B3_1 B3_2 B3_3 B4_1 B4_2 B4_3 B5_1 B5_2 B5_3 B6_1 B6_2 B6_3 B7_1 B7_2 B7_3 B8_1 B8_2 B8_3 B9_1 B9_2 B9_3
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 VDD VSS matrix
Xret PH3 PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9 CLR RST_RING RST_RINGB BRST BRSTB
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDD VSS retimer
Xpd PH9 PH1 PH5 CLR EARLY VDD VSS bbpd
Xcopy VBN VBNC VDD VSS idac_copy
Cvbnc VBNC VSS 45f               ; bias wire to the combiner, 300 um
Xcmb PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBNC VDD VSS CLKOUT combiner
.ends mdll_top
