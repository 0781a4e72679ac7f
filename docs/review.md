# Review table: design-review findings and second-review cases

Each finding of the design review of the plan (DR-1 to DR-14), of the review of the first build
(DR-15 to DR-26), of the second and third reviews (DR-27 to DR-39) and each case of the second review,
with the test or run that covers it and its last result. A test that fails stays in: it is a listed
miss on `signoff/pending`, not a CI failure. "pending" names the work that owns an untested finding.
Results below come from the clean-clone `.ci/run` at commit c669f07 (the third build, "CI c669f07",
folders `build/signoff/mdll/spec/BENCH/CORNER` of that clone) unless a row names another run; `make
test` remakes them under `build/signoff/mdll/`.

## Design review of the plan

| finding | covered by | last result |
|---|---|---|
| DR-1 branch select one cycle ahead | bank B loads from bank A on the BRST pulse (PH4 of the next cycle), never from sel_nxt (`spice/retimer.spice`); bench `cycle` (the whole core open loop, every k' - k, every corner), row `dr1_branch_select` | met: 0 at every corner, both parts (CI 969e309); the 3 cycles of CI c669f07 (the first after each clear) were the bench script moving SEL_NXT as CLR fell, which the logic does not do (`docs/failures.md`) |
| DR-2 old branch gate open into the next cycle | br_steer switches from bank A inside RST_RING; bench `cycle`, row `dr2_one_edge_per_cycle` (exactly one INJ, PH1, PH7, RST_RING a cycle) | met: 0 at every corner, both parts (CI 969e309) |
| DR-3 open branch gate loads PH6's node | br_steer sends each tap into its branch or a dummy; its off leg is now a hold TG, the same element a ring input carries, and branch inputs 2 and 3 carry real off tgs; bench `line_taps` prints the eight intervals for every injection cell; row `dr3_intervals` (0.1 % of td) | met: 0.087 % (CI c669f07; 1.04 % in CI a6dd2d5): the branch entry (+1.56 -> +0.16 ps) and the line bench's ideal banks, which stopped at 95 % of the rails and put 26 ps on PH7..PH9 |
| DR-4 reset leaves internal nodes history-dependent | reset pulls every ring cell's internal node high (one-shot `dly_cell`); bench `cycle` prints INJ -> PH1 for every k' - k with the real bias, its drift over the ten cycles removed, row `dr4_reset_history` (2 ps) | **missed** in CI: 27.6 / 23.1 / 41.2 ps (tt / ss_hot / ff_cold, CI 969e309), but that is the deck's own integration error: the same cases at trtol 1 and a 50 ps bound give 0.51 ps at tt and 1.82 ps at ss_hot (933c874's CI run, stopped for time; `docs/failures.md`); the rotor with VBN held gave 0.05 ps (run of the old rotor bench, build/h_dr3/tree) |
| DR-5 a late line swallows REF | inj_latch holds a REF edge that finds the ring busy and flags `slip`; the logic counts slip as late; bench `cycle` (lines from 15 % early to just late at 50, 62.5 and 75 MHz), row `dr5_late_line`; planted fault `tests/faults/slip_ignored.patch` against the RTL bench; lines far slower than REF: the cycle bench's bring-up parts 3 and 4 (8 td = 1.21 to 2.17 T_ref at tt, runs build/h_harm/p3, p4), whose reading the RTL bench's line model follows | met: 0 wrong of 43 to 46 decisions at every corner (CI 969e309); long lines: 39 of 40 decisions late, no wrap of the sign, one edge in the ring at a time; the planted fault fails 52 RTL bench checks on its copy |
| DR-6 relock within 48 cycles | the logic's standby and wake (codes, gear, delta-sigma and PRNG state kept; 8 cycles of clear, then gear 8 with windows of 4 and a lock window of 4 down to gear 2, chosen with the loop model); the model's relock row, worst of 30 DAC mismatch samples with ten noise draws, the wake replaying the idac's own transient (DR-29) | **missed** in the model after three recorded attempts: 102 cycles at tt, 98 at ss_hot, 86 at ff_cold against 48 (CI 18ffc1c): the descent in windows of four reaches gear 2 with up to about 100 ps left (the delta-sigma bit unfiltered above gear 2, the decisions in flight after a gear step; `docs/bringup.md`). Pending `mdll:spec:relock` |
| DR-7 scrambling makes decisions random near lock | the logic's gear and lock rules count sums, never alternations (`rtl/mdll_ctrl.sv`); the RTL bench checks gear steps on balanced and one-sided sequences and lock on sums; the loop model (with model/ctrl.py, the RTL's mirror, compared cycle by cycle by tests/test_ctrl_trace.py) locks with scrambling on, over ten noise draws and over 50 to 75 MHz (row `lock_sweep`) | RTL bench: 292 passed, 0 failed; model: cold lock 352 / 340 / 332 cycles worst of ten draws at 50, 62.5 and 75 MHz, the lock sweep 0 fails at every corner (CI bc599e1); the transistor loop locked at tt and ss_hot (CI bc599e1) |
| DR-8 no gear-up, loss of lock only at a rail | lol on \|sum32\| >= 32 (all 32 decisions one way); since DR-35 a loss keeps band and codes and re-enters the gear descent at gear 4, and a band search starts after 512 cycles without lock or at a rail with no band left (RTL bench, exact edges); the gear-up rule stays in the logic but is off (UP_MIN 17): with the fine filter's delay a threshold of 16 cycled gears 2 and 4 in the model (issue "A lock that holds", `docs/failures.md`); its checks run on a second RTL instance | RTL bench (`make rtl-test`) with the DR-35 cases: see DR-35 below; the model: losses of lock 0 / 2 / 3 in 3 x 10^5 locked cycles at gear 2, no band search (CI 18ffc1c) |
| DR-9 power-up dead state | the pre-bank register and both banks are transparent while `clr` (reset and two cycles after it); the loop bench starts from an operating point with every pre-bank and bank bit at zero (`.ic`) | met: from banks at zero the ring starts on the first REF edge after `clr` falls (cycle 5), in the first build's runs dr9 and F1, and in the second build's loop at tt, which starts from banks at zero and locks (run L1 of docs/bringup.md) |
| DR-10 starve devices at 2 x L_min | starve devices L = 2 um in dly_cell and half_cell; bench `cell` (see the DR-10 row below); the model draws no sigma: its interval run is simulated on each mismatch sample (model/fit.py), so a sample's pattern holds its cells' own delays | see the DR-10 row below (0.619 %, missed); the model's samples give spur -34.7 to -37.2 dBc (four of five; pending `mdll:spec:spur`) |
| DR-11 spur budget adds in amplitude | the model bench's spur on each of five mismatch samples, device noise on | met: -44.99 dBc worst of five (-50.74, -45.18, -44.99, -45.68, -45.30; nominal -55.49), spur_gain 6.43 dB worst (CI c669f07): the fixed PH6 -> PH9 pattern is gone with DR-3 |
| DR-12 slow PH edges | each dly_cell ends in three restoring inverters; bench `line_taps` prints the slowest tap slew, row `dr12_tap_slew` (10 mV/ps) | **missed**: 9.51 mV/ps at the taps, 3.95 mV/ps behind the matrix (CI c669f07; DR-21's PH buffers not built) |
| DR-13 settling needs a step of the detector's error | the loop bench's 500 ps settling test and the model on the same stimulus | model side: settle_model_cycles 254 / 230 / 245 (CI bc599e1); transistor side at tt: the loop bench's settling part from the preload at the tt lock codes, 194 cycles against the model's 179 from the same preload and step, 7.7 % (project row settle_agreement_tt, limit 20, met; CI 3e04185, `build/signoff/mdll/spec/loop/tt_part_2`); not run at ss_hot and ff_cold for CI's time (pending `mdll:spec:settle_agreement`) |
| DR-14 delta-sigma dither moves every edge | the delta-sigma bit now joins the binary code and the whole fine DAC passes one low-pass (`xschem/fine_lpf`, DR-30); bench `idac`, row `dr14_dither_filter` (>= 128 ns) reads that filter's tau | met: 231.9 / 296.1 / 173.9 ns at tt / ss_hot / ff_cold (CI bc599e1) |

## Review of the first build (DR-15 to DR-26)

The second build follows the revised architecture section 2 in the ring reset, the injection latch,
the pre-bank register and the cell's reset. Findings that belong to the repairs, logic, model and
corners still to come are "pending" with the work that owns them (`signoff/pending`).

| finding | covered by | last result |
|---|---|---|
| DR-15 ring reset ends too close to the next injection | RST_RING from PH7, ended after bank A's copy (DR-31): 0.38 ns at tt, 0.47 at ss_hot, 0.29 at ff_cold; bench `cycle`, rows `reset_margin_cell_lock`, `reset_margin_latch_lock` (cycles at 600 MHz or slower), `slips_on_time`; the loop bench's window, rows `window_slips`, `reset_margin_latch` (every corner since CI f24eb84) | met at every corner: least 0.31 / 0.36 ns (cell / latch) at ss_hot, 0.59 / 0.64 at tt, 0.90 / 0.92 at ff_cold; no slip on time; the loop's windows: latch margin 1.10 ns at tt and 0.94 ns at ss_hot, no slip (CI bc599e1); 1.15 / 0.97 / 1.38 ns at tt / ss_hot / ff_cold, no slip (CI f24eb84) |
| DR-16 the select moves while bank A is open | pre-bank register loaded by a fixed-width pulse from PH3; bank A takes it in RST_RING; bench `cycle` runs an isolated slip, rows `isolated_slip_flagged` and `bank_a_after_slip`; the RTL bench checks sel_nxt freezes only at the next edge | met at every corner: the early REF held and flagged, bank A one-hot of the right k after it (CI bc599e1); RTL bench 292 passed |
| DR-17 the ring reset kicks VBN | dly_cell's discharge path is cut in reset (lower cut now driven by NOR(RST, Y)), and the idle leg keeps the starve current constant through the reset and the firing (DR-34); `benches/dly_cell.sp` prints the change of the starve current in reset; the cycle bench prints VBN's ripple a cycle | the reset changes the starve current by -0.002 uA (0.45 uA in the second build, 40 uA in the first; runs build/h_cell/runs/vfin); VBN ripple 0.75 mV (tt) and 1.22 mV (ss_hot) in the cycle bench, over the 0.1 mV budget (CI c669f07, pending `mdll:spec:vbn_ripple`) |
| DR-18 ps figures from a coarse time grid | pending (`window_accuracy`): CI's loop window runs at the accurate settings at ss_hot and ff_cold, at tt at the acquisition settings (xtrtol 7, reltol 2e-3, 100 ps), whose run also carries the settling step, for CI's time; the accurate window at tt is a run outside CI (DR-38 below) | compared on the cycle bench's deck, six cycles at tt, against a reference (reltol 1e-4, trtol 1, 25 ps bound): at the loop's reltol 2e-3 PH1 sits 31 to 39 ps late and PH9 - PH1 is up to 125 ps off; at the cycle bench's settings 14 to 21 ps and -4 to +30 ps; with trtol 1 and a 50 ps bound within 1.1 and 3.4 ps at 1.44 times the CPU (runs build/lead/prof/tt_*, `docs/failures.md`); in the whole loop the accurate settings cost 73 to 80 CPU minutes per 100 cycles against 26 to 29 (runs build/lead/W3_tt, W_ss_hot against L2_tt, L2_ss_hot); with PROP = 64, 46.3 and 41.8 against 16.2 and 14.8 (build/lead/acc against acq), and the accurate window moves tt's lock code by 0.44 fine LSB (0x378 against 0x3E9) and its spe from 25.4 to 1.18 ps |
| DR-19 a carry kicks the delay | one path for every fine step (DR-30); the idac bench's `carry_ps` (row `carry_kick_idac`, 0x7F0 -> 0x800 with the delta-sigma pattern at 62.5 MHz, PH9's move beyond the step) and the model's `carry_kick_ps` | met: 0 / 0.001 / 0 ps in the idac bench, 0 ps in the model at every corner (CI bc599e1; 73.0 / 60.4 / 88.3 ps of kick before) |
| DR-20 combiner half_cells and width offset | the rebuild (one-shot half_cell replicas of dly_cell reset by their own pulse, both edges through trees of the same kind) on its own bias VBNC, its half_cell the third build's dly_cell with its path doubled; bench `combiner` at 400 and 600 MHz at every corner, rows `combiner_duty_low/high`, `combiner_rearm`, `combiner_power` | duty 51.2-52.0 % (tt), 48.8-49.8 % (ss_hot), 51.6-52.5 % (ff_cold), re-armed at least 2.13 ns early; **power 2.59 and 2.81 mW** at tt and ff_cold against 2.5 (CI c669f07) |
| DR-21 PH nets carry different loads | the same buffer (leaf `ph_buf`) after every matrix output and one input of each reader kind on every buffered PH net, built on branch `ph-buffers-attempt` (commit f108e3c), not in main (docs/bringup.md); pending `ph_buffers` | with the buffers the PH pattern in the cycle bench's part 6 fell from 24.6 to 12.7 ps rms at tt and from 27.4 to 12.7 at ss_hot (build/phbuf/c6_*); PH slew 16.2 to 24.4 mV/ps in the buffer's own bench; the loop then did not lock from its old preloads at ss_hot and ff_cold (build/runs/loop_*) |
| DR-22 reset margin counted at the latch | the latch is busy from its injection until RST_RING rises; bench `cycle` prints the margin at the latch, the loop bench `reset_margin_latch_min_ns` | met: at least 0.64 ns (tt), 0.36 ns (ss_hot), 0.92 ns (ff_cold) at the latch in the cycle bench; 1.10 and 0.94 ns in the locked loops at tt and ss_hot (CI bc599e1) |
| DR-23 INJ cleared untimed inside a short reset | INJ falls at PH2 rising (`xschem/inj_latch.sch`); bench `cycle` counts resets with INJ at or above 0.1 V, row `inj_low_at_reset` (0) | met: 0 of 56 resets at every corner (CI 969e309) |
| DR-24 a band hop at a low gear passes the carry-kick filter | the fine filter's bypass closes at gears above 2 and for SETTLE_CYC edges after a band hop (the logic's `filt`); the capacitor always holds the present value, so opening or closing it moves only the switch's charge (idac bench row `filt_toggle`, <= 2 ps); RTL bench: a forced hop at gear 0 holds filt low six edges, and filt's invariant every cycle | met: filt_toggle 1.15 / 1.55 / 1.38 ps (CI bc599e1); RTL bench 292 passed, 0 failed |
| DR-25 bias time constant of one reference period | the VBN diode carries four times the cell current (four fingers, 6 pF); the idac bench prints tau at every corner, row `dr25_bias_tau` (<= 13.3 ns) | met: 8.53 / 11.19 / 6.45 ns at tt / ss_hot / ff_cold (CI c669f07; 16.2 / 20.9 / 12.5 before) |
| DR-26 the loop bench's band search does not fit CI | the logic's start-band register; the loop bench starts two bands above the band that the model's td table predicts at every corner (`--start-band model`); caps 230 / 200 / 70 cycles (tt / ss_hot / ff_cold); the model runs the full search from band 15 at every corner | start bands 7 / 8 / 6; the loop locked at tt (cycle 158) and ss_hot (cycle 127) and ran its window; ff_cold stopped at cycle 35 for CI's time (93 CPU minutes per 100 cycles) (CI bc599e1); pending `mdll:spec:loop_locks` |
| DR-10 (still standing) starve mismatch | bench `cell`: one dly_cell with its rotor load and the combiner's inputs on its PH net, signoff's 30 mismatch samples at tt; row `cell_td_sigma` (<= 0.4 %) | **missed**: 0.696 % at tt (CI c669f07; 0.619 % in CI a6dd2d5; 0.535 % in run build/h_cell/runs/mE/sig with the second build's combiner on the PH net, not traced) |

## Second review of the plan (cases 1 to 5)

The cases that held for the plan are written up in the second-review notes (`docs/design_review.rst`).

| case | answer | covered by | last result |
|---|---|---|---|
| 1 a REF edge during the ring reset can leave no injection cell | fixed in the logic: `sel_nxt` frozen while `slip`, and four slips in a row give a one-cycle `clr` (ring and INJ cleared, banks open) | RTL bench (watchdog and freeze checks); the retimer bench showed the race (two bits captured once) | RTL bench: 292 passed, 0 failed (`make rtl-test`, CI bc599e1); the recovery is not run in transistors |
| 2 the ring reset at 7 td swallows the branch edge | fixed in the cells: one-shot dly_cell with a keeper; the branch has its own reset (BRST) | bench `cycle`, row `rotor_edge_run` (one PH8 and PH9 after PH7 at the real reset timing); the old rotor bench's early reset (7 td + 0.1 ns) is no longer run | met in every running cycle but the first after each clear (see DR-1), CI c669f07 |
| 3 gear and lock rules need about 100 cycles to relock | held: wake windows of 4 and a lock window of 4 after an 8-cycle wait (chosen with the loop model) | pending `relock` (the model) | the RTL bench's line model relocks a 5-LSB drift in 38 cycles; the model: 110 / 86 / 78 cycles worst of ten draws (CI bc599e1, pending `mdll:spec:relock`) |
| 4 each dither carry kicks the delay | held; built: the delta-sigma on the binary code and one switched low-pass for the fine DAC (DR-30) | idac bench rows `carry_kick_idac`, `filt_toggle`; the model's carry_kick_ps | met: 0 to 0.001 ps at a carry, the switch 1.38 to 1.55 ps (CI bc599e1) |
| 5 the logic stays clocked in standby | held: the loop logic's clock is gated in standby | the loop logic's clock is gated in standby (`rtl/mdll_cg.sv`), the register block's is not; RTL bench (a 50-cycle standby with every state kept and the register port live); the logic's power in standby needs the flow (pending `standby`, `flow`) | RTL bench: met; power not measured |

## Second review (DR-27 to DR-34)

"CI c669f07" is the `.ci/run` on a clean clone at commit c669f07 (the third build; folders
`build/signoff/mdll/spec/BENCH/CORNER` of that clone). DR-28, DR-29 and DR-30 are built in the fourth
build (the issue "The loop: clean clears, the model's latency, the fine filter"); "CI bc599e1" is the
clean-clone `.ci/run` at commit bc599e1. "sim cycle"
is `signoff sim signoff/mdll.toml cycle --corner C --at part=1,2` at commit 969e309 (folders
build/signoff/mdll.sim.cycle_tt, mdll.sim.cyc1_ss_hot, mdll.sim.cyc2_C, and mdll.sim.cycle for ff_cold's
part 1); its decks are the ones CI runs at that commit, so its figures are CI's.

| finding | covered by | last result |
|---|---|---|
| DR-27 the combiner shares the line's bias and kicks it | the combiner on its own bias VBNC from `idac_copy` (a copy device whose drain a low-Vt diode holds still, into its own diode and 1.7 pF); the combiner bench (`benches/combiner.py`, rows `combiner_duty_low/high`, `combiner_rearm`, `combiner_power`) at 400 and 600 MHz at every corner; the cycle bench's VBN ripple (row `vbn_ripple`) with the combiner running | the combiner's own switching on VBN: 1.7e-6 mV p-p at tt, 2.3e-6 at ff_cold (idac + idac_copy + combiner on ideal PH edges, run build/h_comb/runs/ripple); combiner bench at 400 and 600 MHz: duty 51.2-52.0 / 48.8-49.8 / 51.6-52.5 % (tt / ss_hot / ff_cold), power 2.59 / 2.37 / 2.81 mW (CI c669f07); the cycle bench's VBN ripple with the combiner running: 0.73 / 1.23 / 0.51 mV against 0.1 (sim cycle), most of it the ring's own (DR-34) |
| DR-28 two false "late" decisions after every clear | the logic ignores the two edges after any clear (two flops of clear history; no integrator step, window, vote or slip count), the mirror the same (`model/ctrl.py`, the trace test) | RTL bench: the integrator and windows stay put on those two edges after reset's start-up, a watchdog clear and a wake, and move on the third (292 passed, 0 failed, CI bc599e1) |
| DR-29 the model acts one cycle late | one decision-queue entry in `model/loop.py` (PH9(n) against PH1(n+1) acts at REF(n+2)); the wake replays the fit's own idac wake transient; the DAC's currents from the fit (with the sample's mismatch in sampled runs) | unit test `test_latency_one_decision_queue` (a step of the error moves the code at REF(m+2)): passes; the settling test in transistors at tt: 194 cycles against the model's 179 from the same state (7.7 %, CI 3e04185) |
| DR-30 the separate dither finger leaves a gap at every carry | fine = min(integ[11:8] + dith, 15) in the logic; no dither finger; the four binary fine units and a standing unit through one low-pass (`xschem/fine_lpf`: an lvt diode, a 440 um poly resistor shorted by a switch while `filt` is 0, a 25 um2 MIM capacitor, a pfet mirror into VBN); the idac bench over 30 mismatch samples (`idac_mm`: rows `idac_carry_nonmono`, stretch `idac_carry_dnl`) | no negative fine step in any of 30 samples; carry DNL 0.08 to 1.22 LSB (stretch aim 0.5, missed: the LSB fingers' mismatch; with the delta-sigma on the binary code no gap follows); tau_filt 231.9 / 296.1 / 173.9 ns; carry 0 to 0.001 ps (CI bc599e1) |
| DR-31 reset and select timing of tens of ps | BRST its own gate-delay pulse from PH4 (`xschem/brst_pulse`); RST_RING ends after a copy of bank A's latch and load has switched (`xschem/sel_copy`); the cycle bench checks every ring node within 50 mV of VDD at RSTB rising (row `ring_restore`), every branch cell low and restored at BRST's end (row `branch_low`) and one PH7 a cycle (row `rotor_edge_run`) at every corner | the retimer alone: BRST 0.79 / 1.04 / 0.60 ns (tt / ss_hot / ff_cold), bank A settled 0.22 / 0.27 / 0.17 ns before the ring inputs reopen, highest branch Y at BRST's end 0.2 mV (runs build/h_ret/runs/f_*); cycle bench: every ring node restored and every branch cell low at BRST's end in all 58 resets of the two parts at every corner (205 and 137 branch failures on the second build's core); no bad edge run and no DR-1 miss at any corner (sim cycle; the 3 of CI c669f07 were the script moving SEL_NXT as CLR fell, `docs/failures.md`) |
| DR-32 the cycle shown only at lock, at tt | the cycle bench (`benches/cycle.sp`, `benches/cycle.py`): mdll_top open loop with the logic's drives, four transients a corner run as four jobs, each from its own DC start (part 1: the 15 -> 8 step and a clear; part 6: an isolated slip, every k' - k; part 2: 50 / 62.5 / 75 MHz from 15 % early to just late; part 7: standby and a wake; two parts of 34 and 35 edges until the third pass of the locked window's issue), at every corner in CI; it replaces the steps, margins and rotor benches | four parts: 46.8 / 38.7 / 85.1 CPU minutes a corner (tt / ss_hot / ff_cold, the longest part 25.8, CI abc5399, 77.5 minutes for the whole CI run); two parts: 14 + 12 / 11 + 10 / 25 + 21 (CI bc599e1), over the 15-minute aim; thirteen of its nineteen rows met at every corner; in CI c669f07 (one transient of 66 edges) ff_cold timed out at 60 minutes; its timing figures carry up to about 30 ps of the deck's own error against a reference run (`docs/failures.md`); it reproduced the second build's faults (branch cells left high, 10.5 to 12.5 mV of VBN ripple, duty up to 77 %) on that core (runs build/h_cycle/runs/c2_*), and showed the loop deck's DC start at ff_cold was not physical with device bypass (`docs/failures.md`) |
| DR-33 the bias's slow tail after a band step | no slow node on VBN's path: the fine filter's output is a mirror into VBN whose gate alone holds the filter capacitor (`xschem/fine_lpf`), shorted to the fast path while `filt` is 0 (every band step comes at a gear above 2 or in the search); the band search waits six cycles (SETTLE_CYC, kept at six for this row when the model chose four); the idac bench steps 15 -> 8, 8 -> 15 and 0 -> 15 at every corner (row `bias_large_step`: within 0.25 % in 80 ns, the band search's six-cycle wait at 75 MHz); the cycle bench prints the line's drift after the 15 -> 8 step (row `bias_drift`) | idac: a step of any size to 0.25 % in 49.9 / 68.5 / 34.9 ns (CI bc599e1; 52.4 / 71.5 / 37.9 ns with the dither finger, CI c669f07; 94 / 226 / 72 ns before); cycle bench: the line's drift after 15 -> 8 -0.09 / 0.00 / 0.06 % (tt / ss_hot / ff_cold, sim cycle; 0.36 % at ss_hot in CI c669f07 with the clear's other k sequence), met, but within the deck's own error (about 0.2 % of 8 td) |
| DR-34 the ring's firing ripples VBN | dly_cell's idle leg keeps the starve current constant, so its drain does not swing (the kick was the starve device's channel charge); the VBN diode carries four times the cell current with 6 pF; the cycle bench's VBN ripple (row `vbn_ripple`, 0.1 mV) at every corner | four cells on a 2.4 pF diode: 6.27 -> 0.29 mV p-p (tt), 6.06 -> 0.29 (ff_cold) (deck build/h_cell/runs/kick.sp); idac + rotor, ideal drives: 15.7 -> 4.0 mV with the new idac and the old cell (build/h_idac/runs/ripple); cycle bench, whole core: 0.73 / 1.23 / 0.51 mV (tt / ss_hot / ff_cold, sim cycle) against 0.1 mV (10.5 and 11.0 mV on the second build's core); VBN agrees within 0.006 mV with a reference run; pending `mdll:spec:vbn_ripple`, `vbn_ripple_cell` |

## Third review (DR-35 to DR-39)

DR-35 is built in the issue "A lock that holds"; "CI 18ffc1c" is the clean-clone `.ci/run` at commit
18ffc1c (folders `build/signoff/mdll/spec/BENCH/CORNER` of that clone). DR-36 to DR-39 are the next
issues' work.

| finding | covered by | last result |
|---|---|---|
| DR-35 a loss of lock throws the band away | the logic and its mirror: a loss keeps band and integrator and re-enters the gear descent at LOL_GEAR = 4 with both windows restarted, a lock clears lol, a band search starts only after NOLOCK_CYC cycles without lock or at a rail with no band left (the lol restart is gone); the lowest gear GEAR_MIN = 2, chosen in the model; the RTL bench's loss-of-lock cases and the trace test; the model bench's long runs (three of 10^5 locked cycles at 62.5 MHz, device noise, a DAC mismatch sample each), project rows `hold_losses`, `hold_searches`, `rj_loop`; cold lock, relock and the lock sweep on the bench's own 30 DAC mismatch samples | band searches after the first lock: 0 at every corner; losses of lock **0 / 2 / 3** (tt / ss_hot / ff_cold) against 0, each relocked in its band; rj_loop 6.91 / 6.87 / 7.38 ps; cold lock 348 / 370 / 306 cycles; lock sweep 0 fails; relock **102 / 98 / 86**; RTL bench 316 passed, 0 failed (CI 9d34b5a) with the line model that follows the core (the cycle bench's long-line parts: the sign does not wrap, so the harmonic the old line model held is not the core's; `make rtl-test`); settling after the 500 ps step at tt: lol 32 cycles after the step as in the model, no settling count within 126 cycles (CI 9d34b5a); from the preload at tt the step settles in 109 cycles against the model's 101 (7.3 %, CI f24eb84) (CI 18ffc1c unless named; pending `hold_losses`, `relock`, `settle_agreement_tt`) |
| DR-36 the PH nets carry unequal loads | as DR-21; the cycle bench's part 6 prints the interval error by position and CLKOUT's pattern with its spur (row `interval_error_near_lock`, `pattern_spur_near_lock`), the loop's window the same (`window_interval_error`, `window_pattern_spur`); the line bench's PH nets with the reader loads as dummies (on the branch) | **missed** on main's circuit: 2.18 / 2.81 / 1.79 % of td, CLKOUT's pattern -27.0 / -26.2 / -28.9 dBc (build/pattern/c6_*); with the buffers, the keeper and the faster reset path 0.44 / 0.74 / 0.21 % and -34.2 / -30.7 / -42.6 dBc (build/runs/cycle); the window rows read in CI (this build's closing run) |
| DR-37 the combiner is trimmed on edges the core never gives it | the combiner bench through `ph_buf` into the core's PH load (on the branch); duty in the cycle bench near lock and in the loop's window | on the branch: 52.6-53.5 % at tt, 53.8-54.6 % at ff_cold, a stop at ss_hot on the re-arm check (build/runs/combiner); case A's duty in the cycle bench 50.5-54.9 / 44.5-49.7 / 50.3-54.7 %; two trims failed (docs/failures.md); main's loop duty as in CI (pending `mdll:spec:duty_low`) |
| DR-38 the locked window is read through the deck's own error | the loop bench's window part (`--default window`): from the preload at the corner's lock codes (a named lock-part run's, `--at part=1`), tracking from gear 4, the 32-cycle window at trtol 1, reltol 1e-3 and a 50 ps bound, with the combiner's input load in the loop and the combiner run alone on the recorded PH edges for the duty; runs `signoff sim signoff/mdll.toml loop --corner C -j 1` (the window part as the default run) | **not met**: at the accurate settings no lock flag within 120 cycles from the lock codes at tt and ss_hot (runs build/lead/W3_tt, W_ss_hot: a limit cycle of about 60 to 70 cycles and +-20 ps at gear 2 whose one-sided runs outlast the lock window), at 73 to 80 CPU minutes per 100 cycles, beyond a run's 100 minutes for a whole window; at the acquisition settings from the tt preload no lock within 120 cycles either (build/lead/W5_tt). Second pass: the limit cycle traced (the gear-2 integrator through the fine low-pass, whose lag in the whole core the cycle bench's bring-up part 5 reads as 338 ns, build/lead/lag_tt) and answered by the logic's proportional term (PROP = 64; the model's project row lock_window_hunt: no 32-decision window above the lock threshold without noise at any corner); with PROP = 32 the window part locked from the ss_hot preload at cycle 57 and settled from the 500 ps step in 96 cycles at the acquisition settings (build/lead/PS_ss_hot), but not from the tt preload (build/lead/PS_tt), and at the accurate settings did not end within 100 minutes (build/lead/P_wa_C); CI's window stays the band search's at the acquisition settings (pending window_accuracy, window_scatter). Third pass: with PROP = 64 the window part locked from the preload at tt at cycle 89 and at ss_hot at 57 at the acquisition settings, scatter 34.3 / 32.0 ps rms, and the 500 ps step after it gave no settling count within the run's 230 cycles (build/lead/W64). Fourth pass: **at the accurate settings the window part locks from the preload at tt and ss_hot (cycle 89 each): spe 1.18 / 7.59 ps, scatter 6.07 / 4.13 ps rms (budget 10), duty 44.3-46.7 / 40.4-43.0 %** (build/lead/acc, 46.3 and 41.8 CPU minutes per 100 cycles); CI's default run is now the window part at every corner, at the accurate settings at ss_hot and at the acquisition settings at tt (with the settling step) and ff_cold, for CI's time: in CI f24eb84 (clean clone, 79.7 minutes) locked at every corner (cycles 89 / 89 / 57), spe 25.4 / 7.59 / 7.95 ps, scatter 34.3 / 4.13 / 14.1 ps rms, duty 39.6-49.5 / 40.4-43.0 / 46.8-49.1 %, and the settling at tt 109 cycles against the model's 101 (7.3 %) (pending window_accuracy, window_scatter, duty_low, settle_agreement at ss_hot and ff_cold) |
| DR-39 no room for the drawn ring | the line bench at the twelve points; the cycle bench's margins; pending `line_top_drawn`, `reset_margin_045` | attempt 1 for the top (starve W 8, a 1.4 times larger unit): 787.7 MHz at the worst point, two of twelve points run (build/range/a2), not applied; the faster reset path: 0.73 / 0.79 ns at ss_hot, 600 MHz (build/runs/cycle), on the branch only (it draws 10.31 mA in ff_cold's cleared DC start, over the bench's 10 mA guard) |

## Fourth review (DR-40 to DR-44)

| finding | covered by | last result |
|---|---|---|
| DR-40 entering standby can leave CLKOUT high | pending: the issue "The logic's OpenROAD flow, standby in transistors with a clean CLKOUT, and the datasheet" (the standby bench) | not built (`standby`) |
| DR-41 the drawn rotor breaks the combiner's replica | pending: the issue "The rotor drawn in Magic and back in the loop" | not built (`layout`) |
| DR-42 the drawn rotor cannot reach the benches; stale preloads | pending: the same issue (`model_line_offset`, `corners`) | met the stale preloads in this build's loop runs (build/runs/loop_ss_hot, loop_ff_cold: no lock by cycle 122) |
| DR-43 the locked loop hunts at ff_cold | pending: the same issue (`window_scatter`) | 14.1 ps rms at ff_cold (CI f24eb84) |
| DR-44 a fixed pattern of 22 to 27 ps rms by position | `model/edges.py` `fixed_pattern` (known-answer tests in tests/test_edges.py); rows `interval_error_near_lock`, `pattern_spur_near_lock` (cycle bench part 6), `window_interval_error`, `window_pattern_spur` (loop window) at every corner | **missed**: see DR-36; the causes traced in the cycle bench: the readers and slow edges (buffers: 24.6 -> 12.7 ps rms), the branch's rest level (keeper: -1.06 -> -0.24 %), a CLKOUT pattern at positions 3, 4 and 7 not traced (docs/bringup.md); the spur row's model on the product's circuit not yet (pending `dr17_line_real_loads`) |
| results' spur, interval and relock statements | results rows spur, dr3_intervals, relock; pending pattern_spur_near_lock, relock | spur row unmet on the circuit (-27.0 dBc at tt, build/pattern/c6_tt); 0.088 % is the line bench's, 2.18 % the circuit's; relock: in-band wakes only |
