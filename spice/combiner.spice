* combiner: the edge combiner (architecture section 3; DR-20, DR-27). CLKOUT rises once for every PHj
* rising edge (j*td + latency) and falls one half_cell delay later; the output period is td (8 PH
* edges a reference period of 8 td), so the intended width is td/2 and the duty 50 %.
* Own bias (DR-27): every half_cell is starved from VBNC, the idac's static copy of VBN into its own
* diode (idac_copy); nothing here has a gate, drain or source on VBN, so no combiner edge reaches the
* line's bias except through that copy.
* Leaves (xschem): half_cell (the replica: dly_cell's circuit with its discharge path doubled, so it
* fires in td/2 from the same bias), pulse_gen (the half_cell's reset, the start edge PHD and the end
* edge EB), comb_edge (a short pulse on PHD's rise), comb_nand2, comb_nor2 (symmetric tree gates),
* comb_buf (the output set/reset latch and the buffer into 250 fF).
*
* Self-resetting pulses: PHj drives its half_cell's input directly (as a ring cell's input is its
* tap); the half_cell's output HYj sets pulse_gen's fired latch, which resets the half_cell at once
* (its precharge and cuts, as RST_RING does in the ring), and holds it until PHj falls. So every pulse
* ends on its replica edge, whatever PHj's high time, and the cell is re-armed from the pulse's end;
* it is released a few gates after PHj falls, long before PHj rises again.
* Both edges of every output pulse pass paths of the same kind: the start edge PHDj (PHj through a
* long-L trim inverter and an output inverter of the half_cell's size, so PHD rises as HY does) and
* the end edge HYj each enter an equal 8-input tree (NAND2, NOR2, NAND2: every timed edge through the
* parallel devices) through the same NAND gate (comb_edge's on PHD, pulse_gen's copy on HY); the
* two trees set and reset the output latch in comb_buf. The start pulse needs comb_edge's width
* chain (PHD stays high); the end pulse is ended by pulse_gen's own reset delay (FBD, about 0.4 ns
* after HY rises), so its gate needs no chain of its own. The width is the half_cell's delay less
* the start delay (trimmed: the half_cell's fixed delay beyond td/2) plus comb_buf's small rise/fall
* difference.
* Devices (each costs the loop its evaluation): 8 x (half_cell 20 + pulse_gen 22 + comb_edge 10) +
* 14 tree gates x 6 + comb_buf 15 = 515 (the first build's combiner: 184; the rebuild before the
* cuts: 659, with a second comb_edge on every HY and four inverters before each comb_edge).
* Each PH sees one half_cell input and one pulse_gen (two gates): the eight PH loads are equal.
.subckt combiner PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBNC VDD VSS CLKOUT
* replica half cells: HYj rises about td/2 (plus the trimmed offset) after PHj rises
Xh1 PH1 HY1 HR1 HRB1 VBNC VDD VSS half_cell
Xh2 PH2 HY2 HR2 HRB2 VBNC VDD VSS half_cell
Xh3 PH3 HY3 HR3 HRB3 VBNC VDD VSS half_cell
Xh4 PH4 HY4 HR4 HRB4 VBNC VDD VSS half_cell
Xh5 PH5 HY5 HR5 HRB5 VBNC VDD VSS half_cell
Xh6 PH6 HY6 HR6 HRB6 VBNC VDD VSS half_cell
Xh7 PH7 HY7 HR7 HRB7 VBNC VDD VSS half_cell
Xh8 PH8 HY8 HR8 HRB8 VBNC VDD VSS half_cell
* pulse_gen: fired latch (reset of the half_cell), start edge PHDj, end pulse EBj (low)
Xp1 PH1 HY1 PD1 EB1 HR1 HRB1 VDD VSS pulse_gen
Xp2 PH2 HY2 PD2 EB2 HR2 HRB2 VDD VSS pulse_gen
Xp3 PH3 HY3 PD3 EB3 HR3 HRB3 VDD VSS pulse_gen
Xp4 PH4 HY4 PD4 EB4 HR4 HRB4 VDD VSS pulse_gen
Xp5 PH5 HY5 PD5 EB5 HR5 HRB5 VDD VSS pulse_gen
Xp6 PH6 HY6 PD6 EB6 HR6 HRB6 VDD VSS pulse_gen
Xp7 PH7 HY7 PD7 EB7 HR7 HRB7 VDD VSS pulse_gen
Xp8 PH8 HY8 PD8 EB8 HR8 HRB8 VDD VSS pulse_gen
* start pulses (low) on PHDj rising; the end pulses (low, on HYj rising) come from pulse_gen's equal NAND
Xs1 PD1 SB1 VDD VSS comb_edge
Xs2 PD2 SB2 VDD VSS comb_edge
Xs3 PD3 SB3 VDD VSS comb_edge
Xs4 PD4 SB4 VDD VSS comb_edge
Xs5 PD5 SB5 VDD VSS comb_edge
Xs6 PD6 SB6 VDD VSS comb_edge
Xs7 PD7 SB7 VDD VSS comb_edge
Xs8 PD8 SB8 VDD VSS comb_edge
* start tree: low pulses -> NAND2 (high) -> NOR2 (low) -> NAND2 (high) = S
Xsa1 SB1 SB2 S12 VDD VSS comb_nand2
Xsa2 SB3 SB4 S34 VDD VSS comb_nand2
Xsa3 SB5 SB6 S56 VDD VSS comb_nand2
Xsa4 SB7 SB8 S78 VDD VSS comb_nand2
Xso1 S12 S34 S14B VDD VSS comb_nor2
Xso2 S56 S78 S58B VDD VSS comb_nor2
Xsa5 S14B S58B S VDD VSS comb_nand2
* end tree: the same gates in the same order = R
Xea1 EB1 EB2 E12 VDD VSS comb_nand2
Xea2 EB3 EB4 E34 VDD VSS comb_nand2
Xea3 EB5 EB6 E56 VDD VSS comb_nand2
Xea4 EB7 EB8 E78 VDD VSS comb_nand2
Xeo1 E12 E34 E14B VDD VSS comb_nor2
Xeo2 E56 E78 E58B VDD VSS comb_nor2
Xea5 E14B E58B R VDD VSS comb_nand2
* output latch and buffer: S -> CLKOUT high, R -> CLKOUT low
Xbuf S R CLKOUT VDD VSS comb_buf
.ends combiner
