#!/usr/bin/env python3
"""The cycle bench (DR-32): the whole analog core (spice/mdll_top.spice: idac, inj_latch, rotor,
matrix, retimer, bbpd, combiner) with ideal logic drives, open loop, at every corner, per cycle.

The deck is benches/cycle.sp (hand-written). This script writes its two include files into the run
folder (the corner's models and leaf cells with the SPICE blocks, as benches/loop.py includes them;
the drives as PWL sources in logic units from the cases below), runs ngspice once, and measures
the waveforms with model/edges.py.

The drives follow the logic's timing (rtl/mdll_ctrl.sv, architecture section 2): REF rises at the
case's period (50 ps edges, high half a period); band, fine, sel_nxt, clr and pdn change C2Q after
a REF rising edge (the logic's flip-flops); sel_nxt shown from REF n on is the k of cycle n+1 (the
pre-bank register takes it at PH3 of cycle n); the codes of cycle n are applied after REF n.

Codes for "15 % early to just late of REF" come from this corner's line: model/fit.py's idac
operating points (all 256 codes) and its cell-chain td table (the loop bench's predict_band: about
a minute a corner); the code whose 8 td lies nearest the target is used, preferring F near 8.
The chain's td differs from the running line's by 1 to 2 %, so every case's real position is
measured and printed; a case whose line is not on its side of REF (the line cannot reach it at this
corner) is counted as failing in `cases_off_target`, never skipped.

Cases, in four parts (SIGNOFF_PART, from the rows' at = {part = [1, 6, 2, 7]}: signoff runs each
part as its own job at each corner, so they run side by side; the rows that need one part's cases
name that part alone). Each part is one transient from its own DC start with CLR high (REF 0 in the
clear, CLR low from REF 1), and its last REF edge only decides the cycle before it. Part 1 (22 REF
edges): seq, clear, A0, end; part 6 (19): start, A0, S, A, A+, end; part 2 (22): start, B..F, end;
part 7 (20): start, A0, standby and wake, end. (Parts 3, 4 and 5 are bring-up parts, below.) With two
parts of 34 and 35 edges, ff_cold's part 1 took 36.5 CPU minutes (run build/lead/C1_ff) and ran
past the bench's 60 minutes under CI's load (CI 2f89a92); a whole-core run of 66 edges took 45 minutes
at tt and did not finish within 60 at ff_cold (CI c669f07). The split costs each part its DC start
and two cleared edges (83 edges against 69) and shortens the longest job to 22 edges.
  seq    (part 1) DR-33's ff_cold sequence at every corner: DC start in band 15 (F = 0), CLR high
         (the start-up clear); band 8, F = 0 from REF 0 (the start-band write), CLR low from REF 1;
         REF 2 to 15 at band 8, F = 0 (62.5 MHz), k pseudo-random (`--seq=START:BAND:F` sets the codes).
  clear  (part 1) one cycle of CLR (the watchdog's clear) from REF 16, codes to case A's; the cycle
         that the clear cuts short (15) is not judged.
  A0     62.5 MHz, line about 7 % early (code A): four cycles after the clear in part 1, two after
         the DC start in parts 6 and 7, then in part 6
  S      an isolated slip: REF of its first cycle comes (T - 8 td) + 1.5 td early (into the busy
         ring), then two on the grid, at code A;
  A      62.5 MHz, code A, ten cycles: every k' - k = 0..9 once and every k once (DR-4, PH9 - PH1
         by k), then one more (A+: the next code step, to case B's code at part 6's last REF,
         lands inside its PH8, PH9);
  start  the DC start of parts 6, 2 and 7 in the first case's code (A, B, A) with CLR high;
  B      (part 2) 62.5 MHz, just late (2.5 % by the chain's td): four cycles;
  C, D   50 MHz, 15 % early (three cycles), then just late (four);
  E, F   75 MHz, 15 % early (three), then just late (five; the last, with no REF after the end's to
         read its decision, is not judged);
  wake   (part 7) standby (pdn and clr high) for two cycles at code A, pdn low, clr held WAKE_WAIT
         (8) cycles more (the logic's WAKE_WAIT), then four cycles.
Bring-up parts 3 and 4 (lines much longer than REF: does the detector's sign wrap, as the logic's
RTL bench's line model assumes?). No row runs them and CI does not: `signoff sim signoff/mdll.toml
cycle --corner tt --at part=3` (or 4). Each is one transient: a DC start in its first case's code
with CLR high (REF 0 in the clear, REF 1 its last edge), then each case for N_LONG (8) cycles at its
code and REF period, then two REF edges at the last case's code and period, so that the last
cycle's decision is read. The codes are picked as for A..F (`line_table`, `pick`) for 8 td = ratio
T_ref by the chain's td; k pseudo-random (K_SEQ). Cases (LONG; REF, 8 td / T_ref by the chain):
  part 3 H125 62.5 MHz, 1.25; H150 62.5 MHz, 1.5; H175 66.7 MHz, 1.75
  part 4 H200 75 MHz, 2.0;    H225 80 MHz, 2.25 (the tt line's slowest code does not reach 2.25
         T_ref at 75 MHz)
  Per REF cycle n (a line of cycle_table.txt, also on stderr): INJ high as REF n arrives (INJhi);
  the first INJ rise in [REF n, REF n+1) less REF n (held: over 1 ns, or no INJ rise there); the
  rises of PH1, PH9 and RST_RING in [REF n, REF n+1); the largest number of separate runs of high
  ring nodes while RST_RING is low (arcs: two or more for over 0.2 ns, the ring carries two edges);
  whether INJ fired its ring cell; PH9 - PH1 of the run that INJ(n) started (8 td; PH1 the first
  after INJ(n) within 1.5 td + 1 ns, PH9 the first 6 to 10 td after that PH1, td by the chain at
  the case's code); PH9(n) less PH1 of the next run (the next INJ's, which rises in a later REF's
  window when a REF found the ring busy: the pair the detector compares); EARLY and SLIP as the
  logic samples them at REF n+2, 20 ps before (the decision on PH9(n); late = SLIP or not EARLY).
  Figures: long_{case}_ratio (mean measured 8 td / T_ref over the case's cycles but the first two,
  runs whose PH9 comes after the next case's codes left out), long_{case}_period_ns,
  long_{case}_band, _fine, long_{case}_late_reads and _early_reads (decisions on the case's
  cycles), long_{case}_held (REF edges held or without an INJ rise), long_{case}_two_edge_cycles,
  long_{case}_injections (INJ rises), long_{case}_ref_at_inj_high (REF edges that found INJ still
  high), long_{case}_pos_pct (mean PH9(n) less the next run's PH1, in % of T_ref).
Bring-up part 5 (`signoff sim signoff/mdll.toml cycle --corner tt --at part=5`; no row, not in CI):
the fine low-pass's lag inside the whole core. At 62.5 MHz, the code whose chain 8 td is nearest
T_ref, FILT high and k held: 6 cycles at F, then 44 at F + 1. Figures: lag_step_ps (8 td's step),
lag_tau_cycles and lag_tau_ns (fitted), and the bang-bang estimates at gear 2 without a
proportional term (lag_lc_period_est_cycles, lag_lc_pp_est_ps; measure_lag's docstring).

Per cycle (a line of cycle_table.txt, also on stderr) and as figures (`name = number`):
  reset_margin_cell_min_ns   least over running cycles whose line runs at 600 MHz or slower (8 td >=
        8/606 MHz) and whose REF was not held of: the injected edge at ring cell k (its inj_mux
        output rising) minus RST_RING falling before it, less the case's lock offset (the median of
        PH1(n) - PH9(n-1) over its cycles but the first, whose REF period or code has just
        changed: the margin at lock, after the steps bench, DR-15), the cases' first cycles left out;
        reset_margin_*_min_cycle names the cycle; held_refs counts REF edges held (INJ > 1 ns late)
  reset_margin_latch_min_ns  the same for REF rising minus RST_RING rising before it (DR-22)
  ring_restore_fails   ring cells whose internal node X is not within 50 mV of VDD when RST_RINGB
        rises (the reset's end), over every RST_RING pulse (DR-31)
  branch_low_fails     branch cells whose output is not below 10 % of VDD, or whose node X is not
        within 50 mV of VDD, when BRSTB rises (DR-31)
  ring_restore_worst_mv, branch_restore_worst_mv   the largest VDD - X at those instants
  one_edge_fails   running cycles with no INJ, with other than one edge of PH1..PH7 and RST_RING
        from its INJ to the next, with a ring node that rises twice there, or with other than one
        PH8 and one PH9 after its PH7 (before the next PH7)
  dr1_bad_cycles   cycles whose first branch cell to fire is not b = k+5 alone, or whose PH7 does not
        follow B[b][1] within DR1_WINDOW (0.45 ns; DR-1)
  dr2_bad_cycles   cycles without exactly one INJ, PH1, PH7 and RST_RING (DR-2)
  early_wrong      decisions (EARLY sampled 20 ps before REF n+2) against the sign of PH1(n+1) -
        PH9(n) outside a dead band of EARLY_DEAD (a held REF n+1 counts as late, as the logic
        reads SLIP); decisions whose cycles touch CLR are not judged (the logic ignores them, DR-28)
  early_judged     decisions judged
  vbn_ripple_mv    worst peak-to-peak VBN within a REF cycle, its straight-line trend removed, over
        running cycles at the same codes as the two cycles before (DR-27, DR-34; budget 0.1 mV)
  drift_pct        the change of 8 td (PH9 - PH1 of one cycle) from the third to the thirteenth
        running cycle of `seq` (cycles 4 to 14: 64 to 224 ns after the band step 15 -> 8; DR-33)
  drift_a_pct      the same over case A's nine k' != k cycles (codes held five cycles before them)
  ring_branch_pct  mean branch interval (B[b][3] - R[b]) / 3 against the mean ring interval
        (R[k+5] - R[k]) / 5 over case A (architecture budget 0.1 %)
  the output's fixed pattern by position over case A's ten cycles (DR-44; model/edges.py
        fixed_pattern, which defines each; the cycles' intervals and CLKOUT's offsets also in the table):
        ph_interval_err_ps_1 .. _8   mean over the cycles of (PH(j+1) - PHj) - (PH9 - PH1) / 8
        ph_interval_spread_ps_1 .. _8   its spread over the cycles (max - min)
        ph_interval_err_max_ps, ph_interval_err_max_pct   the largest |mean|, in ps and % of td
        (architecture budget 0.1 %, DR-3); ph_interval_spread_max_ps
        ph_pattern_ps_1 .. _8, ph_pattern_rms_ps   PHj's mean offset from its cycle's even grid
        (PH1 = 0, PH9 closing the cycle: period 8 td), its rms over the positions
        clkout_pattern_ps_1 .. _8, clkout_pattern_rms_ps, clkout_pattern_spread_max_ps   the same
        for CLKOUT's rising edges (position j: the one rise in [PHj, PH(j+1)))
        ph_pattern_spur_dbc, clkout_pattern_spur_dbc (and _k)   the spur that the pattern alone
        makes: the line spectrum of the strictly periodic train, worst of f_out +- k f_ref, k = 1..7
        (model/loop.py spurs()); pattern_cycles, pattern_td_ns
  duty_min_pct, duty_max_pct   least and largest duty of every output cycle: CLKOUT rising to
        rising within 25 % of that REF cycle's mean PH interval (8 td / 8) inside a line run, and
        the cycle from PH8 of one run to PH1 of the next where it is within 5 % of it (near lock)
  ph9_ph1_k{k}_ns  PH9 - PH1 in case A for each injection cell (k = 9 is the k' = k cycle);
        ph9_ph1_spread_ps the spread of the nine k' != k with the straight-line drift removed;
        ph9_ph1_repeat_ps the k' = k cycle's PH9 - PH1 less their mean
  dr4_inj_ph1_spread_ps   spread of INJ -> PH1 over case A's k' - k = 0..9, drift removed (DR-4)
  isolated_slip_seen   1 when SLIP flags the early REF of case S; bank_a_bad_after_slip   cycles of
        case S (from the held one) in which bank A is not one-hot of that cycle's k at INJ (DR-16)
  slips_on_time    SLIP flags in cases A0, S (but its early REF) and A, where the line is early
  inj_high_at_reset   RST_RING rising edges with INJ at or above 0.1 V (DR-23); reset_edges
  cases_off_target  sweep cases (A, B..F) whose measured line is not on its intended side of REF in
        the last two judged cycles of the case
  case_{X}_line_pct   each case's mean line position: 100 (PH9(n) - PH1(n+1)) / T (negative = early)
  seq_ph9_after_ref_ns  the latest PH9 of seq less the next REF; seq_lost_ph7, seq_slips
  wake_line_pct     the first wake cycle's position; cpu_s, sim_cycles
  dc_supply_ma     the supply current of the DC solution at t = 0; the run fails when that solution
        is not the cleared state (RST_RING high, every ring node precharged, under 10 mA)
A missing edge where a figure needs one leaves the figure out and the script exits non-zero; a
failed ngspice run exits non-zero.
Options: --smoke (the deck to the third REF edge, no figures), --remeasure (measure the waveforms
already in SIGNOFF_DIR again, no simulation), --seq=START:BAND:F (the seq case's codes).
"""
import itertools
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import edges  # noqa: E402

T_FIRST = 4e-9          # first REF rising edge
C2Q = 0.35e-9           # the logic's clock-to-output after REF rising (sky130hd flip-flop)
T_EDGE = 50e-12         # edges of every drive
F_NOM = 62.5e6
EARLY_DEAD = 10e-12     # EARLY is not judged within +-10 ps of PH1(n+1) = PH9(n) (the detector's
                        # offset sigma is 1.1 ps, the pd bench; its mean offset a few ps)
INJ_LOW = 0.1           # V: INJ must be below this when RST_RING rises (DR-23)
RESTORE_MV = 50.0       # a cell's node within 50 mV of VDD at its reset's end (DR-31)
BRANCH_LOW = 0.1        # a branch cell's output below 10 % of VDD at BRST's end
DR1_WINDOW = 0.45e-9    # PH7 after B[b][1]: the steps bench's 0.3 ns (tt) times the architecture's
                        # 1.5 for d_m at ss_hot (section 2); measured 237 ps tt, 305 ps ss_hot (run c2)
F_MARGIN_MAX = 606e6    # the margin rows judge lines at 600 MHz or slower (1 % read tolerance)
BLOCKS = ["idac", "retimer", "rotor", "matrix", "combiner", "mdll_top"]
K_SEQ = [3, 8, 1, 6, 2, 9, 4, 0, 7, 5, 3, 1, 8, 6, 2, 0, 9, 5]   # pseudo-random k
K_S = [7, 2, 2]                                 # case S: the logic holds k over the edge that reads SLIP
DIFFS_A = [0, 1, 8, 3, 6, 5, 4, 7, 2, 9]        # case A: every k' - k once; from k = 9: every k once
SEQ = [15, 8, 0]        # seq: start band (DC, F = 0), then the band and F held (--seq=START:BAND:F)
WAKE_WAIT = 8           # the logic's clear from pdn falling (rtl/mdll_ctrl.sv, WAKE_WAIT)
# (REF, line position by the chain's td: -0.15 is 8 td = 0.85 T). "Just late" aims 2.5 % late: the
# running line's 8 td came 0.5 to 1.5 % under the chain's at tt (run c1), and the slow bias tail
# (DR-33) leaves it short for some cycles after a code step.
TARGETS = {"A": (62.5e6, -0.07), "B": (62.5e6, 0.025), "C": (50e6, -0.15), "D": (50e6, 0.025),
           "E": (75e6, -0.15), "F": (75e6, 0.025)}
N_CASE = {"B": 4, "C": 3, "D": 4, "E": 3, "F": 5}   # cycles a case (F's last, its decision unread, not judged);
                        # a case's first cycle and its last two judged (N_JUDGE)
N_JUDGE = 2             # a case's side of REF is judged on its last two judged cycles
PARTS = (1, 6, 2, 7)    # SIGNOFF_PART: the cases of each are in the docstring and script()
# Bring-up parts 3 and 4 (no row in signoff/mdll.toml; CI does not run them): lines much longer than
# REF, open loop. A case: (REF frequency, 8 td / T_ref aimed at by the chain's td). 62.5 MHz where
# the tt line reaches the target, else the fastest REF that leaves the slowest code (8 td 29.8 ns by
# the chain at tt, band 0, F = 0) a few per cent to spare: 66.7 and 75 MHz, and 80 MHz for 2.25 T
# (outside the 50-75 MHz range: the ratio is what the study needs).
LONG = {"H125": (62.5e6, 1.25), "H150": (62.5e6, 1.50), "H175": (66.667e6, 1.75),
        "H200": (75e6, 2.00), "H225": (80e6, 2.25)}
LONG_PARTS = {3: ("H125", "H150", "H175"), 4: ("H200", "H225")}
N_LONG = 8              # cycles a long case, at its code and REF period
LONG_SETTLE = 2         # a long case's ratio is the mean over its cycles but the first two
# Bring-up part 5 (no row; CI does not run it): the fine low-pass's lag inside the whole core, the
# ingredient of the gear-2 limit cycle that the loop bench met at the accurate settings. At 62.5 MHz
# and the code nearest lock (8 td = T_ref by the chain), FILT high, k held (scrambling off, so the
# per-k shape of the line does not enter): LAG_PRE cycles at F, then F + 1 for LAG_N cycles.
LAG_PART = 5
LAG_PRE = 6
LAG_N = 44
LAG_K = 0
LAG_LATENCY = 2         # the decision on PH9(n) acts on the code at REF n+2 (DR-29)


# ---------------------------------------------------------------------------------------------
# Codes from this corner's line
# ---------------------------------------------------------------------------------------------

def line_table(header, netlist, rundir, vdd):
    """8 td of every (band, F) from model/fit.py's idac operating points and cell-chain td table."""
    from model import fit
    d = rundir / "cal"
    d.mkdir(exist_ok=True)
    dac = fit.fit_idac(header, netlist, d, vdd)
    pts, _ = fit.table_points(dac["i_ua"], dac["vbn_v"], dac["top"])
    td_tab, cpu = fit.fit_cell(header, netlist, d, vdd, pts)
    i_tab = np.array([p[0] for p in pts])
    t8 = np.array([[8 * fit.td_interp(i_tab, td_tab, dac["i_ua"][n, f]) for f in range(16)]
                   for n in range(16)])
    return t8, dac["cpu"] + cpu


def pick(t8, target):
    """The (band, F) whose 8 td is nearest `target`; among codes within 0.3 % of it, F nearest 8."""
    err = np.abs(t8 / target - 1)
    best = err.min()
    cand = [(abs(f - 8), n, f) for n in range(16) for f in range(16) if err[n, f] <= best + 0.003]
    _, n, f = min(cand)
    return n, f


# ---------------------------------------------------------------------------------------------
# The script of cycles
# ---------------------------------------------------------------------------------------------

def script(codes, t8, part):
    """One entry a REF edge: dict(case, period to the next REF, band, fine, k, clr, pdn). Part 1:
    seq, clear, A0; part 6: start, A0, S, A, A+; part 2: start, B..F; part 7: start, A0, standby and
    wake; parts 3 and 4 (bring-up):
    start, the long cases of LONG_PARTS."""
    cyc = []
    kq = itertools.cycle(K_SEQ)
    T = 1 / F_NOM

    def add(case, period, code, k=None, clr=0, pdn=0, filt=0):
        cyc.append(dict(case=case, period=period, band=code[0], fine=code[1],
                        k=next(kq) if k is None else k, clr=clr, pdn=pdn, filt=filt))

    def start(period, code, **kw):
        # the DC start in the clear: REF 0 in it, CLR falls C2Q after REF 1, REF 2 the first injection
        add("start", period, code, clr=1, **kw)
        add("start", period, code, clr=0, **kw)

    if part == 1:
        # seq: REF 0 in the start-up clear (band 15 before it, 8 after it), REF 1 the last cleared edge
        sc = SEQ[1:]
        add("seq", T, sc, clr=1)
        add("seq", T, sc, clr=0)               # clr falls C2Q after REF 1: REF 2 is the first injection
        for _ in range(14):                    # 2..15; 15, cut by the clear, is not judged
            add("seq", T, sc)
        add("clear", T, codes["A"], clr=1)     # the watchdog's clear, one cycle
        for _ in range(4):                     # the first has no INJ (the clear), the second no
            add("A0", T, codes["A"])           # offset: the last two give the reset margins at a
        add("end", T, codes["A"])              # line under 600 MHz (seq's band 8 is faster at ff_cold)
    elif part == 6:
        start(T, codes["A"])
        add("A0", T, codes["A"])
        add("A0", T, codes["A"])
        # S: its first REF (cycle index s0) comes early: the period before it is shortened
        tA = t8[codes["A"]]
        shift = (T - tA) + 1.5 * tA / 8
        cyc[-1]["period"] = T - shift
        add("S0", T + shift, codes["A"], k=K_S[0])
        add("S", T, codes["A"], k=K_S[1])
        add("S", T, codes["A"], k=K_S[2])
        k = K_S[2]
        for d in DIFFS_A:
            k = (k + d) % 10
            add("A", T, codes["A"], k=k)
        # one more: the next code step (C2Q after the last REF, to case B's code) falls inside
        # this cycle's PH8, PH9
        add("A+", T, codes["A"])
        add("end", T, codes["B"])              # the last REF: decides the cycle before
    elif part == 2:
        start(T, codes["B"])
        for case in "BCDEF":
            f = TARGETS[case][0]
            for _ in range(N_CASE[case]):
                add(case, 1 / f, codes[case])
        add("end", 1 / TARGETS["F"][0], codes["F"])   # the last REF: decides the cycle before
    elif part == 7:
        start(T, codes["A"])                  # two running cycles, then standby and the wake
        add("A0", T, codes["A"])
        add("A0", T, codes["A"])
        add("stby", T, codes["A"], clr=1, pdn=1)
        add("stby", T, codes["A"], clr=1, pdn=1)
        add("stby", T, codes["A"], clr=1, pdn=0)    # pdn falls C2Q after this REF (the wake)
        for _ in range(WAKE_WAIT - 1):
            add("wakeclr", T, codes["A"], clr=1)
        add("wakeclr", T, codes["A"], clr=0)        # clr falls WAKE_WAIT REF edges after pdn
        for _ in range(4):
            add("wake", T, codes["A"])
        add("end", T, codes["A"])                   # the last REF: decides the cycle before
    elif part == LAG_PART:
        # bring-up part 5: a DC start at the lock code with CLR and FILT high, LAG_PRE cycles at F,
        # the fine step (C2Q after REF LAG_PRE + 2), LAG_N cycles at F + 1, two edges to end
        n, f = codes["L"]
        start(T, (n, f), k=LAG_K, filt=1)
        for _ in range(LAG_PRE):
            add("pre", T, (n, f), k=LAG_K, filt=1)
        for _ in range(LAG_N):
            add("step", T, (n, f + 1), k=LAG_K, filt=1)
        add("end", T, (n, f + 1), k=LAG_K, filt=1)
    else:
        # bring-up parts 3 and 4: a DC start in the first case's code with CLR high, then each long
        # case for N_LONG cycles; two more REF edges read the last cycle's decision (at REF n+2)
        first, last = LONG_PARTS[part][0], LONG_PARTS[part][-1]
        start(1 / LONG[first][0], codes[first])
        for case in LONG_PARTS[part]:
            for _ in range(N_LONG):
                add(case, 1 / LONG[case][0], codes[case])
        add("end", 1 / LONG[last][0], codes[last])
        add("end", 1 / LONG[last][0], codes[last])
    # The logic's PRNG does not advance at a REF edge while its clear was set before that edge
    # (rtl/mdll_ctrl.sv: advance needs !clr_q), so SEL_NXT holds through a clear and over the edge
    # that ends it: the first cycle after a clear runs from the k shown during it. The DC start is
    # in the clear. (Until this pass the script moved SEL_NXT on as CLR fell, and the banks, which
    # close as CLR falls, kept the k before: three "bad" cycles in CI c669f07 were that.)
    for n in range(len(cyc) - 1):
        if n == 0 or cyc[n - 1]["clr"]:
            cyc[n + 1]["k"] = cyc[n]["k"]
    refs = T_FIRST + np.concatenate(([0.0], np.cumsum([c["period"] for c in cyc[:-1]])))
    return cyc, refs


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def steps(initial, changes):
    """A 0/1 waveform from `initial`, changing at (time, value) (in order), T_EDGE edges."""
    p = [(0.0, initial)]
    v = initial
    for t, x in changes:
        if x != v:
            p += [(t, v), (t + T_EDGE, x)]
            v = x
    return p


def drives(cyc, refs, tstop):
    s = ["* cycle bench drives (written by benches/cycle.py): logic units, scaled by VDD in the deck",
         f".param tstop={tstop:.6g}"]
    ref = [(0.0, 0)]
    for n, r in enumerate(refs):
        hi = min(cyc[n]["period"], cyc[n - 1]["period"] if n else 1) / 2
        ref += [(r, 0), (r + T_EDGE, 1), (r + hi, 1), (r + hi + T_EDGE, 0)]
    s.append(f"Vref_l REF_L 0 {pwl(ref)}")
    at = [r + C2Q for r in refs]

    def wave(name, fn, init):
        ch = [(at[n], fn(c)) for n, c in enumerate(cyc)]
        s.append(f"V{name.lower()}_l {name}_L 0 {pwl(steps(init, ch))}")

    wave("CLR", lambda c: c["clr"], 1)
    wave("PDN", lambda c: c["pdn"], 0)
    # FILT = 0 (the fine filter shorted: the band path's tau) but in bring-up part 5
    wave("FILT", lambda c: c.get("filt", 0), cyc[0].get("filt", 0))
    # the DC start's code: seq's start band (F = 0) in part 1, the first case's code in the others
    dc_band, dc_fine = (SEQ[0], 0) if cyc[0]["case"] == "seq" else (cyc[0]["band"], cyc[0]["fine"])
    for i in range(15):
        wave(f"BAND{i}", lambda c, i=i: int(i < c["band"]), int(i < dc_band))
    for i in range(4):
        wave(f"FINE{i}", lambda c, i=i: (c["fine"] >> i) & 1, (dc_fine >> i) & 1)
    for i in range(10):
        # sel_nxt from REF n on is the k of cycle n+1
        ks = [c["k"] for c in cyc[1:]] + [cyc[-1]["k"]]
        ch = [(at[n], int(ks[n] == i)) for n in range(len(cyc))]
        s.append(f"Vsel_nxt{i}_l SEL_NXT{i}_L 0 {pwl(steps(int(cyc[0]['k'] == i), ch))}")
    return s


def includes(header, netlist):
    s = ["* cycle bench includes (written by benches/cycle.py)",
         f".include {header}", f".include {netlist}"]
    for b in BLOCKS:
        p = ROOT / "spice" / (b + ".spice")
        if p.exists():
            s.append(f".include {p}")
        elif b == "mdll_top":
            raise RuntimeError("spice/mdll_top.spice is missing")
    return s


# ---------------------------------------------------------------------------------------------
# Run and measure
# ---------------------------------------------------------------------------------------------

BAD = ("timestep too small", "simulation(s) aborted", "no such vector", "could not find",
       "unknown subckt", "fatal", "error")


def run_deck(rundir):
    deck = rundir / "cycle.sp"
    deck.write_text((ROOT / "benches" / "cycle.sp").read_text())
    log = rundir / "cycle.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", "cycle.sp"], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=rundir)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if any(w in ln.lower() for w in BAD)
           and "gmin stepping failed" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed (exit {p.returncode}); see cycle.log: " + "; ".join(bad[:3]))
    return cpu


def load(rundir):
    d = {}
    t = None
    for f in ["main", "ph", "ring", "ringx", "br1", "br2", "brx1", "brx2"]:
        x = edges.load_wrdata(rundir / f"cycle_{f}.txt", repeated_time="keep_last")
        if t is None:
            t = x["time"]
        elif x["time"].shape != t.shape or np.max(np.abs(x["time"] - t)) > 0:
            raise ValueError(f"cycle_{f}.txt: its time axis differs from cycle_main.txt's")
        for k, v in x.items():
            if k != "time":
                k = k.lower().replace("i(vdd)", "i_vdd")
                d[k.replace("v(", "").replace(")", "").replace("x1.", "").replace("xrot.", "")] = v
    return t, d


def rises(t, v, vdd):
    return edges.crossings(t, v, vdd / 2, "rise", required=False)


def falls(t, v, vdd):
    return edges.crossings(t, v, vdd / 2, "fall", required=False)


def within(e, a, b):
    return e[(e >= a) & (e < b)]


def measure(t, d, cyc, refs, vdd, codes):
    out, fails = {}, []
    lines = []
    N = len(cyc)
    R = {name: rises(t, d[name], vdd) for name in
         ["ref", "inj", "rst_ring", "rst_ringb", "brstb", "slip", "clkout"]
         + [f"ph{j}" for j in range(1, 10)] + [f"r{i}" for i in range(10)]
         + [f"ri{i}" for i in range(10)] + [f"b{b}_{m}" for b in range(10) for m in (1, 2, 3)]}
    rr_fall = falls(t, d["rst_ring"], vdd)
    clk_fall = falls(t, d["clkout"], vdd)
    ref = R["ref"]
    if len(ref) != N:
        raise ValueError(f"{len(ref)} REF edges, {N} in the script")
    clr_hi = d["clr"] > vdd / 2
    tend = t[-1]

    def clr_in(a, b):
        m = (t >= a) & (t <= b)
        return bool(np.any(clr_hi[m])) or np.interp(a, t, d["clr"]) > vdd / 2

    # one record a REF edge
    cy = []
    for n in range(N):
        c = dict(cyc[n])
        c["ref"] = ref[n]
        nxt = ref[n + 1] if n + 1 < N else tend
        # a running cycle: CLR low from its REF to half a period after the next (a cycle that a
        # clear cuts short is the clear's, not judged)
        c["run"] = (c["case"] != "end" and n + 1 < N
                    and not clr_in(ref[n] - 50e-12, ref[n + 1] + cyc[n + 1]["period"] / 2))
        inj = within(R["inj"], ref[n], nxt)
        c["inj"] = inj[0] if len(inj) else np.nan
        cy.append(c)
    # windows: INJ_n to the next INJ (or the end)
    injs = [c["inj"] for c in cy]
    for n, c in enumerate(cy):
        if not c["run"]:
            continue
        if np.isnan(c["inj"]):
            c["bad"] = ["no INJ"]
            continue
        later = [x for x in injs[n + 1:] if not np.isnan(x)]
        w1 = later[0] if later else tend
        c["w1"] = w1
        bad = []
        cnt = {x: len(within(R[x], c["inj"], w1)) for x in ["ph%d" % j for j in range(1, 8)] + ["rst_ring"]}
        c["counts"] = cnt
        if any(v != 1 for v in cnt.values()):
            bad.append("edges " + ",".join(f"{x}:{v}" for x, v in cnt.items() if v != 1))
        twice = [f"r{i}" for i in range(10) if len(within(R[f"r{i}"], c["inj"], w1)) > 1]
        if twice:
            bad.append("twice " + ",".join(twice))
        # the ring's edge run: R[k..k+5] rise, R[k+6] may (it races the ring reset), no other
        fired = {i for i in range(10) if len(within(R[f"r{i}"], c["inj"], w1))}
        must = {(c["k"] + j) % 10 for j in range(6)}
        if not must <= fired or fired - must - {(c["k"] + 6) % 10}:
            bad.append("ring run " + "".join(str(i) for i in sorted(fired)))
        p7 = within(R["ph7"], c["inj"], w1)
        if len(p7):
            nxt7 = R["ph7"][R["ph7"] > p7[0] + 0.1e-9]
            e7 = nxt7[0] if len(nxt7) else tend
            for x in ("ph8", "ph9"):
                m = len(within(R[x], p7[0], e7))
                if m != 1:
                    bad.append(f"{x}:{m} after PH7")
            p9 = within(R["ph9"], p7[0], e7)
            c["ph9"] = p9[0] if len(p9) else np.nan
            # DR-1: first branch to fire after PH6 of this cycle
            p6 = within(R["ph6"], c["inj"], w1)
            a = p6[0] if len(p6) else c["inj"]
            n6 = R["ph6"][R["ph6"] >= w1]
            e7 = min(e7, n6[0]) if len(n6) else e7    # the branch window ends at the next PH6
            b1 = {b: within(R[f"b{b}_1"], a, e7) for b in range(10)}
            fired = [b for b in range(10) if len(b1[b])]
            b = (c["k"] + 5) % 10
            c["dr1"] = not (fired == [b] and 0 < p7[0] - b1[b][0] < DR1_WINDOW)
            # the branch's edge run: B[b][1..3] once each, no other branch node
            brun = {(x, m): len(within(R[f"b{x}_{m}"], a, e7)) for x in range(10) for m in (1, 2, 3)}
            if any(v != (1 if x == b else 0) for (x, m), v in brun.items()):
                bad.append("branch run " + ",".join(f"b{x}_{m}:{v}" for (x, m), v in brun.items() if v))
            if all(brun[(b, m)] == 1 for m in (1, 2, 3)) and all(
                    len(within(R[f"r{(c['k'] + j) % 10}"], c["inj"], w1)) for j in range(6)):
                rk = [within(R[f"r{(c['k'] + j) % 10}"], c["inj"], w1)[0] for j in range(6)]
                bb = [within(R[f"b{b}_{m}"], a, e7)[0] for m in (1, 2, 3)]
                c["rb"] = ((bb[2] - rk[5]) / 3) / ((rk[5] - rk[0]) / 5) - 1
        else:
            c["ph9"] = np.nan
            c["dr1"] = True
        p1 = within(R["ph1"], c["inj"], w1)
        c["ph1"] = p1[0] if len(p1) else np.nan
        c["dr2"] = not (cnt["ph1"] == 1 and cnt["ph7"] == 1 and cnt["rst_ring"] == 1)
        c["bad"] = bad
    # per-cycle derived figures
    for n, c in enumerate(cy):
        if not c["run"] or np.isnan(c["inj"]):
            continue
        c["t8"] = c["ph9"] - c["ph1"]
        prev = cy[n - 1] if n else None
        c["off"] = (c["ph1"] - prev["ph9"]) if prev is not None and prev.get("run") and "ph9" in prev else np.nan
        nx = cy[n + 1] if n + 1 < N else None
        c["pos"] = (c["ph9"] - nx["ph1"]) if nx is not None and nx.get("run") and "ph1" in nx else np.nan
        # margins: injected edge at ring cell k minus RST_RING falling before it; REF minus RST_RING rising before it
        ri = R[f"ri{c['k']}"]
        e = ri[ri > c["inj"] - 50e-12]
        rf = rr_fall[rr_fall < (e[0] if len(e) else -1)]
        c["m_cell"] = e[0] - rf[-1] if len(e) and len(rf) else np.nan
        rr = R["rst_ring"][R["rst_ring"] < c["ref"]]
        c["m_latch"] = c["ref"] - rr[-1] if len(rr) and n and cy[n - 1].get("run") else np.nan
        c["held"] = int(np.interp(ref[n + 1] - 20e-12, t, d["slip"]) > vdd / 2) if n + 1 < N else 0
        # VBN within this REF cycle, trend removed
        b = ref[n + 1] if n + 1 < N else tend
        m = (t >= c["ref"]) & (t < b)
        tv, vv = t[m], d["vbn"][m]
        if len(tv) > 3:
            fit = np.polyfit(tv - tv[0], vv, 1)
            res = vv - np.polyval(fit, tv - tv[0])
            c["ripple"] = (res.max() - res.min()) * 1e3
            c["vbn"] = vv.mean()
        # duty of the output cycles inside this cycle's line run
        tdm = c["t8"] / 8 if np.isfinite(c["t8"]) else np.nan
        ck = within(R["clkout"], c["inj"], c.get("w1", tend))
        du = []
        if np.isfinite(tdm):
            for a, b2 in zip(ck[:-1], ck[1:]):
                if abs((b2 - a) / tdm - 1) < 0.25:
                    f = clk_fall[(clk_fall > a) & (clk_fall < b2)]
                    if len(f) == 1:
                        du.append(100 * (f[0] - a) / (b2 - a))
            # the cycle from this run's last edge to the next run's first, where it is an output cycle
            later = R["clkout"][R["clkout"] >= c.get("w1", tend)]
            if len(ck) and len(later) and abs((later[0] - ck[-1]) / tdm - 1) < 0.05:
                f = clk_fall[(clk_fall > ck[-1]) & (clk_fall < later[0])]
                if len(f) == 1:
                    du.append(100 * (f[0] - ck[-1]) / (later[0] - ck[-1]))
        c["duty"] = du
    # ---- the start: a DC solution in the state that CLR forces (ring reset high, every ring node
    # precharged); gmin stepping can end at a non-physical point (every node near mid-rail, hundreds
    # of mA: seen at ff_cold with reltol 2e-3, runs t_a against t_b), whose recovery looks like a
    # slow bias tail
    out["dc_supply_ma"] = -d["i_vdd"][0] * 1e3
    if (d["rst_ring"][0] < 0.9 * vdd or min(d[f"xr{i}.x"][0] for i in range(10)) < 0.9 * vdd
            or abs(out["dc_supply_ma"]) > 10):
        fails.append("the DC solution at t = 0 is not the cleared state (RST_RING %.3f V, supply %.1f mA)"
                     % (d["rst_ring"][0], out["dc_supply_ma"]))

    # ---- figures
    run = [c for c in cy if c["run"]]
    one_edge = [c for c in run if c.get("bad")]
    out["one_edge_fails"] = len(one_edge)
    out["dr1_bad_cycles"] = sum(1 for c in run if c.get("dr1", True))
    out["dr2_bad_cycles"] = sum(1 for c in run if c.get("dr2", True))
    out["running_cycles"] = len(run)

    # ring restore and branch state at each reset's end
    ringx = np.array([d[f"xr{i}.x"] for i in range(10)])
    rb = R["rst_ringb"]
    worst_r, fails_r = 0.0, 0
    for x in rb:
        v = np.array([np.interp(x, t, ringx[i]) for i in range(10)])
        worst_r = max(worst_r, (vdd - v.min()) * 1e3)
        fails_r += int(np.sum((vdd - v) * 1e3 > RESTORE_MV))
    out["ring_restore_fails"] = fails_r
    out["ring_restore_worst_mv"] = worst_r
    out["ring_resets"] = len(rb)
    worst_b, fails_b = 0.0, 0
    for x in R["brstb"]:
        for b in range(10):
            for m in (1, 2, 3):
                vx = np.interp(x, t, d[f"xb{b}_{m}.x"])
                vy = np.interp(x, t, d[f"b{b}_{m}"])
                worst_b = max(worst_b, (vdd - vx) * 1e3)
                fails_b += int((vdd - vx) * 1e3 > RESTORE_MV or vy > BRANCH_LOW * vdd)
    out["branch_low_fails"] = fails_b
    out["branch_restore_worst_mv"] = worst_b
    out["branch_resets"] = len(R["brstb"])
    hi = [np.interp(x, t, d["inj"]) >= INJ_LOW for x in R["rst_ring"]]
    out["inj_high_at_reset"] = int(sum(hi))
    out["reset_edges"] = len(R["rst_ring"])

    # margins at lock (lines at 600 MHz or slower)
    # (a held REF, whose INJ waits for the latch's blocking to end, has no margin to speak of: its
    # cycle and the one before it are left out; they are counted as slips)
    # The lock offset of a case: the median over its cycles of PH1(n) - PH9(n-1) (a cycle's own
    # offset carries the previous cycle's PH9, 0.34 ns short after k' = k at tt, run c2)
    first = {n for n in range(N) if n == 0 or cy[n - 1]["case"] != cy[n]["case"]}
    med_off = {}
    for case in {c["case"] for c in cy}:
        o = [c["off"] for n, c in enumerate(cy) if c["case"] == case and c["run"] and n not in first
             and np.isfinite(c.get("off", np.nan)) and np.isfinite(c["inj"]) and c["inj"] - c["ref"] <= 1e-9]
        med_off[case] = float(np.median(o)) if o else np.nan
    mc, ml = [], []
    for n, c in enumerate(cy):
        if not c["run"] or not np.isfinite(c.get("t8", np.nan)) or not np.isfinite(c.get("off", np.nan)):
            continue
        if (c["t8"] < 8 / F_MARGIN_MAX or c["inj"] - c["ref"] > 1e-9 or c.get("held") or n in first
                or not np.isfinite(med_off[c["case"]])):
            continue
        o = med_off[c["case"]]
        if np.isfinite(c["m_cell"]):
            mc.append((c["m_cell"] - o, n))
        if np.isfinite(c["m_latch"]):
            ml.append((c["m_latch"] - o, n))
    if mc:
        out["reset_margin_cell_min_ns"] = min(mc)[0] * 1e9
        out["reset_margin_cell_min_cycle"] = min(mc)[1]
    else:
        fails.append("no cycle for the cell reset margin")
    if ml:
        out["reset_margin_latch_min_ns"] = min(ml)[0] * 1e9
        out["reset_margin_latch_min_cycle"] = min(ml)[1]
    else:
        fails.append("no cycle for the latch reset margin")
    out["held_refs"] = sum(1 for c in run if np.isfinite(c["inj"]) and c["inj"] - c["ref"] > 1e-9)

    # EARLY against the line's sign
    wrong = judged = 0
    for n in range(N - 2):
        a, b = cy[n], cy[n + 1]
        if not (a["run"] and b["run"]) or clr_in(ref[n], ref[n + 2]):
            continue
        held = int(np.interp(ref[n + 2] - 20e-12, t, d["slip"]) > vdd / 2)
        early = int(np.interp(ref[n + 2] - 20e-12, t, d["early"]) > vdd / 2)
        a["early"], a["slipread"] = early, held
        if not (np.isfinite(a.get("ph9", np.nan)) and np.isfinite(b.get("ph1", np.nan))):
            continue
        e = b["ph1"] - a["ph9"]
        if abs(e) < EARLY_DEAD:
            continue
        judged += 1
        read_late = held or not early
        if (e > 0 and read_late) or (e < 0 and not read_late):
            wrong += 1
            a["ewrong"] = 1
    out["early_wrong"] = wrong
    out["early_judged"] = judged

    # VBN ripple at held codes
    rip = [c["ripple"] for n, c in enumerate(cy) if c["run"] and "ripple" in c and n > 1
           and all(cy[n - j]["run"] and (cy[n - j]["band"], cy[n - j]["fine"]) == (c["band"], c["fine"])
                   and cy[n + 1]["case"] == c["case"] for j in (1, 2))]
    if rip:
        out["vbn_ripple_mv"] = max(rip)
    duty = [x for c in run for x in c.get("duty", [])]
    if duty:
        out["duty_min_pct"] = min(duty)
        out["duty_max_pct"] = max(duty)
        out["duty_cycles"] = len(duty)
    else:
        fails.append("no output cycle for duty")

    # drift: seq (running cycles 3..13, part 1), case A (part 6)
    cases = {c["case"] for c in cy}
    seq = [c for c in run if c["case"] == "seq"]
    t8s = [c.get("t8", np.nan) for c in seq]
    if "seq" in cases:
        if len(t8s) >= 13 and np.isfinite(t8s[2]) and np.isfinite(t8s[12]):
            out["drift_pct"] = 100 * (t8s[12] / t8s[2] - 1)
        else:
            fails.append("seq: 8 td missing in cycle 3 or 13")
    ca = [c for c in run if c["case"] == "A"]
    if "A" not in cases:
        pass            # parts 1, 2, 7: no case A
    elif len(ca) == 10 and all(np.isfinite(c.get("t8", np.nan)) for c in ca):
        # ca[0] is k' = k (DIFFS_A starts with 0); the drift and the spread by k are taken over the
        # nine others, and the repeat's own step is printed apart
        out["drift_a_pct"] = 100 * (ca[-1]["t8"] / ca[1]["t8"] - 1)
        x = np.arange(9)
        y = np.array([c["t8"] for c in ca[1:]])
        res = y - np.polyval(np.polyfit(x, y, 1), x)
        for c in ca:
            out[f"ph9_ph1_k{c['k']}_ns"] = c["t8"] * 1e9
        out["ph9_ph1_spread_ps"] = (res.max() - res.min()) * 1e12
        out["ph9_ph1_repeat_ps"] = (ca[0]["t8"] - y.mean()) * 1e12
        y = np.array([c["ph1"] - c["inj"] for c in ca])
        x = np.arange(10)
        res = y - np.polyval(np.polyfit(x, y, 1), x)
        out["dr4_inj_ph1_spread_ps"] = (res.max() - res.min()) * 1e12
    else:
        fails.append("case A: an edge is missing")

    rb = [c["rb"] for c in ca if "rb" in c]
    if "A" in cases:
        if len(rb) == len(ca) and rb:
            out["ring_branch_pct"] = 100 * float(np.mean(rb))
        else:
            fails.append("case A: ring or branch edges missing for ring_branch_pct")

    pat_lines = []
    # the output's fixed pattern by position over case A (DR-44; model/edges.py fixed_pattern): the
    # cycles' PH1 and PH9 as found above, PH2..PH8 the one edge of each between them, CLKOUT's rise
    # of position j the one in [PHj, PH(j+1))
    if "A" in cases:
        try:
            ph = edges.by_position([c.get("ph1", np.nan) for c in ca], [c.get("ph9", np.nan) for c in ca],
                                   [R[f"ph{j}"] for j in range(2, 9)], names=[f"PH{j}" for j in range(2, 9)])
            ck = edges.clkout_by_position(ph, R["clkout"])
            pat = edges.fixed_pattern(ph, ck)
            out.update(pat)
            err = edges.interval_errors(ph)
            x = edges.edge_pattern(ck, ph[:, 8] - ph[:, 0])
            pat_lines += ["case A: the PH interval error by position, (PH(j+1) - PHj) - (PH9 - PH1)/8 "
                          "(e_j, ps), and CLKOUT's rise j against its cycle's even grid (c_j, ps)",
                          "  n k" + "".join("%7s" % f"e{j}" for j in range(1, 9)) + "  |"
                          + "".join("%7s" % f"c{j}" for j in range(1, 9))]
            idx = {id(y): i for i, y in enumerate(cy)}
            for c, e, xc in zip(ca, err, x):
                pat_lines.append("%3d %d" % (idx[id(c)], c["k"]) + "".join("%7.1f" % (v * 1e12) for v in e)
                                 + "  |" + "".join("%7.1f" % (v * 1e12) for v in xc))
            pat_lines.append("mean " + "".join("%7.1f" % pat[f"ph_interval_err_ps_{j}"] for j in range(1, 9))
                             + "  |" + "".join("%7.1f" % pat[f"clkout_pattern_ps_{j}"] for j in range(1, 9)))
        except ValueError as e:
            fails.append(f"case A: the fixed pattern: {e}")

    # slip (part 6)
    if "S0" in cases:
        s0 = [n for n, c in enumerate(cy) if c["case"] == "S0"][0]
        out["isolated_slip_seen"] = int(np.interp(ref[s0 + 1] - 20e-12, t, d["slip"]) > vdd / 2)
        bad_a = 0
        for n in range(s0, N):
            if cy[n]["case"] not in ("S0", "S"):
                break
            if np.isnan(cy[n]["inj"]):
                bad_a += 1
                continue
            a = [np.interp(cy[n]["inj"], t, d[f"a{i}"]) > vdd / 2 for i in range(10)]
            bad_a += int(sum(a) != 1 or not a[cy[n]["k"]])
        out["bank_a_bad_after_slip"] = bad_a
    # slips on time: every REF of cases A0, S (but its early REF) and A (parts 1, 6 and 7)
    on_time = [n for n, c in enumerate(cy) if c["case"] in ("A0", "S", "A") and n + 1 < N]
    if on_time:
        out["slips_on_time"] = sum(int(np.interp(ref[n + 1] - 20e-12, t, d["slip"]) > vdd / 2)
                                   for n in on_time)

    # cases: line position (A in part 6, B..F in part 2)
    off_target = 0
    for case in [x for x in "ABCDEF" if x in cases]:
        pos = [c["pos"] / (1 / TARGETS[case][0]) * 100 for c in run if c["case"] == case
               and np.isfinite(c.get("pos", np.nan))]
        want_late = TARGETS[case][1] > 0
        if pos:
            out[f"case_{case}_line_pct"] = float(np.mean(pos))
        good = len(pos) >= N_JUDGE and all((p > 0) == want_late for p in pos[-N_JUDGE:])
        off_target += int(not good)
        out[f"case_{case}_band"] = codes[case][0]
        out[f"case_{case}_fine"] = codes[case][1]
    out["cases_off_target"] = off_target

    # seq summary (part 1), wake (part 7)
    if "seq" in cases:
        after = [c["ph9"] - cy[n + 1]["ref"] for n, c in enumerate(cy) if c["case"] == "seq" and c["run"]
                 and n + 1 < N and np.isfinite(c.get("ph9", np.nan))]
        if after:
            out["seq_ph9_after_ref_ns"] = max(after) * 1e9
        out["seq_lost_ph7"] = sum(1 for c in seq if not c.get("counts") or c["counts"].get("ph7") != 1)
        out["seq_slips"] = sum(c.get("held", 0) for c in seq)
    wk = [c for c in run if c["case"] == "wake"]
    if wk and np.isfinite(wk[0].get("pos", np.nan)):
        out["wake_line_pct"] = wk[0]["pos"] / (1 / F_NOM) * 100

    # the per-cycle table
    hdr = ("  n case     T_ns band  F k clr pdn  INJ-REF_ps  8td_ns  PH9-PH1n_ns  early slip "
           " m_cell_ns m_latch_ns  off_ps  restore  vbn_mV rip_mV duty% notes")
    lines.append(hdr)
    for n, c in enumerate(cy):
        f = lambda x, s=1e9, fmt="%8.3f": (fmt % (x * s)) if isinstance(x, float) and np.isfinite(x) else "%8s" % "-"
        du = c.get("duty", [])
        lines.append("%3d %-7s %5.2f %4d %2d %d %3d %3d %11s %7s %12s %5s %4s %10s %10s %7s %6s %7s %6s %11s %s" % (
            n, c["case"], c["period"] * 1e9, c["band"], c["fine"], c["k"], c["clr"], c["pdn"],
            f(c["inj"] - c["ref"], 1e12, "%.0f") if np.isfinite(c["inj"]) else "none",
            f(c.get("t8", np.nan), 1e9, "%.3f"), f(c.get("pos", np.nan), 1e9, "%.3f"),
            c.get("early", "-"), c.get("slipread", "-"),
            f(c.get("m_cell", np.nan), 1e9, "%.3f"), f(c.get("m_latch", np.nan), 1e9, "%.3f"),
            f(c.get("off", np.nan), 1e12, "%.0f"), "",
            f(c.get("vbn", np.nan), 1e3, "%.2f"), f(c.get("ripple", np.nan), 1, "%.2f"),
            ("%.1f-%.1f" % (min(du), max(du))) if du else "-",
            "; ".join(c.get("bad", [])) + (" EARLY wrong" if c.get("ewrong") else "")
            + (" DR-1" if c.get("dr1") and c["run"] else "")))
    lines += pat_lines
    return out, fails, lines


def measure_long(t, d, cyc, refs, vdd, codes, t8, part):
    """Bring-up parts 3 and 4: per REF cycle, what the core does with a line much longer than REF
    (the docstring). Returns (figures, failures, table lines)."""
    out, fails, lines = {}, [], []
    N = len(cyc)
    R = {name: rises(t, d[name], vdd) for name in
         ["ref", "inj", "rst_ring", "ph1", "ph9"] + [f"r{i}" for i in range(10)]}
    ref = R["ref"]
    if len(ref) != N:
        raise ValueError(f"{len(ref)} REF edges, {N} in the script")
    tend = t[-1]
    out["dc_supply_ma"] = -d["i_vdd"][0] * 1e3
    if (d["rst_ring"][0] < 0.9 * vdd or min(d[f"xr{i}.x"][0] for i in range(10)) < 0.9 * vdd
            or abs(out["dc_supply_ma"]) > 10):
        fails.append("the DC solution at t = 0 is not the cleared state (RST_RING %.3f V, supply %.1f mA)"
                     % (d["rst_ring"][0], out["dc_supply_ma"]))
    # separate runs of high ring nodes (circular), counted while RST_RING is low
    hi = np.array([d[f"r{i}"] > vdd / 2 for i in range(10)])
    arcs = np.sum(hi & ~np.roll(hi, 1, axis=0), axis=0)
    arcs[(arcs == 0) & hi.all(axis=0)] = 1
    arcs[d["rst_ring"] > vdd / 2] = 0
    dt = np.diff(t, append=t[-1])
    cy = []
    for n in range(N):
        c = dict(cyc[n])
        c["ref"] = ref[n]
        c["nxt"] = ref[n + 1] if n + 1 < N else tend
        inj = within(R["inj"], c["ref"], c["nxt"])
        c["inj"] = inj[0] if len(inj) else np.nan
        c["cnt"] = {x: len(within(R[x], c["ref"], c["nxt"])) for x in ("ph1", "ph9", "rst_ring")}
        m = (t >= c["ref"]) & (t < c["nxt"])
        c["arcs"] = int(max((a for a in range(2, 11) if np.sum(dt[m][arcs[m] >= a]) > 0.2e-9), default=1))
        c["vbn"] = float(np.mean(d["vbn"][m])) if np.any(m) else np.nan
        c["inj_at_ref"] = int(np.interp(c["ref"] + 50e-12, t, d["inj"]) > vdd / 2)
        td = t8[c["band"], c["fine"]] / 8
        c["ph1"] = c["ph9"] = np.nan
        c["fired"] = "-"
        if np.isfinite(c["inj"]):
            a = [np.interp(c["inj"], t, d[f"a{i}"]) > vdd / 2 for i in range(10)]
            ks = [i for i in range(10) if a[i]]
            if len(ks) == 1:
                rk = R[f"r{ks[0]}"]
                c["fired"] = "y" if len(within(rk, c["inj"], c["inj"] + td + 1e-9)) else "n"
            else:
                c["fired"] = "A" + "".join(map(str, ks))     # bank A not one-hot at INJ
            p1 = within(R["ph1"], c["inj"], c["inj"] + 1.5 * td + 1e-9)
            if len(p1):
                c["ph1"] = p1[0]
                p9 = within(R["ph9"], p1[0] + 6 * td, p1[0] + 10 * td)
                if len(p9):
                    c["ph9"] = p9[0]
        cy.append(c)
    for n, c in enumerate(cy):
        c["t8"] = c["ph9"] - c["ph1"]
        # PH1 of the next run, the one the detector compares with this PH9 (when a REF finds the
        # latch busy, that run's INJ rises in a later REF's window)
        nxt1 = [x["ph1"] for x in cy[n + 1:] if np.isfinite(x["ph1"])]
        c["pos"] = c["ph9"] - nxt1[0] if nxt1 else np.nan
        c["held"] = int(not np.isfinite(c["inj"]) or c["inj"] - c["ref"] > 1e-9)
        if n + 2 < N:
            c["early"] = int(np.interp(ref[n + 2] - 20e-12, t, d["early"]) > vdd / 2)
            c["slip"] = int(np.interp(ref[n + 2] - 20e-12, t, d["slip"]) > vdd / 2)
            c["read"] = "late" if c["slip"] or not c["early"] else "early"
    for case in LONG_PARTS[part]:
        cc = [c for c in cy if c["case"] == case]
        T = 1 / LONG[case][0]
        # runs whose PH9 comes after the next case's codes (C2Q after its first REF) are left out
        t_next = cc[-1]["nxt"] + C2Q
        r = [c["t8"] / T for c in cc[LONG_SETTLE:] if np.isfinite(c["t8"]) and c["ph9"] < t_next]
        if r:
            out[f"long_{case}_ratio"] = float(np.mean(r))
        else:
            fails.append(f"case {case}: no run with both PH1 and PH9")
        out[f"long_{case}_period_ns"] = T * 1e9
        out[f"long_{case}_band"] = codes[case][0]
        out[f"long_{case}_fine"] = codes[case][1]
        out[f"long_{case}_late_reads"] = sum(1 for c in cc if c.get("read") == "late")
        out[f"long_{case}_early_reads"] = sum(1 for c in cc if c.get("read") == "early")
        out[f"long_{case}_held"] = sum(c["held"] for c in cc)
        out[f"long_{case}_two_edge_cycles"] = sum(1 for c in cc if c["arcs"] >= 2)
        out[f"long_{case}_injections"] = sum(1 for c in cc if np.isfinite(c["inj"]))
        out[f"long_{case}_ref_at_inj_high"] = sum(c["inj_at_ref"] for c in cc)
        pos = [c["pos"] / T * 100 for c in cc if np.isfinite(c["pos"])]
        if pos:
            out[f"long_{case}_pos_pct"] = float(np.mean(pos))
    lines.append("  n case   T_ns band  F k clr INJhi  INJ-REF_ps fired held PH1 PH9 RST arcs  8td_ns 8td/T "
                 " PH9-PH1n_ns  pos/T  EARLY SLIP read  vbn_mV")
    f = lambda x, s=1e9, fmt="%.3f": (fmt % (x * s)) if np.isfinite(x) else "-"
    for n, c in enumerate(cy):
        T = c["period"]
        lines.append("%3d %-6s %5.2f %4d %2d %d %3d %5d %11s %5s %4d %3d %3d %3d %4d %7s %5s %12s %6s %5s %4s %5s %7s" % (
            n, c["case"], T * 1e9, c["band"], c["fine"], c["k"], c["clr"], c["inj_at_ref"],
            f(c["inj"] - c["ref"], 1e12, "%.0f") if np.isfinite(c["inj"]) else "none", c["fired"],
            c["held"], c["cnt"]["ph1"], c["cnt"]["ph9"], c["cnt"]["rst_ring"], c["arcs"],
            f(c["t8"]), f(c["t8"] / T, 1, "%.3f"), f(c["pos"]), f(c["pos"] / T, 1, "%.3f"),
            c.get("early", "-"), c.get("slip", "-"), c.get("read", "-"), f(c["vbn"], 1e3, "%.2f")))
    return out, fails, lines


def measure_lag(t, d, cyc, refs, vdd, codes, t8):
    """Bring-up part 5: 8 td of every run (PH9 - PH1, k held) against the time from the fine step,
    the step's size and the low-pass's time constant fitted to it (y = y0 + dy (1 - e^(-x / tau)),
    x in REF cycles from the step to the run's middle), and what a bang-bang loop through that lag
    does at gear 2 without a proportional term (4 of the integrator's 256 a fine LSB a decision,
    and LAG_LATENCY cycles more): a limit cycle of about 4 (tau + latency) cycles and a peak-to-
    peak swing of PH9 of about 2 K (tau + latency). Returns (figures, failures, table lines)."""
    out, fails, lines = {}, [], []
    N = len(cyc)
    R = {name: rises(t, d[name], vdd) for name in ("ref", "inj", "ph1", "ph9")}
    ref = R["ref"]
    if len(ref) != N:
        raise ValueError(f"{len(ref)} REF edges, {N} in the script")
    T = 1 / F_NOM
    i_step = next(i for i, c in enumerate(cyc) if c["case"] == "step")
    t_step = refs[i_step] + C2Q
    rows = []
    for n in range(N - 1):
        td = t8[cyc[n]["band"], cyc[n]["fine"]] / 8
        inj = within(R["inj"], ref[n], ref[n + 1])
        if not len(inj):
            continue
        p1 = within(R["ph1"], inj[0], inj[0] + 1.5 * td + 1e-9)
        if not len(p1):
            continue
        p9 = within(R["ph9"], p1[0] + 6 * td, p1[0] + 10 * td)
        if not len(p9):
            continue
        rows.append((n, cyc[n]["case"], (0.5 * (p1[0] + p9[0]) - t_step) / T, p9[0] - p1[0]))
    pre = [r[3] for r in rows if r[1] == "pre"][2:]
    post = [r for r in rows if r[1] == "step"]
    if len(pre) < 2 or len(post) < 10:
        fails.append(f"runs measured: {len(pre)} before the step (2 at least), {len(post)} after (10 at least)")
        return out, fails, lines
    y0 = float(np.mean(pre))
    x = np.array([r[2] for r in post])
    y = np.array([r[3] for r in post]) - y0
    best = None
    for tau in np.arange(0.5, 60.0, 0.05):
        g = 1 - np.exp(-np.clip(x, 0, None) / tau)
        dy = float(np.dot(g, y) / np.dot(g, g))
        err = float(np.sum((y - dy * g) ** 2))
        if best is None or err < best[0]:
            best = (err, tau, dy)
    _, tau, dy = best
    out["lag_band"], out["lag_fine"] = codes["L"]
    out["lag_t8_before_ns"] = y0 * 1e9
    out["lag_step_ps"] = dy * 1e12
    out["lag_tau_cycles"] = tau
    out["lag_tau_ns"] = tau * T * 1e9
    out["lag_fit_rms_ps"] = float(np.sqrt(best[0] / len(y))) * 1e12
    k = abs(dy) * 4 / 256                # the size of a gear-2 step at PH9 (a longer code is faster)
    out["lag_gear2_ps_per_decision"] = k * 1e12
    out["lag_lc_period_est_cycles"] = 4 * (tau + LAG_LATENCY)
    out["lag_lc_pp_est_ps"] = 2 * k * (tau + LAG_LATENCY) * 1e12
    lines.append("  n case  x_cycles  8td_ns  8td-before_ps")
    for n, case, xx, tt in rows:
        lines.append("%3d %-5s %8.2f %8.4f %8.2f" % (n, case, xx, tt * 1e9, (tt - y0) * 1e12))
    return out, fails, lines


def main():
    env = os.environ
    try:
        rundir = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
        part_s = env["SIGNOFF_PART"]
    except KeyError as e:
        print(f"cycle.py: environment variable {e} is not set (the rows run the bench at parts 1, "
              f"6, 2 and 7: at = {{part = [1, 6, 2, 7]}})", file=sys.stderr)
        return 2
    # signoff writes the row's 1 as "1" and `signoff sim --at part=1` as "1.0"
    try:
        part = float(part_s)
    except ValueError:
        part = None
    if part not in PARTS and part not in LONG_PARTS and part != LAG_PART:
        print(f"cycle.py: SIGNOFF_PART = {part_s}: the parts are {sorted(PARTS)} (bring-up: "
              f"{sorted(LONG_PARTS) + [LAG_PART]})", file=sys.stderr)
        return 2
    part = int(part)
    rundir.mkdir(parents=True, exist_ok=True)
    args = sys.argv[1:]
    for a in [a for a in args if a.startswith("--seq=")]:
        try:
            SEQ[:] = [int(x) for x in a[6:].split(":")]
            assert len(SEQ) == 3 and 0 <= SEQ[0] <= 15 and 0 <= SEQ[1] <= 15 and 0 <= SEQ[2] <= 15
        except (ValueError, AssertionError):
            print(f"cycle.py: cannot read {a} (--seq=START:BAND:F)", file=sys.stderr)
            return 2
        args.remove(a)
    if any(a not in ("--smoke", "--remeasure") for a in args):
        print(f"cycle.py: unknown arguments {args}", file=sys.stderr)
        return 2
    saved = rundir / "cycle_codes.json"
    if "--remeasure" in args:
        # measure the waveforms of an earlier run in this folder again (no simulation)
        j = json.loads(saved.read_text())
        t8, cpu_cal, cpu = np.array(j["t8"]), j["cpu_cal"], j["cpu"]
        codes = {k: tuple(v) for k, v in j["codes"].items()}
        SEQ[:] = j.get("seq", SEQ)
        if j.get("part") != part:
            print(f"cycle.py: --remeasure: the run in this folder is part {j.get('part')}", file=sys.stderr)
            return 2
        cyc, refs = script(codes, t8, part)
    else:
        try:
            t8, cpu_cal = line_table(header, netlist, rundir, vdd)
        except (RuntimeError, ValueError) as e:
            print(f"cycle.py: calibration: {e}", file=sys.stderr)
            return 1
        if part in LONG_PARTS:
            codes = {case: pick(t8, LONG[case][1] / LONG[case][0]) for case in LONG_PARTS[part]}
        elif part == LAG_PART:
            codes = {"L": pick(t8, 1 / F_NOM)}   # F near 8, so F + 1 is a code
        else:
            codes = {case: pick(t8, (1 + x) / f) for case, (f, x) in TARGETS.items()}
        cyc, refs = script(codes, t8, part)
    for case, (n, f) in codes.items():
        if part == LAG_PART:
            print(f"cycle.py: lag part: band {n}, F = {f} -> {f + 1}, chain 8 td {t8[n, f] * 1e9:.3f} -> "
                  f"{t8[n, f + 1] * 1e9:.3f} ns at REF {F_NOM / 1e6:.1f} MHz", file=sys.stderr)
            continue
        if part in LONG_PARTS:
            fr, x = LONG[case]
            print(f"cycle.py: case {case}: REF {fr / 1e6:.2f} MHz ({1e9 / fr:.3f} ns), band {n}, F = {f}, "
                  f"chain 8 td {t8[n, f] * 1e9:.3f} ns = {t8[n, f] * fr:.3f} T_ref for a target "
                  f"{x:.2f} T_ref", file=sys.stderr)
            continue
        print(f"cycle.py: case {case}: band {n}, F = {f}, chain 8 td {t8[n, f] * 1e9:.3f} ns "
              f"for a target {(1 + TARGETS[case][1]) / TARGETS[case][0] * 1e9:.3f} ns", file=sys.stderr)
    if "--remeasure" not in args:
        # --smoke: the deck and its vectors only, up to the third REF edge
        tstop = refs[2] if "--smoke" in args else refs[-1] + 1.5 / F_NOM
        (rundir / "cycle_inc.spice").write_text("\n".join(includes(header, netlist)) + "\n")
        (rundir / "cycle_drv.spice").write_text("\n".join(drives(cyc, refs, tstop)) + "\n")
        try:
            cpu = run_deck(rundir)
        except RuntimeError as e:
            print(f"cycle.py: {e}", file=sys.stderr)
            return 1
        saved.write_text(json.dumps(dict(t8=t8.tolist(), cpu_cal=cpu_cal, cpu=cpu, seq=SEQ, part=part,
                                         codes={k: list(map(int, v)) for k, v in codes.items()})))
    try:
        t, d = load(rundir)
    except ValueError as e:
        print(f"cycle.py: {e}", file=sys.stderr)
        return 1
    if "--smoke" in args:
        print(f"cycle.py: smoke run: {len(t)} points, {len(d)} vectors, {cpu:.0f} CPU s", file=sys.stderr)
        return 0
    try:
        if part in LONG_PARTS:
            out, fails, lines = measure_long(t, d, cyc, refs, vdd, codes, t8, part)
        elif part == LAG_PART:
            out, fails, lines = measure_lag(t, d, cyc, refs, vdd, codes, t8)
        else:
            out, fails, lines = measure(t, d, cyc, refs, vdd, codes)
    except ValueError as e:
        print(f"cycle.py: measurement: {e}", file=sys.stderr)
        return 1
    (rundir / "cycle_table.txt").write_text("\n".join(lines) + "\n")
    for ln in lines:
        print(ln, file=sys.stderr)
    out["cpu_cal_s"] = cpu_cal
    out["cpu_s"] = cpu
    out["sim_cycles"] = len(cyc)
    out["part"] = part
    for k, v in out.items():
        print(f"{k} = {v:d}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.4g}")
    for f in fails:
        print(f"cycle.py: {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
