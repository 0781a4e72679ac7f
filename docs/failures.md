# Design failures met, with cause and fix

Each entry: what failed, why, and what changed. Newest blocks last.

## Logic and co-simulation
- **A 49-bit output vector through d_cosim.** Icarus's shim (ivlng) hung ngspice, and the stock
  Verilator shim of vlnggen corrupted bits 31 and up: both work in 32 bits (the Verilator one shifts a
  plain int, `1 << i`), and it also freed its context at the end of set-up. Fix: `make cosim` follows
  vlnggen's steps with a copy of the shim made 64-bit and keeping its context (never committed; the
  build stops if ngspice's shim text changes).
- **Reset at t = 0 in Verilator and Icarus.** Flip-flops with an asynchronous reset act on its falling
  edge; a reset low from t = 0 never falls, so every output read 0 (Verilator) or X (Icarus) until the
  first REF edge. Fix: benches start rst_n high for 1 ns, then pull it low.
- **RTL bench timing.** Releasing rst_n at a falling clock edge let one extra decision count before
  each test (29 checks failed). Fix: rst_n and scramble_en change 1 ns after a rising edge; early and
  slip change only at falling edges.
- **vlnggen naming.** It takes the object's name from a `.v` argument, so with `.sv` sources it wrote
  `_obj_dir` and `.so`. Fix: the Makefile drives Verilator itself.
- **A comment read as a directive.** Verilator read a comment starting with its own name as a
  directive (BADVLTPRAGMA). Fix: reworded.

- **A part-select inside `always_comb` under Icarus (issue 14).** The integrator's next value, written
  as one `always_comb` with `sum[11:0]` inside it, drew Icarus's "constant selects in always_*
  processes are not fully supported" (the trace test refuses any warning). Fix: the saturated step is
  its own `assign` (`integ_step`), read by the `always_comb`.
- **An unread register under Verilator's -Wall (issue 14).** With the dither added into `fine`
  (DR-30), the `dith` flop is read by nothing in the logic and `make rtl-lint` failed on
  UNUSEDSIGNAL. Fix: kept for the benches (fine at 15 hides it) behind a commented lint waiver.
- **Set-up decisions moving the codes (RTL bench, issue 14).** Two preload checks compared the
  integrator with a value read before a register write whose cycle carried an early decision at
  gear 0 (and one read before the standby write's edge, where the logic still runs). Fix: the
  writes carry a late and an early, and the value is read after the standby edge.

## Edge measurement
- **Window numbering.** The first `phase_errors` counted windows from the second REF edge, so
  "window 3" was window 4. The tests caught it; windows now count from `ref[0]`.
- **Slow and misnumbered wrdata reading.** A pure-Python parse took 3.4 s for 64 MB and gave wrong
  line numbers where a file had blank lines. Fix: `np.loadtxt`, and a line-by-line diagnosis only on
  failure, with the file's own line numbers.
- **Repeated time points.** ngspice writes a time point twice where a d_cosim or XSPICE event lands on
  an analog step; the strict reader refused the loop's file. Fix: `load_wrdata(...,
  repeated_time="keep_last")` keeps the state after the event (a time that goes backwards is still
  refused); a test covers both.

## Behavioural views
- **A latch that never loaded.** In `latch_beh` the internal node `q` was the port `Q` (SPICE names are
  not case-sensitive), so the output source drove the storage node. Fix: the node is `st`.
- **Loop run time.** The first behavioural loop took 9 min for 200 cycles: about 1 ms a Newton
  iteration, 0.2 ms of it in the sparse solver. Fix: `.options klu` in the loop deck (factor time 2.6 s
  to 0.3 s on a 30-cycle run); the rest is B-source evaluation.

## idac
- **An L-scaled LSB device on the coarse reference.** The W=0.42 L=9 device against the W=2 L=2 unit
  moved its ratio from 1/10.7 to 1/15.9 over the corners, so at ss_hot the fine span fell below one
  band step. Fix: a separate fine diode of 48 identical fingers, so the LSB is Iu/12 by count.
- **Dither RC from X to VSS with R into VBN.** Every VBN step recharged C through R, a tail of
  1/(gm R), about 3.5 % of the step, decaying with the dither time constant. Fix: X feeds VBN through a
  common-gate pfet, so VBN steps do not reach X.
- **Steering the dither LSB into a dump node at another voltage.** The steering node's capacitance
  moved charge on every toggle, about one LSB. Fix: the dump node is held at X's voltage by a replica
  standing current and a replica common-gate pfet.
- **X drained into VBN at wake.** The common-gate pfet turned on before the fine reference recovered,
  and X took the dither time constant to refill (wake 337 ns). Fix: its gate is RC-delayed (100 kohm,
  about 130 fF).
- **`mult=` alone does not multiply SKY130 devices.** It is a statistics parameter; `m=` multiplies.
  The xschem symbols write both; bench loads give both.

## Rotor cells and the rotor
- **One output inverter slewed only 2.7 to 3.6 mV/ps.** The starved node ramps at 0.44 mV/ps and one
  inverter's gain is too low; a stronger keeper did not help. Fix: three restoring stages, 14.9 mV/ps.
- **A reset pfet of W = 2 left the internal node at 1.69 V** against a still-high input at 61 uA.
  Fix: W = 4 (1.74 V).
- **The netlisted cell ran 5 % slower than the hand deck**, because xschem adds junction areas
  (ad/as). Fix: the X capacitor was sized on the netlisted cell (W 2.13 to 1.79).
- **half_cell tracks td/2 within 4 % only from 30 to 50 uA** (7 % at 20 and 61 uA): a fixed part of
  the delay, about 0.4 ns, does not halve. Mitigation: the same restore chain plus a trim capacitor,
  set at 40 uA. Open at the band ends.
- **Branch cell 1 ran 0.21 % fast**: its input (the br_steer output) lacked the second off TG end
  that a ring cell's input has. Fix: the same off TG on every steer output.
- **A 50 ps maximum step gave +-3 ps interval errors** that repeat at the same position each cycle
  (the time grid lines up with REF). Fix: interval and DR-4 measurements use a 5 ps step.
- **Start-up drift of the bias stand-in moved INJ -> R[k] by 10 ps over 10 cycles.** Fix: the DR-4
  measurement holds VBN with a source (or waits out the drift).
- **The rotor was 1210 devices and 69 CPU s per 100 ns.** 430 devices were dummy loads. Fix: dummy
  loads that carry no signal are capacitors sized by matched delay (own cell plus next cell); the on
  TGs stay real. 730 devices, 49 CPU s per 100 ns; edges within 0.25 ps of the old rotor.
- **Capacitors sized by Q/VDD overstated gate loads** by about 3 ps a node (the inversion charge of a
  gate arrives after the vdd/2 crossing). Fix: size by matched delay; Q/VDD stays in the comment.
- **A lumped capacitor in place of a load behind an on TG** moved about 0.7 ps from the next cell's
  delay into the node's own (the TG's resistance shields the load). Fix: keep the on TG real.

## Detector
- **StrongARM clocked too late (-24.7 ps systematic).** Its clock was the PH1 latch's heavily loaded
  output. Fix: the clock comes from the latch's set node through a sized inverter, with a dummy on the
  PH9 side, and the inverter's pfet trims the offset (W = 4.7: +0.09 ps).
- **5.4 ps of hysteresis.** The StrongARM outputs drove a NAND latch whose input load depends on the
  held decision. Fix: an inverter on each output into a NOR latch (0 ps).
- **Bench: PH5 tied to PH1** kept the clear high when a PH9 3.3 ns early arrived at td = 1.67 ns.
  Fix: PH5 comes from the same line pass as the PH9 it precedes.
- **"timestep too small" at some spacings**: a PWL breakpoint landing just after a step. Fix: the
  stimulus edges are clamped ramps in B-sources, which set no breakpoints.
- **Edge times written inside B-source expressions evaluated wrongly.** Fix: `.param` values used
  through a `.func`.

## Combiner
- **The bias stand-in gave VBP only about I/5**, so the half_cells did not re-arm within PH1's low
  time: 39 % duty at td = 2 ns, and a CLKOUT edge 180 ps late at 20 uA. Fix: the stand-in copies I
  into the pfet diode as the idac does (about 0.7 I); with VBP carrying I the duty is 49 to 53 %.
- **The first topology had a +118 ps width offset (about 6 % duty)**: a NAND/NOR tree with weak
  pfets and one extra inverter on the delayed path. Fix: a NOR pulse gate on (inverted PH, delayed
  PH), symmetric two-input gates, each stage sized for equal rise and fall.
- **Minimum-size tree gates gave 9 to 24 ps of period spread under mismatch**, repeating every
  cycle. Fix: the timed parallel devices use L = 0.3 with four times the area (7.5 to 11 ps). Open:
  about 2.5 ps sigma an edge.
- **Bench measured outside the simulated window** (two edges missing); caught by its count of failed
  measures. Fix: measure in the third cycle.

## Retimer and injection latch
- **REF -> INJ alternated between 415 and 486 ps.** Two toggle flops counted requests and injections
  with an XNOR between them, so the path's polarity followed the count's parity: a 70 ps pattern every
  two reference cycles. Fix: a request flop that every REF edge sets, cleared by an acknowledge pulse
  (246 ps every cycle).
- **A flop clear could leak a stale state** (found by reading the circuit): a NOR clear in master and
  slave would let the master's next state through when CLR is released with the clock high. Fix: a
  NAND clear in the master, a NOR clear in the slave.
- **RST_RING cut short when the half_cell had not re-armed** (PH7 is low only 3 td - 0.3 ns; the
  half_cell's fall takes 2.8 to 3.4 ns): 0.77 ns at ff_cold. Fix: rst_pulse drives the half_cell's
  input itself and drops it once the delayed edge arrives.
- **That fix at first widened the pulse to 1.16 half_cell delays**, since it ended through a latch.
  Fix: the pulse ends directly on the delayed edge (1.07 to 1.09).
- **False SLIP at ss_hot, td = 1.67 ns**, with REF 0.3 ns after RST_RING fell: busy fell too late for
  the SLIP flop's setup. Fix: stronger busy gate and RST_RING inverter.
- **Bench expectation wrong**: it expected bank A to take SEL_NXT from before REF in late cycles; the
  circuit was right (SEL_NXT moves inside RST_RING there). Fix: the bench follows SEL_NXT as it stands
  when RST_RING falls.

## Matrix and line bench
- **The ideal bank B of the line bench sampled bank A's hold capacitor**: the two 1 pF capacitors
  shared charge at BRST, leaving two A bits at half rail; the ring ran past k+5 and PH1 was lost.
  Fix: bank B samples the buffered A output.
- **`let y = 7 > 5` in an ngspice control block wrote a file named "5"** (`>` is redirection there).
  Fix: `gt` and `lt`.
- **`tran 20p` also capped the time step** (ngspice's maximum step is the smaller of the print step
  and a fiftieth of the span), so one operating point took 6 minutes. Fix: step bounds from a
  convergence check, KLU, one deck, and `stop when` PH9 is high.

## Loop bench
- **The loop ran 2.5 times slower than its blocks suggested.** ngspice cuts trtol to 1 whenever XSPICE
  devices are present (the d_cosim logic and its bridges), so the whole transistor circuit ran with a
  seven times tighter truncation error. Fix: `.options xtrtol=7` (the analog default) and a 100 ps step
  bound: 10 cycles of the whole transistor loop went from about 270 s to 107 s of transient analysis
  (runs in the folders dr9 and opt_d).
- **An integrator node with only a current source and a capacitor** (the count of cycles at a rail)
  left the operating point singular. Fix: 1 Tohm to ground and `.ic` 0.

## pd bench (second build)
- **One pd sample took about 98 CPU s** (30 mismatch samples: about 50 CPU minutes of a 200-minute CI
  budget): 30 trans of 22 ns, each at a 5 ps step bound, since ngspice has one tmax a tran. Fix: a
  50 ps bound, with a PULSE source on a node of its own setting a breakpoint every 7.2 ps over the
  0.95 ns where cycle 1 is decided (ngspice starts each step after a breakpoint at 0.1 of the spacing
  and at most doubles it, so no step there exceeds 4.8 ps; the bench checks it after every tran), and
  bisections over +/-20.48 ps in 10 steps (0.04 ps) that stop with an error if an end never moves.
  About 25 CPU s a sample (signoff sim ... pd --corner tt --samples 3 -j 2, before and after).
- **A bound of 100 ps broke the offset after an early decision** (1.18 to -0.42 ps on sample 1), and a
  step guard from a sine on a capacitor did nothing (the 50 ps steps aliased with it). 50 ps and
  25 ps give the same offsets on 3 samples.
- **The uniform 5 ps step was itself off by 0.11 to 0.14 ps.** Near the offset the sense amplifier
  settles slowly (OP and ON hang near 1.3 and 0.8 V for about 2 ns) and EARLY is read at 21.5 ns during
  that settle, so where the read flips depends on the integration. At a 1 ps bound the late-side offset
  of samples 1 to 3 is about 1.225, -2.165 and 0.46 ps; the 5 ps bench gave 1.111, -2.307, 0.354 and
  the new one 1.18, -2.14, 0.42. The new offsets therefore differ from the old by up to 0.17 ps
  (sample 2), more than the 0.1 ps asked, and all in the direction of the 1 ps result.

## dly_cell reset (second build)
The reset rebuilt for the fixed-width RST_RING (architecture section 2): the input path off in reset,
Y forced low at once, X back within 2 mV inside w. Figures from the dly_cell bench (runs h1/try1 to
h1/vf, tt and ss_hot).
- **A cut below the input switch alone moved VBN** (run h1/try1): with the cut between the input
  switch and the starve drain, its own RSTB edges put -38 mV on the starve drain, whose channel (in
  triode at rest) couples it to VBN, and the node above the cut charged to 0.37 V from X while the
  input was still high and was dumped into the starve drain when the reset ended: VBN moved -1.4 and
  +1.9 mV in the bench (six cells on 5 pF). Fix: below.
- **A cut above the input switch alone moved VBN too** (run h1/try2): X was clean, but the input
  falling in reset put the input switch's gate charge on the starve drain (-43 mV; VBN -1 mV). Fix:
  cuts on both sides of the input switch (RSTB), the two nodes between held at VSS in reset (RST), so
  neither A nor the reset reaches the starve drain and every cell, fired or not, leaves the reset in
  the same state; a dummy on the starve drain for the lower cut's own edges.
- **X's last millivolts came late** (runs h1/try2, h1/try3): with the input path cut and a W=12 reset
  pfet, X still took 0.33 ns (tt) and 0.41 ns (ss_hot) to come within 2 mV. The first inverter's L=1
  nfet pulled XB down late, and XB's fall pulled X 4 mV down through the inverter's gate-drain
  capacitance near the end of the reset. Fix: an nfet clears XB at RST; then 0.16 ns at W=12, and the
  reset pfet went back to W=8 (0.215 ns at tt, 0.247 ns at ss_hot).
- **Y's reset nfet fought the on output pfet** (first cell: Y cleared only as X rippled through). A
  NAND in stage 2 with a W=1 pull-up on YB still left Y above 10 % for 0.107 ns (run h1/try1). Fix:
  pull-up W=2 and Y's reset nfet W=3: 0.072 ns at tt.
- **The half-width dummy did not cancel the lower cut's charge** (runs h1/dbg3, h1/dbg4): the rule
  assumes the channel charge splits evenly, but one side is held by the clear and the other is the
  starve drain in triode; the drain sat 6 mV low after RST rose and 12 mV high after it fell. Fix:
  dummy W=0.64 from the bench (+4 and +2.5 mV).
- **Bench: `meas ... max_abs` is not in ngspice 45** (an error, and the preset was printed), and a
  `save` of a device current made before `alterparam` and `reset` is dropped (the current read 0).
  Fix: `max` and `min`; the `save` after each `reset`.
- **Open: the three-device discharge stack starves the cell at ss_hot and high current** (runs
  h1/fin_ss, h1/old_ss, h1/dbg5): at 61 uA the starve nfet carries only 47 uA, its drain 0.32 V
  (triode), since the upper cut (gate at VDD) limits its source like a follower and the two cuts add
  their triode drops near the trip point (X about 0.3 V at ss_hot). td at 61 uA: 1.848 ns against the
  first cell's 1.550 ns. Upper cut W=4 and lower cut W=2 (dummy 1.52) gave 1.688 ns, with VBN's edge
  kick doubled (run h1/vf); not adopted in this build.

## Line bench (second build)
- **Twelve corner points spent 190 CPU minutes, and one gave no figures.** Every point of the range
  rows also ran the 180 ns interval run (about a quarter of a point's CPU), though only the tt rows
  dr3_intervals and dr12_tap_slew read its figures; at ss_hot, -40 C, 1.71 V its PH9 measure found
  no edge and voided the point's range figures with it. Fix: one script, two benches: `line` (the
  32-point sweep alone, PH1..PH9 saved) at the range rows' points, `line_taps` (sweep with slews,
  then the interval run) at tt. At tt, 105 C, 1.71 V a point went from 16.6 to 12.1 CPU minutes
  (runs h3/before_tt105 and h3/after_tt105).
- **A looser step does not hold f to 0.1 %.** 200 ps instead of 50 ps moved f by 0.12 % (band 0,
  F = 0) and 0.25 % (band 15, F = 15); trtol = 7 by 0.10 % and 0.11 %; reltol = 2e-3 by up to
  0.06 % for only 9 to 15 % fewer time points (tt, runs h3/exp/tt and h3/exp/var). The sweep keeps
  50 ps, trtol = 1, reltol = 1e-3.
- **With the 0.3 ns ideal RST_RING the committed dly_cell is not re-armed.** After the reset ends, a
  fired ring cell's internal node X sits at 1.59 V against 1.80 V at rest (architecture: within
  2 mV; run h3/exp/xt, band 9, tt), so the next cycle's ring cells fire about 0.5 ns early:
  interval_err_max_pct 22.5 % at tt (run h3/after_taps_tt; 1.75 % with the 1.0 ns reset, run
  h3/before_tt). Not fixed here: the cell's reset path is being redrawn.

## Retimer and injection latch (second build)
- **A five-inverter width chain came out 20 % wide once netlisted.** Sized in a hand deck without
  diffusion areas, the chain gave w = 0.30 ns at tt; the xschem netlist (with ad/as/pd/ps) gave 0.37
  ns and 0.49 ns at ss_hot, at the 0.5 ns limit. Fix: three inverters, the first two at L = 0.2:
  w = 0.31 ns tt, 0.41 ns ss_hot, 0.23 ns ff_cold into the ring load (cell deck of the second
  build, rst_pulse with 10 dly_cell, 10 latches, 10 extra W = 1 gates on PB, 30 fF wire).
- **A 4 um pulse driver could not lift 30 branch resets within w at ff_cold.** The P node of 30
  fired cells took about 1.6 mA for 0.2 ns (about 300 fF effective, not the 130 fF of gate area),
  so P peaked at 1.0 V before the chain ended the pulse (w = 0.10 ns). Fix: x drives P through one
  inverter (p W = 16, n W = 8) and CLR acts on x (an AOI21), so no series stack sits at the output.
  Still open: into 30 branch cells w is 0.25 ns at tt (the heavier load slows P's rise more than
  its fall).
- **The select latch waited on its loaded output.** Feedback from Q made capture wait for Q (0.31 ns
  into the first build's 0.96 ns window). Fix: X and XB, two small internal nodes with a clocked
  feedback inverter, hold the bit; Q and QB are drivers outside the loop. Capture (EN rising through
  vdd/2 to XB through vdd/2) 0.15 ns tt, 0.19 ns ss_hot; Q settles 0.36 ns tt, 0.44 ns ss_hot after EN.

## Line bench, second cut
- **Every code's DC solution cost hundreds to thousands of Newton iterations.** A direct Newton
  of 100 iterations failed, then dynamic gmin stepping finished it: 430 to 540 iterations in all at
  three codes, and dynamic gmin alone took 2850 at band 8, F = 0, against 2200 to 3300 for a
  point's whole transient. Fix: `.options noopiter gminsteps=10` (ten spice3 gmin steps): 104
  iterations at every code tried (tt, runs h5/exp/op_def, h5/exp/op2, h5/exp/e1). Open: this
  alone moved f by up to 0.13 % and the overlaps by up to 3.4 points at the same 50 ps (runs
  h5/ref_taps, h5/new_line50), so the 50 ps sweep itself is not converged to the 0.5 points asked;
  no tighter reference was run.
- **A looser sweep step cannot hold band_overlap.** A band is 2.5 to 11 % of f wide, so 0.5 points
  of overlap need neighbouring f to agree within 0.013 to 0.055 %. 150 ps with trtol = 2 moved f by
  -0.12 to +0.70 % point by point and the overlaps by up to 13 points (band_overlap 5.7 % against
  17.5 %, run h5/new_line); 100 ps at trtol = 1 moved f by +0.09 to +0.23 % for 10 % fewer
  iterations; trtol = 7 by up to -1.8 % (runs h5/exp/e2, h5/exp/e3). At trtol = 1 the truncation
  error, not tmax, sets most steps. The sweep keeps 50 ps, trtol = 1, reltol = 1e-3.
- **The slowest tap is not at band 0, F = 0.** Over the 32 points the tap slew is 8.68 to
  8.82 mV/ps, least at band 4, F = 0, in no order of starve current (run h5/ref_taps), so
  line_taps still measures the slews at every point.

## Loop and steps bench (second build)
- **The behavioural loop did not lock at band 8** (run B1 of docs/bringup.md): the behavioural line is
  faster than the transistor line, so at band 8 the integrator sat at 0 with PH9 0 to 100 ps early.
  Fix: the behavioural loop runs at band 7, as the first build's B0 did (run B2 locks at cycle 147).
- **The steps bench's locked runs at band 13 stopped with "timestep too small"** on a bank latch output
  (A7, or BB4 with reltol 1e-3 and trtol 7) about 6 ns after the first REF edge; gear integration
  stopped there too. Cause: numerical, not the circuit: a run saving every node up to 11.70 ns showed
  every node of that latch, its input and its enables moving smoothly at the failure time (
  folder m600, run c). Fix: `rshunt=1e12` (1 Tohm from every node to ground, at most 1.8 pA): the same
  deck ran through all seven cycles (run e), and the margins runs (bench `margins`) use it at every
  corner; so does the steps bench's main run.
- **The steps bench's "locked" period is 1.7 % off.** Stage 1 times 8 td from one injection after a DC
  start; the repeating cycles of stage 2 run 1.7 % faster (2062.6 ps a cell against 2097.2), so the
  late-line case x = 0.1 runs early and reads early (pending `dr5_late_line`). Cause: the bench's
  calibration: a line that fires every cycle is faster than one injection after a DC start. Fix: a
  calibration run of four cycles of the full circuit at the one-shot period; the lock offset PH1(n) -
  PH9(n-1) of cycles 2 and 3 gives the locked period (16.461 ns against the one-shot 16.778 at band 8,
  tt: 1.9 %), and stage 2 runs at it. The reset margins are taken less each cycle's lock offset.

## Combiner rebuild (DR-20)
Runs: `signoff sim signoff/mdll.toml combiner --corner tt` (and ss_hot, ff_cold) at commit 673f25a;
trials in the folder build/h_comb.
- **The rebuild made the loop too slow for CI.** It is about 660 devices against 180: the whole loop
  ran at 40.7 CPU minutes per 100 cycles under CI's load (about 33 before) and 113.9 at ff_cold (48 before),
  and from start band 9 it had not locked by cycle 163, where the bench's cap stopped it (the CI run at
  commit 465f289). Fix for now: the first build's combiner is back in the product, and the loop runs
  as in run L2; the rebuild waits for a loop that can afford it.
- **CLKOUT stuck high: end pulses died in the tree.** The half_cell's output stayed high only
  0.16 ns, and each tree gate shortened the pulse (its timed edge is the slow one): the pulse reached
  the last NOR 49 ps wide and the latch's reset never rose (trial dbg). Fix: the edge pulse's width
  chain at L = 0.4 (about 0.4 ns), and the half_cell's reset delayed by two L = 0.5 inverters.
- **Width too long with the replica alone.** +152 / +141 ps at tt (400 / 600 MHz), +176 / +189 ps at
  ss_hot: duty 56 to 61 %. The half_cell's fixed delay beyond half a line cell's is 0.14 to 0.19 ns
  (its restoring chain drives a light load, the line cell's a heavy one). Fix: an L = 0.32 inverter
  pair in the start path takes the same fixed delay off: tt 50.1 to 50.5 %, ss_hot 50.0 to 51.0 %,
  ff_cold 49.5 to 50.9 %.
- **The replica drifted with bias.** With dly_cell's X capacitor (W = 1.37), half_cell delay - td/2
  ran from -10 to +47 ps over 25 to 58 uA at tt: doubling the discharge path halves only the starved
  ramp. Fix: the half_cell's X capacitor at W = 1.65 (83 to 93 ps over 25 to 70 uA at W = 1.6, flat at
  1.7 at ss_hot and 1.6 at ff_cold).
- **Bench windows wrong.** The last period's PH8 pulse fell outside the run, and the bench assumed a
  latency under td/2 where it is 0.72 to 1.14 ns. Fix: the run goes 3 td past the last period, and
  the pulses are found by the measured latency.

## Line range at the corners (study on copies, not applied)
- **The idac's reference collapses at ss, -40 C, 1.71 V.** The IBIAS series switch in idac_ref (an
  nfet, W = 1, gate at VDD) has its source on the 0.79 V diode node and does not pass 9 uA with ss
  cold thresholds: the IBIAS pin climbs to 2.50 V, above the 1.71 V supply, and every DAC current
  runs 22 % low (13.4 to 40.6 uA against 17.1 to 52.0). This is most of range_high's 433.7 MHz there.
  Fix found (not applied yet): a pfet (W = 2, L = 0.15, gate PDN) beside it keeps the pin at or
  below 1.14 V with the currents right at every point (folder build/h_range, run r_idac_iref).

## Cell mismatch and bias (DR-10, DR-25)
Runs: `signoff sim signoff/mdll.toml cell --corner C` and `... idac --corner C`; studies on copies in
the folder build/h_cell.
- **The starve device was taken to set sigma(td).** DR-10's hand estimate and the architecture's
  budget assume it; in the one-shot dly_cell the starve nfet carries about half of the variance at
  tt and less at ss_hot (one-sigma Vt shifts device by device, checked against 60 Monte Carlo seeds:
  0.52 % both ways). Cause: the kit's Vt mismatch at L = 0.15 is 2.4 to 2.6 times the area law, and
  the input switch, both reset cuts and the second-stage nfet are in the timed path. A larger starve
  alone does not reach 0.4 % and is worse at ss_hot (the switches then limit the discharge). Fix
  proposed (copy v3b, 0.324 % at tt): a 6/3 starve with the switches and second-stage nfet doubled
  and a longer first inverter; not applied (pending `cell_td_sigma`).
- **The held-VBN bench reads td slower than a diode-fed bias at the same VBN:** +11 ps with the 4/2
  starve, +49 ps with 8/4. Likely the firing cell's charge kicking VBN; not traced.

## Logic: two rules that read the state from before the edge (found by the Python mirror)
Found while writing model/ctrl.py against the RTL (tests/test_ctrl_trace.py); the RTL bench's new
checks fail on the old RTL (9 of 211) and pass on the fixed one (`make rtl-test`).
- **A standby in the wake wait lost the band search.** A wake recomputed "the wake ends in a search"
  from the state at the wake, which after a second standby in the wake wait was WAKE itself: the next
  wake tracked from the start band at F = 0. Fix: the flag is kept through a wake wait.
- **A scramble_en change at a gear change gave the wrong gear.** The scramble rule (at least gear 4)
  read the gear from before the edge and overrode the window rules: a loss of lock at gear 2 gave 4
  (must be 8), a step 4 -> 2 gave 2. Fix: the rule takes the larger of 4 and the gear that the window
  rules give at that edge.
- Also: `state`, `lock` and `lol` now read WAKE, 0 and 0 from the wake write's edge (they showed the
  state from before standby for one cycle while clr was high).

## Loop model (bench `model`)
- **A sampled run stopped on a warning.** The interval run's DC start on a mismatch sample printed
  "Warning: Dynamic gmin stepping failed", and ngspice went on with true gmin stepping, which
  converged; the bench's log check took any "failed" for a failed run (3 of 5 samples at tt). Fix:
  that warning alone is not a failure; a start that no method solves still ends in an error line.
  Not fixed: a start that needs true gmin stepping too ("True gmin stepping failed", a singular
  matrix, then source stepping) still stops the run: mismatch sample 2 of the CI run at commit
  a6dd2d5, and one sample on the range change's copy. line.py's sweep starts with ten gmin steps;
  the interval run does not yet.
- **The interval pattern carried the run's own start and end.** The first measured cycle came 16 ns
  after the DC start with the bias still settling (PH1 32 to 39 ps early) and the last had no
  injection after it (PH8 -> PH9 5 to 19 ps off); both rows entered the spur. Fix: two lead-in
  cycles and a trailing one.
- **rj with the loop closed read 16 to 70 ps.** Cause: the carry kick (DR-19), not device noise: at
  a carry the loop's gear windows turn one-sided and the gear cannot come down. Fix for the figure:
  rj_ps holds the logic's codes after lock (open loop), so it is the device noise's own; the closed
  loop's figure is printed beside it. The kick itself is not fixed (pending carry_kick).
- **A corner where the model cannot lock stopped the bench.** At ss_hot the line tops out near
  493 MHz, so the model never locks at 62.5 MHz, and the first version exited there, taking every
  figure of that corner with it. Fix: a figure that needs lock is not printed (no_lock_FIGURE = 1
  stands beside it); the rest still are.

## Range change on a copy (not applied)
- **The line met its range, the loop did not lock.** The cell and idac change (switch stack W 2,
  restore inverter L 0.5, a pfet beside the IBIAS switch, a 1.25x DAC unit) met range_low,
  range_high and band_overlap at all twelve points of the line bench on a copy, but the whole
  transistor loop at tt lost the ring's edge after PH1 in many cycles while it ran early in band 7
  (60 slips, the band search misled into band 7; folders build/h_fix/runs and build/h_fix/diag,
  folder build/lead/fixloop). A 33-cycle run from start band 5 had no slip. Cause not traced;
  not applied (pending range_high).
- **The larger DAC unit sped up the dither filter.** DR-14 fell to 125.9 ns at ff_cold; the filter's
  capacitor at 450 um2 (from 400) restored it on the copy.

## The cycle at every corner (third build: cycle bench, own combiner bias, still bias, reset timing)
Each note names the folder of the run that showed it (`build/h_NAME/runs/...`, kept on the
machine that ran it, not in the repository).
- **The loop deck's DC start at ff_cold was not physical.** With `.options bypass=1` (the loop
  deck's setting) the DC solution had every node near 0.8 V, VBN at 1.69 V and 0.8 A from the
  supply; VBN then fell 1009 -> 960 mV over a dozen cycles and the ring lost its PH7 at cycle 6, as
  in CI's ff_cold loop. From a physical start (no bypass, reltol 1e-3 or 2e-3) the same sequence
  drifted 14.74 -> 15.07 ns over cycles 2-5, then held, and lost nothing (build/h_cycle/runs/t_c,
  op). Fix: the loop deck has no device bypass; the cycle bench checks its DC start is the cleared
  state. The review's slow tail (DR-33) was partly this start and partly the idac (next note).
- **The bias's slow tail after a band step (DR-33).** The dither filter's common-gate output pfet
  drained into VBN and went into triode, so its capacitor node followed VBN (1.271 -> 1.290 V from
  band 0 to 15 at ss_hot) and left about 0.3 uA settling with the filter's 170 ns. Fix: that pfet
  drains into its own low-Vt diode and a gain-4 mirror carries the current into VBN
  (build/h_idac/runs/final). The larger step tail is gone: 15 -> 8 is within 1e-5 % 1.5 us after.
- **The filter then ran too fast.** With its output device saturated and the 1.25x DAC unit,
  tau_dith fell to 125 ns at ff_cold (row >= 128). Fix: the capacitor at 480 um2.
- **idac_copy's first cut read 4.7 % low at band 15.** A regular-Vt pfet diode put the copy's
  drain 0.5 V below VBN. Fix: low-Vt pfets at L 4, so the copy device sees the VBN diode's V_DS.
- **The ring's VBN kick is channel charge, not overlap (DR-34).** The starve nfet sat in triode at
  rest (drain at 0 V) and moved 7.6 fC into VBN as it entered saturation when A rose. A cascode
  would not remove that. Fix: an idle leg (a copy of the switch stack, gate NAND(A, YB, RSTB))
  keeps the starve current flowing at all times, so the starve drain rests at the stack's level;
  kick 8.05 -> 0.56 fC p-p a cycle, four cells on 2.4 pF 6.3 -> 0.29 mV (build/h_cell/runs/kick.sp).
  Driving the leg's gate from EN left N unheld for a gate delay (N fell to 0.2 V); from YB it holds.
  A single idle device rested N 0.1 V high (0.17 fC a start): the leg copies all three stack devices.
- **Cell mismatch rose with short NAND inputs.** The idle leg's NAND inputs at L 0.15 raised DR-10
  to 0.685 %, and a low-Vt restore pfet (which held N higher and halved the ripple) to 0.96 %. Fix:
  NAND inputs at L 0.3, the restore pfet kept regular-Vt; DR-10 0.535 % (build/h_cell/runs/mE/sig).
- **BRST too short for the branch (DR-31).** The old BRST (0.22 ns at tt) left a branch cell's Y at
  0.38 V (tt) and 0.45 V (ff_cold) when it ended; with k' = k (which the LFSR allows) the branch
  fired again two td later from a node not restored, and PH9 - PH1 ran 0.25-0.34 ns short
  (build/h_ret/runs/base_*, build/h_cycle/runs/c2_*). Fix: BRST its own 7-inverter pulse
  (brst_pulse): 0.79 ns at tt, 1.04 ns at ss_hot, 0.60 ns at ff_cold; every branch Y below 0.2 mV
  at its end.
- **RST_RING's end waited on three pfets in series.** The end of the ring reset, gated on bank A's
  copy (sel_copy), rose 130-190 ps after BUSY fell. Fix: HOLD alone ends it (CLR leg W 24, HOLD leg
  W 12): 75 ps. Separate light latch enables driven from the reset's internal node were slower and
  slowed it too, and were taken back out.
- **The branch entry was 1.56 ps long (DR-3).** br_steer's output carried a W 0.42 shunt drain and
  1.36 fF where a ring input carries an off TG end. Fix: a hold TG, the same element, and real off
  tgs on branch inputs 2 and 3: entry +0.16 ps with VBN held (build/h_dr3/runs/r6_held_ron10_new).
- **The line bench's banks stopped short of the rails.** Its ideal bank switches (100 ohm into 1 pF
  within a 0.3 ns reset) reached 95 %, which put 26 ps on the PH7..PH9 matrix paths: most of the
  20 ps PH6 -> PH7 error that DR-3 charged to the rotor. Fix: ron 10 ohm (build/h_dr3/runs/r3_held_ron10).
- **A one-transient line sweep cost more, not less.** One transient a point that stepped its 32 codes
  (150 ns settling, a reset and one injection a code) took 1.46-1.48x the CPU of a DC solution and a
  transient a code at equal figures: a point's cost is the time points of its injection passes, and
  the idle settling and the step bound add more than the set-up saved (build/h_line/tree,
  build/h_line/runs/newtree2). Not applied; the line bench keeps its per-code form (pending ci_time).
- **Mismatch sample 2's interval run was refused.** ngspice's default DC start failed on that sample
  (a singular matrix at r3, then source stepping). Fix: the interval run starts with ten gmin steps
  as the line sweep does; sample 2 then finishes (build/h_line/runs/x/s2h_fix). Direct decks without
  signoff's start-up file (`ngbehavior=hsa`) picked another code and hid it.
- **A combiner end edge stuck high.** With the end edge EB = NOT HY a level, a half_cell output left
  high held the output latch in reset: eight runt pulses in the first cycle of a loop slice from a
  metastable DC point (build/h_comb/runs/L_v1). Fix: EB = NAND(HY, FBD), so the fired latch ends it.
- **An ideal copy hid VBNC's ripple.** The combiner bench with an ideal VBNC gave 0.3 ps of width
  spread against 6 ps with idac_copy (VBNC ripples about 7 mV p-p from the half_cells). Fix: the
  bench uses idac_copy.
- **The combiner's replica no longer tracked the cell.** The rebuilt half_cell copies the second
  build's dly_cell; after the third build's cell change (range change and idle leg) it ran slower
  than td/2: duty 58.2-60.5 % and a width offset of +205 ps at tt (run `signoff sim
  signoff/mdll.toml combiner --corner tt`). Fix: half_cell is now the third build's dly_cell with
  its discharge path doubled (so a half_cell delays td/2 at the same VBNC) and its X capacitor trimmed,
  and pulse_gen's start delay retrimmed (MNE1 L 0.52); combiner duty 48.8-52.5 % at the three corners
  (CI c669f07, bench `combiner`).

## CI time and numerical accuracy (third build, second pass)
The runs below are in `build/lead/prof/NAME` (decks copied from CI c669f07's run folders,
140 ns of the cycle bench's first part at tt or ff_cold unless named otherwise).
- **CI c669f07 did not land: the ff_cold loop's DC start never ended.** The co-simulated logic takes
  its reset only at rst_n's falling edge (1 ns), so at the DC start CLR was not the reset's 1; at
  ff_cold every homotopy failed (dynamic and true gmin, source stepping), ngspice's transient
  operating point found a solution, and the operating point was then solved again and again (13
  times in the log before CI's 120 minutes ran out; the co-simulated side's inputs changing between
  solutions is the likely cause, not traced). Fix: the loop deck holds CLR high to 2 ns, the value
  the logic's reset gives it; the same DC start then ends at the first dynamic gmin stepping
  (loop_ff2; loop_ff with the dac bridge's undefined level at 0 V instead still failed).
- **Device bypass cannot buy the cycle bench its time.** With `bypass=1` from the start the DC
  solution at ff_cold drew 1.44 A with VBN at 1.73 V (ff_cold_both), as the loop deck's did before;
  switched on after a clean start (stop at 2 ns, `option bypass=1`, resume) the transient stopped on
  "Too many iterations without convergence" (tt_byp2). At tt from a clean start it took 20 % off
  but moved VBN by up to 0.46 mV (tt_byp). Not applied.
- **The cycle bench costs 1.5 times as much at ff_cold as at tt** (845 against 571 CPU s for the
  same 140 ns): 22 % more time points (steps under 20 ps 2.7 times as many, the edges sharper) and
  30 % more work a point. A 66-edge run is about 45 minutes at tt and over 60 at ff_cold under CI's
  load. Fix: the bench runs in two parts of 34 and 35 REF edges, two jobs a corner side by side
  (shortening four cases by a cycle was tried and taken back: next note but one).
- **The timing figures of the cycle and loop decks carry tens of picoseconds of integration
  error.** Against a reference run (reltol 1e-4, trtol 1, 25 ps step bound; tt_ref, 1382 CPU s),
  over six cycles at tt: the cycle bench's settings (reltol 1e-3, trtol 7, 100 ps bound; tt_b100)
  put PH1 14 to 21 ps late and PH9 - PH1 -4 to +30 ps off; the loop's reltol 2e-3 (tt_r2) 31 to 39
  ps and up to 125 ps; trtol 1 with a 50 ps bound (tt_acc, 1.44 times the CPU) within 1.1 and 3.4
  ps. VBN agrees within 0.006 mV at reltol 1e-3. So the picosecond rows of the cycle bench (DR-4's
  spread, ring_branch_match, bias_drift) are read through an error of their own size, and the
  loop's 61.6 ps rms window scatter (second build) is of the loop deck's error's size. Not mended
  in this pass (CI's time); recorded in the pending rows.
- **The "bad" first cycle after each clear was the bench's drive.** CI c669f07's cycle bench counted
  three cycles whose ring ran from the wrong cell, each the first after a clear. The script moved
  SEL_NXT on at the edge where CLR fell, but the logic's PRNG does not advance at an edge while its
  clear was set before it (rtl/mdll_ctrl.sv, `advance`), and the banks, which close as CLR falls,
  kept the k before, which is what the logic would have shown. Fix: the script holds SEL_NXT through
  a clear and over the edge that ends it, and over the edge that reads the isolated slip; the bad
  cycles are 0 at every corner (`sim cycle`, this pass).
- **A shorter case moved the margin's lock offset.** Cutting case F from five cycles to four left
  its median PH1(n) - PH9(n-1) on a cycle still settling after the 11 -> 8 band step, and the reset
  margin at tt read 0.23 ns (`sim cycle --corner tt`, build/signoff/mdll.sim.cycle_tt). Fix: the
  cases keep their lengths (B 4, D 4, F 5, wake 4); the split into two parts gave the time back
  instead: 0.60 ns at tt (build/signoff/mdll.sim.cyc2_tt).
- **The cycle bench at trtol 1 and a 50 ps bound was too slow for CI.** Tried at commit 933c874 in a
  clean-clone `.ci/run`, stopped after its tt and ss_hot parts (clone, folders
  build/signoff/mdll/spec/cycle/CORNER_part_N): 2205 + 1936 CPU s at tt and 1897 + 1689 at ss_hot,
  2.0 to 2.1 times the committed deck's, so ff_cold's part 1 would take about 67 minutes against its
  75-minute bound and CI about 100. Its figures show which misses are the deck's own error: DR-4's
  INJ -> PH1 spread 0.51 ps at tt and 1.82 ps at ss_hot (limit 2 ps; 27.6 and 23.1 ps at trtol 7),
  PH9 - PH1 by k 2.4 ps (67 ps), drift -0.006 and 0.065 %; ring against branch -1.15 and -1.01 %,
  VBN ripple 0.51 to 1.25 mV, duty 33.9 to 76.2 % and the reset margins (at least 0.34 ns) are the
  circuit's. Reverted (815e0a0); the deck keeps trtol 7 and a 100 ps bound.
- **The fine filter's first sizes (issue 14 part 3, the switched low-pass of DR-30).** (a) With a
  7 x 7 um MIM capacitor and diode and copy nfets of W = 4, L = 1, the fine step with the filter
  shorted took 10.5 ns at tt against the band path's 8.3 (`signoff sim signoff/mdll.toml idac
  --corner tt`, build/h_idac/runs/i1_tt): C/gm of the diode node with the filter shorted, which at
  ss_hot would have passed DR-25's 13.3 ns. Fix: a 5 x 5 um capacitor and W = 2, L = 0.5 diodes,
  the resistor longer for the same tau (12.7 ns at ss_hot). (b) With the pfet mirror at its nominal
  gain 2 (M5 W = 2) the fine steps came back 6 % short: F = 15 spanned 1.18 Iu (i4_tt), and the
  line at tt, 25 C, 1.8 V then overlapped its bands by 9.76 % against the row's 10 (`signoff sim
  signoff/mdll.toml line --corner tt --at temp=25 --at vdd=1.8`, build/h_idac/runs/line_tt). Fix:
  M5 W = 1.86 (gain 2.15): 1.26 Iu at every corner. (c) With a 380 um resistor tau_filt was 150 ns
  at ff_cold (low resistor corner, fin_ff_cold), under the 160 ns of 8 T_ref at 50 MHz. Fix: 440 um
  (174 ns at ff_cold, 232 at tt, 296 at ss_hot).
- **The fine filter's bypass switch moved PH9 on opening (issue 14 part 3, DR-30).** (a) With the
  dummy M8's gate on FILT, M8 turned on while M7 still tied G to Y, so Y refilled it and M7's charge
  stayed on G: 6.45 ps at tt, 11.47 at ff_cold against 2 (build/h_idac/runs/fin2_C). Fix: M8 on a
  second inverter after M7's (a1: 3.51 / 3.91 / 2.96 ps at tt / ss_hot / ff_cold,
  build/h_idac2/runs/a1_C). (b) Closing then moved PH9 up to 2.81 ps (a1, ff_cold): M7 draws its
  whole charge from Y and G and M8 gives back half. Fix: a half-size dummy on Y as well (a2: 0.08 to
  0.82 ps closing). (c) With both dummies at half of M7 (W 0.42), G kept 0.11 to 0.27 mV of M7's
  charge, being the larger node (a2: 3.75 ps at ss_hot); at W 0.44 it overshot (a3: 5.33 ps at
  ff_cold). Fix: M8 W 0.43 (a4: 1.15 / 1.55 / 1.38 ps). A three times wider FILT inverter (a5) shifted
  every corner by the same amount and did not narrow the spread (3.75 ps at ff_cold); not kept.
  Command for each: `signoff sim signoff/mdll.toml idac --corner C -j 1 --out build/h_idac2/runs/NAME_C`.

## Loop model: latency, the fine filter, the windows (issue 14, parts 2 and 4)
- **The windows of the first logic did not hold with the fine filter.** With the filter in at gears
  0 and 2 (tau_filt 15 to 19 reference cycles) the gear-2 loop swings with a period of about 60
  cycles, its 16-cycle windows turned one-sided, and every gear-up threshold up to 16 cycled gears 2
  and 4 until the no-lock restart: cold lock 1478 cycles at tt and no lock in 4 of 10 draws at
  ss_hot, 50 MHz; 12 to 21 of the sweep's 41 frequencies failed (`signoff sim signoff/mdll.toml model
  --corner C -j 1 --samples 0`, build/h_model/runs/m1_C and m2_C, defaults). Fix (the model bench's
  choice, now the logic's defaults with the changes below): no gear-up (up_min 17), a gear-down unless 15 of 16 decisions agree (down_max 12),
  lock at |sum of 32| <= 10, loss at 30, band search wait 4 and vote 6: 336, 378, 364 cycles worst of
  ten draws, sweep 0 at every corner (m2 fits).
- **Relock does not meet 48 cycles.** Cause: the filter's handover (the capacitor takes the present
  code with its delta-sigma bit, up to one LSB off the mean, decaying with tau_filt) and the gear-0
  loop's slow correction after it; the wake windows cannot gear up. Best found: wake wait 8, windows
  of 4 down unless all agree, lock window 4 at |sum| <= 2: 82, 94 and 70 cycles worst, 54 to 56
  median (m2 fits). Not fixed (pending relock).
- **The fit stopped on the earlier idac's wake.** From a long standby its VBN overshot 10 % at
  150 ns and was still 1.4 % high at 400 ns, so the fit's check (within 0.25 % at the end of a
  400 ns transient) raised (build/h_model/runs/m1_tt, first try). Fix: the wake transient runs 2 us;
  the switched-filter idac settles in 119 to 166 ns.
- **ngspice's notes inside printed values.** With the switched-filter idac at ss_hot some .op
  points printed "Note: Starting dynamic gmin stepping" on stderr into the middle of a value's line,
  both streams going to one log, and the fit read a value as missing (build/h_model/runs/m2_ss_hot,
  first try). Fix: model/fit.py and model/noise.py write stderr to its own file and check both.

## The logic's windows on the product (issue 14, second part)
- **A four-cycle bias wait left the band search voting on a moving line.** The model chose a wait of
  4 cycles, 53 ns at 75 MHz, while the slowest large band step (the start band's write, 15 -> 8 and
  the like) takes 68.5 ns to 0.25 % at ss_hot (idac bench, row bias_large_step, built on the search's
  six-cycle wait). Fix: SETTLE_CYC 6 and a vote of 4 decisions (the model: cold lock 352 / 354 / 396
  on the f2 fits, the sweep 0).
- **One draw in ten missed its lock window.** On this tree's fits (model run build/lead/M3_C,
  the bypass switch's new dummies having changed every mismatch draw and the filter's charge) lock at
  |sum of 32| <= 10 gave cold lock 430 cycles at tt and 428 at ff_cold (limit 400): one draw's
  windows at gear 0 read 11 and 12 for a while. Fix: lock at 12 (352 / 340 / 332; 22 of 32 decisions
  on one side at most, a mean error within about half the per-cycle scatter).
- **The spur row misses at ff_cold on one mismatch sample.** -34.25 dBc on sample 2 (limit -35;
  spur_gain 2.2 dB on that sample; runs on the M3 fits): the window is clean (locked at gear 0,
  one band, the integrator within 44 counts), and the spur is at +-1 f_ref, the sawtooth of one
  interval a cycle that scrambling does not spread: the branch about 1 % slow against the ring
  (row ring_branch_match). Not fixed: pending `mdll:spec:spur`; the ring-to-branch match is the lever.
- **A run in a tree with an edit not yet in it.** The first loop runs of the new logic were
  started in a scratch tree whose checkout had failed (a local edit in signoff/mdll.toml), so they ran
  the old logic; caught from the command line the run printed, stopped, and run again (build/lead/L2_C).

## The settling test and the ff_cold loop (issue 14, second pass)
- **The settling part printed no model figure.** Its first run (`signoff sim signoff/mdll.toml loop
  --corner tt --at part=2`, build/lead/S1) gave the transistor's 194 cycles but no
  settle_model_cycles: the model shared the transient's lock cap of 150 cycles, and from the tt
  preload (integrator 0x383) the model, whose line sits some 7 fine codes from the core's at band 5
  (pending model_line_offset), slews at gear 4 to its own code and locks at 233 to 265. Fix: the model
  has its own lock cap (600); the same data then gave 177 model cycles, 8.8 %.
- **The settling part's first deck named its part `settle`.** signoff writes each `at` value into
  the header as a `.param`, and a word there stopped ngspice ("Formula() error"). Fix: part 2.
- **The ff_cold loop's cost is the combiner's half_cell and pulse_gen.** A 15-cycle slice of CI's
  ff_cold deck took 668 s with the combiner and 263 s without it (tt's with the combiner: 262 s);
  with half_cell and pulse_gen alone (no edge pulses, trees or output latch) 535 s. Tried without
  effect: 100 pF on VBNC, half_cell without its idle leg, rshunt 1e10, gmin 1e-10 (runs
  build/lead/ffc/ff_*). The combiner bench alone at ff_cold (ideal PH edges and bias) costs what it
  does at tt (3.8 against 3.5 iterations a point), and no node of half_cell 1 or pulse_gen 1 spends
  longer between 20 and 80 % of VDD at ff_cold than at tt in the slice (ff_nodes, tt_nodes). Not
  fixed: the ff_cold loop stays capped (pending loop_locks).

## A lock that holds (DR-35)
- **Gear 0 does not follow the bias.** With the DAC's mismatch samples in the model (drawn by the
  model bench itself), the lowest gear 0 lost lock in 10^5 locked cycles on six of ten runs at tt,
  three at ss_hot and one at ff_cold (1 or 2 each), and the cold lock took 431 cycles at ff_cold on
  one sample (limit 400; scripts build/lead/explore.py and relock.py on the fits of
  build/lead/M_C). Fix: GEAR_MIN = 2 (cold lock 318 / 309 / 284 cycles over 30 DAC samples, no band
  search in any long run). Gear 2 still loses lock 1 / 5 / 0 times in 3 x 10^5 cycles (pending
  hold_losses): a loss traced at ss_hot (build/lead/trace_loss.py) had td rise 0.25 % in ten cycles
  (the bias noise), 40 ps on PH9 - PH1, while gear 2 moves about 1 ps a cycle through the fine
  filter's delay; 32 one-sided decisions followed.
- **A gear-up cycles between gears 2 and 4.** With UP_MIN = 16 (a one-sided 16-decision window
  raises the gear) no long run lost lock, but the cold lock took 754 to 1301 cycles (gears cycled in
  the acquisition), and with the gear-up allowed only while locked one DAC sample at ss_hot geared up
  731 times in 10^5 cycles (rj_loop 11.4 ps against 10): at gear 2 the fine filter's 15 to 19
  cycles of delay make a limit cycle whose half periods are long one-sided runs. Not used: UP_MIN
  stays 17.
- **Gear 4 as the lowest gear.** No loss in 30 runs, but rj_loop 11 to 28 ps: at gear 4 the filter
  is bypassed and the delta-sigma bit reaches the line unfiltered. Not used.
- **Relock, third attempt.** Gear 2 and 48 wake sets (wait 6 and 8, windows 4 to 8, thresholds 0
  and 2) over ten draws and DAC samples: the best, the present set with wait 6, read 76 / 76 / 84
  cycles (tt / ss_hot / ff_cold) against 48; longer windows lost relocks within 400 cycles. A slow
  relock traced at tt (build/lead/trace_relock.py): the descent 8 -> 6 -> 4 -> 2 in windows of four
  reached gear 2 with 90 ps of error left, since at gears above 2 the filter is bypassed and the
  delta-sigma bit moves PH9 - PH1 by about one fine LSB a cycle (118 ps at band 5), and the two
  decisions in flight after a gear step (DR-29) are the old gear's. The wake's gear-up (a one-sided
  window of four) cycled gears and made relock 218 to 262 cycles. Not met: pending relock.
- **An edit that moved a line into the wrong block.** Removing the lol counter from the mirror with a
  text replacement also hit a deeper-indented line and left it mis-indented (Python stopped at import);
  caught by the first model run and put back by hand.
- **A reference step relocks on the harmonic in the RTL bench.** With the loss of lock keeping its
  band, the RTL bench's step from lock band 4 to lock band 12 (REF faster) tracked in band 4 and
  locked at I = istar / 2, where 8 td = 2 T_ref: the bench's line model reads late within half a
  period and wraps its sign beyond, so that point holds. The fourth build searched from band 15 after
  64 cycles of lol and found band 12. The check stays as a listed miss (pending logic_bench). In the
  circuit a line more than the reset margin late is held by inj_latch and read as slip, that is late
  (DR-5; the loop model does the same), which would push such a line on toward the fundamental; the
  cycle bench covered lines only to "just late". Fixed in the bench, with the circuit's answer: the
  cycle bench's bring-up parts 3 and 4 (`signoff sim signoff/mdll.toml cycle --corner tt --at
  part=3` and part=4, runs build/h_harm/p3 and p4, about 20 CPU minutes) held the line at 8 td =
  1.21, 1.44, 1.70, 1.94 and 2.17 T_ref for eight cycles each: 39 of 40 decisions read late (SLIP,
  or EARLY low), one edge in the ring at a time, REF held while the ring is busy (one early read at
  1.21, after a REF that the held INJ swallowed). The core's sign does not wrap, so the RTL bench's
  line model (and the trace test's) now reads early when fast, late when slow and slip beyond
  8 td = 1.043 T_ref (the ring takes its next injection about 7 td + 1.4 ns after the last). The
  step to lock band 12 then relocks in band 12 (a band search 512 cycles after the loss, as a climb
  of eight bands at gear 4 takes longer), and the bench passes (316 checks). The check that asserted
  the old line model's harmonic (a start below the lock band locks there) now asserts what the core
  does: the climb to the lock band (280 cycles). The planted fault (slip ignored) fails 52 checks
  on its copy.
- **The model's DAC samples differ between signoff and a plain ngspice call.** The same deck and seed
  gave other mismatch currents under `signoff sim` than from the scripts (band 8, F = 0 of
  sample 1: 40.51 against 39.63 uA): signoff runs ngspice with its own .spiceinit (ngbehavior=hsa),
  which draws the kit's mismatch differently. The figures of the model in the documents come from
  `signoff sim` runs where they name one (build/lead/SP, N_C); the scripts' figures (explore.py,
  relock.py, F_C) served the choice of the lowest gear only.
- **A DAC sample whose fine step 7 -> 8 is negative at ff_cold.** Under signoff, DAC sample 27 at
  ff_cold steps -0.028 uA from F = 7 to F = 8 in every band (about -0.1 LSB: carry DNL -1.1 LSB), and
  the fit, which required every sample to rise with F, stopped the model bench
  (build/lead/N_ff_cold's first run). The nominal table is still checked; a sample now runs as it is
  and the bench prints how many samples have such a step (dac_samples_nonmono). The idac_mm rows
  sample mismatch at tt only, where none of 30 steps is negative.
- **The settling part missed its agreement after the loss-of-lock rule changed.** CI 18ffc1c's
  settling part at tt (the step from the preload's lock) gave 125 cycles against the model's 99,
  20.8 % (row at most 20). Traced by decoding the transient's integrator and lock flag each cycle
  (build/lead/settle/cmp.py on that CI's folder loop/tt_part_2): the transient stepped REF four
  edges after the lock flag's edge, the model two, and the lock window that followed the flag held
  three decisions from before the step. Near lock those decisions scatter in sign (the scrambled
  line), and a loss needs all 32 decisions of a window one-sided (LOL_MIN = 32), so the transient
  declared lol one window later (64 cycles after the lock flag, against the model's 32, whose
  noiseless decisions before the step were one-sided by chance); the rest of the settling agreed
  within about 6 cycles. Fix: the bench steps the first REF edge after the lock flag's, in the
  transient and in the model alike (SETTLE_AFTER 0), so the window after the flag holds only
  decisions from after the step; the model from CI 18ffc1c's tt fit then reads 101 cycles. The
  transient with that step (build/lead/S2) declared lol 32 cycles after the step, as the model,
  and its 8-cycle mean came within 50 ps 104 cycles after the step, but left that band 13 cycles
  later, at the handover from gear 4 to gear 2 with the fine filter, and ran 53 to 86 ps slow to
  the run's end: no settling count within its 126 cycles (pending settle_agreement_tt). What stays
  true of the design: a step that lands within a lock window, after decisions of both signs, is
  flagged one window later (32 to 64 cycles after it).
- **The lock part's first runs failed their own hold check.** The loop bench's lock part (the band
  search, issue "The locked window at accurate settings") stopped at LOCK_HOLD + 1 cycles of the lock
  flag, but its check counts LOCK_HOLD + 2 REF edges after the flag, so runs build/lead/L_tt and
  L_ss_hot printed locked = 0 with the flag high to the end. Fix: the run stops at LOCK_HOLD + 3, as
  the window part stops at WINDOW + 3; the same decks read again with a 6-cycle hold gave locked = 1,
  and build/lead/L2_tt (the fixed bench) locked = 1 at cycle 110 as L_tt.
- **The codes at the lock flag were read while they changed.** integ_at_lock was sampled at the lock
  flag's crossing, where the logic's outputs of the same REF edge are still moving (the d_cosim delay
  and the 50 ps bridges): L_ss_hot read 0xA9C there and 0xAA0 1 ns later. Fix: the codes are read
  1 ns after the flag's crossing; the preloads in signoff/mdll.toml are those codes.
- **The window part at the accurate settings does not fit a run's time.** The issue's window part
  at trtol 1, reltol 1e-3 and a 50 ps bound (DR-38) from the tt preload, with the whole combiner in
  the deck (build/lead/Wh_tt), had not reached its window's end after the bench's 100 minutes, and
  the lock part at ff_cold (the band search, at the acquisition settings, build/lead/L_ff_cold) had
  not ended its 230 cycles either; both were stopped by signoff with no figure. Cause: every time
  point of the whole core (about 3000 devices) at the tighter truncation error; no device was the
  cause. Fix, for now: the window part runs at the acquisition settings at every corner (its figures
  carry the deck's own error, pending window_accuracy); the ff_cold preload comes from the model's
  code corrected by the core's offset at tt and ss_hot. Lesson: a bring-up run of the whole loop gets
  a cycle cap that ends it well inside the bench's minutes, or its time is lost with no figure.
- **At the accurate settings the loop does not lock from its own lock codes.** The window part at
  ss_hot at trtol 1, reltol 1e-3 and a 50 ps bound, from the preload at the codes where the lock part
  locked (band 5, 0xAA0; run build/lead/W_ss_hot), tracked from cycle 8 but raised no lock flag in 122
  cycles: the integrator hunts between 0xAE4 and 0xB64 with a period of about 70 cycles and
  PH1(n+1) - PH9(n) swings about -15 to +25 ps, so the decisions come in runs of some 36 one-sided
  cycles, longer than the 32-cycle lock window (tt the same, build/lead/W3_tt). At the acquisition
  settings the deck's own timing error scatters the decisions and the same windows sum near zero.
  Cause (traced in the model): a bang-bang loop whose integrator reaches PH9 through
  the fine low-pass (tau_filt 235 ns, 14.7 cycles at 62.5 MHz, from the idac's own transient) and two
  cycles of decision latency hunts in a limit cycle of about 4 (tau + 2) = 67 cycles and 2 K (tau + 2)
  peak to peak, K = 4/256 of a fine LSB a decision at gear 2: the loop model without device noise shows
  it too: the model bench's scatter part without the term (`python3 benches/loop.py --model --from
  build/lead/PM_tt/spec/model/tt --corner tt --only scatter --params prop=0`) prints
  hunt_windows_over_pct 20.4 (32-decision windows above LOCK_MAX), hunt_run_max 26 and
  hunt_integ_pp 104; a script over the same fit (build/lead/trace/tr5.py, not committed) gives 14.5
  and 52.4 % at 50 and 75 MHz. An earlier reading here, that
  the model did not show it, came from one run from the tt preload whose lock flag rose at the first
  window after the gear step, before the hunt had grown. Fix: a proportional term in the logic
  (PROP): with the low-pass in circuit the DAC code is the integrator plus PROP after a late decision
  and less PROP after an early one, so the filter's output turns at the decision that turns (a PI
  filter's zero against the low-pass's pole; rtl/mdll_ctrl.sv, the model's mirror and the RTL bench's
  checks). PROP = 32 (an eighth of a fine LSB) ended the hunt in the model without noise (no
  32-decision window above LOCK_MAX, runs of 13 at most), but the whole core's low-pass is slower than
  the idac's fit: the cycle bench's bring-up part 5 (F 9 -> 10 at band 5, FILT high, k held; run
  `signoff sim signoff/mdll.toml cycle --corner tt --at part=5`, build/lead/lag_tt) reads a step of
  99 ps with a time constant of 21 cycles (338 ns) against the fit's 235 ns, and the window part at
  the acquisition settings with PROP = 32 still ramped one-sided for some 70 cycles after the gear
  step (build/lead/PS_tt, no lock flag in 122 cycles, as W5_tt without it). With device noise in the
  model and tau_filt 338 or 530 ns (build/lead/trace/tr6.py on the same fit), PROP = 32 left 7.4 and 12.7 % of windows above LOCK_MAX, PROP = 64
  0.9 and 2.1 %: the product has PROP = 64 (a quarter of a fine LSB).
- **CI 2f89a92 passed its time.** The clean-clone run took 131 minutes and failed on one item: the
  cycle bench's ff_cold part 1 did not end within its 60-minute time-out. It had started about 70
  minutes in, behind the line, loop and model jobs, and ran beside a bring-up loop run for its last
  35 minutes; the same part took 36 minutes in CI 9d34b5a. Cause: CI's CPU under load (eight
  whole-core jobs at once run each bench about twice its quiet time), and a bring-up run beside CI.
  The project's own CI of the same commits did not end within its 7200 s (CI 9d34b5a had taken
  7061 s there against 97.2 minutes on the clean clone here). Fix: the ff_cold loop's capped run
  stops at cycle 15, and the cycle bench runs in four parts a corner, each from its own DC start
  (part 1: the sequence and the clear; part 6: the slip and case A; part 2: cases B to F; part 7:
  the standby and the wake; 19 to 22 REF edges each against 34 and 35), with the bench and its rows
  last in signoff/mdll.toml, so that its jobs, the longest of the run's tail, are half as long and
  start after line_taps (signoff starts the runs in the rows' order). The ff_cold part 1 alone
  took 36.5 CPU minutes at 34 edges (build/lead/C1_ff), and at ff_cold the combiner in the whole
  deck costs 1.8 times the analysis of the same 60 ns without it (137 s against 77 s, 7.0 against
  6.4 Newton iterations a time point; tt with it 87 s, 4.5 iterations; a 50 ps bound, gear,
  abstol 1e-10, itl4 30 change nothing: runs build/lead/ffx/W*, L). Lesson: nothing else runs on the
  machine while CI does, and the tail's jobs must be short. The clean-clone CI at abc5399 then took 77.5 minutes
  (exit 0), the cycle bench's ff_cold parts 1, 6 and 2 23 to 26 CPU minutes each
  (part 7 12).
- **The first four-part cut left part 1 without a reset margin at ff_cold.** With two A0 cycles after
  the watchdog's clear (the first without INJ, the second without a lock offset) only seq's band-8
  cycles were left, and at ff_cold they run at 635 MHz, above the 600 MHz the margin rows judge:
  "no cycle for the latch reset margin" (build/lead/C4_ff). Fix: four A0 cycles after the clear
  (build/lead/C1b_ff: 1.138 / 1.164 ns).
- **`make loop` copied its plot from a folder the run does not write.** The main job still copied
  `tt_part_1/lock.png`, but the loop bench's default run (no part) writes `tt/`. Fix: the target copies
  from `tt/`, and the README's command line says what it runs.

## The locked window, fourth pass (the window part in CI)

- **The settling test gave no count.** In the third pass's window parts (build/lead/W64) the 500 ps
  step came at cycle 122 (tt) and 90 (ss_hot) of 230, and neither transient nor model had settled
  by the end. Cause: the step asks the line for 3 % more delay; the loop walks at gear 2 until its
  lock window sees the loss (64 cycles at tt), then at gear 4 through the band's floor into the band
  below: 109 cycles at tt and 140 at ss_hot (build/lead/acq), and the count needs 16 settled cycles
  after them. Fix: 300 cycles for tt's run in CI.
- **The model from the core's preload locked 100 cycles late.** From the same preload the model
  locked at cycle 185 (tt) and 201 (ss_hot) against the core's 89 and 57, so the two settling
  figures started from different states. Cause: the model's line (the cell-chain td table) is 4.1 %
  (tt) and 4.9 % (ss_hot) slow against the whole core at the core's lock code (model_line_offset),
  so the model first walked some 1.5 fine LSB to its own lock code. Fix: the settling test scales
  the model's td so that it holds lock where the core held it over the window (model/loop.py
  scale_to); it then locks at cycle 57 at both corners and settles in 101 and 129 cycles against the
  core's 109 and 140 (at ff_cold 112 against 135; on its own line 92, 31.9 % off).
- **The ff_cold loop never locked in CI.** Its band search ran 110 cycles to lock and 146 with its
  window at 50.6 CPU minutes per 100 (build/lead/ffL), beyond what CI's time held beside the other
  corners, so CI capped it at 15 cycles. Cause: at ff_cold every cycle costs about three times tt's
  at the acquisition settings. Fix: CI's run at ff_cold starts from the preload at that search's
  lock codes (4:0x720) and locks at cycle 57 (93 cycles, 46 CPU minutes, build/lead/ffA); the search
  itself is the lock part, run outside CI.

## The output's fixed pattern and room for the drawn ring (DR-36, DR-37, DR-39, DR-44)

Runs named below are `signoff sim signoff/mdll.toml BENCH --corner C [--at part=N] --out FOLDER` in
work trees of this project at the commits that carried each change (folders build/pattern,
build/phbuf, build/branch, build/comb, build/retimer, build/range of those trees).

- **The branch ran 1.0 to 1.25 % faster than the ring (ring_branch_match).** Cause, traced in the
  cycle bench by taking causes away (build/branch/x/*, a 7-cycle copy of part 6): not VBN (VBN held
  by 1 uF: -1.12 %), not the PH readers (every reader behind an ideal buffer: -1.09 %), not the deck
  (trtol 1, reltol 1e-4, 20 ps: -1.20 %). The end of a reset leaves a cell's node X where the RSTB
  edge's kick through the precharge device and the charge into the discharge stack put it, and that
  depends on the edge's rate: RST_RINGB rises in 141 ps (20-80 %), BRSTB, which drives 30 cells, in
  332 ps, so branch cells rested at 1.784 to 1.789 V against 1.800 to 1.807 V in the ring and fired
  about 16 ps early a hop. Fix: an X rest keeper in dly_cell (two small pfets in series, gated by A
  and by Y) holds X at VDD while the cell is armed: -0.237 % at tt, -0.151 % at ss_hot (c6_tt_fix,
  c6_ss_fix). A keeper on A alone would fight the weak X keeper in a fired branch cell 1 whose input
  falls when bank A moves in RST_RING; the Y cut avoids it. Wider keepers (W = 1) slowed every cell
  1.7 % (x/keep1).
- **A whole-core run was killed by the kernel.** Three cycle-bench runs beside other runs: one
  ngspice reached 2.5 GB and ended on the out-of-memory killer (exit -9, build/phbuf/c6_tt). Fix:
  fewer whole-core runs at once; it ran through alone (c6_tt2).
- **The combiner's trims on the buffered edges failed.** With the buffers its bench gives 52.75 to
  53.54 % at ff_cold (limit 53). A longer start-trim device (MNE1 L 0.52 -> 0.58) moves ss_hot 2.2
  times as far as ff_cold (the start path is gate delays, slowest at ss_hot), the wrong way; a starved
  start stage (the half_cell's starve kind on VBNC) cut the corner spread of the width from about
  107 to 31 ps but put every point 40 to 70 ps too wide, and narrowing its starve device is steep
  (W 3: -53 ps, W 2: -293 ps at ff_cold, 400 MHz). Not applied (build/comb/trim, build/comb/sv).
- **The reset path: lighter copies and wider drivers gave nothing.** Halving sel_copy's loads
  shortened w by 15 to 20 ps (its own latch stages set its time); wider pulse drivers loaded the
  shared node x as much as they sped the end (build/retimer/deck runs ss_v3 to ss_v6). What shortened
  it: the injection latch driving INJ from its latch node (REF to the edge at the ring cell 0.444 ->
  0.300 ns at ss_hot) and low-Vt n devices with wider drivers in rst_pulse and sel_latch (w 0.489 ->
  0.365 ns at ss_hot).
- **A wider starve device alone does not raise the line's top.** W 4 -> 8 (L 2) freed 0.14 V of VBN
  at the top code but left f_high at 657.7 MHz (build/range/q): the cell's speed is its current. A
  1.4 times larger DAC unit on top of it gave 787.7 MHz at the worst point (build/range/a2; not
  applied, docs/bringup.md).
