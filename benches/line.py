"""line: the delay line's tuning range, band overlap, tap slew and PH intervals (rotor + matrix + idac).

A command bench of two uses in signoff/mdll.toml, one script. signoff runs it from the project root
with SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, .param vdd and ibias_ua), SIGNOFF_NETLIST (the
leaf cells) and SIGNOFF_VDD set (at an `at` point, SIGNOFF_TEMP and SIGNOFF_VDD are that point's). It
writes one ngspice deck into SIGNOFF_DIR (the SPICE blocks idac, rotor and matrix are included from the
project), runs it (one thread), reads the edges with model/edges.py and prints figures as below.

Which figures are printed where:
  bench `line` (`python3 benches/line.py`): the tuning sweep alone. signoff runs it where the rows
    range_low, range_high and band_overlap judge it: every corner at -40 and 105 C, 1.71 and 1.89 V.
    Prints f_low_mhz, f_high_mhz, overlap_min_pct, f_n{n}_F{F}_mhz, overlap_n{n}_pct. No slew and no
    interval figure: no row judges them there.
  bench `line_taps` (`python3 benches/line.py --taps`): the same sweep, also saving the taps for
    their slews, then the interval run. signoff runs it where the rows dr3_intervals and
    dr12_tap_slew judge it: tt only. Prints everything `line` prints, and slew_min_mv_ps,
    ph_slew_min_mv_ps, interval_band, interval_fine, interval_f_mhz, interval_k{k}_j{j}_ps,
    interval_err_max_pct, interval_pos_err_max_pct, interval_k_spread_max_ps.

The figures:
  f_low_mhz, f_high_mhz  f = 8 / (t(PH9) - t(PH1)) = 1/td, the output frequency the loop locks to,
                         least and most over the 32 operating points (band n = 0..15, F = 0 and 15);
                         rows range_low / range_high. (The rows' text says "1/(8 cell delays)", the
                         reference frequency; their bounds, 400 and 600 MHz, are the output's, 8 times
                         that, so f here is the output frequency.)
  overlap_min_pct        least over n = 0..14 of [f(n,15) - f(n+1,0)] / [f(n,15) - f(n,0)] * 100
                         (negative when two bands leave a gap); row band_overlap.
  f_n{n}_F{F}_mhz, overlap_n{n}_pct   every operating point and every band pair.
  slew_min_mv_ps         the slowest rising tap (the R and B nodes that fire), mean slope from 40 to
                         60 % of vdd, over every operating point (DR-12: >= 10 mV/ps).
  ph_slew_min_mv_ps      the same at PH1..PH9, behind the matrix (what the receivers see).
  interval_k{k}_j{j}_ps  at the operating point nearest 500 MHz: PH(j+1) - PH(j) for injection cell
                         k = 0..9, j = 1..8 (DR-3).
  interval_err_max_pct   max over k, j of |interval - td| / td * 100, td = the mean interval (DR-3
                         budget 0.1 %); interval_pos_err_max_pct: the same for the mean over k at each
                         position j (the part that scrambling cannot spread); interval_k_spread_max_ps.

Stimulus, all ideal (the retimer and inj_latch are not in this bench):
  - INJ, the REF edge: 100 ps rise, 5 ns wide (longer than any td, shorter than 7 td).
  - RST (RST_RING) starts about 0.15 ns after PH7 rising and is a fixed 0.3 ns wide; BRST likewise
    from PH4 rising (architecture section 2); both also high for the first 1.5 ns (the DC start:
    every cell reset).
  - Bank A tracks SEL_NXT while RST is high and holds it otherwise; bank B tracks bank A rotated by 5
    while BRST is high (ideal switches and hold capacitors: the retimer's function, DR-1, DR-2).
Tuning: each operating point is its own transient from the DC solution of its code (the idac's bias
is settled: no waiting on its tau of one T_ref), k = 0, one injection at 3 ns. `line` saves PH1..PH9
only and stops each run just past PH9's half swing (0.55 vdd); `line_taps` also saves the R and B
taps and stops once PH9 is high (0.85 vdd), so that every tap has passed 60 %. The slews are taken at
all 32 points: the slowest tap is not at band 0, F = 0 (tt, run h5/ref_taps: 8.68 mV/ps at band 4,
F = 0; 8.68 to 8.82 mV/ps over the 32 points, not ordered by the starve current).
Intervals (`line_taps` only): ngspice picks the point nearest 500 MHz from its own measurements, then
runs eleven reference cycles of 16 ns (k = 0, then 0..9; REF every 16 ns, SEL_NXT changes 1 ns after
each REF) with the same ideal retimer; the last ten are measured.
Accuracy: trapezoidal, step bounded by the truncation error (trtol = 1) and by TMAX_TUNE (`line`)
or TMAX_SLEW and TMAX_SEQ (`line_taps`): see the comment at TMAX_TUNE. KLU. `line` starts each
code's DC solution with ngspice's direct Newton, then ten spice3 gmin steps (gminsteps=10) where it
fails, then source stepping where those fail. ngspice's default (dynamic, then true gmin stepping)
failed at tt, -40 C, 1.71 V for every code tried and fell to source stepping: 3500 to 6000 Newton
iterations a code against 160 to 175 (runs h_line/exp/op1 and op2). The two end at points
that differ within the Newton tolerance (IBIAS, 0.22 V above vdd there, by up to 1 mV): against a
reltol = 1e-6 solution, source stepping left VBN up to 7e-5 V off, ten gmin steps 6e-7 V.
`line_taps` (tt only) keeps the default DC start and reltol 1e-3: not re-checked with these.

Exits non-zero when a simulation fails or a figure cannot be measured; never prints a stand-in.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402

BLOCKS = ["spice/idac.spice", "spice/rotor.spice", "spice/matrix.spice"]

T_INJ = 3e-9            # first REF edge (INJ rising)
W_INJ = 5e-9            # INJ width
TSTOP_TUNE = 80e-9      # a tuning run ends here at the latest (9 td + 3 ns, td up to 8 ns); normally at PH9
T_SEQ = 16e-9           # reference period of the interval run (500 MHz out)
K_SEQ = [0] + list(range(10))   # injection cell of each cycle of the interval run
F_TARGET = 500e6
D_RST = 0.15e-9         # ideal retimer: PH7 (PH4) rising to RST_RING (BRST) rising (architecture 2: d_rs)
W_RST = 0.3e-9          # its fixed width (architecture 2: w)
# Step bounds. The first build's check against tmax = 2 ps, reltol = 1e-5 set 50 ps for the tap slews
# and 100 ps at reltol 1e-4 for the interval run (every interval shifted alike by about 1 ps, each
# one's deviation from their mean by < 0.4 ps). A band is only 1.7 to 11 % of f wide, so 0.5 points
# of band_overlap need the f of neighbouring points to agree within 0.01 to 0.05 %: what counts is
# the error that differs from point to point. At reltol 1e-3 the Newton tolerance scatters f: the
# old sweep (50 ps, reltol 1e-3, default DC start) put f -0.05 to +0.10 % off a 10 ps, reltol 1e-4
# reference over bands 0 to 5 and the overlaps -0.8 to +0.6 points (tt, -40 C, 1.71 V, runs
# h_line/base_tt_m40 against h_line/ref_tt_m40), and 100 ps moved f by up to +0.25 % against 50 ps
# (h_line/exp/t1; earlier, h5/new_line: the overlaps by up to 13 points). At reltol 1e-4 the step
# error moves neighbouring points alike: 100 ps put f +0.004 to +0.036 % off that reference over
# the 32 points and the overlaps within 0.12 points (h_line/new_tt_m40); at ss_hot, 105 C, 1.71 V,
# bands 5 and 6, against 25 ps, 100 ps +0.015 to +0.022 % and 50 ps +0.001 to +0.005 %
# (h_line/new100_ss_105, h_line/new_ss_105, h_line/refh_ss_105_b5). But reltol 1e-4 costs 24 to
# 25 CPU minutes a point under load (those two runs), about 300 for the twelve points, more than the
# whole CI run's budget; so the sweep keeps reltol 1e-3 for now, with the gmin-step DC start (about
# half the Newton iterations of the default at -40 C), and its figures carry that scatter: f about
# +-0.1 %, the overlaps about +-0.8 points (the rows' margins: band_overlap 15.5 % and more against
# 10, f_high at tt nominal 0.8 % above 600 MHz).
TMAX_TUNE, TRTOL_TUNE, RELTOL_TUNE, STOP_TUNE = "50p", 1, 1e-3, 0.55    # the sweep (`line`)
TMAX_SLEW, TRTOL_SLEW, RELTOL_SLEW, STOP_SLEW = "50p", 1, 1e-3, 0.85   # the sweep with taps (line_taps)
TMAX_SEQ, TRTOL_SEQ, RELTOL_SEQ = "100p", 1, 1e-4                      # interval run (line_taps)

POINTS = [(n, f) for n in range(16) for f in (0, 15)]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"


def pulses(starts, width, rise=100e-12):
    """0/1 PWL points of pulses that start at `starts`."""
    p = [(0.0, 0)]
    for t in starts:
        p += [(t, 0), (t + rise, 1), (t + width, 1), (t + width + rise, 0)]
    return p


def subckt_ports(path, name):
    """Port names of `.subckt name` in a SPICE file (continuation lines joined)."""
    text = Path(path).read_text().splitlines()
    for i, ln in enumerate(text):
        w = ln.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == name:
            for nxt in text[i + 1:]:
                if not nxt.startswith("+"):
                    break
                w += nxt[1:].split()
            return [x for x in w[2:] if "=" not in x]
    raise ValueError(f"{path}: no .subckt {name}")


def instance(ref, name, path, nets, rename=None):
    """`ref <ports> name`, each port wired to the bench net of the same name (or rename[port]);
    every net must be one the bench knows."""
    rename = rename or {}
    wired = [rename.get(p.upper(), p) for p in subckt_ports(path, name)]
    unknown = [w for w in wired if w.upper() not in nets]
    if unknown:
        raise ValueError(f"{name}: ports {unknown} are not nets of the bench")
    return f"{ref} " + " ".join(wired) + f" {name}"


def circuit(header, netlist):
    """The bench circuit: idac + rotor + matrix, ideal REF, ideal retimer, codes set from .control."""
    R = [f"R{i}" for i in range(10)]
    B = [f"B{i}_{m}" for i in range(10) for m in (1, 2, 3)]
    nets = set(R + B + [f"{p}{i}" for p in ("A", "AB", "BB", "BBB") for i in range(10)]
               + [f"PH{j}" for j in range(1, 10)] + [f"BAND{i}" for i in range(15)]
               + [f"FINE{i}" for i in range(4)]
               + "IBIAS FILT PDN VBN VBP INJ RST RSTB BRST BRSTB VDD VSS".split())
    s = ["* line bench (written by benches/line.py): idac + rotor + matrix, ideal REF and retimer",
         f".include {header}",
         f".include {netlist}"]
    s += [f".include {ROOT / blk}" for blk in BLOCKS]
    s += ["",
          "Vdd VDD 0 {vdd}",
          "Vss VSS 0 0",
          "Ibias VDD IBIAS {ibias_ua*1u}                 ; the host's reference current",
          instance("Xidac", "idac", ROOT / BLOCKS[0], nets),
          "Cvbn VBN VSS 45f                               ; bias wires, 300 um (undrawn)",
          "Cvbp VBP VSS 45f",
          instance("Xrot", "rotor", ROOT / BLOCKS[1], nets),
          "Cinj INJ VSS 30f                               ; INJ wire, 200 um (undrawn)",
          instance("Xmat", "matrix", ROOT / BLOCKS[2], nets),
          "VFILT FILT 0 0                                 ; FILT = 0: the fine filter shorted",
          "VPDN PDN 0 0",
          "* codes: BAND thermometer, FINE binary; vdd * (0 or 1), the 0/1 set by alter"]
    s += [f"EBAND{i} BAND{i} 0 band{i}_l 0 {{vdd}}\nVBAND{i}_l band{i}_l 0 DC 0" for i in range(15)]
    s += [f"EFINE{i} FINE{i} 0 fine{i}_l 0 {{vdd}}\nVFINE{i}_l fine{i}_l 0 DC 0" for i in range(4)]

    # mode 0: tuning (one injection, k = 0); mode 1: the interval run (REF every T_SEQ, k = K_SEQ)
    ref_seq = [T_INJ + c * T_SEQ for c in range(len(K_SEQ))]
    s += ["",
          "* ideal REF -> INJ: one edge (mode 0) or one every T_SEQ (mode 1)",
          "Vmode mode 0 DC 0",
          f"Vinj1 inj1 0 {pwl(pulses([T_INJ], W_INJ))}",
          f"Vinjs injs 0 {pwl(pulses(ref_seq, W_INJ))}",
          "Binj INJ 0 V = {vdd} * ((1 - v(mode)) * v(inj1) + v(mode) * v(injs))",
          "* ideal retimer: RST_RING from PH7 rising, BRST from PH4 rising: high from D_RST to",
          "* D_RST + W_RST after it (two RC delays to half swing, t = 0.693 RC), both also high for",
          "* the first 1.5 ns",
          ".func lvl(x) = 1/(1+exp(-(x-vdd/2)*40))",
          ".func sharp(x) = 1/(1+exp(-(x-vdd/2)*200))",
          f"Vrst0 rst0 0 {pwl([(0, 1), (1.5e-9, 1), (1.55e-9, 0)])}"]
    for ph, p in (("PH7", "p7"), ("PH4", "p4")):
        s += [f"B{p} {p} 0 V = {{vdd}} * lvl(v({ph}))",
              f"R{p}s {p} {p}s 1k",
              f"C{p}s {p}s 0 {D_RST / 0.693147 / 1e3:.5g}        ; half swing D_RST after {ph}",
              f"R{p}e {p} {p}e 1k",
              f"C{p}e {p}e 0 {(D_RST + W_RST) / 0.693147 / 1e3:.5g}        ; half swing D_RST + W_RST after {ph}"]
    s += ["Brst RST 0 V = {vdd} * max(v(rst0), sharp(v(p7s)) * (1 - sharp(v(p7e))))",
          "Brstb RSTB 0 V = {vdd} - v(RST)",
          "Bbrst BRST 0 V = {vdd} * max(v(rst0), sharp(v(p4s)) * (1 - sharp(v(p4e))))",
          "Bbrstb BRSTB 0 V = {vdd} - v(BRST)",
          # ron 10: the banks reach the rails within the 0.3 ns reset, as the retimer's latches do;
          # at 100 ohm into 1 pF they stopped at 95 % and put 26 ps on the PH7..PH9 paths (DR-3)
          ".model track sw vt={vdd/2} vh=0.05 ron=10 roff=1e12",
          "* SEL_NXT (0/1): k = 0 (mode 0) or K_SEQ, changing 1 ns after each REF edge (mode 1)"]
    for i in range(10):
        seq = [(0.0, int(K_SEQ[0] == i))]
        for c in range(1, len(K_SEQ)):
            t = ref_seq[c - 1] + 1e-9
            seq += [(t, int(K_SEQ[c - 1] == i)), (t + 50e-12, int(K_SEQ[c] == i))]
        s += [f"Vsels{i} sels{i} 0 {pwl(seq)}",
              f"Bsel{i} sel{i} 0 V = (1 - v(mode)) * {int(i == 0)} + v(mode) * v(sels{i})",
              f"SA{i} sel{i} ah{i} RST 0 track               ; bank A bit {i}: tracks in RST_RING",
              f"Cah{i} ah{i} 0 1p",
              f"EA{i} A{i} 0 ah{i} 0 {{vdd}}",
              f"BAB{i} AB{i} 0 V = {{vdd}} * (1 - v(ah{i}))"]
    for b in range(10):
        a = (b - 5) % 10
        # from the buffered A (never from bank A's hold node: the two hold capacitors would share charge)
        s += [f"SB{b} A{a} bh{b} BRST 0 track                ; bank B bit {b} = A{a}: tracks in BRST",
              f"Cbh{b} bh{b} 0 1p",
              f"EBB{b} BB{b} 0 bh{b} 0 1",
              f"BBBB{b} BBB{b} 0 V = {{vdd}} - v(bh{b})"]
    # rshunt 1e12 (1.8 pA a node at most): with the third build's dly_cell (its idle leg's NAND on
    # A) the interval run stopped on "timestep too small" at a branch input 107 ns in (the model
    # bench's fit_line at tt); with it the same deck runs through (run build/lead/ts, a.sp)
    s += ["", ".options method=trap trtol=1 klu rshunt=1e12"]
    return s


def saved_vectors(taps):
    """PH1..PH9, and the R and B taps where slews are measured."""
    R = [f"R{i}" for i in range(10)]
    B = [f"B{i}_{m}" for i in range(10) for m in (1, 2, 3)]
    return [f"v(PH{j})" for j in range(1, 10)] + ([f"v({x})" for x in R + B] if taps else [])


def set_code(n, f):
    return ([f"alter VBAND{i}_l dc={int(i < n)}" for i in range(15)] +
            [f"alter VFINE{i}_l dc={(f >> i) & 1}" for i in range(4)])


def control(rundir, vdd, taps):
    """Sweep the 32 points: `line` at the sweep's settings, PH1..PH9 saved; `line_taps` at the slew
    settings, the taps saved too (the slowest tap is not at one known point). Each run stops just
    past PH9's half swing (`line`) or once PH9 is high (`line_taps`). With taps, then pick the point
    nearest 500 MHz and run the interval sequence there."""
    vh = vdd / 2
    vecs = saved_vectors(taps)
    tmax, trtol, reltol, stop = ((TMAX_SLEW, TRTOL_SLEW, RELTOL_SLEW, STOP_SLEW) if taps else
                                 (TMAX_TUNE, TRTOL_TUNE, RELTOL_TUNE, STOP_TUNE))
    dc = "" if taps else " gminsteps=10"      # DC start: see Accuracy in the docstring
    c = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=12", f"option reltol={reltol} trtol={trtol}{dc}",
         "save " + " ".join(vecs),
         "set best_err = 1e12", "set best_n = -1", "set best_f = -1",
         f"stop when v(PH9) > {stop * vdd:.4g}"]
    for n, f in POINTS:
        c += [f"* band {n}, F = {f}"] + set_code(n, f)
        c += [f"tran {tmax} {TSTOP_TUNE:.4g}",
              f"wrdata {rundir / f'line_tune_n{n}_F{f}.txt'} " + " ".join(vecs)]
        if taps:
            c += [f"meas tran t1 when v(PH1)={vh:.4g} rise=1",
                  f"meas tran t9 when v(PH9)={vh:.4g} rise=1",
                  f"let err = abs(8 / (t9 - t1) - {F_TARGET:g})",
                  "if err lt $best_err",
                  "set best_err = \"$&err\"",
                  f"set best_n = {n}",
                  f"set best_f = {f}",
                  "end"]
        c += ["destroy all"]
    if not taps:
        return c + ["quit", ".endc", ".end"]
    c += ["delete all", "save " + " ".join(vecs), "echo interval_point $best_n $best_f"]
    for i in range(15):
        c += [f"let x = $best_n gt {i}", f"alter VBAND{i}_l dc=$&x"]
    for i in range(4):
        c += ["let x = $best_f / 15", f"alter VFINE{i}_l dc=$&x"]     # F is 0 or 15
    tstop = T_INJ + (len(K_SEQ) + 0.25) * T_SEQ + 2e-9
    c += ["alter Vmode dc=1", f"option reltol={RELTOL_SEQ} trtol={TRTOL_SEQ}",
          f"tran {TMAX_SEQ} {tstop:.4g}",
          f"wrdata {rundir / 'line_intervals.txt'} " + " ".join(vecs),
          "quit", ".endc", ".end"]
    return c


def run(deck_path):
    """ngspice -b, one thread; raise on a failed run."""
    log = deck_path.with_suffix(".log")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=deck_path.parent)
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if any(w in ln.lower() for w in ("timestep too small", "simulation(s) aborted",
                                              "no such vector", "could not find", "unknown subckt",
                                              "fatal", "error"))]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"{deck_path.name}: ngspice failed (exit {p.returncode}); see {log}: "
                           + "; ".join(bad[:3]))
    return text


def vec(data, name):
    for key in (name, name.lower(), name.upper()):
        if key in data:
            return data[key]
    raise ValueError(f"vector {name} missing from the wrdata file")


def first_rise(t, v, level, after=0.0):
    e = edges.crossings(t, v, level, "rise")
    e = e[e > after]
    if not e.size:
        raise ValueError(f"no rising crossing of {level:.3g} V after {after:.4g} s")
    return e[0]


def slew(t, v, vdd, after=0.0):
    """Mean slope (V/s) of the first rising edge after `after`, between 40 % and 60 % of vdd."""
    a = first_rise(t, v, 0.4 * vdd, after)
    b = first_rise(t, v, 0.6 * vdd, a)
    return 0.2 * vdd / (b - a)


def tune_point(path, vdd, taps):
    """PH1..PH9 rising times of the one injection (k = 0); with taps, the slowest tap and PH slews."""
    d = edges.load_wrdata(path)
    t = d["time"]
    ph = np.array([first_rise(t, vec(d, f"v(PH{j})"), vdd / 2) for j in range(1, 10)])
    if np.any(np.diff(ph) <= 0):
        raise ValueError(f"{path}: PH1..PH9 out of order: {ph}")
    if not taps:
        return ph, None, None
    names = [f"R{j}" for j in range(6)] + [f"B5_{m}" for m in (1, 2, 3)]
    s_tap = min(slew(t, vec(d, f"v({x})"), vdd) for x in names)
    s_ph = min(slew(t, vec(d, f"v(PH{j})"), vdd) for j in range(1, 10))
    return ph, s_tap, s_ph


def interval_run(path, vdd):
    """PH(j+1) - PH(j) of cycles 1..10 (k = 0..9): array [k, j-1]."""
    d = edges.load_wrdata(path)
    t = d["time"]
    ncyc = len(K_SEQ)
    ph = []
    for j in range(1, 10):
        e = edges.crossings(t, vec(d, f"v(PH{j})"), vdd / 2, "rise")
        # window of cycle c for PHj: centred on REF_c + j T/8, half a period either side
        w = T_INJ + np.arange(ncyc + 1) * T_SEQ + (j - 4) * T_SEQ / 8
        ph.append(edges.cycle_edges(w, e, f"PH{j}"))
    ph = np.array(ph)                                   # ph[j-1, cycle]
    return np.diff(ph[:, 1:], axis=0).T                 # [k, j-1] for cycles 1..10 = k 0..9


def main():
    env = os.environ
    try:
        rundir = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"line.py: environment variable {e} is not set", file=sys.stderr)
        return 2
    taps = "--taps" in sys.argv
    rundir.mkdir(parents=True, exist_ok=True)
    start = time.time()

    deck = rundir / "line.sp"
    try:
        deck.write_text("\n".join(circuit(header, netlist) + control(rundir, vdd, taps)) + "\n")
        log = run(deck)
    except (ValueError, RuntimeError) as e:
        print(f"line.py: {e}", file=sys.stderr)
        return 1
    print(f"line.py: ngspice {time.time() - start:.0f} s", file=sys.stderr)

    # 1. Tuning: f of each point, overlap; slews with taps.
    fmhz, slews, ph_slews, failed = {}, [], [], False
    for n, f in POINTS:
        try:
            ph, s_tap, s_ph = tune_point(rundir / f"line_tune_n{n}_F{f}.txt", vdd, taps)
        except ValueError as e:
            print(f"line.py: band {n}, F = {f}: {e}", file=sys.stderr)
            failed = True
            continue
        fmhz[(n, f)] = 8.0 / (ph[8] - ph[0]) / 1e6
        slews.append(s_tap)
        ph_slews.append(s_ph)
    if failed:
        return 1
    overlap = [(fmhz[(n, 15)] - fmhz[(n + 1, 0)]) / (fmhz[(n, 15)] - fmhz[(n, 0)]) * 100
               for n in range(15)]
    print(f"f_low_mhz = {min(fmhz.values()):.3f}")
    print(f"f_high_mhz = {max(fmhz.values()):.3f}")
    print(f"overlap_min_pct = {min(overlap):.3f}")
    for n, f in POINTS:
        print(f"f_n{n}_F{f}_mhz = {fmhz[(n, f)]:.3f}")
    for n in range(15):
        print(f"overlap_n{n}_pct = {overlap[n]:.3f}")
    sys.stdout.flush()
    if not taps:
        print(f"line.py: done in {time.time() - start:.0f} s", file=sys.stderr)
        if "--plot" in sys.argv:
            plot(fmhz, Path(sys.argv[sys.argv.index("--plot") + 1]), rundir)
        return 0
    print(f"slew_min_mv_ps = {min(slews) * 1e-9:.3f}")      # V/s -> mV/ps
    print(f"ph_slew_min_mv_ps = {min(ph_slews) * 1e-9:.3f}")
    sys.stdout.flush()

    # 2. Intervals at the point ngspice picked; it must be the nearest to 500 MHz by these figures.
    m = re.search(r"^interval_point (-?\d+) (-?\d+)", log, re.M)
    nearest = min(POINTS, key=lambda p: abs(fmhz[p] - F_TARGET / 1e6))
    if not m or (int(m.group(1)), int(m.group(2))) != nearest:
        print(f"line.py: the interval run's point {m and m.groups()} is not the nearest to 500 MHz "
              f"{nearest}", file=sys.stderr)
        return 1
    try:
        iv = interval_run(rundir / "line_intervals.txt", vdd)
    except ValueError as e:
        print(f"line.py: intervals: {e}", file=sys.stderr)
        return 1
    td = iv.mean()
    print(f"interval_band = {nearest[0]}")
    print(f"interval_fine = {nearest[1]}")
    print(f"interval_f_mhz = {1e-6 / td:.3f}")
    for k in range(10):
        for j in range(1, 9):
            print(f"interval_k{k}_j{j}_ps = {iv[k, j - 1] * 1e12:.3f}")
    print(f"interval_err_max_pct = {np.abs(iv - td).max() / td * 100:.4f}")
    print(f"interval_pos_err_max_pct = {np.abs(iv.mean(axis=0) - td).max() / td * 100:.4f}")
    print(f"interval_k_spread_max_ps = {(iv.max(axis=0) - iv.min(axis=0)).max() * 1e12:.3f}")
    print(f"line.py: done in {time.time() - start:.0f} s", file=sys.stderr)

    if "--plot" in sys.argv:
        plot(fmhz, Path(sys.argv[sys.argv.index("--plot") + 1]), rundir)
    return 0


def plot(fmhz, png, rundir):
    """f vs band at F = 0 and F = 15 (docs/tuning_*.png); matplotlib is needed only here."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = np.arange(16)
    fig, ax = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for i in n:
        ax.plot([i, i], [fmhz[(i, 0)], fmhz[(i, 15)]], color="0.75", lw=5, solid_capstyle="butt")
    ax.plot(n, [fmhz[(i, 0)] for i in n], "o-", ms=4, label="F = 0")
    ax.plot(n, [fmhz[(i, 15)] for i in n], "s-", ms=4, label="F = 15")
    ax.axhline(400, color="g", lw=0.8, ls="--")
    ax.axhline(600, color="g", lw=0.8, ls="--", label="400 / 600 MHz")
    ax.set_xlabel("band n")
    ax.set_ylabel("f = 1/td (MHz)")
    ax.set_title(f"line tuning, run {rundir}", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    sys.exit(main())
