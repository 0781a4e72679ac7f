* combiner: the edge combiner. Each PHj rising edge makes one pulse of one half_cell delay (td/2);
* the eight pulses are ORed in a tree of symmetric 2-input gates and buffered into CLKOUT (250 fF):
* CLKOUT rises at every PHj rising edge (j*td + latency) and falls td/2 later, so duty = 50 %.
* Leaves: half_cell (replica of the starved stage, xschem), pulse_gen, comb_nor2, comb_nand2, comb_buf.
*
* Each PH drives exactly one half_cell input and one pulse_gen PH input: the eight PH loads are equal
* by construction. The gates alternate NOR, NAND, NOR, so the CLKOUT rising edge (the timed one)
* runs through the parallel devices of every gate; the stacks are drawn symmetric, so every pulse
* sees the same path (PH-to-CLKOUT delay spread below 1 ps).
* Polarity: P (high pulse) -> Q (NOR2, low) -> R (NAND2, high) -> V (NOR2, low) -> comb_buf
* (three inverters) -> CLKOUT (high pulse).
.subckt combiner PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBN VBP VDD VSS CLKOUT
* replica half cells: Dj rises td/2 after PHj rises and falls after PHj falls (re-arm)
Xh1 PH1 D1 VBN VBP VDD VSS half_cell
Xh2 PH2 D2 VBN VBP VDD VSS half_cell
Xh3 PH3 D3 VBN VBP VDD VSS half_cell
Xh4 PH4 D4 VBN VBP VDD VSS half_cell
Xh5 PH5 D5 VBN VBP VDD VSS half_cell
Xh6 PH6 D6 VBN VBP VDD VSS half_cell
Xh7 PH7 D7 VBN VBP VDD VSS half_cell
Xh8 PH8 D8 VBN VBP VDD VSS half_cell
* pulse gates: Pj = PHj AND NOT Dj, high from PHj rising to Dj rising
Xp1 PH1 D1 P1 VDD VSS pulse_gen
Xp2 PH2 D2 P2 VDD VSS pulse_gen
Xp3 PH3 D3 P3 VDD VSS pulse_gen
Xp4 PH4 D4 P4 VDD VSS pulse_gen
Xp5 PH5 D5 P5 VDD VSS pulse_gen
Xp6 PH6 D6 P6 VDD VSS pulse_gen
Xp7 PH7 D7 P7 VDD VSS pulse_gen
Xp8 PH8 D8 P8 VDD VSS pulse_gen
* OR tree; pulses paired with their neighbours in time (each pair is td/2 apart at its closest)
Xo1 P1 P2 Q12 VDD VSS comb_nor2
Xo2 P3 P4 Q34 VDD VSS comb_nor2
Xo3 P5 P6 Q56 VDD VSS comb_nor2
Xo4 P7 P8 Q78 VDD VSS comb_nor2
Xa1 Q12 Q34 R14 VDD VSS comb_nand2
Xa2 Q56 Q78 R58 VDD VSS comb_nand2
Xo5 R14 R58 V VDD VSS comb_nor2
* output buffer: inverting, V low while any pulse is high -> CLKOUT high
Xbuf V CLKOUT VDD VSS comb_buf
.ends combiner
