# speck-rotor: design notes (ports, timing, conventions)

What the blocks are and how they meet. The plan they follow is the project's architecture (sections
2 to 4); where this page differs from it, the reason is given here.

## Conventions
- Supplies `VDD` (`{vdd}`) and `VSS` (0). Every control signal swings rail to rail.
- Leaf cells are xschem schematics in `xschem/CELL.sch` + `CELL.sym`; `make netlist` writes
  `build/netlist/CELL.spice` (a `.subckt CELL` whose port order is the order of the pin instances in
  the schematic). Blocks above the leaves are hand-written SPICE in `spice/BLOCK.spice`.
- Bus bits are separate ports, numbered from 0: `R0..R9`, `B0_1..B9_3` (branch b, cell m),
  `A0..A9`/`AB0..AB9` (bank A, true and complement), `BB0..BB9`/`BBB0..BBB9` (bank B),
  `SEL_NXT0..9`, `BAND0..BAND14`, `FINE0..FINE3`.
- Bias: `VBN` is the gate voltage of a diode-connected `nfet_01v8 W=4 L=2`, `VBP` that of a
  diode-connected `pfet_01v8 W=8 L=2` fed by a copy of I. That pfet needs about 1.6 V of VSG at 40 uA,
  so the copy runs in triode and VBP carries 64 to 78 % of I (idac bench, three corners). A starve nfet
  carries about I; a starve pfet (only half_cell's re-arm uses one) about 0.7 I. With a quarter of I
  on VBP the half_cell did not re-arm within PH1's low time (combiner bench: 39 % duty). `IBIAS` is a 10 uA current that flows into the idac's
  `IBIAS` pin from the host (in benches: `Ibias VDD IBIAS {ibias_ua*1u}`).
- Wire loads of undrawn nets (0.15 fF/um): taps R and B 7.5 fF (in rotor), PH nets 22.5 fF (in
  matrix), INJ 30 fF and the bias nets 45 fF (in the top level).

## One reference cycle (td = T_ref/8; t = 0 at REF rising, injection cell k, branch b = k+5 mod 10)
| t | event |
|---|---|
| 0 | INJ rises into ring cell k through inj_mux k (bank A holds k) |
| j td | PHj = R[k+j-1], j = 1..6 |
| 6 td | R[b] enters branch b through br_steer b (bank A) |
| 7, 8, 9 td | PH7..PH9 = B[b][1..3] (bank B holds b) |
| 7 td | RST_RING: PH7 rising, one half_cell wide: ring cells' internal nodes high, outputs low, INJ cleared; bank A transparent to SEL_NXT (k') |
| 8 td | REF rising of the next cycle enters ring cell k' |
| 9 td | PH1 of the next cycle clocks bbpd against PH9 of this one |
| 12 td | BRST: PH4 of the next cycle rising, one half_cell wide: all branch cells reset, bank B loads b' from bank A |

## Differences from the plan, with reasons
- **dly_cell is one-shot.** Its internal node is pulled high only by reset, and discharged by the
  input through the starve nfet; a weak keeper from the output completes the discharge. A branch
  cell whose input falls (the ring reset at 7 td pulls R[b] low) therefore keeps its edge, and
  PH8, PH9 still rise (second review, case 2). The branch has its own reset, BRST, at PH4 of the next
  cycle, with bank B loaded in the same pulse. The rising output edge is the only one that carries
  timing, so the starve pfet of the plan has no job in dly_cell: dly_cell has no VBP port. half_cell
  keeps both edges starved, since it must re-arm between edges.
- **The band is a parameter of the logic** (`BAND`, the loop bench's `--band`, 8 at tt) until the
  band search is built.
- **Watchdog and frozen select in the logic** (second review, case 1): `sel_nxt` does not move while
  `slip` is high, and four slips in a row raise `clr` for one cycle.

## Logic to analog: the d_cosim vectors
`rtl/mdll_cosim.sv` has one input vector `din[4:0] = {scramble_en, slip, early, rst_n, clk}` and one
output vector `dout[48:0] = {integ[11:0], gear[3:0], lol, lock, clr, sel_nxt[9:0], dith, fine[3:0],
band[14:0]}`; in the d_cosim instance line each vector's nodes are listed from its most significant
bit. Bridges: inputs at vdd/2 with 1 ps delays, outputs with 50 ps edges, d_cosim delay 100 ps.

## Known timing problem (open)
At lock, RST_RING (PH7 + 0.22 ns, 1.06 ns wide) ends about 0.2 ns before the next REF at 500 MHz and
tt, and about at it at 600 MHz and ss_hot (retimer bench). The injection latch's SLIP flop samples
"busy" at REF, so a REF edge that comes within about 0.15 ns of RST_RING's fall reads SLIP = 1 without
being held. In the whole loop this biases the decisions and, four times in a row, fires the watchdog
(docs/bringup.md, run F1). SLIP should flag only a REF edge that is really held, and RST_RING needs
margin (narrower, or started earlier than PH7 + 0.22 ns).
