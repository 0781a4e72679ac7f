# Bring-up of the whole loop at tt

## The builds in short

The history that the README's opening carried until the issue "The output's fixed pattern and
room for the drawn ring" (the README now opens with what the IP is, its diagram and its results).

The second build followed the revised architecture section 2 (a fixed-width ring reset from PH7, a
one-shot cell whose input path is cut in reset, an injection latch that flags `slip` only for an edge
it really held, a pre-bank register), and its logic, loop model and corner benches followed. The third
build (the issue "The cycle at every corner") makes the reference cycle work in a bench that traces it
in minutes: the cycle bench (`benches/cycle.py`, DR-32) runs the whole analog core open loop at every
corner with the logic's drives, in place of the steps, margins and rotor benches. The combiner is the
self-resetting rebuild on its own bias VBNC from `idac_copy` (DR-27); the idac settles a band step of
any size with its one-unit time constant, now 6.5 to 11.2 ns (DR-33, DR-25), and carries the range
change (a 1.25x unit on a five-unit base, IBIAS passed whole at ss, -40 C, 1.71 V); dly_cell has the
range change and an idle leg that keeps its starve current constant, so its firing no longer kicks VBN
(DR-34); BRST is its own 0.6 to 1.0 ns pulse and the ring reset ends after bank A has switched
(DR-31); the branch entry is the ring hop's element (DR-3). Layout, standby in transistors and the
flow are not built yet. Misses are listed in `signoff/pending`.

The third build's second pass made CI fit its time: the loop deck starts with CLR at its reset value
(at ff_cold its DC start had repeated until CI ran out of time), the cycle bench runs as two jobs a
corner and now holds SEL_NXT through a clear as the logic does, and the loops are capped so that
they end before the cycle bench starts. It also measured how far the decks' timing is from a
reference run (`docs/failures.md`): tens of picoseconds at the cycle bench's and the loop's settings;
at trtol 1 and a 50 ps bound the cycle bench's DR-4 spread falls from 27.6 to 0.51 ps at tt, but the
bench then costs twice the CPU, more than CI's time allows at ff_cold, so it is not applied.

The fourth build (the issue "The loop: clean clears, the model's latency, the fine filter", its
first pass) closes the transistor loop again, now at tt and at ss_hot. The logic ignores the two
decisions after any clear (DR-28), puts the delta-sigma bit on the binary fine code and drives
`filt`, and has a preload register for a start from stored codes. The idac's fine DAC reaches VBN
through one switched low-pass of 174 to 296 ns (`xschem/fine_lpf`, DR-30), shorted at gears above 2
and for six cycles after a band hop, so a carry moves PH9 by about 0.001 ps beyond its step (73 ps
of kick before) and the switch by at most 1.55 ps. The model acts on each decision at REF(n+2) as the
logic does (DR-29), takes the DAC and filter as built, and chose the logic's windows: no gear-up,
down unless 15 of 16 decisions agree, lock at |sum of 32| <= 12, loss only when all 32 agree, a
six-cycle bias wait and a four-decision vote. Cold lock and the lock sweep over 50 to 75 MHz now meet
their rows in the model; relock (78 to 110 cycles against 48) and the spur on one mismatch sample at
ff_cold do not.

The fifth build (the issue "A lock that holds", DR-35) makes a loss of lock keep its band: the logic
re-enters the gear descent at gear 4 with the band and integrator kept, a lock clears lol, and a band
search starts only after 512 cycles without lock or at a rail with no band left (the lol restart
from the start band is gone). The lowest gear is 2, chosen in the model over its noise draws and the
DAC's mismatch samples, which the model bench now draws itself (30 a corner) for its cold lock,
relock and lock sweep. Its long runs (three of 10^5 locked cycles a corner, device noise, a DAC
sample each) count losses of lock and band searches and give the closed-loop jitter (project rows
hold_losses, hold_searches, rj_loop). Relock's third attempt (gear 2 and 48 wake sets) did not meet
48 cycles; the cause is traced in `docs/bringup.md`. Its second pass ran the cycle bench with lines far
slower than REF (8 td = 1.21 to 2.17 T_ref at tt): the core reads them late, never with a wrapped
sign, so the RTL bench's line model now has no harmonic and the bench passes; and the settling
part steps REF at the edge right after the lock flag in the transistor loop and the model alike.

The issue "The locked window at accurate settings" (first pass) builds the loop bench's two parts
(DR-38): a lock part that judges only the band search's lock, and a window part from the preload at
the corner's lock codes, with the 500 ps settling step after its window, at the accurate settings
(trtol 1, reltol 1e-3, 50 ps bound) or the acquisition ones. The combiner's input load
(`xschem/comb_load`) takes its place inside the loop, and the combiner runs alone on the core's own
recorded PH edges for the duty and its power. The window part did not serve yet: at the accurate
settings it costs 73 to 80 CPU minutes per 100 cycles, and from its own lock codes the loop at gear
2 hunts in a limit cycle of about 60 cycles and +-20 ps that never lets the lock window sum to a
lock (at tt and ss_hot; at the acquisition settings the deck's own error hides it, and at tt from
the preload it did not lock within 120 cycles either). CI's loop therefore still runs the band
search with its window at the acquisition settings, now with the combiner's load in the loop.

Its second pass traced that hunt: a bang-bang integrator at gear 2 reaching PH9 through the fine
low-pass (338 ns in the whole core, the cycle bench's bring-up part 5) and two cycles of latency. The
logic now adds a proportional term to the DAC code while the low-pass is in circuit (PROP = 64, a
quarter of a fine LSB, after the last decision's sign), so the filter turns at the decision that
turns: in the model no lock window sums past the threshold without noise, no loss of lock in the
long runs at any corner (2 and 3 before at ss_hot and ff_cold), and cold lock and relock are
shorter. In transistors (PROP = 32) the window part locked from the ss_hot preload and settled from
the 500 ps step in 96 cycles, but not yet from the tt preload; CI's loop is still the band search.

Its third pass fits CI into its time again: the cycle bench runs in four parts a corner (the
sequence and a clear; the slip and every k' - k; cases B to F; standby and the wake), each one
transient from its own DC start, so that the jobs at the end of CI's run are half as long, and the
ff_cold loop's capped run stops at cycle 15. With PROP = 64 the window part now locks from the
preload at tt (cycle 89) as well as at ss_hot (cycle 57), at the acquisition settings (run
build/lead/W64, outside CI).

Its fourth pass puts the window part in CI at every corner: from reset, the preload at the corner's
lock codes (tt and ss_hot from their band searches' lock parts, ff_cold from its band search to
lock at cycle 110, build/lead/ffL), the lock and its 32-cycle window. At ss_hot and ff_cold the
window runs at the accurate settings (xtrtol 1, reltol 1e-3, 50 ps bound; DR-38); at tt at the
acquisition settings, because that run also carries the 500 ps settling step, whose model now runs
on its line scaled to the core's lock code. The accurate window at tt is a run outside CI
(build/lead/acc: spe 1.18 ps, scatter 6.07 ps rms, duty 44.3-46.7 %).


The loop was first closed with every analog block in its behavioural view (`spice/beh/`, the IP's
fast view), then the blocks were swapped for their transistor designs. Every run is
`benches/loop.py` at tt (the header signoff writes for tt: SKY130 tt, 25 C, 1.8 V, IBIAS 10 uA), from
reset, the logic (`rtl/mdll_ctrl.sv`) in ngspice's d_cosim through Verilator, scrambling on, one
ngspice thread. "Lock" is the logic's flag (gear 0 and |sum of 32 decisions| <= 6); the measured
window is the 64 reference cycles after it, and from run F1 on the bench also checks that no cycle
of the window lost its PH1 or PH9. Folders named `lead/...` were the first build's working folders (not in the repository);
F1 and F2 are signoff runs.

| run | blocks in transistors | band | cycles run | lock at cycle | window | spe_ps | duty % | CPU time | folder |
|---|---|---|---|---|---|---|---|---|---|
| B0 | none (all behavioural) | 7 | 200 | 131 | held 64 | 4.7 | 49.2-50.5 | 9 min (no KLU) | lead/beh |
| S1a | idac | 7 | 200 | none: integrator at its top rail, the line still slow | - | - | - | 15 min | lead/s1 (first run) |
| S1 | idac | 8 | 230 | 227 | too short for 64 cycles | - | - | 15 min | lead/s1 |
| S2 | idac, bbpd | 8 | 320 | 131 | held 64 | 14.6 | 48.7-51.7 | 29 min | lead/s2 |
| S3 | idac, bbpd, combiner | 8 | stopped at 52 cycles: "timestep too small" with xtrtol = 7 and behavioural rotor; the rerun with trtol = 1 was stopped for time | - | - | - | - | - | lead/s3 |
| S4 | idac, bbpd, combiner, inj_latch, retimer | 8 | 210 | 179 | too short for 64 cycles | - | - | 37 min | lead/s4 |
| F1 | all | 8 | 210 | 107 | **9 cycles lost** (below) | - | - | 59 min | `signoff sim ... loop --corner tt` |
| F2 | all | 8 | 200 | none within 200 (fine code near 12.5, PH9 about 150 ps early, two gear-ups) | - | - | - | 41 min | `.ci/run` on a clean clone, `build/signoff/mdll/spec/loop/tt` |

Settings: B0, S1 and S2 ran with ngspice's trtol cut to 1 (which XSPICE devices force) and a 50 ps
step bound; S3 onwards with `xtrtol=7` and 100 ps; F2 also with `reltol=2e-3` (the bench as
committed). Band 8 holds the tt lock point near F = 6 (band 7's top code is 39.75 uA in the idac
bench, just short of the 40 uA that gives td = 2 ns).

## Second build (revised architecture section 2)

The ring reset, the injection latch, the pre-bank register and dly_cell's reset were rebuilt to the
revised section 2 (`docs/design.md`). The behavioural views follow the same timing. Runs at tt, from
reset, scrambling on, one ngspice thread:

| run | blocks in transistors | band | cycles run | lock at cycle | window | slips | spe_ps | rms scatter ps | duty % | power mW | CPU min / 100 cycles | command, folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| B1 | none (all behavioural) | 8 | 220 | none: the behavioural line is too fast at band 8 (integrator at 0, PH9 0 to 100 ps early) | - | 0 | - | - | - | - | 3.1 | `python3 benches/loop.py --cycles 220 --band 8 --beh idac,inj_latch,rotor,matrix,retimer,bbpd,combiner` with signoff's tt header, `build/lead/beh` |
| B2 | none (all behavioural) | 7 | 215 | 147 | held 64 | 0 | 6.2 | 7.2 | 49.3-51.3 | (behavioural) | 3.0 | the same with `--band 7`, `build/lead/beh7` |
| L1 | all | 8 | 183 | 115 | **held 64**, no cycle lost | 0 (in the run and the window) | 39.4 | 110.5 | **43.4-58.4** | 1.84 | 28.1 | `signoff sim signoff/mdll.toml loop --corner tt`, `build/signoff/mdll.sim.loop/spec/loop/tt` |

In L1 the least time from RST_RING rising (where the latch stops holding) to the next REF in the window
is 1.03 ns (row `reset_margin_latch`, 0.3 ns). The lock plot `docs/lock_tt.png` is L1's. What L1 leaves
open: the duty misses 45-55 % (the combiner is the first build's, DR-20), and PH1(n+1) - PH9(n)
scatters 110 ps rms in the window, against 26 ps in the first build's swap run S2 and 7 ps in B2; its
source is not traced (candidates: the carry kick of DR-19 at F near a carry, the steps bench's 1.7 %
difference between a repeating line and one injection after a DC start, the acquisition settings of
DR-18). CPU: 28.1 minutes per 100 reference cycles at tt (reltol 2e-3, xtrtol 7, 100 ps), above the
first build's 20.4, against the architecture's 20.

## Band search, rebuilt combiner (issue 6, first part)

The logic now searches for the band from its start-band register (architecture, section 4; the
loop bench writes the register in the start-up cycles), and the combiner is rebuilt (DR-20). Runs at
tt, from reset, scrambling on, one ngspice thread:

| run | blocks in transistors | start band | cycles run | lock at cycle | band at lock | window | slips | spe_ps | rms scatter ps | duty % | power mW | CPU min / 100 cycles | command, folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| B3 | none (all behavioural) | 15 (the full search) | 320 | 252 | 7 | held 64 | 0 | 3.3 | 29.4 | 48.8-52.2 | (behavioural) | 2.46 | `python3 benches/loop.py --start-band 15 --beh idac,inj_latch,rotor,matrix,retimer,bbpd,combiner` with signoff's tt header, folder `build/h_logic/beh15` |
| L2 | all, the first build's combiner | 10 | 225 | 157 | 8 (band 9 read late at its sixth vote; the integrator ran to its low rail and hopped to 8) | **held 64**, no cycle lost | 0 | 1.5 | 61.6 | 48.9-**57.1** | 1.84 | 27.3 | `signoff sim signoff/mdll.toml loop --corner tt` in a copy of the tree at commit 104bd03 with the new logic (folder `build/h_logic/tree`) |
| L3 | all, the rebuilt combiner | 10 | 16 (a CPU check, stopped) | - | - | - | - | - | - | - | - | about 33 (DC 4 minutes: dynamic gmin stepping fails, true gmin stepping completes) | `python3 benches/loop.py --cycles 85 --start-band tt=10` with signoff's tt header and the leaf netlists, `build/lead/loopchk` |
| L4 | all, the rebuilt combiner | 9 | 163 (the cap: no whole window could follow) | none: band 9 voted early, band 8 from cycle 20, the fine search from cycle 26, still at gear 2 at cycle 160 (integrator 0x920) | - | - | 0 | - | - | - | - | 40.7 under CI's load | `.ci/run` on a clean clone at commit 465f289, `build/signoff/mdll/spec/loop/tt` of that clone |
| L5 | all, the first build's combiner (L2 at the committed tree) | 10 | 225 | 157 | 8 | **held 64**, no cycle lost | 0 | 1.5 | 61.6 | 48.9-**57.1** | 1.84 | 29.9 | `signoff sim signoff/mdll.toml loop --corner tt` at commit f3a72d6, `build/signoff/mdll.sim.loop/spec/loop/tt`: every figure as in L2; its lock plot is `docs/lock_tt.png` |

In L2 the least time from RST_RING rising to the next REF in the window is 0.99 ns. With the band
search the loop's window scatter fell from L1's 110 ps rms to 61.6 ps; not traced further. The full
search from band 15 in transistors was started (folder `build/h_logic/tt15`) and stopped at
cycle 21 for time: it needs about 300 cycles with the window, some 100 CPU minutes. L4 shows that the
lock time is not fixed: the search and the gear descent depend on the decisions, and from band 9 the
gears came down more slowly than in L2. With the rebuilt combiner the loop also ran about 20 % slower
(and 113.9 CPU minutes per 100 cycles at ff_cold in the same CI run, against 48 before), so the rebuilt combiner was
taken back out and the loop bench runs as L2 at tt (start band 10, up to 250 cycles), with ss_hot
and ff_cold capped at 130 cycles (the run stops at cycle 63 unless locked) to keep CI within its
time (signoff/mdll.toml, the loop bench). In L4's CI run the ss_hot loop, searching from band 15,
stayed in band 15 and tracked near F = 14 (integrator 0xDFF from cycle 40 to its stop at 63); with the
first build's combiner (why the two differ is not traced) the same search sits at the top rail from cycle 20 and
stops there after 51 cycles (`python3 benches/loop.py --cycles 250 --start-band 15` with signoff's
ss_hot header, `build/lead/sschk`, 26.8 CPU minutes per 100 cycles). In the CI run the ff_cold
loop, from band 8, voted 8 and 7 early and started its fine search in band 6 at cycle 40, the band where the line bench puts 500 MHz (1 slip); with the first build's combiner the ff_cold loop
slipped 20 times in 63 cycles, band 8's vote read late and the fine search climbed the wrong way in
band 8 (the bench's CI options with signoff's ff_cold header, `build/lead/ffchk2`, 36.7 CPU minutes
per 100 cycles, against 113.9 with the rebuilt combiner); why the combiners differ there is not traced.
The CI run at 465f289 took 5464 s in all and ended SIGNOFF FAIL
(loop_locks_tt, and the stale pending row dr5_late_line, since removed).

Reset margins at lock (bench `margins`: the steps circuit at the line's fastest point, band 15,
F = 15, and near 400 MHz, band 4, F = 0; six cycles at the one-shot period, each margin less its
cycle's lock offset PH1(n) - PH9(n-1); `signoff sim signoff/mdll.toml margins --corner C`, folder
`build/signoff/mdll.sim.margins/spec/margins/C`, one corner at a time since each run empties the
bench's folder):

| corner | f at lock, top / low MHz | cell margin top / low ns | latch margin top / low ns | lock offset top / low ps | INJ high at reset | wall time |
|---|---|---|---|---|---|---|
| tt | 615.0 / 397.4 | 1.020 / 1.874 | 0.971 / 1.825 | 219 / 384 | 0 of 12 | 448 s |
| ss_hot | 503.6 / 366.9 | 1.178 / 1.876 | 1.143 / 1.842 | 289 / 473 | 0 of 12 | 540 s |
| ff_cold | 710.6 / 427.8 | 0.953 / 1.854 | 0.909 / 1.810 | 142 / 280 | 0 of 12 | about 800 s |

The lock offsets show that a line firing every cycle runs 1.6 to 2.2 % faster than one injection after
a DC start at the same code (pending `line_oneshot_fast`). The steps bench now takes its locked period
from a four-cycle calibration run of the full circuit (16.461 ns at band 8, tt, against the one-shot
16.778 ns): with it, DR-5 reads 0 of 7 decisions early (was 3 of 7), DR-4's spread is 9.2 ps (all in
the first cycles after the DC start), and the band-8 margins at lock are 1.34 ns at the cell and 1.29
ns at the latch (`signoff sim signoff/mdll.toml steps --corner tt`, 2013 s under load; its output kept
in `build/lead/steps_tt2.out`).

Line bench CPU: with the gmin-step DC start no code needs source stepping at tt, -40 C, 1.71 V (each
had needed 3500 to 6000 Newton iterations; now 160 to 175 for the DC). At reltol 1e-4 its f is within
0.04 % of 10 to 25 ps references and its overlaps within 0.12 points (folders
`build/h_line/new_tt_m40`, `new_ss_105` against `ref_tt_m40`, `refh_ss_105_b5`), but a point then
takes 24 to 25 CPU minutes under load; the bench keeps reltol 1e-3 (f about +-0.1 %, overlaps about
+-0.8 points) for CI's time.

## What the first build's runs showed
- **Behavioural loop (B0).** Locks in 131 cycles from mid-code: gear 8 to 0 in 16-decision windows,
  then the 32-decision lock window, as the second review's case 3 counts. The phase error scatters by
  13 ps rms cycle to cycle in the window even with ideal cells; where it comes from is not traced yet
  (candidates: the dither unit's filtered current, the 50 ps time grid).
- **The transistor idac (S1, S2)**: the scatter in S2's window is 26 ps rms; in S1 the loop reached
  gear 0 near cycle 85, geared up on a one-sided window near cycle 120 and locked only at cycle 227.
  The cause of the one-sided window (the idac's settling tail is a candidate: 113 ns to 0.25 % in its
  bench) is not traced yet.
- **The transistor loop (F1) locks, but does not hold a clean window.** Near lock RST_RING (PH7 plus
  0.22 ns, one half_cell wide) ends only about 0.2 ns before the next REF. The injection latch's SLIP
  flop samples "busy" at that REF edge while busy is still falling, so it reads SLIP = 1 although no
  edge was held (the retimer bench had flagged REF edges within 0.1 ns of RST_RING's fall). SLIP counts
  as late, and four in a row fire the logic's watchdog (`clr` for one cycle), which clears the ring:
  two cycles without PH1 or PH9, 14 times in 210 cycles (cycles 20 to 23 read SLIP = 1 while EARLY
  was 1). The fix belongs to the injection latch (SLIP only for an edge really held, e.g. "request
  still pending" sampled a little after REF) and to the ring reset's margin, which is gone at 600 MHz.
  The false slips also bias the loop: they count as late, so it settles where enough decisions read
  early to balance them, and PH1(n+1) - PH9(n) sits near +150 ps instead of 0 (`docs/lock_tt.png`,
  from F1's waveforms). It is on `signoff/pending` (`slip_margin`, `loop_locks_tt`).

In the same CI run the loop at ss_hot stopped after 45 cycles with its integrator at the top rail
(band 8 too slow there); ff_cold ran to its 200-cycle bound.

## Simulation time
The whole transistor loop is about 2,000 kit transistors (rotor 730 after its dummy loads became
capacitors, matrix 180, combiner 184, retimer 242, inj_latch 92, bbpd 65, idac about 100), plus the
logic in d_cosim. Each kit transistor is a heavy subcircuit: parsing and expansion take 1 to 2
minutes. At tt the transient took 28 CPU minutes per 100 reference cycles in F1 (xtrtol = 7,
100 ps); F2, with reltol = 2e-3, took 20.4 CPU minutes per 100 cycles (the bench's own
`cpu_min_per_100_cycles`). That is over the architecture's budget of 45 minutes for 500 cycles. The
10-cycle runs that set the options (folders dr9, opt_c to opt_f): trtol 1 and 50 ps, 270 s of
transient; xtrtol 7 and 50 ps, 144 s; xtrtol 7 and 100 ps, 107 s; with reltol 2e-3, 74 s (100 ps) and
61 s (200 ps). The bench stops as soon as its window is in (lock + 67 cycles), or when the integrator
has sat at a rail for 32 cycles (with the band held the loop cannot lock then), and at 200 cycles at
the most.

## CI on a clean clone (second build)
`.ci/run` ran once on a clean clone at commit 50743ba, with HOME empty and CI=true, on 8 cores. It
reproduced L1 at tt exactly (lock at cycle 115, the same window figures; 33.3 CPU minutes per 100
cycles under the load of the other runs). ss_hot stopped at its integrator's rail after 45 cycles (24
slips: the line too slow at band 8, each held edge flagged). It took 7893 s, past CI's 120
minutes, and ended SIGNOFF FAIL: ff_cold ran all 200 cycles without lock (60 slips, 48.2 CPU minutes
per 100 cycles), and the line bench's point at tt, -40 C, 1.71 V hit its 40-minute bound, so range_low
and band_overlap had no value there (every other failing item was under a pending row). The loop bench now stops once no whole window can fit, and the
line bench's bound is 90 minutes. With them, the CI of the submission at commit 104bd03 passed in
4947 s (82 minutes), as the project's issue tracker records; its log is not kept on this machine, so
its per-bench CPU minutes are not known.

## The loop model (issue 6, part C)
`model/loop.py` runs the loop one reference cycle a call: the logic is `model/ctrl.py`, the Python
mirror of `rtl/mdll_ctrl.sv` (`tests/test_ctrl_trace.py` drives both with the same 28,637 cycles,
closed-loop starts included, and compares every output every cycle; it also found two logic bugs,
see `docs/failures.md`); the analog part is what the bench `model` measures at its corner
(`model/fit.py`: the idac's 256 codes, the cell's td against the idac current, the line's intervals
for every injection cell, both bias time constants, td at +-20 C; `model/noise.py`: the device
noise, `docs/noise.md`). Run: `python3 benches/loop.py --model` under signoff (bench `model`).

| corner | lock code at 500 MHz | cold lock (50 / 62.5 / 75 MHz) | relock (+20 / -20 C) | rj | carry kick | run |
|---|---|---|---|---|---|---|
| tt | band 9, F = 1 | 340 / 286 / 122 | 46 / 70 | 5.57 ps | 31.8 ps | M1 (9.7 CPU minutes) |
| ss_hot | band 15, F = 8 (the top: about 493 MHz) | 808 / none / none | none | none | 11.5 ps | M2 |
| ff_cold | band 7, F = 0 | 290 / 442 / 722 | 58 / 50 | 6.47 ps | 42.3 ps | M3 |

Runs: M1 `signoff sim signoff/mdll.toml model --corner tt --samples 0`; M2 the same at ss_hot; M3
the clean-clone CI run at commit a6dd2d5, ff_cold (its tt and ss_hot figures equal M1 and M2). Spur
at tt on the CI run's mismatch samples: -37.22, no value (sample 2: its interval run's DC start
failed), -36.03, -34.72, -35.94 dBc; the nominal line -36.81 dBc. The same bench run directly with
the cell bench's sample headers gave other draws (-34.09 to -38.13 dBc, folders
build/lead/msim/s1 to s5), and at ff_cold with a noise measurement that differed in the fifth digit
874 cycles of cold lock and 154 of relock (build/lead/msim/ffc): the lock figures come from one noise
draw and move with it.

What the traces show:
- **The spur is the line's own pattern.** At every injection cell the interval PH6 -> PH7 (ring to
  branch) is about 20 ps long and PH7 -> PH8, PH8 -> PH9 8 and 16 ps short (the bench's interval
  run at tt, band 9, F = 1): it repeats whatever cell the PRNG picks, so scrambling cannot spread it
  (the mean pattern alone: -38.2 dBc; spur_gain -0.07 dB). The mismatch of a sample adds the rest.
  This is DR-3's 1.04 % and the PH loads of DR-21.
- **The carry kick (DR-19) sets the loop's behaviour near a carry.** The fine unit steps in the bias
  time constant (15 ns at tt) and the dither unit's share decays in its own (165 ns): PH9 - PH1 moves
  31.8 ps for about ten cycles at each carry. A noiseless loop whose code sits at a carry never
  reaches gear 0 and restarts every 512 cycles; with the device noise it locks, but slowly at some
  frequencies (722 cycles at ff_cold, 75 MHz).
- **Relock** is slow for another reason too: after standby the dither unit's low-pass starts from
  zero, so the line runs slow for some 20 cycles after the 6-cycle wake wait, and the first gear-8
  decisions push the integrator the wrong way by up to 3 LSB.
- **Interval run.** The bench's interval run now has two lead-in cycles and a trailing one (the first
  cycle after the DC start read PH1 32 to 39 ps early, and the last had no injection after it,
  runs h_fit/final), at reltol 3e-4 (1.2 ps at most from 1e-4, run h_fit/t9).

The range change studied on a copy (line met at all twelve points, see `signoff/pending`
range_high) did not hold lock in the whole transistor loop at tt (folder build/lead/fixloop:
lock flag at cycle 115 in band 7, then 60 slips; 21.5 CPU minutes per 100 cycles). Its model runs on
that copy gave spur -38.1, -36.6, -35.2 and -30.5 dBc on samples 2 to 5 (sample 1's interval run
failed its DC start: "True gmin stepping failed"), cold lock 850 cycles and relock 126 at ss_hot
(folders build/lead/fixloop/fsN and its `signoff sim` log).

## The cycle at every corner (third build)
Each block was changed in its own copy of the tree (folders `build/h_NAME/`,
kept on the machine that ran them, not in the repository), then the blocks were put together in
the product (commits ab13293 and 27ea0d6). Runs named `sim BENCH` are `signoff sim
signoff/mdll.toml BENCH --corner C -j 1` in that copy.

| block | what changed | before -> after, with the run | CPU |
|---|---|---|---|
| cycle bench (DR-32) | new `benches/cycle.sp`, `benches/cycle.py`: mdll_top open loop with the logic's drives, 66 REF edges a corner (15 -> 8 step, clear, isolated slip, every k' - k, 50 / 62.5 / 75 MHz from 15 % early to just late, standby and wake); replaces steps, margins and rotor | on the second build's core (build/h_cycle/runs/c2_C, tt / ss_hot / ff_cold): reset margins 0.93 / 0.77 / 0.74 ns (cell), branch cells not low at BRST's end 205 / 137 / 179, VBN ripple 10.5 / 11.0 / 12.5 mV, duty 49.0-63.8 / 52.8-77.5 / 40.3-53.3 %, ring against branch -2.14 / -1.61 / -2.16 %, one-edge failures 0 / 4 / 0 | 22.6 / 20.5 / 36.0 min a corner |
| combiner (DR-27, DR-20) | the rebuild (commit 673f25a) back on VBNC, cut to 515 devices | duty at 400 / 600 MHz: tt 50.18-50.56 %, ss_hot 49.25-51.20 %, ff_cold 50.12-50.66 % with the second build's cell (build/h_comb/runs/c2_C.log); a loop slice of 12 cycles at tt: 10.57 s a cycle against 10.14 with the old combiner (+4.2 %, best of three against best of four under load; +11.6 % Newton iterations; build/h_comb/runs/L_v2*, L_base*); the combiner's switching on VBN 1.7e-6 mV p-p (build/h_comb/runs/ripple) | about 35 min |
| idac (DR-33, DR-25, DR-27, range) | dither filter's output into its own diode and a mirror; DAC units of four fingers, base of five units, unit 1.25x; a pfet beside the IBIAS switch; VBN diode of four fingers with 6 pF; idac_copy | tau 16.2 / 20.9 / 12.5 -> 8.5 / 11.2 / 6.5 ns; largest band step to 0.25 %: 94 / 226 / 72 -> 52 / 71.5 / 38 ns; the ring's ripple on VBN in an idac + rotor deck 15.7 -> 4.0 mV (tt); 100 % of IBIAS at the reference at all twelve points (build/h_idac/runs/final, ripple) | 9.7 min for 15 idac runs, 24 for the ripple decks |
| dly_cell (DR-34, range, DR-10) | switch stack W 2, first restore inverter 8/2 L 0.5; idle leg keeping the starve current constant | four cells on a 2.4 pF diode: VBN ripple 6.27 -> 0.29 mV (tt), 6.06 -> 0.29 (ff_cold); td at 61 uA 1.556 -> 1.215 ns (tt); sigma(td)/td 0.619 -> 0.535 % (build/h_cell/runs/kick.sp, mE/sig) | about 20 min |
| retimer (DR-31) | BRST its own pulse (brst_pulse); RST_RING ends after a copy of bank A (sel_copy) | BRST 0.215 / 0.347 / 0.152 -> 0.79 / 1.04 / 0.60 ns; slack from bank A's 90 % to RST_RINGB 0.054 / 0.098 / 0.048 -> 0.221 / 0.269 / 0.173 ns; highest branch Y at BRST's end 381 / 193 / 452 -> 0.2 mV; margins at lock (cell) 1.02 / 1.18 / 0.95 -> 0.90 / 1.07 / 0.86 ns (build/h_ret/runs) | about 60 min |
| rotor (DR-3) | br_steer's shunts replaced by a hold TG; real off tgs on branch inputs 2 and 3 | entry R[b] -> B1 +1.56 -> +0.16 ps with VBN held; line_taps at tt 1.04 -> 0.97 % (`sim line_taps`, build/h_dr3/tree); with the line bench's banks driven to the rails (ron 10) and VBN held 0.019 % (build/h_dr3/runs/r6_held_ron10_new) | 16 + 17 + about 30 min |
| line bench (part 7) | one transient a point stepping its codes, tried | 1.46-1.48x the CPU of today's form at equal figures (tt 15.1 against 10.2 min; ss_hot -40 C 1.71 V 18.7 against 12.8 min; build/h_line/tree, runs/newtree2): not applied | about 60 min |
| half_cell | the third build's dly_cell with its discharge path doubled, X capacitor at L 0.5, pulse_gen's start delay at L 0.52 | with the third build's cell, the rebuild's half_cell gave duty 58.2-60.5 % at tt (`signoff sim signoff/mdll.toml combiner`); now 48.8-52.5 % at the three corners, power 2.37 / 2.59 / 2.81 mW (build/h_half/runs/comb_*_b) | about 30 min |

Put together, the interval run of the model bench stopped on "timestep too small" at a branch input
107 ns in (`signoff sim signoff/mdll.toml model` at tt); `rshunt=1e12` in the line and loop decks let it through
(run build/lead/ts). The loop deck no longer uses device bypass (the cycle bench found its DC
start at ff_cold not physical, `docs/failures.md`), its window is 32 cycles with spe's standard
error printed, and its start band is two above the model's band at every corner.
Not done in this build: the copy's tt failure of the range change was not rerun in the cycle bench
(the change is now in the product, and the loop at tt is its test); the cycle bench runs over its
15-minute aim (about 30 CPU minutes at tt with the third build's cell); the sel_copy schematic's
text lines were laid out from a hand-typed device list by a one-off script (its
devices, sizes and comments were typed by hand; the placement lines were not), which the house
rule for leaf schematics does not allow: it was retyped by hand in the second pass (below).

## CI on a clean clone (third build)
`.ci/run` on a clean clone at commit c669f07 (HOME empty, CI=true, 8 cores; started 15:57 by the
machine's clock). A first start at commit 27ea0d6 was stopped after a few minutes to check the loop
deck's DC start without device bypass (a 40-cycle slice at tt from start band 8, folder
build/lead/ldbg/s40: the DC start needs source stepping, about 10 minutes under load, then the loop
runs; a 6-cycle slice had stopped at once only because its stop time for a missing window was
negative). Read at 110 minutes: the loops started about 20 minutes in (behind the pd samples and the
line bench's first wave); ss_hot stopped unlocked at cycle 65 (42.0 CPU minutes per 100 cycles); tt
and ff_cold were still running at about 87 CPU minutes each; the cycle bench took 43.4 CPU minutes at
tt and 36.6 at ss_hot, and ff_cold hit its 60-minute bound (55 CPU minutes done); the line bench's
twelve points about 12 CPU minutes each; the model bench's corners and samples finished within the
first hour. Its figures are in the README's table and `signoff/pending`. The time of the whole run
and its verdict were not known when this was written; the next session reads them from the
tracker's CI record.

## Third build, second pass: CI's time and the cycle bench at every corner
CI c669f07 did not land: it did not finish within CI's 7200 s. Its ff_cold loop never left its DC
start (the operating point was solved again and again, `docs/failures.md`), its ff_cold cycle bench
hit its 60-minute bound, and the tt loop ran to cycle 215 (gear 0 from cycle 186, no lock). The
scheduler takes the rows in order: the line bench's twelve points first (about 16 minutes a point
under load), then the loops, the pd and model samples, the logic, then the cycle bench, so the
cycle bench starts some 45 minutes in and its slowest corner sets CI's time.

| part | change | measured | run |
|---|---|---|---|
| loop deck | CLR held high to 2 ns (the reset's value) at the DC start | ff_cold DC start at the first dynamic gmin stepping (was: every homotopy failed, then the operating point repeated); tt likewise | build/lead/prof/loop_ff2; `signoff sim signoff/mdll.toml loop --corner ff_cold` and `--corner tt` (folders build/signoff/mdll.sim.loop, mdll.sim.loop_tt) |
| loop deck | `save` only what wrdata writes and the stops read | 2.48 GB a run (tt) against 3.23 GB with every node (ff_cold) | the same two runs |
| loop bench | caps 80 / 80 / 70 cycles (tt / ss_hot / ff_cold): the runs stop at 45 / 45 / 35 unless locked, and end about when the cycle bench's six jobs start | - | - |
| cycle bench | two parts a corner (at = {part = [1, 2]}), 34 and 35 REF edges | tt: part 1 1062 CPU s, part 2 743 CPU s (part 2 then 31 edges) | `signoff sim signoff/mdll.toml cycle --corner tt --at part=1,2` (build/signoff/mdll.sim.cycle_tt) |
| cycle bench | SEL_NXT held through a clear and over the edge that ends it, as the logic's PRNG does; case S holds k over the edge that reads SLIP | rotor_edge_run and dr1_branch_select 0 at tt (3 in CI c669f07, all the first cycle after a clear) | the same |
| cycle bench (sim) | the other two corners of both parts | ss_hot: 874 + 741 CPU s, ff_cold: 1960 + 1572 CPU s; thirteen rows met at every corner | `signoff sim ... cycle --corner ss_hot --at part=1` (build/signoff/mdll.sim.cyc1_ss_hot), `--at part=2` at each corner (mdll.sim.cyc2_C), ff_cold part 1 (mdll.sim.cycle) |
| sel_copy | the schematic retyped by hand in four columns | netlist unchanged (41 devices, same nets and sizes) | `make netlist`, compared with the earlier netlist |
| (tried) | the cycle deck at trtol 1 and a 50 ps bound (933c874, reverted in 815e0a0) | tt and ss_hot parts at 2.0 to 2.1 times the CPU (ff_cold's part 1 about 67 minutes, CI about 100); DR-4's spread 0.51 / 1.82 ps instead of 27.6 / 23.1 | a clean-clone `.ci/run` of 933c874, stopped after 73 minutes |
| (tried) | device bypass, from the start or switched on after 2 ns; reltol 2e-3; no step bound | not applied: non-physical DC start at ff_cold, a stopped run, 0.46 mV on VBN, up to 125 ps and 260 ps on PH9 - PH1 | build/lead/prof/* (`docs/failures.md`) |

## CI on a clean clone (third build, second pass)
`.ci/run` on a clean clone at commit 969e309 (HOME empty, CI=true, 8 cores): started 21:48:25,
ended 22:52:56 by the machine's clock, **64.5 minutes**, exit 0, SIGNOFF OPEN (27 of 51 spec items
passed; every failed item on the pending list; the planted fault caught). The schedule: the line
bench's first eight points to about 11 minutes in, the loops from 12 minutes (ss_hot done at 26,
tt at 28, ff_cold at 56), the cycle bench's six jobs from 28 to 32 minutes (ff_cold's part 1 the
last, done at 64.5). Memory read once, 36 minutes in, with seven whole-core runs at once: 17 GB
used of 23.

Minutes each bench's runs took (one ngspice thread a run, under CI's load; the sum of its runs, and
its longest run):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| line | 12 | 141.0 | 14.6 |
| cycle | 6 | 124.0 | 32.4 (ff_cold part 1; ngspice 31.9 CPU minutes) |
| loop | 3 | 72.4 | 43.7 (ff_cold, 35 cycles) |
| model | 8 | 54.0 | 7.0 |
| line_taps | 1 | 15.6 | 15.6 |
| combiner | 3 | 6.8 | 2.3 |
| pd | 30 | 4.9 | 0.2 |
| cell | 30 | 3.2 | 0.1 |
| idac | 3 | 1.2 | 0.4 |
| logic | 1 | under 0.1 | - |

Figures: the README's table. The loops stopped unlocked at their caps with no slip at any corner
(32.8 / 28.1 / 121 CPU minutes per 100 cycles at tt / ss_hot / ff_cold): the ff_cold loop costs
almost four times tt's a cycle, more than the cycle bench's 1.5 to 2, not traced.

## idac: the fine DAC's switched low-pass (issue 14, part 3)
The dither finger (dith_lpf) is gone; the logic's delta-sigma bit joins the binary code (DR-30), and
the four binary fine units plus one unit of Ibase (the standing current, so the path never runs at
zero current) enter a new leaf, `fine_lpf`, at twice the cell scale: an lvt nfet diode (Y), a
440 um xhigh-poly resistor to the gate G of a matched nfet, a 5 x 5 um MIM capacitor on G, and a pfet
mirror of gain 2.15 into VBN. FILT = 0 closes an nfet switch (W 0.84) across the resistor, with a
half-size dummy on G. Band units stay on the fast path. Runs: `signoff sim signoff/mdll.toml idac
--corner C -j 1 --out build/h_idac/runs/fin2_C` (C = tt, ss_hot, ff_cold).

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| tau_filt_ns (FILT = 1, F 9 -> 8) | 231.9 | 296.2 | 173.9 | dr14_dither_filter, min 128 |
| tau_fast_ns (FILT = 0, F 8 -> 9) | 9.67 | 12.69 | 7.23 | fine_bypass_tau, max 13.3 |
| tau_ns (band 7 -> 8) | 8.26 | 10.82 | 6.24 | dr25_bias_tau, max 13.3 |
| settle_large_ns | 49.9 | 68.5 | 34.9 | bias_large_step, max 80 |
| carry_ps (0x7F0 -> 0x800, FILT = 1) | 0.001 | 0.001 | 0 | carry_kick_idac, max 2 |
| carry_step_ps (the intended step) | 3.18 | 4.78 | 1.87 | - |
| filt_toggle_ps (open / close) | 6.45 / 2.03 | 6.15 / 1.65 | 11.47 / 2.43 | filt_toggle, max 15 |
| fine_span_units, fine_dnl_lsb | 1.260, 0.018 | 1.264, 0.021 | 1.261, 0.015 | - |
| carry_dnl_lsb, carry_nonmono (nominal) | 0.015, 0 | 0.017, 0 | 0.013, 0 | - |
| power_uw (top code), standby_uw | 1064, 0.87 | 902, 1.07 | 1245, 0.74 | idac_power (tt), max 1100 |
| wake_ns | 150 | 177 | 127 | - |
| lpf_out_headroom_top_v | 0.41 | 0.27 | 0.56 | - |

PH9's ps figures convert the cell current through the line: td = 1/f, f at band 8, F = 0 and 15
from the line bench (tt: this pass's line_tt run at 25 C, 1.8 V, 574.5 and 613.4 MHz; ss_hot and
ff_cold: the third build's range-change runs at 105 C, 1.71 V and -40 C, 1.89 V), a power law
between them (line_sens 0.72, 0.67, 0.79). The filter's switch charge (filt_open_ps) is the
largest new figure; it comes only at a gear change between 2 and 4. The idac's power was already
over its 1 mW budget at tt (1031 uW, third build); the filter path adds 33 uW.

The tt line run (build/h_idac/runs/line_tt, before the mirror's gain was set) measured 9.76 % band
overlap with the 1.18 Iu span; it was not rerun with the final 1.26 Iu span. The cycle bench could not
run after the rename: its calibration calls `model/fit.py`, which still drives the idac's DITH pin
("idac: ports ['FILT'] are not nets of the bench", build/h_idac/runs/cyc_tt).

Over 30 mismatch samples (`signoff sim signoff/mdll.toml idac_mm --corner tt --samples 30 -j 3`,
build/h_idac/runs/mm_tt): no fine step is non-monotonic in any sample (carry_nonmono 0, row
idac_carry_nonmono), but the worst |DNL| at the carries 1 -> 2, 3 -> 4, 7 -> 8 runs from 0.08 to
1.22 LSB, 11 samples above 0.5 (row idac_carry_dnl, reported as a stretch row): the LSB fingers (W
0.42, L 2 pfets at Iu/12) mismatch by several per cent each. With the delta-sigma on the binary code
this widens the dither's ripple at that code but leaves no gap; larger LSB fingers would shrink it.

### The bypass switch's charge (DR-30; row filt_toggle, max 2 ps)
The first sizes moved PH9 by 6.45 / 6.15 / 11.47 ps on opening at tt / ss_hot / ff_cold (table
above). Attempts, each `signoff sim signoff/mdll.toml idac --corner C -j 1 --out
build/h_idac2/runs/NAME_C` for C = tt, ss_hot, ff_cold, run side by side; filt_open / filt_close ps:
- a1: the dummy M8's gate on FD, FILT through a second minimum inverter after FB, so M8 turns on
  only after M7 is off (its gate on FILT had turned it on while M7 still tied G to Y, and Y refilled
  it): 3.51 / 2.24, 3.91 / 1.75, 2.96 / 2.81. Closing, M7 draws its whole charge from Y and G and
  M8 gives back only half; the rest decays with tau_fast.
- a2: a second half-size dummy M12 on Y, gate FD: 1.76 / 0.27, 3.75 / 0.82, 2.64 / 0.08. After
  opening G sits 0.11 / 0.27 / 0.13 mV below Y (C1 makes G the larger node, so it keeps more than
  half of M7's charge).
- a3: M8 W 0.44: 4.03 / 0.31, 0.62 / 0.82, 5.33 / 0.15 (G 0.22 / 0.05 / 0.24 mV above Y).
- a4: M8 W 0.43: 1.15 / 0.27, 1.55 / 0.82, 1.38 / 0.05 (G within 0.1 mV of Y). Kept.
- a5: a4 with FILT's inverter three times wider (M1 W 1.26, M2 W 0.84): 2.57 / 0.27, 0.71 / 0.82,
  3.75 / 0.05; the faster turn-off moves G's residue up by 0.06 to 0.11 mV at every corner without
  narrowing its spread. Reverted to a4.

The kept leaf (a4): M7 W 0.84 across R1 on FB; M8 (W 0.43, on G) and M12 (W 0.42, on Y) on FD, one
gate after FB; R1, C1, the diodes, the standing current and the mirror unchanged. Runs
build/h_idac2/runs/a4_C:

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| filt_toggle_ps (open / close) | 1.15 / 0.27 | 1.55 / 0.82 | 1.38 / 0.05 | filt_toggle, max 2 |
| tau_fast_ns | 9.67 | 12.69 | 7.24 | fine_bypass_tau, max 13.3 |
| tau_filt_ns | 231.9 | 296.1 | 173.9 | dr14_dither_filter, min 128 |
| carry_ps | 0 | 0.001 | 0 | carry_kick_idac, max 2 |
| carry_step_ps | 3.23 | 4.83 | 1.93 | - |
| power_uw (top code), standby_uw | 1064, 0.87 | 902, 1.07 | 1245, 0.74 | idac_power (tt), max 1000 |

Every other figure of the bench is within 1 % of the first sizes' (fin2) except carry_step_ps and
carry_cycle_pp_ps, 1.2 to 3.7 % larger, and tail_15_8_pct, which stays near 1e-5 % (its noise). The margin is set by the corner spread of G's residue (0.17
mV between ss_hot and ff_cold), not by its mean; the 30-sample mismatch bench was not run on it.
idac_power still misses its 1000 uW at tt (1064 uW, unchanged by this leaf).
## The loop model: latency, the fine filter, lock sweep (issue 14, parts 2 and 4)
What changed in the model (its header in `model/loop.py` holds the equations):
- **Latency (DR-29).** One decision waits in a queue of one entry: the comparison of PH9(n) with
  PH1(n+1) acts at REF(n+2), as in the logic (unit test `test_latency_one_decision_queue`: a step of
  the error moves the code at REF(m+2)). The ring now fires only in a cycle whose REF edge meets CLR
  and PDN low (a REF that meets CLR still high injects nothing), so the first cycle after a clear is
  the one after CLR falls, and the logic's two ignored edges (DR-28, merged from the logic's branch)
  are the two after that.
- **The DAC and filter as built (DR-30).** The fine code carries the delta-sigma bit; the band part
  I(n, 0) takes the bias tau, the fine part I(n, F) - I(n, 0) passes the filter (tau_filt) when filt
  = 1 and follows at once when filt = 0, the capacitor always holding the present value; the bias
  node then takes its tau (two poles, solved exactly per half cycle). The fit measures tau_filt on
  the idac's FILT (F 8 -> 9 at band 8; merged from the idac's branch): 234.6 ns at tt, 310.9 at
  ss_hot, 174.1 at ff_cold (runs m2). The wake replays the fit's own idac transient (PDN falling at
  band 8, F = 8, normalised): 140, 166 and 119 ns to 0.25 % (m2); the earlier idac overshot 10 % at
  150 ns after a long standby and took 645 ns (m1_tt). The DAC currents are the fit's .op of the idac:
  nominal in the nominal runs; in a mismatch-sampled run (spur rows only) they carry that sample's
  mismatch, since the fit runs in the sample's header; the idac bench's own sampled transfer is not
  read.
- **carry_kick_ps** is now the excursion of the 16-cycle mean of PH9 - PH1 beyond the interval
  between its values before and after 0x7F0 -> 0x800 at gear 0: 0 ps at every corner, the step itself
  (carry_step_ps) -6.2, -5.3 and -6.1 ps at tt, ss_hot, ff_cold (m2; from 73, 60 and 88 ps of kick).
- **One cell circuit.** `model/fit.py` cell_in_rotor is the cell chain's and the noise runs' circuit:
  the PH net with its nine off matrix tg and the combiner's half_cell and pulse_gen inputs. At tt the
  chain's td at the same VBN rose 0.08 to 0.23 % (2.8 to 3.1 ps over 1.22 to 3.76 ns; m1_tt against
  the clean-clone CI run at 933c874, whose spice is this tree's). The line's td at a code comes from
  the interval run, which does not use the chain: the fit's code nearest 2 ns moved from band 5,
  F = 9 (2.028 ns) to band 5, F = 10 (2.015 ns).
- **Ten draws, the lock sweep, gear-ups.** cold_lock and relock take the worst of ten noise draws
  (seeds 20261221 + 0..9), the median printed beside it; lock_sweep_fails (new row lock_sweep, max 0)
  counts the frequencies of 50 to 75 MHz in 1 MHz steps and the 15 fine carries of 62.5 MHz's band
  that do not lock from band 15 within 400 cycles; gearup_per_1e4 counts the gear increases from gear
  0 (a loss of lock's return to gear 8 included) in 10^5 locked cycles at 62.5 MHz.

Runs: m1 and m2 are `signoff sim signoff/mdll.toml model --corner C -j 1 --samples 0 --out
build/h_model/runs/mN_C` (m1 with the earlier idac, tau_filt its design value 200 ns; m2 with the
switched filter). The tries re-run the model's parts from a run's fit and noise: `python3
benches/loop.py --model --from build/h_model/runs/m2_C/spec/model/C --corner C --only
lock,relock,sweep,gear --params NAME=VALUE,...` (about 5 s each). Figures: worst / median of the ten
draws; sweep: fails (worst cycles); gear-ups per 10^4 cycles at gear 0.

Cold lock and the sweep, earlier idac (m1 fits, wake windows at their defaults):

| try | tt cold lock | tt sweep | tt gear-ups | ss_hot cold lock | ss_hot sweep | ff_cold cold lock | ff_cold sweep |
|---|---|---|---|---|---|---|---|
| defaults (down 4, up 12, lock 6, lol 28, settle 6, vote 8) | 1478 / 366 | 12 (388) | 64.3 | 4 draws none at 50 MHz | 15 | 512 / 336 | 21 |
| up 14 | 982 / 353 | 8 | 25.4 | | | | |
| up 16 | 514 / 345 | 8 | 7.5 | 946 / 333 | 5 | 934 / 336 | 13 |
| up 16, down 6, lock 8 | 486 / 340 | 1 | 6.4 | 962 / 296 | 2 | 470 / 320 | 9 |
| up 17 (no gear-up) | 454 / 342 | 5 | 1.1 | 434 / 332 | 4 | 848 / 336 | 8 |
| up 17, down 8, lock 8 | 418 / 332 | 0 | 1.0 | 434 / 293 | 0 | 454 / 315 | 0 |
| up 17, down 12, lock 10, settle 4, vote 4 | 328 / 232 | 0 | 0.9 | 312 / 224 | 0 | 296 / 224 | 0 |

The same with the switched filter (m2 fits; wake wait 9, windows 2, down 0, lock window 4, 2):

| try (all up 17, lol 30) | tt cold lock | tt sweep | ss_hot cold lock | ss_hot sweep | ff_cold cold lock | ff_cold sweep | gear-ups tt / ss_hot / ff_cold |
|---|---|---|---|---|---|---|---|
| down 10, lock 8, settle 4, vote 4 | 504 / 264 | 0 (392) | 440 / 284 | 2 | 416 / 256 | 0 | 0.82 / 0.71 / 0.30 |
| down 10, lock 10, settle 6, vote 4 | 352 / 274 | 0 (376) | 348 / 292 | 0 | 426 / 277 | 0 | 0.40 / 0.30 / 0.30 |
| down 12, lock 8, settle 4, vote 4 | 336 / 264 | 0 (392) | 440 / 284 | 0 | 312 / 252 | 0 | 0.40 / 0.71 / 0.30 |
| down 12, lock 10, settle 4, vote 4 | 336 / 264 | 0 (304) | 440 / 276 | 0 | 312 / 240 | 0 | 0.40 / 0.71 / 0.30 |
| down 12, lock 10, settle 6, vote 4 | 352 / 274 | 0 (330) | 354 / 272 | 0 | 396 / 269 | 0 | 0.40 / 0.61 / 0.30 |
| **down 12, lock 10, settle 4, vote 6** | **336 / 272** | **0 (328)** | **378 / 290** | **0 (382)** | **364 / 258** | **0 (326)** | **0.71 / 0.40 / 0.51** |

Relock (m2 fits, the chosen cold-start values), worst / median of the ten draws at each drift:

| wake wait, window, down, lock window, lock max | tt | ss_hot | ff_cold |
|---|---|---|---|
| 6, 4, 2, 8, 2 (the defaults' wake windows; cold-start vote 4) | 160 / 62 | | |
| 6, 4, 2, 4, 2 | 124 / 56 | 84 / 48 | 184 / 64 |
| 6, 2, 0, 4, 2 | 118 / 51 | 114 / 56 | 160 / 61 |
| 6, 3, 1, 4, 2 | 183 / 51 | 81 / 54.5 | 89 / 57.5 |
| **8, 4, 2, 4, 2** | **82 / 54** | **94 / 54** | **70 / 56** |
| 8, 3, 1, 4, 2 | 175 / 54 | 104 / 55 | 74 / 53 |
| 9, 2, 0, 4, 2 (cold-start vote 4) | 65 / 53 | 229 / 68 | 235 / 66 |
| 10, 4, 2, 4, 2 | 120 / 56 | 124 / 60 | 128 / 60 |
| 6, 2, 2, 4, 4 (no check: a timer) | 20 / 20 | | 20 / 20 |

What the traces show (scratch scripts in build/h_model/runs/scratch, not part of the project):
- **Gear 2 through the filter.** At gear 2 the integrator moves 1/64 LSB a decision into a filter of
  15 to 19 cycles: the bang-bang loop swings with a period of about 60 cycles, so a 16-cycle window is
  often one-sided. Any gear-up threshold up to 16 then cycled gears 2 and 4 (each return to gear 4
  opening the filter again) until the no-lock restart at 512 cycles: 1478 cycles at tt, 62.5 MHz,
  draw 7, defaults. With no gear-up (up_min 17) and a gear-down unless 15 of 16 decisions agree, the
  gears step down on time and the lock window (|sum of 32| <= 10) judges the error.
- **The filter's handover.** When filt turns on, the capacitor holds the present code, which carries
  the delta-sigma bit: an error of dith - frac of one LSB (up to about 64 ps at PH9 at 62.5 MHz, 110
  ps at 50 MHz), decaying with tau_filt. The loop at gear 2 chases it and overshoots by up to 0.3 LSB,
  which gear 0 (1/256 LSB a decision) then needs 60 or more cycles to take out.
- **Gear 0 and the bias noise.** With the bias (VBN) noise alone the loop at gear 0 saw 47 gear-ups
  in 3 x 10^4 cycles at up_min 16 (e rms 10.5 ps, sign correlation 0.47 at lag 1); with the white cell
  noise alone none: the idac's flicker wanders faster than gear 0 follows. The 10^4 budget is met
  only with the gear-up off (0.40 to 0.71 losses of lock per 10^4 at lol_min 30).
- **A loss of lock costs a band search.** With no gear-up, a loss of lock (|sum of 32| >= lol_min,
  gear 8) is the only way out of a drift that gear 0 cannot follow, and the logic starts a new band
  search 64 cycles after it. In f1 (lol_min 30) the closed-loop jitter run on the ideal pattern met
  one such restart in its 16,384 cycles at ss_hot and ff_cold (rj_loop_ps 210 and 317 against 6.2 at
  tt): at ff_cold, band 5, F = 1, gear 0, the bias noise's drift made the window one-sided, the loss
  of lock sent the gear to 8 at the bottom of the band, and the search followed. lol_min 32 (all 32
  decisions) brought the losses to 0.1, 0 and 0.1 in 10^4 cycles at gear 0 with cold lock and the
  sweep unchanged (`--from` the f1 runs), and is the chosen value (f2).
- **Relock is not met (48).** Its floor is the wake wait (8), the two ignored edges, four gears of
  at least 4 cycles and the handover's decay through tau_filt (15 to 19 cycles at 62.5 MHz): the
  medians are 54 to 56 cycles at every corner and the worst draws 70 to 94. Logic variants tried in
  scratch on m1's tt fit with the wake from zero at the bias tau (decisions held for 16 cycles after
  filt rises; the filter at gear 0 only) did not help: 128 / 74 and 213 / 60 against 116 / 54.

Chosen (passed then from the model bench; now the defaults of the logic and its mirror, with the changes in the next section): up_min 17 (no
gear-up), down_max 12, lock_max 10, lol_min 32, settle_cyc 4, vote_n 6, wake_wait 8, wake_w 4,
wake_down_max 2, wake_l 4, wake_lock_max 2. Runs f1 (the same with lol_min 30) and f2 (the chosen
values): `signoff sim signoff/mdll.toml model --corner C -j 1 --out build/h_model/runs/fN_C`, the
five mismatch samples included. f1's figures (tt / ss_hot / ff_cold):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold lock, worst / median of ten draws (row 400) | 336 / 272 | 378 / 290 | 364 / 258 |
| at 50, 62.5, 75 MHz (worst) | 336, 316, 318 | 368, 354, 378 | 314, 364, 360 |
| relock, worst / median (row 48) | 82 / 54 | 94 / 54 | 70 / 56 |
| lock_sweep_fails (worst cycles) | 0 (328) | 0 (382) | 0 (326) |
| gear-ups from gear 0 per 10^4 (losses of lock) | 0.71 | 0.40 | 0.51 |
| spur, worst of five samples (row -35) | -41.9 | -41.6 | -40.3 |
| rj_ps / rj_loop_ps | 6.19 / 6.21 | 6.14 / 210 | 6.62 / 317 |
| dsm tone / dj | -55.8 dBc / 0.96 ps | -55.1 / 1.18 | -51.3 / 2.46 |
| carry_kick_ps / carry_step_ps | 0 / -6.22 | 0 / -5.34 | 0 / -6.10 |
| settle_model_cycles | 252 | 228 | 258 |

f2 (lol_min 32) gave the same figures but for the gear-ups from gear 0, 0.1 / 0 / 0.1 in 10^4, and
rj_loop_ps 6.21 / 6.20 / 317: at ff_cold, where 62.5 MHz locks at band 5, F = 0 to 1 (the bottom of
its band), the closed-loop run on the ideal pattern still met a restart; not traced further. The
stretch row spur_gain missed at ss_hot, sample 2, in both: 5.99 dB against 6 (spur -41.6 dBc,
fixed line -35.6).

## The loop closed again (issue 14, the logic's windows on the product, first pass)
The logic's windows are the loop model's (run f2, above), with three changes chosen
on the model's own runs (`python3 benches/loop.py --model --from build/lead/M3_C/spec/model/C
--corner C --only lock,relock,sweep,gear --params ...`, about 5 s each, on the fits of the model
bench run at this tree, `signoff sim signoff/mdll.toml model --corner C -j 1 --out build/lead/M3_C`):

| change | why | cold lock, worst of ten draws (tt / ss_hot / ff_cold) | relock, worst | sweep fails |
|---|---|---|---|---|
| the model's choice: wait 4, vote 6, lock 10, lol 30 | - | 336 / 378 / 364 (f2 fits) | 82 / 94 / 70 | 0 |
| wait 6, vote 4 | the band search's first wait follows a large band step (the start band's write): six cycles are 80 ns at 75 MHz, over the slowest large step's 68.5 ns at ss_hot (idac bench, DR-33); four (53 ns) left ss_hot's first votes on a moving line | 352 / 354 / 396 (f2 fits) | 86 / 90 / 82 | 0 |
| lol at 32 (the model's last run) | a loss of lock costs a band search 64 cycles later: only when all 32 decisions agree | 352 / 354 / 396 (f2 fits) | 86 / 90 / 82 | 0 |
| the same, on this tree's fits (M3: the bypass switch's dummies changed the mismatch draw and the fine filter's charge) | - | 430 / 340 / 428 | 82 / 86 / 78 | 0 |
| lock at \|sum of 32\| <= 12 (kept) | at 10 one draw in ten at tt and at ff_cold missed a lock window by a decision or two | 352 / 340 / 332 | 110 / 86 / 78 | 0 |

Also tried on the M3 fits (worst cold lock tt / ss_hot / ff_cold): vote 3: 358 / 422 / 338; vote 5:
430 / 382 / 360; down 10 or 11 at lock 10: 352 / 348 / 428; lock 8: 430 / 428 / 428 with the sweep
failing at 1 and 2 points.

A band hop now closes the fine filter's bypass for SETTLE_CYC edges (found in the model,
DR-24): the band moves on the fast path and F's 12-LSB recentre would have followed through the
15-to-19-cycle filter, a kick of about a band. The RTL bench checks the forced hop at gear 0 holds
filt low six edges; the model's figures above did not move with it.

The spur row on the M3 fits (five mismatch samples, `--only spur`): worst -36.1 dBc at tt, -37.9 at
ss_hot, **-34.25 at ff_cold** (sample 2; limit -35), spur_gain 2.1 to 2.2 dB on that sample. The
window of that run is clean (band 4, gear 0, locked throughout, integrator within 0x97B to 0x9A7):
the spur is at +-1 f_ref, the sawtooth of one short interval a cycle, and scrambling takes only
2.2 dB off it, so it is the part of the pattern common to every injection cell: the branch running
about 1 % slow against the ring (row ring_branch_match, -1.1 % at tt in the cycle bench), some 20 ps
on PH8 -> PH9 at 2 ns. With the first cut's mismatch draw the worst sample was -40.3 (run
f2); the added devices of the bypass switch changed every sample's draw.

### The cost of the ff_cold loop
A 12-cycle slice of CI 969e309's loop deck (`.options acct`, runs build/lead/ffprof and
build/lead/ttprof): ff_cold 35 s of analysis a cycle, 14 Newton iterations a time point, 3660 time
points; tt 8.4 s a cycle, 6 iterations a point. Eight-cycle slices of ff_cold with other settings:
trap at reltol 2e-3 (the deck's) 178 s; abstol 1e-10 and vntol 1e-5 188 s; gear 151 s; reltol 1e-3
146 s; gear with reltol 1e-3 153 s. At tt reltol 1e-3 costs 98 s against 74 s. The set-up (the
subcircuit and parameter expansion) is 117 to 126 s at every corner. So ff_cold's cost is Newton
iterations, not time points, and no option halves it; the loop at ff_cold keeps its cap.

### The transistor loop, tt and ss_hot
Runs: `signoff sim signoff/mdll.toml loop --corner C` at a cap of 260 cycles in a scratch tree of
commit 000d6ae (lock at |sum of 32| <= 10, loss at 30, no hop bypass; folders
build/lead/L2_C), then CI bc599e1 with this logic (lock at 12, loss at 32, the hop bypass): the same
decisions and the same figures at both corners, since neither run hopped at a gear of 2 or less nor
had a window between 10 and 12 before its lock.

| figure | tt | ss_hot |
|---|---|---|
| start band (model's band + 2) / band at lock | 7 / 5 | 8 / 5 (a hop 6 -> 5 at gear 8, cycle 45) |
| lock flag at cycle | 158 | 127 |
| slips, lost PH1/PH9 in the window | 0, 0 | 0, 0 |
| spe_ps (standard error) / scatter rms | 13.1 (6.6) / 37.1 ps | 2.9 (4.9) / 27.6 ps |
| duty in the window | 41.0 to 52.3 % | 39.1 to 45.4 % |
| power / latch margin | 6.06 mW / 1.10 ns | 5.51 mW / 0.94 ns |
| cycles run, CPU minutes per 100 cycles | 194, 25.7 | 163, 22.5 |

The first tt run of this pass (folder build/lead/L1_tt, the model's first windows: gear-up at
12, lock at 6, wait 6, vote 8) was stopped after about 50 CPU minutes in favour of the windows above; it
printed nothing. At ff_cold the run stops at cycle 35 (93 CPU minutes per 100 cycles in CI).

The tt window's duty, read output position by position from build/lead/L2_tt's waveform: every
position's high time is 820 to 990 ps against periods of 1858 to 2107 ps, so the pulse runs about a
tenth short of td and the periods scatter by +-6 %, of the size of the window's own integration error
(pending window_accuracy).

## CI on a clean clone (fourth build, first pass)
`.ci/run` on a clean clone at commit bc599e1 (HOME empty, CI=true, 8 cores): started 03:22:12,
ended 04:21:49 by the machine's clock, **59.6 minutes**, exit 2, SIGNOFF FAIL: 37 of 58 spec items
passed, and the one failed check that was not on the pending list was the pending row
`mdll:spec:spur` itself ("nothing fails under the pending row"): signoff's spur row samples mismatch
at tt only, where the worst is -36.1 dBc, and the ff_cold sample the row was written for is the
own run. The row is now the project row `spur_ff_cold_sample`; the next commit changed only
`signoff/pending` and documents, and its failing items equal the pending list's keys (checked against
CI bc599e1's report.json). The planted fault was caught. Memory: eight whole-core runs at once (three
loops, five cycle-bench parts) held 20 GB of 23.

Minutes each bench's runs took (one ngspice thread a run, under CI's load; from the run folders'
file times, the sum of its runs and its longest run):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| loop | 3 | 121.9 | 50.6 (tt, 194 cycles) |
| line | 12 | 102.2 | 11.0 |
| cycle | 6 | 96.5 | 25.6 (ff_cold part 1; ngspice 25.0 CPU minutes) |
| model | 8 | 46.9 | 6.2 |
| line_taps | 1 | 11.4 | 11.4 |
| combiner | 3 | 5.6 | 1.9 |
| pd | 30 | 4.5 | 0.2 |
| cell | 30 | 3.0 | 0.1 |
| idac | 3 | 1.3 | 0.4 |
| idac_mm | 30 | 0.3 | under 0.1 |
| logic | 1 | under 0.1 | - |

The cycle bench's parts took 833.8 + 705.8 (tt), 674.3 + 605.2 (ss_hot) and 1502 + 1255 (ff_cold)
CPU seconds.

`.ci/run` on a clean clone at commit 7de67fb (the pending list fixed; HOME empty, CI=true, 8 cores):
started 04:26:35, ended 05:25:57, **59.4 minutes**, exit 0, **SIGNOFF OPEN** (37 of 57 spec items
passed, every failed item on the pending list, the planted fault caught); its figures equal CI
bc599e1's (the tt loop locked at cycle 158, the model's cold lock 352 / 340 / 332 and relock 110 /
86 / 78).

After 7de67fb, commits 7c83419, e7e6ed0 and 0698f4a (a review of the change) were not run through
`.ci/run`: the loop bench's per-corner option parsing made one function (the tt deck it writes
equals CI bc599e1's loop.sp byte for byte; the model from M3's tt fit gives the same cold lock), the
RTL bench's gear-up instance counts band hops from its own outputs (`make rtl-test`: 292 passed, 0
failed; the planted fault still fails 5 checks), and comments and documents (fine_lpf's netlist
unchanged).

## The settling test in transistors, the model's window scatter (issue 14, second pass)

### The settling part (row settle_agreement_tt)
The loop bench's part 2 (SIGNOFF_PART = 2, the project row's `at = {part = 2}`) starts from the
preload register at the codes where the tt loop locked in CI bc599e1 (band 5, integrator 0x383, the
start band 7 written as in the lock part), tracks from gear 4, and stops 2.5 cycles after the lock
flag rises; REF's pulse is then restarted with its next edge 500 ps late and a period of 16.5 ns,
the stops are deleted and the run resumes to 300 cycles. The settling time is counted in reference
cycles from the first longer period until the 8-cycle mean of PH9 (n) - PH1 (n+1) stays within
+-50 ps (a window with a cycle missing either edge is not settled; `model/loop.py settle_cycles`, unit
test `test_settle_cycles_counts_reference_cycles`). The model runs from the same preload, start band
and step, without device noise, on its own fit at the corner, over as many cycles.

Run `signoff sim signoff/mdll.toml loop --corner tt --at part=2 -j 1 --out build/lead/S1` (its
model side again from the same transient with the model's lock cap fixed, build/lead/S1post):

| figure | transistor | model |
|---|---|---|
| lock from the preload | cycle 73 (band 5, integrator 0x37D) | cycle 233 (the model slews to its own code, about 0xAB0) |
| step (first 16.5 ns period) | cycle 75 | one cycle after its lock cycle |
| settling | 194 cycles | 177 cycles |
| settle_err_pct | 8.8 % (limit 20) | |

Both lose lock some 50 cycles after the step, restart the band search from band 7 after 64 cycles of
loss of lock (architecture section 4: a relock cannot come before the restart) and settle in band 5;
the transistor run held 4 REF edges in inj_latch after the step (slips_after_step), all in the
search. The part costs 300 cycles at 24.0 CPU minutes per 100 (72 CPU minutes) plus the fit (about
4 minutes). Where the issue asked the model's settle from the same state, the state here is the
same register contents; the model's line offset makes its own lock from that preload 160 cycles
longer, which the step does not see.

### The model's window scatter (part 5)
The model bench prints `scatter_ps`: the rms of PH9(n) - PH1(n+1) over 32 locked cycles at 62.5 MHz
after 200 more, without device noise (the scrambling pattern and the delta-sigma alone):
2.1 / 1.3 / 2.7 ps at tt / ss_hot / ff_cold (`python3 benches/loop.py --model --from
build/lead/M3_C/spec/model/C --corner C --only scatter,settle`). The transistor window's 37.1 and
27.6 ps (CI bc599e1) are some fifteen times that, the size of the window's own integration error
at the acquisition settings (pending window_accuracy): the issue's 30 % agreement is not met. A run
cannot tighten its settings for the window alone: ngspice keeps the options of the analysis's start
through `resume` (a toy deck with reltol and trtol changed before the resume took exactly as many
points as without).

### The ff_cold loop's cost
Slices of 15 cycles of CI 7de67fb's ff_cold deck (`.options acct`, folders build/lead/ffc/*,
one thread each, other runs beside them):

| variant | wall time |
|---|---|
| ff_cold, as in CI | 668 s |
| ff_cold without the combiner | 263 s |
| tt, as in CI | 262 s |
| ff_cold, half_cell and pulse_gen only (no comb_edge, trees, comb_buf) | 535 s (12.5 iterations a point) |
| ff_cold, also comb_edge | 653 s |
| ff_cold, 100 pF on VBNC | 672 s |
| ff_cold, half_cell without the idle leg | 632 s |
| ff_cold, rshunt 1e10 / gmin 1e-10 | 780 / 792 s |

The set-up is about 120 s of each. So the extra cost at ff_cold is the combiner's replica half cells
with their pulse_gen, in the loop only: the combiner bench at ff_cold costs as at tt. Not traced
further; the ff_cold loop keeps its cap of 70 cycles (stop at 35 unless locked).

## CI on a clean clone (fourth build, second pass)
`.ci/run` on a clean clone at commit 3e04185 (HOME empty, CI=true, 8 cores): started 09:52:35, ended
11:18:30, **85.9 minutes**, exit 0, **SIGNOFF OPEN**: 38 of 58 spec items passed, every failed item on
the pending list, the planted fault caught. The settling part at tt (`build/signoff/mdll/spec/loop/tt_part_2`
of the clone): transistor 194 cycles, model 179 on CI's own fit, settle_err_pct **7.7 %** (met; the
run above, whose model side ran on another fit of the same corner, 8.8 %). The model bench's
scatter_ps 2.075 / 1.346 / 2.703 ps at tt / ss_hot / ff_cold. The settling part ran last of the loop's
runs (its folder from 10:11 to 11:18), so it set CI's length.

After 3e04185, one commit changed the loop bench's code without a `.ci/run`: the lock part and the
settling part print through one function (`report`); checked by printing CI 3e04185's tt window from
its loop.txt (the same figures as its command.log) and the settling part's measure on build/lead/S1's
transient (the same lock, step and slips), and pytest (29 passed).

## A lock that holds (issue "A lock that holds", DR-35)

### The logic
`rtl/mdll_ctrl.sv` and its mirror `model/ctrl.py`: a loss of lock (|sum32| >= LOL_MIN while locked)
keeps band and integrator, sets the gear to max(LOL_GEAR, gear) with both windows restarted and the
no-lock count restarted; a lock clears lol. The lol restart (64 cycles of lol, then a search from
the start band) and its counter are gone. A band search starts after NOLOCK_CYC (512) cycles without
lock after any start or loss, or when the integrator pushes past a rail with no band left to hop to
(`rail_end`: 0xFFF in band 15 with a late decision, 0 in band 0 with an early one, one decision past
the rail already seen, as a hop needs). New parameters GEAR_MIN (the lowest gear, where lock is
judged; default 2) and LOL_GEAR (default 4). The RTL bench and the trace test carry the loss-of-lock
cases (below, "Tests").

### The model: DAC samples and long runs
The model bench draws its own DAC mismatch samples: the idac's .op at every code (deck 1 of the fit)
with the corner's header set to mismatch on and `.option seed` 1 to 30 (`model/fit.py dac_samples`,
about 2.5 CPU seconds a sample). Cold lock (three frequencies) and relock (hot and cold) run on each
of the 30 samples, sample s with noise draw s mod 10; the lock sweep's i-th frequency on sample
i mod 30. The long runs (`model/loop.py hold_run`): lock at 62.5 MHz, then 10^5 cycles with device
noise synthesised for 131,072 cycles (no repeat), the measured pattern and DAC sample r + 1, draws
r = 0, 1, 2; each counts losses of lock, band searches, hops and unlocked cycles after the first lock,
and the output's rms time error 10 kHz - 31.25 MHz with the loop running (rj_loop_ps, the worst of
the three; it replaces the earlier 16,384-cycle run on the ideal pattern). The gear-up count of the
earlier bench (gearup_per_1e4) is gone with it.

### Choosing the lowest gear (runs on the fits of `signoff sim signoff/mdll.toml model --corner C`, build/lead/M_C; scripts build/lead/explore.py, relock.py, relock_grid.py)
Ten long runs a corner (draw d, DAC sample d of ten), then cold lock and relock over ten draws:

| lowest gear, rule | losses in 10 x 10^5 cycles (tt / ss_hot / ff_cold) | searches | rj_loop worst, ps | cold lock worst | relock worst |
|---|---|---|---|---|---|
| 0 (the fourth build's) | 7 / 4 / 1 | 0 | 6.4 / 6.4 / 6.9 | 354 / 386 / **431** | 102 / 142 / 154 |
| 2 | 1 / 8 / 0 | 0 | 6.9 / 7.2 / 7.4 | 318 / 309 / 254 | 90 / 86 / 82 |
| 2, gear-up at a one-sided 16-window (UP_MIN 16) | 0 / 0 / 0 | 0 | 8.7 / 11.5 / 9.3 | **754 / 1301 / 766** | 78 / 90 / 82 |
| 2, the same gear-up only while locked | 0 / 0 / 0 | 0 | 8.7 / **11.4** / 9.3 | 318 / 309 / 254 | 86 / 86 / 82 |
| 0, gear-up only while locked | 3 / 4 / 0 | 0 | 6.4 / 6.5 / 6.9 | 354 / 386 / **431** | 102 / 142 / 154 |
| 4 (filter bypassed) | 0 / 0 / 0 | 0 | 19.5 / 15.2 / 27.8 | - | - |

Chosen: gear 2 without gear-up. The long runs' losses are in band (no search; 48 to 192 cycles
unlocked each) but stay a miss (pending hold_losses). With the chosen logic and the bench's 30 DAC
samples (build/lead/F_C, `python3 benches/loop.py --model --from build/lead/F_C --corner C --only
hold,lock,relock,sweep`): cold lock 318 / 309 / 284 cycles, relock 98 / 86 / 98, the lock sweep 0
fails (slowest 286 / 267 / 319), hold_losses 1 / 5 / 0, hold_searches 0, rj_loop 6.9 / 7.0 / 7.4 ps.

### Relock, the third attempt
Recorded attempts: the first build's wake (DR-6), the fourth build's wake set chosen in the model
(110 / 86 / 78, CI bc599e1), and this one: gear 2 with a grid of 48 wake sets (wait 6 or 8, windows
4, 6 or 8, gear-down threshold 0 or 2, lock window 4 or 8, lock threshold 0 or 2) over the ten draws
and DAC samples. The best set is the present one with a wait of 6 (76 / 76 / 84 cycles); the
present set gives 90 / 86 / 82; longer windows left relocks unfinished within 400 cycles; a gear-up
in the wake windows (a one-sided window of four) cycled gears (218 to 262). The wait stays 8 (the
idac wakes in 127 to 178 ns, pending idac_wake). Traced (build/lead/trace_relock.py, tt, draw 3,
cold): after the wake at gear 8 the error is about 420 ps; at gears above 2 the fine filter is
bypassed and the delta-sigma bit moves PH9 - PH1 by a whole fine LSB from cycle to cycle (118 ps at
band 5), and the two decisions in flight after a gear step (DR-29) are the previous gear's, so the
windows of four step down with 90 ps left at gear 2, which moves about 1.5 ps a cycle. The levers
not tried: the filter in circuit from gear 4 on during a wake, or a descent that skips the decisions
in flight after a gear step.

### CI on a clean clone (fifth build)
`.ci/run` on a clean clone at commit 18ffc1c (HOME empty, CI=true, 8 cores): started 21:28:32 by the
machine's clock and ended at 23:39:36 (**131 minutes**, exit 2: SIGNOFF FAIL), beyond CI's 120; its
last job, the settling part at tt (300 cycles, 91 CPU minutes), gave 20.8 % (125 transistor cycles
against the model's 99, at most 20), the one failed row not on the pending list. The model's figures equal the
`signoff sim` runs above (build/lead/SP, N_C) and the loop's build/lead/L_C. Every other row had its figure by 22:54 (85 minutes in;
the cycle bench's ff_cold part 1 last). The settling part (300 cycles of the whole loop at tt) started 34 minutes
in (19 in CI 3e04185), behind the line bench's twelve points, and with gear 2 a cycle of the whole
loop costs about 0.32 CPU minutes against 0.24 (the lock part: 34.1 CPU minutes per 100 cycles
against 25.7 in CI bc599e1; the settling run build/lead/S_tt also passed 88 CPU minutes
unfinished). The commit after 18ffc1c cuts the settling part to 210 cycles (from the preload the
lock takes some 60 cycles, and a settling of up to about 130 cycles after the step, which covers
every count the row passes with the model's 99, ends 16 cycles before the run); that change was not
run through `.ci/run`.

Minutes each bench's runs took (one ngspice thread a run, under CI's load; from the run folders' file
times, the sum of its runs and its longest run):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| cell | 30 | 3.3 | 0.1 (tt_sample_1) |
| combiner | 3 | 6.8 | 2.4 (tt) |
| cycle | 6 | 115.7 | 31.0 (ff_cold_part_1) |
| idac | 3 | 1.4 | 0.5 (ss_hot) |
| idac_mm | 30 | 0.3 | 0.0 (tt_sample_9) |
| line | 12 | 160.6 | 18.8 (ff_cold_temp_-40_vdd_1.71) |
| line_taps | 1 | 13.3 | 13.3 (tt) |
| logic | 1 | 0.0 | 0.0 (tt) |
| model | 8 | 68.4 | 9.7 (ff_cold) |
| pd | 30 | 5.8 | 0.3 (tt_sample_4) |
| loop | 4 | - | lock parts 50.7 (tt), 45.1 (ss_hot), 44.9 (ff_cold, 35 cycles); the settling part unfinished at 78 CPU minutes |

The project's CI on the next submission (commit 1683563, the settling part at 210 cycles) failed
after 6041 s (**100.7 minutes**, exit 2); what it printed of the spec check was cut, and by the
same settling part's figures it failed on settle_agreement_tt as above.

### The settling part and the harmonic (fifth build, second pass)
- **The settling part's step.** Decoded from CI 18ffc1c's tt_part_2 (build/lead/settle/cmp.py):
  the transient stepped REF four edges after the lock flag's edge and the model two; the lock window
  after the flag held three decisions of mixed sign before the step, so with LOL_MIN = 32 the
  transient's lol came at 64 cycles and the model's at 32. Both now step the first REF edge after
  the lock flag's (benches/loop.py SETTLE_AFTER 0, model/loop.py settle_test `now`); the model on
  that CI's fit reads 101 cycles. Run: `signoff sim signoff/mdll.toml loop --corner tt --at part=2
  -j 1 --out build/lead/S2` (190 cycles, 29.4 CPU minutes per 100 cycles, 56 CPU minutes): lock 57
  cycles from reset release, lol 32 cycles after the step, 8-cycle mean within 50 ps 104 cycles
  after the step, out again 13 cycles later (53 to 86 ps slow) after the handover to gear 2: no
  settling count (pending settle_agreement_tt). The part now runs 190 cycles (210 before) for CI's
  time.
- **The harmonic.** The cycle bench's bring-up parts 3 and 4 (`signoff sim signoff/mdll.toml cycle
  --corner tt --at part=3` and part=4, runs build/h_harm/p3, p4; 28 and 20 REF edges, 11.8 and 7.2
  CPU minutes) held the line at 8 td = 1.21 to 2.17 T_ref (REF 62.5 to 80 MHz): 39 of 40 decisions
  late, the ring never with two edges. The RTL bench's and the trace test's line model now follow
  the core (late at any distance slow, slip past 8 td = 1.043 T_ref); `make rtl-test`: 316 passed,
  0 failed; the planted slip fault fails 52 checks on its copy.

### CI on a clean clone (fifth build, second pass)
`.ci/run` on a clean clone at commit 9d34b5a (HOME empty, CI=true, 8 cores): 02:52:18 to 04:29:31 by
the machine's clock, **97.2 minutes**, exit 0, SIGNOFF OPEN (spec 39 of 61 items, faults 1 of 1:
the planted slip fault now turns the passing logic_bench into a failing one). Every failed item is on
`signoff/pending`. The loop's lock parts and the model read the figures of CI 18ffc1c; the RTL bench
316 passed, 0 failed; the settling part as build/lead/S2 (lock 57 cycles from the preload, step at
the next edge, no settling count within 126 cycles, model 101). The settling part started 27 minutes
in and ended last, at 97 (its transient at 32.9 CPU minutes per 100 cycles under CI's load, then
the model's fits); the cycle bench's ff_cold part 1 ended at 83.

Minutes each bench's runs took (one ngspice thread a run, under CI's load; from the run folders' file
times, the sum of its runs and its longest run):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| cell | 30 | 4.2 | 0.2 (tt_sample_17) |
| combiner | 3 | 7.2 | 2.5 (ff_cold) |
| cycle | 6 | 125.0 | 36.2 (ff_cold_part_1); ff_cold_part_2 30.4, tt 16.7 + 14.8, ss_hot 14.2 + 12.8 |
| idac | 3 | 1.5 | 0.5 (ff_cold) |
| idac_mm | 30 | 0.5 | 0.0 |
| line | 12 | 123.9 | 14.7 (ff_cold_temp_-40_vdd_1.71) |
| line_taps | 1 | 17.4 | 17.4 (tt) |
| logic | 1 | 0.0 | 0.0 (tt) |
| model | 8 | 61.0 | 9.2 (ff_cold) |
| pd | 30 | 5.2 | 0.2 (tt_sample_14) |
| loop | 4 | 200.6 | 69.8 (tt_part_2, the settling part, 190 cycles); lock parts 47.4 (tt), 41.2 (ss_hot), 42.1 (ff_cold, 35 cycles) |

## The locked window at accurate settings (issue "The locked window at accurate settings")

### The two parts and the combiner's load
The loop bench now runs two parts a corner (benches/loop.py, architecture section 5, DR-38): the
lock part (part 1: the band search at the acquisition settings, stopped 8 cycles after the lock flag;
project row lock_search) and the window part (the default run, which the locked rows read: from the
preload at the corner's lock codes, tracking from gear 4, the 32-cycle window; with
`--settle-cycles` the REF edge after the window comes 500 ps late and the run goes on, and the model
runs the same step from the same preload, so the locked row settle_agreement reads this run). In
both, the combiner's place on each PH net holds its input load (the leaf `xschem/comb_load`: the
gates PH and VBNC drive in one half_cell and one pulse_gen, as MOS capacitors on their rails), and
the window part then runs the combiner alone (replay.sp in the run folder) on the core's recorded
PH1..PH8 and VBN over the window (an XSPICE filesource) for the duty and the combiner's power.

### Bring-up runs (one ngspice thread each, seven to eight runs at once on 8 cores)

| run | what | result | CPU |
|---|---|---|---|
| build/lead/L2_tt (`signoff sim signoff/mdll.toml loop --corner tt --at part=1 -j 1 --out build/lead/L2_tt`) | lock part, tt, start band 7 | locked at cycle 110, band 5, integrator 0x3B0, no slip | 28.9 CPU minutes per 100 cycles (122 cycles) |
| build/lead/L2_ss_hot (the same at ss_hot) | lock part, ss_hot, start band 8 | locked at cycle 187, band 5, integrator 0xAA0 (tracking in band 5 from cycle 42; gear 2 took the integrator from 0xB2C to 0xAA0), 4 slips in the search | 25.5 per 100 (199 cycles) |
| build/lead/L_ff_cold (the same at ff_cold, the first bench) | lock part, ff_cold, start band 6 | not ended within the bench's 100 minutes (230 cycles at most): no figure | above 43 per 100 |
| build/lead/Wh_tt (`--comb whole`, the window part at the accurate settings from 5:0x37D, 156 cycles at most) | the whole combiner in the deck | not ended within 100 minutes: no figure | above 64 per 100 |
| build/lead/W_ss_hot (`signoff sim signoff/mdll.toml loop --corner ss_hot -j 1 --out build/lead/W_ss_hot`, the window part at the accurate settings from 5:0xAA0, L2_ss_hot's lock codes) | comb_load, accurate | **no lock flag** within its 122 cycles: tracking in band 5 from cycle 8, the integrator hunts between 0xAE4 and 0xB64 (a quarter of a fine code) with a period of about 70 cycles, PH1(n+1) - PH9(n) swings between about -15 and +25 ps, and the decisions stay one-sided for some 36 cycles at a time, so no 32-cycle window sums within the lock threshold | 72.7 per 100 (122 cycles) |
| build/lead/W3_tt (the window part at the accurate settings, tt, from 5:0x37D as Wh_tt) | comb_load, accurate | **no lock flag** within 122 cycles: the same limit cycle, the integrator between 0x339 and 0x3A1 with a period of about 60 cycles, PH1(n+1) - PH9(n) between about -10 and +26 ps, decisions one-sided for some 30 cycles at a time | 80.3 per 100 (122 cycles) |
| build/lead/L_tt, L_ss_hot | the first lock-part runs | the same locks as L2_tt, L2_ss_hot; locked = 0 from the bench's stop (docs/failures.md) | 29.7, 27.5 per 100 |

The window part at the accurate settings (trtol 1, reltol 1e-3, 50 ps bound) from the tt preload
needs the lock from the preload (57 cycles from reset release in CI 9d34b5a's settling part) and the
window (34 edges), about 92 cycles; Wh_tt (with the combiner in the deck) had not ended after 100
minutes. Its run stops at the window's end, or at 122 cycles without a lock flag: so the accurate
settings cost more than 0.82 CPU minutes a cycle of the whole loop (more than 1.09 if it locked as
CI 9d34b5a's settling part did), three to four times the acquisition settings' 0.29. That is beyond
the bench's 100 minutes a run, and so beyond CI at any corner: the window part runs at the
acquisition settings at every corner (`--window-settings acquisition`), and DR-38 stays open
(pending window_accuracy).

W_ss_hot and W3_tt show what the acquisition settings hide: there the deck's own error (tens of ps a cycle,
DR-38) scatters the detector's decisions, so a 32-cycle window sums near zero and the lock flag
rises; at the accurate settings the loop at gear 2 with the fine filter hunts in a slow limit cycle
(about 70 cycles, +-20 ps) whose decisions come in runs longer than the lock window, and the flag
never rises. The model without device noise locks from the same kind of start (its settling test
from the tt preload: lock at cycle 153, build/lead/smodel), with a scatter of 1.3 to 2.7 ps: the
model does not show the transistor loop's limit cycle. Not traced yet: the fine filter's and the
bias's time constants in the model against the core's, and the decision latency, are the
candidates (pending window_accuracy).

### CI on a clean clone (the locked window, first pass)
`.ci/run` on a clean clone at commit 478b0ac (HOME empty, CI=true, 8 cores), started 08:06 by the
machine's clock (its end and verdict in the next section or the closing note). The loop's default
run is the band search with its window at the acquisition settings, the combiner's load in the loop
and the combiner replayed (folders `build/signoff/mdll/spec/loop/CORNER` of the clone):

| corner | lock | spe | scatter | duty | power (core + combiner) | latch margin | CPU per 100 cycles |
|---|---|---|---|---|---|---|---|
| tt | cycle 110, band 5, 0x3B0 | 37.3 ps (se 7.3) | 41.3 ps | 39.0 - 51.0 % | 3.93 + 2.15 = 6.07 mW | 1.11 ns | 29.3 |
| ss_hot | cycle 187, band 5, 0xAA0 | 50.9 ps (se 4.8) | 27.2 ps | 38.8 - 46.8 % | 3.54 + 1.94 = 5.49 mW | 0.88 ns | 26.6 |
| ff_cold | capped at 35 cycles, no lock | - | - | - | - | - | 86.8 |

With the whole combiner in the loop (CI 18ffc1c) spe was 11.7 and 17.8 ps and ss_hot locked at 111;
the combiner's load changes the search's path (ss_hot now tracks in band 5 for 145 cycles at gear 2
before its window sums within the threshold) and the window's reading, both at the acquisition
settings whose error is tens of ps a cycle. ff_cold with the load costs 86.8 CPU minutes per 100
cycles in its search (124 with the whole combiner in CI 18ffc1c).

At 09:57 by the machine's clock (111 minutes in) CI 478b0ac was still running, its last jobs the
cycle bench's ff_cold parts (41 minutes each so far, 36 in CI 9d34b5a) and line_taps (29 minutes so
far, 17 before): beyond the 100 minutes aimed at, and its verdict was not read in this session. Its
loop figures above come from the clone's run folders. The next step for CI's time is the cycle
bench at ff_cold and the model's cost, not the loop (the loop's three runs ended by about 96 minutes).

## The locked window, second pass: the hunt through the fine low-pass and the proportional term

### The hunt, traced
The window part's failure to lock at the accurate settings (first pass, runs build/lead/W3_tt,
W_ss_hot) is a bang-bang limit cycle: the integrator at gear 2 (4 of 256 a fine LSB a decision)
reaches PH9 only through the fine low-pass (tau_filt) and two cycles of decision latency, so it
overshoots by about 2 K (tau + 2) and turns with a period of about 4 (tau + 2) cycles, whose
one-sided runs of decisions outlast the 32-decision lock window. The model shows it without device
noise (`python3 benches/loop.py --model --from build/lead/PM_tt/spec/model/tt --corner tt --only
scatter --params prop=0`: hunt_windows_over_pct 20.4, hunt_run_max 26, hunt_integ_pp 104). The
first pass's reading that the model did not show it came from one run whose lock flag rose at the
first window after the gear step.

The cycle bench's new bring-up part 5 (`signoff sim signoff/mdll.toml cycle --corner tt --at
part=5 -j 1 --out build/lead/lag_tt`, 51 CPU minutes) steps F 9 -> 10 at band 5 with FILT high and
k held, open loop, in the whole core: 8 td moves 98.9 ps with a fitted time constant of 21.2 cycles
(338 ns; fit residue 9.8 ps rms, the deck's own error), against the idac fit's 235 ns at band 8. Its
estimate for a gear-2 loop without a proportional term: a period of about 93 cycles and 72 ps peak
to peak.

### The proportional term (rtl/mdll_ctrl.sv PROP, model/ctrl.py prop)
With the low-pass in circuit the DAC code is the integrator plus PROP after a late decision and less
PROP after an early one (saturating; cleared with filt low); the delta-sigma and fine read that code.
The RTL bench checks the code against the integrator and the term's register every cycle, the
term's absence while filt is low, the delta-sigma's duty at both rails and at 0x9A0 as the mean of
code[7:4], and the term's sign after a late and an early decision (319 passed, 0 failed).

Model runs on the fits of `signoff sim signoff/mdll.toml model --corner C --samples 0 -j 1 --out
build/lead/PM_C` (PROP = 32 there) and `python3 benches/loop.py --model --from
build/lead/PM_C/spec/model/C --corner C --params prop=64`:

| figure | PROP 0 (CI 18ffc1c) | PROP 32 (PM_C) | PROP 64 (the product) |
|---|---|---|---|
| hunt_windows_over_pct (no noise), tt / ss_hot / ff_cold | 20.4 at tt | 0 / 0 / 0 | 0 / 0 / 0 |
| hold_losses in 3 x 10^5 locked cycles | 0 / 2 / 3 | 0 / 0 / 0 | 0 / 0 / 0 |
| cold_lock, worst | 348 / 370 / 306 | 276 / 277 / 252 | 255 / 245 / 252 |
| relock, worst | 102 / 98 / 86 | 82 / 90 / 102 | 74 / 90 / 66 |
| rj_loop | 6.91 / 6.87 / 7.38 ps | 6.48 / 6.50 / 7.04 ps | 6.60 / 6.48 / 7.15 ps |
| scatter without noise (one window) | - | 2.52 / 1.53 / 3.65 ps | 4.94 / 2.15 / 6.18 ps |

Against tau_filt (a script over PM_tt's fit, build/lead/trace/tr6.py, not committed; 600 locked
cycles at 62.5 MHz with one draw of device noise): the share of 32-decision windows above LOCK_MAX
was 16.0 / 30.2 / 36.2 % without the term at tau_filt 235 / 338 / 530 ns, 1.9 / 7.4 / 12.7 % with
PROP = 32 and 0 / 0.9 / 2.1 % with PROP = 64. The core's low-pass is the slower one (part 5 above),
so the product has PROP = 64.

### The transistor loop with the term (PROP = 32; one ngspice thread each, eight runs at once)

| run | what | result | CPU per 100 cycles |
|---|---|---|---|
| build/lead/P_s_tt (`signoff sim signoff/mdll.toml loop --corner tt -j 1 --out build/lead/P_s_tt`) | CI's default: band search and window, acquisition | lock at cycle 110 (band 5); spe 44.2 ps, scatter 40.7 ps, duty 39.7-52.2 %, 6.07 mW, latch margin 1.10 ns | 32.5 |
| build/lead/P_s_ss_hot (the same at ss_hot) | as above | lock at cycle **123** (187 without the term: the gear-2 hunt had held it 145 cycles); spe 11.1 ps, scatter 26.4 ps, duty 39.0-45.3 %, 5.49 mW, 0.91 ns | 29.0 |
| build/lead/PS_tt (`build/lead/ws.toml`: window part from 5:0x3B0, acquisition, the 500 ps step after the window, 230 cycles at most) | window part and step | **no lock flag** in 122 cycles: after the gear step (cycle 27) the integrator ramped one-sided (about 70 % late) from 0x394 to 0x408 over 70 cycles and back, as W5_tt did without the term | 31.7 |
| build/lead/PS_ss_hot (the same at ss_hot, from 5:0xAA0) | window part and step | **locked at cycle 57** from the preload; spe 32.1 ps, scatter 32.6 ps, duty 38.7-45.6 %, 5.49 mW; the step at cycle 90, **settled in 96 cycles**, no slip; the model from the same preload locked only at cycle 233 (its line is offset from the core's, model_line_offset) and gave no settling count within the transient's 132 cycles, so no settle_err_pct | 30.7 |
| build/lead/PS_ff_cold (the same at ff_cold, from 4:0x5B0, no step) | window part | stopped at 80 minutes for CI's run, no figure | - |
| build/lead/P_wa_tt, P_wa_ss_hot (`build/lead/wa.toml`: the window part at the accurate settings) | window part, accurate | not ended within the bench's 100 minutes (122 cycles at most at about 0.8 CPU minutes a cycle, eight runs at once): no figure | above 80 |

PROP = 64 (the product's value, chosen after these runs) has not been run in the transistor loop
outside CI. The ramp of PS_tt after the gear step is slower than the model's hunt: the core's
low-pass is slower than the fit's, and the deck's own error at the acquisition settings (tens of
ps a cycle) makes the decisions noisy, which weakens the term's lead.

### CI on a clean clone (the locked window, second pass)
`.ci/run` on a clean clone at commit 2f89a92 (HOME empty, CI=true, 8 cores), started 14:13:44 by
the machine's clock, ended about 16:24: **131 minutes, exit 1, SIGNOFF FAIL**. The one cause: the
cycle bench's ff_cold part 1 did not end within its bench's 60 minutes (its rows at ff_cold got no
value); every other failed item is a row of `signoff/pending`, and the loop and model figures are
those in the README (CI 2f89a92). Under the same load the ff_cold parts of the cycle bench took 36
minutes in CI 9d34b5a and 41 or more in CI 478b0ac; here they started about 70 minutes in, behind the
line, loop and model jobs, and ran beside a bring-up loop run (build/lead/W64_tt, one thread, its
last 35 minutes; stopped at 16:14 with no figure) and, for the first minutes of CI, the end of
build/lead/PS_ss_hot. Job times from the run folders' file times (minutes of wall time, under
CI's load): the line's points up to 29 (ff_cold, -40 C, 1.71 V); loop tt, ss_hot, ff_cold 49, 49 and
35 (146, 159 and 35 cycles at 30.9, 28.0 and 93.3 CPU minutes per 100); model tt, ss_hot, ff_cold
18, 18, 19 and its samples about 14 each; line_taps 32; cycle tt 33 + 28, ss_hot 29 + 26, ff_cold
part 2 51 and part 1 over 60.

Changed after this CI, not run through CI in this session: the cycle bench's time-out 60 -> 75
minutes, and the ff_cold loop's cap 70 -> 50 cycles (the run stops at cycle 15 instead of 35; it
locks at neither, and it saves about 19 CPU minutes). CI's time is over the 100 minutes aimed at
and near the 120 of its bound: the next cut is the model's and the line's CPU under load (each runs
about twice its quiet time when eight whole-core jobs share the machine's memory), not a corner or
a row.

### CI's time, third pass (the cycle bench in four parts)
The project's own CI of commits 2f89a92 to 4868385 did not end within its 7200 s (stop 23; CI
9d34b5a had taken 7061 s there against 97.2 minutes on a clean clone here, so a clean-clone run
here has to end within about 95 minutes). Measured on this machine, one ngspice thread a run:

| run | what | result |
|---|---|---|
| build/lead/C1_ff (`signoff sim signoff/mdll.toml cycle --corner ff_cold --at part=1 -j 1 --out build/lead/C1_ff`, the two-part bench) | ff_cold part 1, 34 REF edges, beside up to seven other runs | 2191 CPU s (36.5 minutes), 37 minutes of wall time |
| build/lead/ffx/W, L, Wtt (the first 60 ns of C1_ff's deck, `rusage all`, run by hand outside signoff, so without its .spiceinit: analysis times only) | whole combiner / its input load (comb_load) / whole combiner at tt | analysis 137 / 77 / 87 s; 1417 / 1021 / 1196 time points at 7.0 / 6.4 / 4.5 Newton iterations each |
| build/lead/ffx/Wt50, Wgear, Wabs, Witl | W with a 50 ps bound, gear, abstol 1e-10 and vntol 1e-5, itl4 30 | 139 / 144 / 153 / 143 s: none cuts the cost |
| build/lead/ffx/par_1..7 | seven copies of L at once | analysis 87 to 97 s against 77 s alone |
| build/lead/C4_ff (`signoff sim signoff/mdll.toml cycle --corner ff_cold -j 4 --out build/lead/C4_ff`, the four-part bench, first cut) | parts 1 / 6 / 2 / 7 | 1178 / 1201 / 1367 / 637 CPU s (20 / 19 / 22 / 20 edges); part 1 failed: with two A0 cycles after the clear no cycle of a line under 600 MHz gave a reset margin at ff_cold (seq's band 8 runs at 635 MHz there) |
| build/lead/C1b_ff (part 1 with four A0 cycles) | ff_cold part 1, 22 edges | 1401 CPU s; margins 1.138 / 1.164 ns (cell / latch), drift 0.044 %, every other row of part 1 as in C1_ff |

Each whole-core ngspice run holds about 2.5 GB (a loop run 2.0 GB), so eight at once hold about 20
GB of the machine's 23.5. The split adds each part's DC start and two cleared edges (83 edges a
corner against 69) and halves the longest job of CI's tail; the cycle bench and its rows now stand
last in signoff/mdll.toml, so that its jobs start after line_taps (signoff starts the runs in the
rows' order, the locked file's first).

The window part with PROP = 64 (`signoff sim build/lead/ws64.toml loop --corner tt,ss_hot -j 2 --out
build/lead/W64`; build/lead/ws64.toml is signoff/mdll.toml with the loop's `--default window
--settle-cycles tt=230,ss_hot=230`; acquisition settings; not committed): **locked from the preload
at tt at cycle 89** (band 5, integrator 0x3E8; PS_tt with PROP = 32 did not lock in 122 cycles) and
at ss_hot at cycle 57; spe 25.4 / 25.9 ps, scatter 34.3 / 32.0 ps rms, duty 39.6-49.5 / 38.5-46.0 %,
6.07 / 5.49 mW, no slip; the 500 ps step at cycles 122 and 90 gave no settling count within the 230
cycles (101 and 132 cycles after the step), and the model from the same preloads locked only at
185 and 201 (model_line_offset); 17.7 and 15.9 CPU minutes per 100 cycles beside four cycle-bench
runs.

CI on a clean clone at commit abc5399 (`HOME= CI=true bash .ci/run`, 8 cores, nothing else on the
machine): **77.5 minutes (4647 s), exit 0, SIGNOFF OPEN**; the spec check 40 of 61 items passed,
every failed item a row of `signoff/pending`; the planted fault caught (1 of 1); RTL bench 319
passed, 0 failed. The loop and model figures equal CI 2f89a92's (the same decks). Job times from
the run folders' file times (minutes of wall time, the sum of a bench's runs and its longest):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| cycle | 12 | 180.7 | 26.5 (ff_cold part 2; 25.8 CPU minutes) |
| line | 12 | 151.5 | 17.2 (ff_cold, -40 C, 1.71 V) |
| model | 8 | 63.8 | 10.0 (ff_cold) |
| loop | 3 | 63.5 | 27.8 (ss_hot, 159 cycles at 16.0 CPU minutes per 100; tt 146 at 17.5; ff_cold 15 at 47.3) |
| line_taps | 1 | 19.6 | 19.6 |
| combiner | 3 | 6.6 | 2.3 |
| pd, cell, idac, idac_mm, logic | 94 | 10.5 | 0.5 |

The cycle bench's parts started 36 (tt) to 51 (ff_cold) minutes in and ended last. Its CPU minutes
(cpu_s) by part 1 / 6 / 2 / 7: tt 12.9 / 12.3 / 14.1 / 7.5, ss_hot 10.7 / 10.1 / 11.8 / 6.1, ff_cold
24.4 / 23.0 / 25.8 / 11.9. Its figures: margins at least 0.42 ns (cell) and 0.46 ns (latch) at
ss_hot part 2; VBN ripple 0.71 / 1.18 / 0.50 mV (part 2 the worst, 0.45 to 0.62 mV in the others);
DR-4 spread 27.6 / 22.1 / 36.4 ps and ring against branch -1.06 / -1.25 / -0.92 % (part 6); duty of
every output cycle 32.4-74.7 / 33.7-65.7 / 39.1-78.5 %; 3 of part 2's cases off target at every
corner; the other thirteen rows met at every corner. The loop's per-cycle CPU was about half CI
2f89a92's (17.5 against 30.9 at tt) with no bring-up run beside it.

## The locked window, fourth pass: the window part in CI at every corner

Runs of this pass, one ngspice thread each, six at once on 8 cores (build/lead/acq, acc and ffL are
this bench from files that differ from `signoff/mdll.toml` only in the loop's command and its
time-out: `signoff sim build/lead/X.toml loop --corner C -j N --out build/lead/X`; the files are
not committed, the commands below say what differs):

| run | what | result | CPU per 100 cycles |
|---|---|---|---|
| build/lead/acc, tt (`--default window --preload tt=5:0x3B0 --window-settings accurate`) | window part, **accurate settings**, from the lock part L2_tt's codes | **locked at cycle 89** (band 5); spe **1.18 ps**, scatter **6.07 ps rms**, duty **44.3-46.7 %**, 6.03 mW (core 3.91, combiner 2.12), latch margin 1.19 ns, no slip; the window's mean integrator 0x378 (0x3E9 at the acquisition settings) | 46.3 (125 cycles) |
| build/lead/acc, ss_hot (the same from 5:0xAA0) | window part, accurate | **locked at cycle 89**; spe **7.59 ps**, scatter **4.13 ps rms**, duty **40.4-43.0 %**, 5.49 mW, latch margin 0.97 ns, no slip | 41.8 (125 cycles) |
| build/lead/acq, tt (`--default window --settle-cycles tt=340 --window-settings acquisition`, same preload) | window part and the 500 ps step, acquisition | locked at cycle 89; spe 25.4 ps, scatter 34.3 ps; the step at cycle 122, **settled in 109 cycles**, no slip after it; the model from the same preload on its own fit's line locked at 185 and settled in 98 (10.1 %) | 16.2 (340 cycles) |
| build/lead/acq, ss_hot (the same from 5:0xAA0) | as above | locked at cycle 57; spe 25.9 ps, scatter 32.0 ps; the step at cycle 90, **settled in 140 cycles**; the model on its own line locked at 201 and settled in 134 (4.3 %) | 14.8 (340 cycles) |
| build/lead/ffL, ff_cold (`--default search --cycles ff_cold=420 --start-band ff_cold=model`) | the band search and its window, acquisition | **locked at cycle 110** (band 6 -> 5 -> 4, the model's band 4), integrator 0x720 at the flag; spe 7.6 ps, scatter 36.5 ps, duty 42.5-52.3 %, 6.60 mW, latch margin 1.29 ns | 50.6 (146 cycles) |
| build/lead/acq, ff_cold (from 4:0x5B0, the model's code corrected by the core's offset at tt and ss_hot; `--settle-cycles ff_cold=300`) | window part and step, acquisition | **locked at cycle 73**; spe 2.3 ps, scatter 31.2 ps, duty 43.3-52.9 %, 6.59 mW; the step at cycle 106, **settled in 135 cycles**, no slip; the model on its own line locked at 169 and settled in 92 (31.9 %) | 49.3 (300 cycles) |
| build/lead/ffW, ff_cold (`--default window --preload ff_cold=4:0x720 --window-settings acquisition`, ffL's codes) | window part, acquisition | **locked at cycle 57**; spe 5.7 ps, scatter 50.2 ps, duty 42.2-52.7 %, 6.60 mW | 49.6 (93 cycles) |
| build/lead/ffA, ff_cold (the same at the accurate settings) | window part, **accurate** | **locked at cycle 57**; spe **7.95 ps**, scatter **14.1 ps rms**, duty **46.8-49.1 %**, 6.57 mW, latch margin 1.38 ns, no slip | 49.7 (93 cycles) |

The 500 ps step (REF 16 -> 16.5 ns) asks the line for 3 % more delay: at tt the integrator walked
down at gear 2 (4 a cycle) for 64 cycles until the lock window saw the loss, then at gear 4 (16 a
cycle) through the band's floor into band 4 (0xB80), where the 8-cycle mean came within 50 ps at
cycle 109 after the step. The run of 230 cycles in the third pass (W64) had stopped 101 cycles after
the step, before that; 300 cycles now carry it with some 70 to spare.

The model's line (the cell-chain td table of model/fit.py) is 4.1 % slow against the core's at tt
and 4.9 % at ss_hot at the core's lock codes (model_line_offset), so from the core's preload it
first had to walk to its own lock code (185, 201 cycles). The settling test now scales the model's
td so that it holds lock at the code where the core held it over the window (model/loop.py
scale_to: the window's band and mean integrator, the delta-sigma's two codes interpolated; the
unit test checks it on a made-up line). On the same runs' records
(build/lead/trace/rescore.py, not committed) the scaled model locks at cycle 57 at tt and 57 at
ss_hot and settles in **101** (tt, 7.3 % from 109) and **129** cycles (ss_hot, 7.9 % from 140); at
ff_cold (acq's run from 4:0x5B0) it locks at cycle 73 as the core and settles in **112** against 135
(17.0 %).

At ff_cold the accurate settings cost no more than the acquisition ones (49.7 against 49.6 CPU
minutes per 100 cycles; at tt 46.3 against 16.2): at the acquisition settings ff_cold's fast edges
already set the step. CI therefore reads the window at the accurate settings at ss_hot and ff_cold,
and at tt the acquisition window with the settling step (the step at the accurate settings would
need some 170 cycles more at tt, about 80 CPU minutes, beyond a run's 100); the accurate window at
tt stands outside CI (build/lead/acc).

The window's scatter at the accurate settings against the model's without device noise (CI 2f89a92,
PROP = 64: 4.94 / 2.15 / 6.18 ps one window, 4.63 / 2.21 / 4.79 ps over 300 locked cycles): tt 6.07
against 4.94 (the model 19 % lower), ss_hot 4.13 against 2.15 (48 % lower). Traced on the windows'
records (build/lead/trace/win.py, not committed): the error follows the integrator's hunt (0.32 ps
a count at tt, 0.41 at ss_hot; the integrator moves 4 a decision at gear 2 plus PROP), which
explains 3.4 ps rms of tt's 6.07 and 2.8 ps of ss_hot's 4.13, about the model's figure; the rest
(5.0 and 3.1 ps rms) is not in the model: the reset history of the injection (DR-4's spread over k'
- k, 0.51 ps at tt and 1.82 ps at ss_hot at trtol 1 on the third build) and the accurate deck's own
error (within 1.1 and 3.4 ps of the reference on the cycle bench's deck, DR-18) are the candidates,
not separated.

### CI on a clean clone (the locked window, fourth pass)
`.ci/run` on a clean clone at commit f24eb84 (`HOME= CI=true bash .ci/run`, 8 cores, nothing else
on the machine), started 02:41 by the machine's clock: **79.7 minutes (4779 s), exit 0, SIGNOFF
OPEN**; the spec check 43 of 61 items passed (40 in CI abc5399: loop_locks, spe_loop and duty_high
now pass at every corner), the goals 1 of 2 (static_phase_error 28.8 ps; the other needs the flow's
logic power), every failed item a row of `signoff/pending`; the planted fault caught (1 of 1);
pytest 32 passed; RTL bench 319 passed, 0 failed.

The loop's default runs: tt locked at cycle 89 (acquisition settings), the window spe 25.4 ps,
scatter 34.3 ps, duty 39.6-49.5 %, 6.07 mW; the step at cycle 122 settled in 109 cycles, the model
(scale 0.959) locked at 57 and settled in 101: settle_err_pct 7.34; ss_hot locked at 89 (accurate),
spe 7.59 ps, scatter 4.13 ps, duty 40.4-43.0 %, 5.49 mW; ff_cold locked at 57 (accurate), spe 7.95
ps, scatter 14.1 ps, duty 46.8-49.1 %, 6.57 mW; no slip in any window. These equal the runs
build/lead/acq (tt, to its 300th cycle), acc (ss_hot) and ffA (ff_cold) figure for figure.

Job times from the run folders' file times (minutes of wall time, the sum of a bench's runs and its
longest):

| bench | runs | minutes, sum | longest |
|---|---|---|---|
| loop | 3 | 181.7 | 62.1 (ss_hot, 125 cycles at 45.6 CPU minutes per 100; tt 61.7, 300 cycles at 18.0; ff_cold 57.9, 93 cycles at 55.7) |
| cycle | 12 | 161.0 | 23.4 (ff_cold part 2) |
| line | 12 | 132.1 | 15.3 (ff_cold, -40 C, 1.71 V) |
| model | 8 | 62.1 | 9.6 (ff_cold) |
| line_taps | 1 | 17.8 | 17.8 |
| combiner | 3 | 6.3 | 2.2 |

The loop's three runs started 11 minutes in and ended at 69 to 73 minutes; the cycle bench's parts
started 36 (tt) to 58 (ff_cold part 7) minutes in and ended at 79.3 (ff_cold part 2). The cycle
bench's CPU (cpu_s) by part 1 / 6 / 2 / 7: tt 11.8 / 10.8 / 12.2 / 6.6, ss_hot 9.9 / 9.4 / 10.6 /
5.8, ff_cold 21.7 / 19.6 / 22.6 / 10.8 CPU minutes.

## The output's fixed pattern and room for the drawn ring (first pass)

The issue's work ran in six work trees of the project, one block each, one ngspice thread a run; a
run is named by its command and its folder under that tree's `build/`. The circuit changes (commits
f108e3c and e3c58b1, kept on branch `ph-buffers-attempt`) were taken back out of main before CI
(commit b9977cd): with them the loop did not lock from its old preloads within the cap at ss_hot
and ff_cold (below), and there was no time left in the session for lock runs that set new ones.
Main keeps the pattern's measurement and its rows.

### The pattern as a figure (commit a591c58)

`model/edges.py` (`fixed_pattern`) takes per-cycle PH1..PH9 and CLKOUT edges; the interval error by
position e_j = (PH(j+1) - PHj) - (PH9 - PH1)/8 (mean over the cycles, spread max - min), the edge
pattern x_j from each cycle's even grid, and the spur of the strictly periodic train with those mean
offsets through model/loop.py's own `spurs()` (a test shows the two agree within 0.003 dB on a locked
model run; known-answer tests: an even grid, one moved edge, one longer interval). The cycle bench's
part 6 (case A, ten cycles at held code A, every k' - k) and the loop bench's window print them.
`signoff sim signoff/mdll.toml cycle --corner C --at part=6 --out build/pattern/c6_C`, circuit of
CI f24eb84 (612 / 454 / 1104 CPU s):

| corner | mean e_1 .. e_8 (ps) | worst | PH rms / spur | CLKOUT rms / spur |
|---|---|---|---|---|
| tt | -6.2, 39.3, 14.9, -11.0, 9.9, 23.3, -34.5, -35.8 | 2.18 % of td | 23.6 ps / -26.5 dBc | 23.6 ps / -27.0 dBc |
| ss_hot | -2.1, 50.8, 12.8, -19.7, 12.2, 21.5, -36.8, -38.7 | 2.81 % | 25.9 / -26.3 | 30.2 / -26.2 |
| ff_cold | -8.8, 32.4, 13.2, -6.0, 9.7, 16.9, -29.5, -27.8 | 1.79 % | 20.1 / -27.5 | 19.4 / -28.9 |

The loop's window code was run on a synthetic record and on the cycle run's waveforms with the
combiner's replay (build/pattern/fake_loop, build/pattern/replay), not in a loop run: the replayed
CLKOUT's pattern differed from the in-core CLKOUT's by up to 22 ps at some positions there.

### Equal PH paths and loads (branch ph-buffers-attempt, f108e3c)

Leaf `ph_buf` (two inverters; stage 1 n and p W 4 L 0.15, stage 2 n 4, p 11) after every matrix
output, the TG rows on internal nets with 3 fF; every buffered PH net carries one input of each
reader kind (the combiner's, bbpd's data and clear, inj_latch's, rst_pulse's, brst_pulse's), real or
as a dummy leaf (`ph_load_*`, comb_load). Its one-path bench (build/phbuf/size/buf_cell.sp): PH
20-80 % slew 19.9 / 16.2 / 24.4 mV/ps (tt / ss_hot / ff_cold), matrix net to PH 101 / 131 / 72 ps,
sigma of that delay 1.35 ps over 30 mismatch seeds at tt. Cycle bench part 6, the buffers alone
(build/phbuf/c6_tt_base, c6_tt2, c6_ss_base, c6_ss, c6_ff): PH pattern 24.6 -> 12.7 ps rms at tt,
27.4 -> 12.7 at ss_hot, 13.7 at ff_cold; what was left was a ramp turning at PH6 -> PH7, the branch
against the ring. Reset margins rose (tt 0.93 / 0.97 -> 1.04 / 1.07 ns, ss_hot 0.74 / 0.78 -> 0.87 /
0.91); case A's duty moved from 43.1-46.7 to 50.5-54.9 % at tt.

### The branch at the ring's delay (e3c58b1)

Traced on a 7-cycle copy of part 6 (build/branch/x/*): VBN held by 1 uF -1.12 %, every reader
behind an ideal buffer -1.09 %, trtol 1 with reltol 1e-4 -1.20 %: none of them. The cause is X's rest
level after the reset's end, which follows the RSTB edge's rate (RST_RINGB 141 ps, BRSTB 332 ps, 20 to
80 %): branch cells rested 16 mV low (docs/failures.md). A rest keeper in dly_cell (two pfets W 0.42
in series, on A and on Y) gave -0.237 % at tt and -0.151 % at ss_hot in part 6 (build/branch/c6_tt_fix,
c6_ss_fix; -1.062 before), the cell-chain 8 td 1 to 1.8 % shorter.

### The reset path (f108e3c)

The injection latch drives INJ from its latch node; rst_pulse, sel_latch and sel_copy take low-Vt n
devices and wider drivers. Own deck build/retimer/deck/rs.sp (VBN held, accurate settings): w 0.489 ->
0.365 ns at ss_hot (0.284 tt, 0.215 ff_cold), d_rs 0.285 -> 0.234, REF to the edge at the ring cell
0.444 -> 0.300 ns. Cycle bench part 2 at ss_hot: 0.418 / 0.458 -> 0.595 / 0.661 ns (build/retimer/
c2_ss_base, c2_ss_new). The figure subtracts the case's median lock offset while case F's line still
settles, so it reads the margin low (cycle 20: 44 ps own offset against 236 ps subtracted); not
changed.

### All together (f108e3c + e3c58b1), the cycle bench at every corner

`signoff sim signoff/mdll.toml cycle --corner tt,ss_hot,ff_cold -j 3 --out build/runs/cycle`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| interval error, worst by position (part 6) | 0.436 % | 0.739 % | 0.205 % |
| PH / CLKOUT pattern rms | 3.81 / 10.4 ps | 5.27 / 13.1 ps | 1.59 / 4.38 ps |
| CLKOUT pattern's spur | -34.2 dBc | -30.7 dBc | -42.6 dBc |
| ring against branch | -0.118 % | -0.466 % | -0.015 % |
| reset margins, least of the parts (cell / latch) | 1.00 / 1.05 ns | 0.73 / 0.79 ns | 1.38 / 1.42 ns (parts 6, 1) |
| duty, case A | 50.5-54.9 % (part 6: 32.4 least over the run) | 44.5-49.7 % | 50.3-54.7 % |
| DR-4 spread | 16.1 ps | 34.6 ps | 17.3 ps |

At tt CLKOUT carries a pattern of its own beyond the PH edges' (-26, -27 and -20 ps at positions 3,
4 and 7, the positions whose nets the retimer reads): not traced. ff_cold's part 1 stopped on the
bench's own check of its DC start: 10.31 mA in the cleared state against its 10 mA guard (8.4 before
at tt in part 1, 6.2 -> 6.9 mA at tt in part 6; the faster reset path adds 0.6 to 0.9 mA in the clear,
not traced). The combiner bench through ph_buf (build/runs/combiner): 52.6-53.5 % at tt, 53.8-54.6 %
at ff_cold (budget 47-53); at ss_hot it stopped on "X of half_cell 1 not back within 2 mV before PH1"
(the half_cell's X sags from 1.71 to 1.63 V over about 4 ns after release, build/comb). The keeper of
dly_cell in half_cell too (build/runs/combiner2) ended the stop but gave 51.7-55.9 % and a re-arm
margin of 4 to 12 ps; not kept. line_taps at tt with the reader loads as dummies on the PH nets
(build/runs/line_taps): dr3_intervals 0.219 %, tap slew 9.86 mV/ps, f 273.9 to 831.2 MHz.

### The loop with them (build/runs/loop_C, `signoff sim signoff/mdll.toml loop --corner C`)

From the old preloads (tt 5:0x3B0, ss_hot 5:0xAA0, ff_cold 4:0x720) the integrator walked a long way
at gear 4: at tt to about 0x6A0 and locked at about cycle 90 (the window held), but the settling part
stopped on its own check of REF's periods; at ss_hot to 0xEC0 and at ff_cold to 0x840, no lock flag
by the deck's cap at cycle 122 (57.7 CPU minutes per 100 cycles at ss_hot). Cause: the line moved
(the keeper shortens the cells, the buffers change the taps' load), so the constant preloads were
stale, as DR-42 warned. Next: preloads from lock runs of this circuit (5:0x6A0, 5:0xEC0, 4:0x840 as a
start), then the window's figures.

### Room for the drawn ring, attempt 1 (work tree of build/range, not applied)

Starve W 4 -> 8 (L 2) in dly_cell and every copy, the DAC unit 1.4 times larger (3.125 -> 4.375 uA at
10 uA), the base 5 -> 4 units: `signoff sim signoff/mdll.toml line --corner C --at temp=T --at vdd=V`
at ss, -40 C, 1.71 V: f_high 655.9 -> 787.7 MHz, overlap 14.45 % (build/range/base, a2); at ff, 105 C,
1.71 V (where f_low is highest): f_low 354.9 MHz, overlap 13.05 % (a2_ff105); the other ten points not
run. The idac (own copy with W 8 loads): tau 8.11 / 4.91 ns at ss_hot / ff_cold, power 1201 / 1653 uW;
sigma(td)/td 0.621 % against 0.601 % at W 4 (30 seeds, own copy of the cell deck). Every lock code
moves with it, so it waits for the preloads from the model (DR-42).
