* combiner: the edge combiner (architecture section 3; DR-20). CLKOUT rises once for every PHj rising
* edge (j*td + latency) and falls one half_cell delay later; the output period is td (8 PH edges a
* reference period of 8 td), so the intended width is td/2 and the duty 50 %.
* Leaves (xschem): half_cell (the replica: dly_cell's circuit with its discharge path doubled, so it
* fires in td/2 from the same VBN), pulse_gen (the half_cell's reset and the start edge), comb_edge
* (a short pulse on a rising edge), comb_nand2, comb_nor2 (symmetric tree gates), comb_buf (the
* output set/reset latch and the buffer into 250 fF).
*
* Self-resetting pulses: PHj drives its half_cell's input directly (as a ring cell's input is its
* tap); the half_cell's output HYj sets pulse_gen's fired latch, which resets the half_cell at once
* (its precharge and cuts, as RST_RING does in the ring), and holds it until PHj falls. So every pulse
* ends on its replica edge, whatever PHj's high time, and the cell is re-armed from the pulse's end;
* it is released a few gates after PHj falls, long before PHj rises again.
* Both edges of every output pulse pass paths of the same kind: the start edge PHDj (PHj through
* two inverters) and the end edge HYj each go through an equal comb_edge into an equal 8-input tree
* (NAND2, NOR2, NAND2: every timed edge through the parallel devices); the two trees set and reset
* the output latch in comb_buf. The width is the half_cell's delay less the two start inverters
* (trimmed: the half_cell's fixed delay beyond td/2) plus comb_buf's small rise/fall difference.
* Each PH sees one half_cell input, one pulse_gen (two gates): the eight PH loads are equal.
* VBP is not used (the one-shot replica needs no starve pfet); the port stays for the top level.
.subckt combiner PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBN VBP VDD VSS CLKOUT
* replica half cells: HYj rises about td/2 (plus the trimmed offset) after PHj rises
Xh1 PH1 HY1 HR1 HRB1 VBN VDD VSS half_cell
Xh2 PH2 HY2 HR2 HRB2 VBN VDD VSS half_cell
Xh3 PH3 HY3 HR3 HRB3 VBN VDD VSS half_cell
Xh4 PH4 HY4 HR4 HRB4 VBN VDD VSS half_cell
Xh5 PH5 HY5 HR5 HRB5 VBN VDD VSS half_cell
Xh6 PH6 HY6 HR6 HRB6 VBN VDD VSS half_cell
Xh7 PH7 HY7 HR7 HRB7 VBN VDD VSS half_cell
Xh8 PH8 HY8 HR8 HRB8 VBN VDD VSS half_cell
* pulse_gen: fired latch (reset of the half_cell), start edge PHDj
Xp1 PH1 HY1 PD1 HR1 HRB1 VDD VSS pulse_gen
Xp2 PH2 HY2 PD2 HR2 HRB2 VDD VSS pulse_gen
Xp3 PH3 HY3 PD3 HR3 HRB3 VDD VSS pulse_gen
Xp4 PH4 HY4 PD4 HR4 HRB4 VDD VSS pulse_gen
Xp5 PH5 HY5 PD5 HR5 HRB5 VDD VSS pulse_gen
Xp6 PH6 HY6 PD6 HR6 HRB6 VDD VSS pulse_gen
Xp7 PH7 HY7 PD7 HR7 HRB7 VDD VSS pulse_gen
Xp8 PH8 HY8 PD8 HR8 HRB8 VDD VSS pulse_gen
* start pulses (low) on PHDj rising, end pulses (low) on HYj rising: the same cell
Xs1 PD1 SB1 VDD VSS comb_edge
Xs2 PD2 SB2 VDD VSS comb_edge
Xs3 PD3 SB3 VDD VSS comb_edge
Xs4 PD4 SB4 VDD VSS comb_edge
Xs5 PD5 SB5 VDD VSS comb_edge
Xs6 PD6 SB6 VDD VSS comb_edge
Xs7 PD7 SB7 VDD VSS comb_edge
Xs8 PD8 SB8 VDD VSS comb_edge
Xe1 HY1 EB1 VDD VSS comb_edge
Xe2 HY2 EB2 VDD VSS comb_edge
Xe3 HY3 EB3 VDD VSS comb_edge
Xe4 HY4 EB4 VDD VSS comb_edge
Xe5 HY5 EB5 VDD VSS comb_edge
Xe6 HY6 EB6 VDD VSS comb_edge
Xe7 HY7 EB7 VDD VSS comb_edge
Xe8 HY8 EB8 VDD VSS comb_edge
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
