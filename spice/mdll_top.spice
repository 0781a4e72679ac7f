* mdll_top: the analog core of the x8 rotational MDLL, every block in transistors (architecture,
* sections 1 and 3). The logic (rtl/mdll_ctrl.sv) sits outside: it drives BAND, FINE, FILT, SEL_NXT,
* CLR and PDN, and reads EARLY and SLIP at REF rising. Undrawn nets carry wire loads at 0.15 fF/um:
* INJ 200 um, bias 300 um (taps and PH nets carry theirs inside rotor and matrix). PH1..PH9 are the
* matrix's buffered outputs (ph_buf, DR-21); every one carries the same reader inputs (below).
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
* Equal PH loads (DR-21, DR-36): every buffered PH net carries one input of each reader kind, real or
* dummy (leaves with the reader's PH gates, same type, W, L, m, drain and source on their rail):
*   C  combiner input (half_cell + pulse_gen; PH1..PH8 real, PH9 the leaf comb_load)
*   D  bbpd data input (PH9, PH1 real; ph_load_pd)     K  bbpd clear input (PH5 real; ph_load_clr)
*   J  inj_latch input (PH2 real; ph_load_inj)         R  rst_pulse input (PH3, PH7 real; ph_load_rst)
*   B  brst_pulse input (PH4 real; ph_load_brst: the faster reset path's rst_pulse has other PH devices)
* so each net has C + D + K + J + R + B whatever reads it, and its edge the same delay and slew.
* comb_load's VBNC pin (its starve-gate copy) is tied to VSS: PH9's dummy must not load the bias VBNC.
Xcl9 PH9 VSS VDD VSS comb_load  ; C on PH9: the combiner reads PH1..PH8 only
Xld1 PH1 VDD VSS ph_load_clr    ; K on PH1
Xlj1 PH1 VDD VSS ph_load_inj    ; J on PH1
Xlr1 PH1 VDD VSS ph_load_rst    ; R on PH1
Xld2 PH2 VDD VSS ph_load_pd     ; D on PH2
Xlk2 PH2 VDD VSS ph_load_clr    ; K on PH2
Xlr2 PH2 VDD VSS ph_load_rst    ; R on PH2
Xld3 PH3 VDD VSS ph_load_pd     ; D on PH3
Xlk3 PH3 VDD VSS ph_load_clr    ; K on PH3
Xlj3 PH3 VDD VSS ph_load_inj    ; J on PH3
Xld4 PH4 VDD VSS ph_load_pd     ; D on PH4
Xlk4 PH4 VDD VSS ph_load_clr    ; K on PH4
Xlj4 PH4 VDD VSS ph_load_inj    ; J on PH4
Xld5 PH5 VDD VSS ph_load_pd     ; D on PH5
Xlj5 PH5 VDD VSS ph_load_inj    ; J on PH5
Xlr5 PH5 VDD VSS ph_load_rst    ; R on PH5
Xld6 PH6 VDD VSS ph_load_pd     ; D on PH6
Xlk6 PH6 VDD VSS ph_load_clr    ; K on PH6
Xlj6 PH6 VDD VSS ph_load_inj    ; J on PH6
Xlr6 PH6 VDD VSS ph_load_rst    ; R on PH6
Xld7 PH7 VDD VSS ph_load_pd     ; D on PH7
Xlk7 PH7 VDD VSS ph_load_clr    ; K on PH7
Xlj7 PH7 VDD VSS ph_load_inj    ; J on PH7
Xld8 PH8 VDD VSS ph_load_pd     ; D on PH8
Xlk8 PH8 VDD VSS ph_load_clr    ; K on PH8
Xlj8 PH8 VDD VSS ph_load_inj    ; J on PH8
Xlr8 PH8 VDD VSS ph_load_rst    ; R on PH8
Xlk9 PH9 VDD VSS ph_load_clr    ; K on PH9
Xlj9 PH9 VDD VSS ph_load_inj    ; J on PH9
Xlr9 PH9 VDD VSS ph_load_rst    ; R on PH9
Xlr4 PH4 VDD VSS ph_load_rst    ; R on PH4 (brst_pulse reads it)
Xlb1 PH1 VDD VSS ph_load_brst   ; B on PH1
Xlb2 PH2 VDD VSS ph_load_brst   ; B on PH2
Xlb3 PH3 VDD VSS ph_load_brst   ; B on PH3
Xlb5 PH5 VDD VSS ph_load_brst   ; B on PH5
Xlb6 PH6 VDD VSS ph_load_brst   ; B on PH6
Xlb7 PH7 VDD VSS ph_load_brst   ; B on PH7
Xlb8 PH8 VDD VSS ph_load_brst   ; B on PH8
Xlb9 PH9 VDD VSS ph_load_brst   ; B on PH9
.ends mdll_top
