# Review table: design-review findings and second-review cases

Each finding of the design review of the plan (DR-1 to DR-14), of the review of the first build
(DR-15 to DR-26) and each case of the second review,
with the test or run that covers it and its last result. A test that fails stays in: it is a listed
miss on `signoff/pending`, not a CI failure. "pending" names the work that owns an untested finding.
Results below come from `signoff sim signoff/mdll.toml BENCH --corner tt` runs of the second build (folders
`build/signoff/mdll.sim.BENCH/`) unless a row names another run; `make test` remakes them under
`build/signoff/mdll/`.

## Design review of the plan

| finding | covered by | last result |
|---|---|---|
| DR-1 branch select one cycle ahead | bank B loads from bank A on the BRST pulse (PH4 of the next cycle), never from sel_nxt (`spice/retimer.spice`); bench `steps` (real retimer and injection latch, every k' - k), row `dr1_branch_select` | met: 0 bad cycles of 24 (`sim steps`, second build) |
| DR-2 old branch gate open into the next cycle | br_steer switches from bank A inside RST_RING; bench `steps`, row `dr2_one_edge_per_cycle` (exactly one INJ, PH1, PH7, RST_RING a cycle) | met: 0 bad cycles of 24 (`sim steps`, second build) |
| DR-3 open branch gate loads PH6's node | br_steer sends each tap into its branch or a dummy of the same size; bench `line_taps` prints the eight intervals for every injection cell; row `dr3_intervals` (0.1 % of td) | **missed**: 1.04 % with the second build's cell and a 0.3 ns ideal reset (`signoff sim signoff/mdll.toml line_taps --corner tt`, helper folder build/h5/ref_taps); 1.75 % in the first build. Listed on `signoff/pending` |
| DR-4 reset leaves internal nodes history-dependent | reset pulls every ring cell's internal node high (one-shot `dly_cell`); bench `rotor` (VBN held), row `dr4_reset_history` (2 ps); `steps` prints INJ -> PH1 for every k' - k | `rotor`: met: 0.1 ps with the second build's cell (helper run of `signoff sim signoff/mdll.toml rotor --corner tt`; 0.03 ps in the first build); `steps` with the real idac: 9.2 ps, all of it in the first cycles after the DC start while the bias settles (2173.5 ps at cycle 1; the other nine within 3.2 ps, `signoff sim signoff/mdll.toml steps --corner tt`, lead's run steps_tt2; pending `dr4_bias_settling`) |
| DR-5 a late line swallows REF | inj_latch holds a REF edge that finds the ring busy (from its injection to RST_RING rising) and injects when RST_RING rises, flagging `slip`; the logic counts slip as late; bench `steps` (line 10-90 % of a band step slow), row `dr5_late_line`; planted fault `tests/faults/slip_ignored.patch` against the RTL bench | met at tt: 0 of 7 decisions read early, no slip and no REF lost (`signoff sim signoff/mdll.toml steps --corner tt`, run steps_tt2): the bench's locked period now comes from a four-cycle calibration run of the full circuit (16.461 ns at band 8 against 16.778 for one injection after a DC start); before that fix 3 of 7 read early. The planted fault is a `[[fault]]` of signoff (`fails = "spec:logic_bench"`), caught by the logic bench in signoff's faults check |
| DR-6 relock within 48 cycles | the logic's standby and wake (codes, gear, delta-sigma and PRNG state kept; 6 cycles of clear, then gear 8 with windows of 4 and a lock window of 8); the model's relock row | **missed** in the model: relock 70 cycles at tt (46 after +20 C, 70 after -20 C) against 48 (model bench at tt (the clean-clone CI run at commit a6dd2d5; its nominal tt figures equal `signoff sim signoff/mdll.toml model --corner tt --samples 0`)): the dither unit's low-pass starts from zero after standby, so the first gear-8 decisions after the wake push the integrator the wrong way; RTL bench: a 5-LSB drift relocks in 38 cycles in the bench's line model. Pending `mdll:spec:relock` |
| DR-7 scrambling makes decisions random near lock | the logic's gear and lock rules count sums, never alternations (`rtl/mdll_ctrl.sv`); the RTL bench checks gear steps on balanced and one-sided sequences and lock on sums; the loop model (model/loop.py with model/ctrl.py, the RTL's mirror, compared cycle by cycle by tests/test_ctrl_trace.py) locks with scrambling on | RTL bench: 211 passed, 0 failed (`make rtl-test`); model: cold lock with scrambling on in 340 cycles at tt, worst of 50, 62.5 and 75 MHz (model bench at tt (the clean-clone CI run at commit a6dd2d5; its nominal tt figures equal `signoff sim signoff/mdll.toml model --corner tt --samples 0`)) |
| DR-8 no gear-up, loss of lock only at a rail | gear-up on a one-sided window (12 of 16), lol on \|sum32\| >= 28 with a return to gear 8, a new band search after 64 cycles of lol or 512 without lock (RTL bench, exact edges); reference steps in the model are not built | RTL bench: 211 passed, 0 failed (`make rtl-test`), including the 64- and 512-cycle restarts, a reference gone for 100 cycles, and reference steps from band 12 to 4 and back |
| DR-9 power-up dead state | the pre-bank register and both banks are transparent while `clr` (reset and two cycles after it); the loop bench starts from an operating point with every pre-bank and bank bit at zero (`.ic`) | met: from banks at zero the ring starts on the first REF edge after `clr` falls (cycle 5), in the first build's runs dr9 and F1, and in the second build's loop at tt, which starts from banks at zero and locks (run L1 of docs/bringup.md) |
| DR-10 starve devices at 2 x L_min | starve devices L = 2 um in dly_cell and half_cell; bench `cell` (see the DR-10 row below); the model draws no sigma: its interval run is simulated on each mismatch sample (model/fit.py), so a sample's pattern holds its cells' own delays | see the DR-10 row below (0.619 %, missed); the model's samples give spur -34.7 to -37.2 dBc (four of five; pending `mdll:spec:spur`) |
| DR-11 spur budget adds in amplitude | the model bench's spur: the output's edges over 4096 locked cycles, worst of 500 MHz +- k 62.5 MHz, k = 1..7, on each of five mismatch samples, device noise on | **missed**: worst -34.72 dBc of the four samples with a value against -35 (sample 2's interval run failed its DC start) (model bench at tt (the clean-clone CI run at commit a6dd2d5; its nominal tt figures equal `signoff sim signoff/mdll.toml model --corner tt --samples 0`)); the repeating part is the line's own pattern at PH6 -> PH9 (about +20, -8, -16 ps at every injection cell: -38.2 dBc alone). Pending `mdll:spec:spur` |
| DR-12 slow PH edges | each dly_cell ends in three restoring inverters (input >= 1 um2 n, 4 um2 p); bench `line_taps` prints the slowest tap slew, row `dr12_tap_slew` (10 mV/ps) | **missed**: 8.68 mV/ps at the taps, 3.81 mV/ps behind the matrix (`line_taps`, tt, helper folder build/h5/ref_taps). Listed on `signoff/pending`. The detector's sigma over 30 mismatch samples is in `pd` (1.16 ps over 30 samples, limit 13.3 ps) |
| DR-13 settling needs a step of the detector's error | the loop bench's 500 ps settling test and the model on the same stimulus | model side built: settle_model_cycles 230 at tt (model bench at tt (the clean-clone CI run at commit a6dd2d5; its nominal tt figures equal `signoff sim signoff/mdll.toml model --corner tt --samples 0`)); the transistor side is not run (pending `mdll:spec:settle_agreement`) |
| DR-14 delta-sigma dither moves every edge | the dither bit switches its own one-LSB unit through a low-pass (`xschem/dith_lpf`); bench `idac` prints its time constant, row `dr14_dither_filter` (>= 8 T_ref = 128 ns); tones and deterministic jitter belong to the model | met: 167.7 ns (`idac`, tt); the model's worst delta-sigma tone -17.1 dBc at 0.12 MHz and dj_ps 310.7 ps at tt come from the carry kick (DR-19): a noiseless loop at a carry does not settle and restarts every 512 cycles (pending `carry_kick`) |

## Review of the first build (DR-15 to DR-26)

The second build follows the revised architecture section 2 in the ring reset, the injection latch,
the pre-bank register and the cell's reset. Findings that belong to the repairs, logic, model and
corners still to come are "pending" with the work that owns them (`signoff/pending`).

| finding | covered by | last result |
|---|---|---|
| DR-15 ring reset ends too close to the next injection | RST_RING from PH7 through a fixed-width gate-delay pulse (`rst_pulse`: w 0.31 ns at tt, 0.41 at ss_hot, 0.23 at ff_cold into the ring's load, helper cell decks); dly_cell cleared within it (X within 2 mV in 0.22 ns at tt, 0.25 ns at ss_hot, `benches/dly_cell.sp`); bench `margins` (the steps circuit locked at band 15, F = 15 and at band 4, F = 0, margins less each cycle's lock offset) at every corner; bench `steps` counts slips for a line on time (row `slips_on_time`); the loop bench counts slips in its window (row `window_slips`) and the least margin at the latch (row `reset_margin_latch`) | met at every corner: the reset margin at lock at the line's fastest point is 1.02 ns at the cell and 0.97 ns at the latch at tt (615.0 MHz), 1.18 / 1.14 ns at ss_hot (503.6 MHz: the line's top there, 600 MHz not reached, pending `reset_margin_ss_600`), 0.95 / 0.91 ns at ff_cold (710.6 MHz); near 400 MHz 1.81 to 1.88 ns (`signoff sim signoff/mdll.toml margins --corner C`, rows `reset_margin_cell_lock`, `reset_margin_latch_lock`); no slip on time; the loop's window at tt: no slip and 1.03 ns at the latch (row `reset_margin_latch`); steps at band 8: 1.34 / 1.29 ns at lock |
| DR-16 the select moves while bank A is open | pre-bank register (10 latches) loaded by a fixed-width pulse from PH3, transparent in reset; bank A takes it in RST_RING (`spice/retimer.spice`); bench `steps` runs an isolated slip and counts cycles after it whose bank A is not one-hot, rows `isolated_slip_flagged` and `bank_a_after_slip`; the RTL bench presents `early` and `slip` 1 ns after the REF edge they belong to and checks that sel_nxt freezes only at the next edge | met at tt: the early REF was held and flagged, and bank A was one-hot of the right k in every cycle after it (`signoff sim signoff/mdll.toml steps --corner tt`, run steps_tt2); RTL bench: 211 passed |
| DR-17 the ring reset kicks VBN | dly_cell's discharge path is cut above and below the input switch in reset (two RSTB-gated devices, their middle nodes held at VSS, a dummy on the starve drain); `benches/dly_cell.sp` prints the starve current in reset and the VBN move of six cells | tt: starve current in reset 0.45 uA mean (40 uA before), VBN move -0.53 mV against +5.4 mV before; ss_hot -0.49 mV (`benches/dly_cell.sp`, helper runs in build/h1/fin_tt, fin_ss). The line bench with the real idac and every PH net's real load: pending (`dr17_line_real_loads`) |
| DR-18 ps figures from a coarse time grid | pending (`window_accuracy`): the loop's window still runs at the acquisition settings (xtrtol 7, reltol 2e-3, 100 ps) | not compared yet |
| DR-19 a carry kicks the delay | the model bench prints the kick: PH9 - PH1 after integ 0x7F0 -> 0x800 (`carry_kick_ps`); the common low-pass at low gears is pending (`carry_kick`) | **missed**: 31.8 ps at tt against 2 ps (model bench at tt (the clean-clone CI run at commit a6dd2d5; its nominal tt figures equal `signoff sim signoff/mdll.toml model --corner tt --samples 0`)); the filter and its bypass are not built |
| DR-20 combiner half_cells and width offset | pending (`combiner_duty`): the combiner in the product is the first build's. The rebuild (commit 673f25a: each PH drives a one-shot half_cell, dly_cell's circuit with its discharge path doubled, reset by its pulse_gen from its own output until PH falls; start and end edges each through an edge pulse and an 8-input tree of the same kind into the output latch; bench `combiner` at 400 and 600 MHz) was taken back out | the rebuild met its bench at every corner: duty 50.08 to 50.55 % at tt, 50.05 to 50.97 % at ss_hot, 49.47 to 50.87 % at ff_cold, every pulse re-armed at least 2.27 ns before its PH rises again, at most 1.66 mW (CI run at commit 465f289); but the loop with it ran about 20 % slower and did not lock by cycle 163 from start band 9 in that run; the loop's duty with the first build's combiner: 48.9 to **57.1 %** at tt (run L2) |
| DR-21 PH nets carry different loads | pending (`ph_buffers`): PH2, PH3, PH4, PH7 now also drive the injection latch and retimer inputs (one small gate each) | not rebuilt |
| DR-22 reset margin counted at the latch | the latch is busy from its injection until RST_RING rises (with w matched to the INJ path's delay, the copy of RST_RING ending earlier by that delay ends where RST_RING begins); `margins` prints `reset_margin_latch_{top,low}_ns`, the loop bench `reset_margin_latch_min_ns` | met at every corner: 0.97 ns (tt, 615.0 MHz), 1.14 ns (ss_hot, 503.6 MHz), 0.91 ns (ff_cold, 710.6 MHz) at the latch at lock (bench `margins`, row `reset_margin_latch_lock`, limit 0.3 ns); 1.03 ns in the loop's window at tt |
| DR-23 INJ cleared untimed inside a short reset | INJ falls at PH2 rising (`xschem/inj_latch.sch`); bench `steps` counts cycles with INJ at or above 0.1 V when RST_RING rises, row `inj_low_at_reset` (0) | met: INJ below 0.1 V at all 24 ring resets of the steps run at tt (`sim steps`, run steps_tt2) and at all 12 of the margins runs at each corner (row `inj_low_at_reset_corners`) |
| DR-24 a band hop at a low gear passes the carry-kick filter | band hops kept at a low gear (the hop keeps gear and lock; RTL bench: a forced hop at gear 0); the carry-kick filter and its bypass, which a hop, gear-up or restart must close first, are not built (pending `carry_kick`) | logic part tested (RTL bench); the filter's bypass not built |
| DR-25 bias time constant of one reference period | the idac bench prints tau and tau_dith at every corner, with the headroom of the VBP copy and the dither filter's output device; row `dr25_bias_tau` (<= 13.3 ns) | **missed**: tau 16.18 ns at tt, 20.89 at ss_hot, 12.45 at ff_cold (`signoff sim signoff/mdll.toml idac --corner C`, helper folders build/h_cell/fin_idac_C); a larger starve for DR-10 makes it worse unless the VBN diode carries more current (pending `mdll:spec:dr25_bias_tau`) |
| DR-26 the loop bench's band search does not fit CI | the logic's start-band register (default 15); the loop bench writes it by corner: at ss_hot and ff_cold two bands above the band that the model's td table predicts (`--start-band model`: model/fit.py predict_band, the idac's codes and the cell chain's td: 15 at ss_hot, 8 at ff_cold), at tt band 10 (run L2; the table predicts 9, whose start 11 costs 14 cycles more than CI's time allows), ss_hot and ff_cold capped at 130 cycles; the model bench runs the full search from band 15 at every corner | the behavioural loop with the full search from 15 locks at cycle 252 (run B3); the transistor loop from band 10 locks at cycle 157 in band 8 (run L2); from band 9 with the rebuilt combiner it had not locked by cycle 163 (CI run at commit 465f289); ss_hot and ff_cold: no lock within their caps |
| DR-10 (still standing) starve mismatch | bench `cell`: one dly_cell with its rotor load and the combiner's inputs on its PH net, VBN held at the idac's band-8 value, signoff's 30 mismatch samples at tt; row `cell_td_sigma` (sigma/mean <= 0.4 %) | **missed**: 0.619 % at tt (`signoff sim signoff/mdll.toml cell --corner tt`); a helper's direct runs of the sample decks gave 0.442 % (tt), 0.675 % (ss_hot), 0.533 % (ff_cold), the difference not traced; the starve device carries under half of the variance; a resized cell on a copy gives 0.324 % in those direct runs but quadruples the VBN load (pending `mdll:spec:cell_td_sigma`) |

## Second review of the plan (cases 1 to 5)

The cases that held for the plan are written up in the second-review notes (`docs/design_review.rst`).

| case | answer | covered by | last result |
|---|---|---|---|
| 1 a REF edge during the ring reset can leave no injection cell | fixed in the logic: `sel_nxt` frozen while `slip`, and four slips in a row give a one-cycle `clr` (ring and INJ cleared, banks open) | RTL bench (watchdog and freeze checks); the retimer bench showed the race (two bits captured once) | RTL bench: 211 passed, 0 failed (`make rtl-test`); the recovery is not run in transistors |
| 2 the ring reset at 7 td swallows the branch edge | fixed in the cells: one-shot dly_cell with a keeper; the branch has its own reset (BRST) | bench `rotor`, row `case2_branch_keeps_edge` (ring reset at 7 td + 0.1 ns) | met: 1 (R[b] fell 0.2 ns after B[b][1] rose; B[b][2] and B[b][3] rose) |
| 3 gear and lock rules need about 100 cycles to relock | held: wake windows of 4 and a lock window of 8 after standby (chosen without the model) | pending `relock` (the model) | the logic's wake windows are built (4 and 8 decisions); the RTL bench's line model relocks a 5-LSB drift in 38 cycles; the model: 70 cycles at tt after a 20 C drift (pending `mdll:spec:relock`) |
| 4 each dither carry kicks the delay | held; not built yet (common low-pass of fine steps and dither at low gears) | pending `carry_kick` | not tested |
| 5 the logic stays clocked in standby | held: the loop logic's clock is gated in standby | the loop logic's clock is gated in standby (`rtl/mdll_cg.sv`), the register block's is not; RTL bench (a 50-cycle standby with every state kept and the register port live); the logic's power in standby needs the flow (pending `standby`, `flow`) | RTL bench: met; power not measured |
