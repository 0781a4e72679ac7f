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
- Bias: `VBN` is the gate voltage of a diode-connected `nfet_01v8 W=4 L=2` of four fingers (the
  idac's DAC units carry four times the cell current, so the bias time constant stays within one
  reference period, DR-25; the probe `Vmeas_i` reads one finger, the cell's current). Each cell's
  starve nfet (W 4, L 2) mirrors one finger. `VBNC` is the combiner's own bias (DR-27): `idac_copy`
  copies VBN's current through a device whose drain a low-Vt pfet diode holds still, into a diode of
  its own with 1.7 pF of decoupling; the combiner's half_cells sit on VBNC only, so nothing that
  switches has a gate on VBN but the rotor's starve devices. `VBP` is still made (a pfet diode fed by
  a copy of I, in triode) but no cell uses it since the combiner left it (pending idac_vbp_unused).
  `IBIAS` is a 10 uA current that flows into the idac's `IBIAS` pin from the host (in benches:
  `Ibias VDD IBIAS {ibias_ua*1u}`); a pfet beside its series switch keeps all of it reaching the
  reference diode at ss, -40 C, 1.71 V.
- Wire loads of undrawn nets (0.15 fF/um): taps R and B 7.5 fF (in rotor), PH nets 22.5 fF (in
  matrix), INJ 30 fF and the bias nets 45 fF (in the top level).

## One reference cycle (td = T_ref/8; t = 0 at REF rising, injection cell k, branch b = k+5 mod 10)
The revised plan (architecture section 2, after the first build's review, DR-15 to DR-26). d_inj is
REF to the edge at ring cell k's input (inj_latch, INJ wire, inj_mux), d_m a rotor node to its PH net.

| t | event |
|---|---|
| 0 | REF rising sets inj_latch's request; the ring is not busy, so INJ rises and runs into ring cell k through inj_mux k (bank A holds k); the latch marks the ring busy |
| d_inj + j td + d_m | PHj = R[k+j-1], j = 1..6 |
| PH2 rising | INJ falls (cell k has fired; a one-shot cell keeps its edge), long before the ring reset (DR-23) |
| PH3 rising | a fixed-width pulse loads the pre-bank register from SEL_NXT (k', set by the logic at REF); it holds k' until the next PH3 (DR-16) |
| 6 td | R[b] enters branch b through br_steer b (bank A) |
| 7, 8, 9 td | PH7..PH9 = B[b][1..3] (bank B holds b) |
| PH7 + d_rs | RST_RING: a fixed-width pulse from a gate-delay chain (w = 0.3 ns at tt), not tied to td: every ring cell's input path is cut (no current through the starve device, DR-17), its output forced low and its internal node pulled high; bank A takes the pre-bank register's k' while every ring node is low. RST_RING rising also ends the ring's busy time in inj_latch (the latch's blocking window, a copy of RST_RING ending earlier by the INJ path's delay, which w matches, DR-22) |
| 8 td | REF rising of the next cycle; the reset margin is REF rising minus RST_RING rising at the latch, and the injected edge's arrival minus RST_RING falling at the cell |
| 9 td | PH1 of the next cycle clocks bbpd against PH9 of this one |
| 12 td | BRST: PH4 of the next cycle rising, the same fixed-width pulse: all branch cells reset, bank B loads b' from bank A |

A REF rising edge that finds the ring busy (the line more than about td - d_m - d_rs slow) is held,
injected when RST_RING rises (and PH2 is low), and flagged on SLIP, a flop on REF: the logic reads it
at the next REF edge, with EARLY of the same comparison, and counts it as late.

## Differences from the plan, with reasons
- **dly_cell is one-shot.** Its internal node is pulled high only by reset, and discharged by the
  input through the starve nfet; a weak keeper from the output completes the discharge. In reset two
  cut devices gated by RSTB open the discharge path above and below the input switch, so no reset
  draws current through the starve device (DR-17). A branch
  cell whose input falls (the ring reset at 7 td pulls R[b] low) therefore keeps its edge, and
  PH8, PH9 still rise (second review, case 2). The branch has its own reset, BRST, at PH4 of the next
  cycle, with bank B loaded in the same pulse. The rising output edge is the only one that carries
  timing, so the starve pfet of the plan has no job in dly_cell: dly_cell has no VBP port.
- **dly_cell keeps its starve current constant (DR-34).** The architecture cuts the input path in
  reset so the starve device carries no reset current. The third build goes further: an idle leg (a
  copy of the three-device switch stack, its gate NAND(A, YB, RSTB)) carries the starve current from
  VDD whenever the cell is not discharging X, in reset too, so the starve drain never swings and VBN
  sees neither the firing nor the reset. It costs about 48 x I from VDD all the time (about 3.5 mW at
  tt near 500 MHz, 40.75 uA a cell), over the rotor's 2 mW budget (a budget, not a limit).
- **The combiner is the rebuild of DR-20 on its own bias** (VBNC, DR-27): each PH drives a one-shot
  half_cell (the third build's dly_cell with its discharge path doubled, X capacitor trimmed) reset
  by its own pulse_gen; start and end edges pass trees of the same kind into the output latch. Cut
  from the rebuild's 659 devices to 515 (the end edge made inside pulse_gen).
- **The ring reset ends after bank A (DR-31).** RST_RING starts from PH7 (rst_pulse) and ends only
  when a copy of bank A's latch and net load (sel_copy) has switched: 0.38 ns at tt, 0.47 at ss_hot,
  0.29 at ff_cold. BRST is its own gate-delay pulse from PH4 (brst_pulse), 0.79 / 1.04 / 0.60 ns.
- **The loop bench starts the band search two bands above the model's band at every corner**
  (`--start-band model`), not from 15 (architecture, section 5); the model runs the full search.
- **Watchdog and frozen select in the logic** (second review, case 1): `sel_nxt` does not move while
  `slip` is high, and four slips in a row raise `clr` for one cycle. It does not move at an edge
  while `clr` was set before it either, so the first cycle after a clear runs from the k shown
  during the clear (the select banks, transparent in the clear, close as `clr` falls).
- **The loop bench starts with CLR high.** The co-simulated logic takes its reset at rst_n's first
  falling edge (1 ns), so the deck holds CLR at its reset value for the first 2 ns; without that the
  DC start at ff_cold failed every homotopy and repeated (`docs/failures.md`).

## Logic to analog: the d_cosim vectors
`rtl/mdll_cosim.sv` has one input vector `din[19:0] = {wdata[11:0], addr[2:0], we, slip, early,
rst_n, clk}` and one output vector `dout[60:0] = {rdata[11:0], state[2:0], pdn, integ[11:0], lol,
lock, clr, sel_nxt[9:0], filt, fine[3:0], band[14:0]}` (fine carries the delta-sigma bit, filt
puts the fine DAC's low-pass in circuit, DR-30); in the d_cosim instance line each vector's
nodes are listed from its most significant bit. Bridges: inputs at vdd/2 with 1 ps delays, outputs
with 50 ps edges, d_cosim delay 100 ps. The register port writes on REF rising (`we`, `addr`,
`wdata`); its map is in `rtl/mdll_ctrl.sv`'s header: ctrl (scramble_en, standby, restart), start
band, status (lock, lol, state, write error, slip count), band, fine, integrator and gear readback,
and the preload (band and integrator, written at addresses 3 and 5, read back at 7).

## The first build's timing problem (fixed in the second build)
At lock, the first build's RST_RING (PH7 + 0.22 ns, one half_cell wide) ended about 0.2 ns before
the next REF at 500 MHz and tt, and the injection latch's SLIP flop sampled "busy" as it fell: false
slips, a loop biased 150 ps early, and the watchdog clearing the ring (docs/bringup.md, run F1). The
second build follows the revised section 2 above: a 0.3 ns reset from PH7, a latch that is busy only
from its injection to RST_RING rising, and SLIP for an edge that was really held.
