"""steps: rotor-level design-review tests with the real retimer and inj_latch (DR-1, DR-2, DR-4, DR-5,
DR-15, DR-16, DR-22, DR-23).

Run from the project root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD set, as the
line bench (`python3 benches/steps.py`). Its figures feed the project rows of signoff/mdll.toml.
Circuit: idac + rotor + matrix + retimer + inj_latch, the code fixed at band N_BAND, F = 0; ideal REF
(100 ps edges) and SEL_NXT (one-hot, changing 1 ns after each REF edge, as the logic's flip-flops do);
CLR high for the first 2 ns (banks transparent, ring and INJ clear).

Stage 1 (the line bench's circuit, ideal retimer): 8 td of one injection after a DC start at band
N_BAND and N_BAND+1, F = 0 (the band step is d = 8td(N)/8td(N+1) - 1). The repeating line runs faster
than one injection after a DC start (about 1.7 % at tt, band 8), so the locked period comes from a
calibration run: CYC_CAL cycles of the full circuit at the one-shot period; the lock offset of cycle n
is PH1(n) - PH9(n-1) (REF comes that much late; the ring starts again at each injection, so REF that
much earlier moves INJ, the injected edge and PH1 with it), and T_lock = the one-shot period less the
mean offset of cycles 2.. (the first two carry the bias settling after the DC start).
Stage 2, one transient at band N_BAND:
  A. T_ref = T_lock (the line locked), 11 cycles: k steps through every k'-k = 0..9 once.
  S. an isolated slip: one REF comes 1.5 td early (the line 1.5 td late for that one edge), so it lands
     in the busy ring and is held; the REFs around it stay on the 8 td grid (CYC_S cycles after it).
  B. the line too slow by x of a band step, T_ref = 8 td / (1 + x d), x = 0.1, 0.5, 0.9,
     each (three cycles), k pseudo-random. At x = 0.9 REF lands close to the ring reset.

`--margins` (bench `margins`, every corner): the reset margins at lock (DR-15, DR-22) at the line's
fastest point TOP (band 15, F = 15: 600 MHz or more where the line reaches it) and at LOW (band 4,
F = 0, about 400 MHz at tt): per point a one-shot period (stage 1's circuit), then CYC_M cycles of the
full circuit at that period, k pseudo-random; each margin of cycles 2.. less that cycle's lock offset.
Prints f_{top,low}_mhz (at lock), lock_offset_{top,low}_ps, reset_margin_cell_{top,low}_ns,
reset_margin_latch_{top,low}_ns, reset_margin_cell_min_ns, reset_margin_latch_min_ns, and over both
runs inj_high_at_reset, reset_edges and slips_on_time (every REF there is on time).

Figures of the default run (`name = number`; a test passes at 0 bad cycles):
  t8td_oneshot_ns, t8td_ns   8 td of stage 1's one injection, and T_lock from the calibration run
  dr1_bad_cycles   cycles in which the branch that fires is not b = k+5, or PH7 does not follow
                   B[b][1] (through its matrix gate) within 0.3 ns (DR-1)
  dr2_bad_cycles   cycles without exactly one INJ, one PH1, one PH7 and one RST_RING (DR-2)
  dr4_inj_ph1_spread_ps   max - min of INJ -> PH1 over part A, one value per k'-k (DR-4, <= 2 ps)
  dr4_inj_ph1_d{d}_ps     INJ -> PH1 for each k'-k = d
  dr5_cycles, dr5_slips, dr5_bad_cycles   part B: decisions; a decision is late when the next REF was
                   held (SLIP, sampled at the REF edge after it) or PH1 of n+1 comes after PH9 of n;
                   bad = a decision that reads early (DR-5)
  dr5_lost_ref     REF edges without an INJ edge
  reset_margin_cell_ns    least over part A's cycles 2.. of: the injected edge at ring cell k' (its
                   inj_mux output rising through vdd/2) minus RST_RING falling through vdd/2 before it,
                   less the cycle's lock offset (DR-15), at band N_BAND, F = 0 (about 480 MHz at tt)
  reset_margin_latch_ns   least over the same cycles of REF rising minus RST_RING rising before it, less
                   the lock offset: the end of the latch's blocking (DR-22)
  lock_offset_a_max_ps    the largest |lock offset| in those cycles (how far from lock part A ran)
  inj_high_at_reset   RST_RING rising edges at which INJ is at or above 0.1 V (DR-23)
  reset_edges      RST_RING rising edges checked for it
  slips_on_time    SLIP flags for REF edges on time (part A, part S but its early edge)
  isolated_slip_seen  1 when SLIP flags the early REF of part S
  bank_a_bad_after_slip   cycles from the held injection on (part S) in which bank A is not one-hot of
                   that cycle's k when INJ rises (DR-16)
A figure is printed only from edges found; a missing edge exits non-zero, never prints a zero.
Exits non-zero when a simulation fails or an edge is missing.
"""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402  (the line bench: circuit pieces, runner and edge helpers)
from line import ROOT, edges, pwl, instance  # noqa: E402

N_BAND = 8                       # band of the test, F = 0 (about 480 MHz at tt)
TOP = (15, 15)                   # `--margins`: the line's fastest point (600 MHz or more where the line reaches it)
LOW = (4, 0)                     # `--margins`: about 400 MHz at tt
CYC_CAL = 4                      # calibration run: cycles at the one-shot period; offsets of cycles 2..
CYC_M = 6                        # `--margins`: cycles a run; margins over cycles 2..
K_M = [4, 1, 8, 5, 0, 6, 3, 9, 2, 7]                     # pseudo-random k of those runs
RELTOL_FAST = "1e-3"             # calibration and margins runs (ns-scale figures, 10 ps is ample)
T_FIRST = 4e-9                   # first REF edge
DIFFS_A = [1, 0, 2, 9, 3, 8, 4, 7, 5, 6]      # k'-k of part A, every value once
X_B = [0.1, 0.5, 0.9]
CYC_B = 3
K_B = [3, 8, 1, 6, 2, 9, 4, 0, 7, 5, 3, 1, 8, 6, 2, 0]   # pseudo-random k in part B
K_S = [7, 2, 9, 4]               # k of part S: the early (held) edge, then CYC_S on time
EARLY_S = 1.5                    # part S: the early REF comes this many td before its grid time
INJ_LOW = 0.1                    # V: INJ must be below this when RST_RING rises (DR-23)
TMAX = "100p"                    # reltol 1e-4: INJ -> PH1 deviations within about 0.4 ps (line.py)
BLOCKS = ["spice/idac.spice", "spice/rotor.spice", "spice/matrix.spice", "spice/retimer.spice"]


def stage1(header, netlist, rundir, vdd, pts):
    """8 td of one injection after a DC start at each (band, F), with the line bench's circuit."""
    c = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=12", "option reltol=1e-3", f"stop when v(PH9) > {0.85 * vdd:.4g}"]
    for n, f in pts:
        c += line.set_code(n, f)
        c += [f"tran {line.TMAX_TUNE} {line.TSTOP_TUNE:.4g}",
              f"wrdata {rundir / f'steps_td_n{n}.txt'} " + " ".join(line.saved_vectors(False)),
              "destroy all"]
    c += ["quit", ".endc", ".end"]
    deck = rundir / "steps_td.sp"
    deck.write_text("\n".join(line.circuit(header, netlist) + c) + "\n")
    line.run(deck)
    t8 = [line.tune_point(rundir / f"steps_td_n{n}.txt", vdd, False)[0] for n, _ in pts]
    return [x[8] - x[0] for x in t8]


def schedule(t8, step):
    """REF edges, k of each cycle, and the part (A, S, S0 for the early edge, or x) of each cycle."""
    ks = [0]
    for d in DIFFS_A:
        ks.append((ks[-1] + d) % 10)
    periods = [t8] * len(ks)
    part = ["A"] * len(ks)
    # part S: one edge EARLY_S td early, the next back on the grid
    ks += K_S
    periods[-1] = t8 * (1 - EARLY_S / 8)
    periods += [t8 * (1 + EARLY_S / 8)] + [t8] * (len(K_S) - 1)
    part += ["S0"] + ["S"] * (len(K_S) - 1)
    kb = iter(K_B)
    for x in X_B:
        for _ in range(CYC_B):
            ks.append(next(kb))
            periods.append(t8 / (1 + x * step))
            part.append(x)
    refs = T_FIRST + np.concatenate(([0.0], np.cumsum(periods[:-1])))
    return refs, ks, part


def circuit(header, netlist, refs, ks, band, fine):
    R = [f"R{i}" for i in range(10)]
    B = [f"B{i}_{m}" for i in range(10) for m in (1, 2, 3)]
    nets = set(R + B + [f"{p}{i}" for p in ("A", "AB", "BB", "BBB", "SEL_NXT") for i in range(10)]
               + [f"PH{j}" for j in range(1, 10)] + [f"BAND{i}" for i in range(15)]
               + [f"FINE{i}" for i in range(4)]
               + ("IBIAS DITH PDN VBN VBP INJ REF SLIP CLR RST_RING RST_RINGB BRST BRSTB "
                  "VDD VSS").split())
    s = ["* steps bench (written by benches/steps.py): idac + rotor + matrix + retimer + inj_latch",
         f".include {header}", f".include {netlist}"]
    s += [f".include {ROOT / b}" for b in BLOCKS]
    s += ["Vdd VDD 0 {vdd}", "Vss VSS 0 0",
          "Ibias VDD IBIAS {ibias_ua*1u}",
          instance("Xidac", "idac", ROOT / BLOCKS[0], nets),
          "Cvbn VBN VSS 45f                               ; bias wires, 300 um (undrawn)",
          "Cvbp VBP VSS 45f",
          instance("Xrot", "rotor", ROOT / BLOCKS[1], nets, {"RST": "RST_RING", "RSTB": "RST_RINGB"}),
          instance("Xmat", "matrix", ROOT / BLOCKS[2], nets),
          instance("Xret", "retimer", ROOT / BLOCKS[3], nets),
          "Xinj REF PH2 RST_RING CLR INJ SLIP VDD VSS inj_latch",
          "Cinj INJ VSS 30f                               ; INJ wire, 200 um (undrawn)",
          "VDITH DITH 0 0", "VPDN PDN 0 0"]
    s += [f"VBAND{i} BAND{i} 0 " + ("{vdd}" if i < band else "0") for i in range(15)]
    s += [f"VFINE{i} FINE{i} 0 " + ("{vdd}" if (fine >> i) & 1 else "0") for i in range(4)]
    ref = [(0.0, 0)]
    for t in refs:
        ref += [(t, 0), (t + 100e-12, 1), (t + 2e-9, 1), (t + 2.1e-9, 0)]
    s += [f"Vrefl refl 0 {pwl(ref)}", "EREF REF 0 refl 0 {vdd}",
          f"Vclrl clrl 0 {pwl([(0, 1), (2e-9, 1), (2.05e-9, 0)])}", "ECLR CLR 0 clrl 0 {vdd}"]
    for i in range(10):
        # SEL_NXT = k_0 while CLR; from REF edge n + 1 ns it shows k_{n+1}
        seq = [(0.0, int(ks[0] == i))]
        for n in range(len(ks) - 1):
            t = refs[n] + 1e-9
            seq += [(t, int(ks[n] == i)), (t + 50e-12, int(ks[n + 1] == i))]
        s += [f"Vsel{i} sell{i} 0 {pwl(seq)}", f"ESEL{i} SEL_NXT{i} 0 sell{i} 0 {{vdd}}"]
    # rshunt: 1 Tohm from every node to ground (at most 1.8 pA, against uA in every driven node).
    # Without it the locked runs at band 13 stopped with "timestep too small" on a bank latch output
    # (bb4, a7) while every node moved smoothly (lead's folder m600, runs a and b against e).
    s += [".options method=trap trtol=1 klu rshunt=1e12"]
    return s


VECS = (["v(REF)", "v(INJ)", "v(SLIP)", "v(RST_RING)"] + [f"v(PH{j})" for j in range(1, 10)]
        + [f"v(B{b}_1)" for b in range(10)] + [f"v(A{i})" for i in range(10)]
        + [f"v(xrot.ri{i})" for i in range(10)])


def transient(name, header, netlist, rundir, refs, ks, t8, band=N_BAND, fine=0, reltol="1e-4"):
    """One transient of the full circuit; the wrdata columns as a dict of lower-case names."""
    tstop = refs[-1] + 1.3 * t8 + 2e-9
    c = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
         "option numdgt=12", f"option reltol={reltol}", f"tran {TMAX} {tstop:.6g}",
         f"wrdata {rundir / (name + '.txt')} " + " ".join(VECS), "quit", ".endc", ".end"]
    deck = rundir / (name + ".sp")
    deck.write_text("\n".join(circuit(header, netlist, refs, ks, band, fine) + c) + "\n")
    line.run(deck)
    d = edges.load_wrdata(rundir / (name + ".txt"))
    return d["time"], {k.lower(): x for k, x in d.items()}


def crossings(t, v, name, vdd, edge):
    try:
        return edges.crossings(t, v[f"v({name})"], vdd / 2, edge)
    except ValueError:
        return np.array([])


def last_before(e, t):
    e = e[e < t]
    if not e.size:
        raise ValueError(f"no edge before {t * 1e9:.3f} ns")
    return e[-1]


def first_after(e, t):
    e = e[e > t]
    if not e.size:
        raise ValueError(f"no edge after {t * 1e9:.3f} ns")
    return e[0]


def slip_flag(t, v, ref_n, vdd):
    """SLIP for the REF edge at ref_n: the flop's output 1 ns after that edge."""
    return int(np.interp(ref_n + 1e-9, t, v["v(slip)"]) > vdd / 2)


def inj_high_at_reset(t, v, vdd):
    rr = crossings(t, v, "rst_ring", vdd, "rise")
    if not rr.size:
        raise ValueError("no RST_RING edge")
    return int(np.sum(np.interp(rr, t, v["v(inj)"]) >= INJ_LOW)), len(rr)


def lock_offsets(t, v, injs, vdd):
    """PH1(n) - PH9(n-1) for n = 1.. (s): how much earlier REF n would come at lock. The ring starts
    again at each injection, so REF that much earlier moves INJ, the injected edge and PH1 of cycle n
    by the same amount and leaves the ring reset of cycle n-1 where it is."""
    p1 = crossings(t, v, "ph1", vdd, "rise")
    p9 = crossings(t, v, "ph9", vdd, "rise")
    if not p9.size:
        raise ValueError("no PH9 edge")
    off = [np.nan]
    for i in injs[1:]:
        a = first_after(p1, i - 50e-12)
        off.append(a - p9[np.argmin(np.abs(p9 - a))])
    return np.array(off)


def margins(t, v, refs, injs, ks, offs, vdd):
    """Least cell and latch reset margins (s) over the given cycles (their REF and INJ edges, k),
    each less its cycle's lock offset: the margins at lock (a REF that comes late by the offset
    lengthens both by as much)."""
    rr = crossings(t, v, "rst_ring", vdd, "rise")
    rf = crossings(t, v, "rst_ring", vdd, "fall")
    cell, latch = [], []
    for r, i, k, o in zip(refs, injs, ks, offs):
        ri = crossings(t, v, f"xrot.ri{k}", vdd, "rise")
        edge = first_after(ri, i - 50e-12)
        cell.append(edge - last_before(rf, edge) - o)
        latch.append(r - last_before(rr, r) - o)
    return min(cell), min(latch)


def locked_run(name, header, netlist, rundir, vdd, t8, band, fine, ncyc):
    """ncyc cycles at the period t8 (k pseudo-random) at (band, fine), reltol RELTOL_FAST; returns the
    run, its REF and INJ edges, k of each cycle and the lock offsets."""
    ks = [K_M[n % len(K_M)] for n in range(ncyc)]
    refs = T_FIRST + t8 * np.arange(ncyc)
    t, v = transient(name, header, netlist, rundir, refs, ks, t8, band, fine, RELTOL_FAST)
    ref = crossings(t, v, "ref", vdd, "rise")
    inj = crossings(t, v, "inj", vdd, "rise")
    if len(ref) != ncyc or len(inj) != ncyc:
        raise ValueError(f"{name}: {len(ref)} REF and {len(inj)} INJ edges for {ncyc} cycles")
    return t, v, ref, inj, ks, lock_offsets(t, v, inj, vdd)


def main_margins(header, netlist, rundir, vdd, start):
    """`--margins`: the reset margins at lock at the line's fastest point and near 400 MHz."""
    try:
        t8s = stage1(header, netlist, rundir, vdd, [TOP, LOW])
    except (RuntimeError, ValueError) as e:
        print(f"steps.py: one-shot periods: {e}", file=sys.stderr)
        return 1
    cells, latches, inj_hi, nrst, slips = [], [], 0, 0, 0
    for tag, (band, fine), t8 in (("top", TOP, t8s[0]), ("low", LOW, t8s[1])):
        try:
            t, v, ref, inj, ks, off = locked_run(f"steps_m_{tag}", header, netlist, rundir, vdd,
                                                 t8, band, fine, CYC_M)
            cyc = range(2, CYC_M)
            cell, latch = margins(t, v, [ref[n] for n in cyc], [inj[n] for n in cyc],
                                  [ks[n] for n in cyc], [off[n] for n in cyc], vdd)
            hi, nr = inj_high_at_reset(t, v, vdd)
        except (RuntimeError, ValueError) as e:
            print(f"steps.py: margins run {tag}: {e}", file=sys.stderr)
            return 1
        o = np.mean(off[2:])
        print(f"f_{tag}_mhz = {8 / (t8 - o) / 1e6:.2f}")
        print(f"lock_offset_{tag}_ps = {o * 1e12:.1f}")
        print(f"reset_margin_cell_{tag}_ns = {cell * 1e9:.4f}")
        print(f"reset_margin_latch_{tag}_ns = {latch * 1e9:.4f}")
        cells.append(cell)
        latches.append(latch)
        inj_hi += hi
        nrst += nr
        slips += sum(slip_flag(t, v, ref[n], vdd) for n in range(1, CYC_M))
        print(f"steps.py: margins run {tag} (band {band}, F = {fine}) done at "
              f"{time.time() - start:.0f} s", file=sys.stderr)
    print(f"reset_margin_cell_min_ns = {min(cells) * 1e9:.4f}")
    print(f"reset_margin_latch_min_ns = {min(latches) * 1e9:.4f}")
    print(f"inj_high_at_reset = {inj_hi}")
    print(f"reset_edges = {nrst}")
    print(f"slips_on_time = {slips}")
    return 0


def main():
    env = os.environ
    try:
        rundir = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"steps.py: environment variable {e} is not set", file=sys.stderr)
        return 2
    rundir.mkdir(parents=True, exist_ok=True)
    start = time.time()
    if sys.argv[1:] == ["--margins"]:
        return main_margins(header, netlist, rundir, vdd, start)
    if sys.argv[1:]:
        print(f"steps.py: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 2
    try:
        t8_1, t8n = stage1(header, netlist, rundir, vdd, [(N_BAND, 0), (N_BAND + 1, 0)])
        _, _, _, _, _, off = locked_run("steps_cal", header, netlist, rundir, vdd, t8_1, N_BAND, 0,
                                        CYC_CAL)
    except (RuntimeError, ValueError) as e:
        print(f"steps.py: stage 1: {e}", file=sys.stderr)
        return 1
    step = t8_1 / t8n - 1
    t8 = t8_1 - np.mean(off[2:])
    print(f"t8td_oneshot_ns = {t8_1 * 1e9:.4f}")
    print(f"t8td_ns = {t8 * 1e9:.4f}")
    print(f"band_step_pct = {step * 100:.3f}")
    print(f"steps.py: stage 1 done at {time.time() - start:.0f} s", file=sys.stderr)
    refs, ks, part = schedule(t8, step)
    try:
        t, v = transient("steps", header, netlist, rundir, refs, ks, t8)
    except (RuntimeError, ValueError) as e:
        print(f"steps.py: stage 2: {e}", file=sys.stderr)
        return 1
    print(f"steps.py: stage 2 done at {time.time() - start:.0f} s", file=sys.stderr)

    rise = {}
    for name in ["ref", "inj", "rst_ring"] + [f"ph{j}" for j in range(1, 10)] + \
            [f"b{b}_1" for b in range(10)]:
        rise[name] = crossings(t, v, name, vdd, "rise")
    ref = rise["ref"]
    inj = rise["inj"]
    ncyc = len(ks)
    if len(ref) != ncyc:
        print(f"steps.py: {len(ref)} REF edges, {ncyc} expected", file=sys.stderr)
        return 1
    print(f"dr5_lost_ref = {ncyc - len(inj)}")
    if len(inj) != ncyc:
        print("steps.py: INJ edges missing: cycles cannot be told apart", file=sys.stderr)
        return 1
    # cycle n = [INJ_n, INJ_{n+1}); the last one runs to the end of the run
    bounds = np.append(inj, t[-1])

    def in_cycle(name, n):
        e = rise[name]
        return e[(e >= bounds[n]) & (e < bounds[n + 1])]

    bad1 = bad2 = 0
    ph1 = np.full(ncyc, np.nan)
    ph9 = np.full(ncyc, np.nan)
    for n in range(ncyc):
        b = (ks[n] + 5) % 10
        counts = [len(in_cycle(x, n)) for x in ("ph1", "ph7", "rst_ring")]
        if counts != [1, 1, 1]:
            bad2 += 1
            print(f"steps.py: cycle {n} (k = {ks[n]}): PH1, PH7, RST_RING edges {counts}",
                  file=sys.stderr)
        fired = [x for x in range(10) if len(in_cycle(f"b{x}_1", n))]
        p7 = in_cycle("ph7", n)
        ok = fired == [b] and len(p7) == 1 and 0 < p7[0] - in_cycle(f"b{b}_1", n)[0] < 0.3e-9
        if not ok:
            bad1 += 1
            print(f"steps.py: cycle {n} (k = {ks[n]}): branches fired {fired}, b = {b}",
                  file=sys.stderr)
        if counts[0] == 1:
            ph1[n] = in_cycle("ph1", n)[0]
        if len(p7) == 1:                    # PH9 of cycle n: the first after its PH7
            p9 = rise["ph9"][rise["ph9"] > p7[0]]
            if p9.size:
                ph9[n] = p9[0]
    print(f"dr1_bad_cycles = {bad1}")
    print(f"dr2_bad_cycles = {bad2}")

    # DR-4: INJ -> PH1 in part A, by k'-k (cycle 0 follows CLR and is left out)
    delay = {}
    for n in range(1, ncyc):
        if part[n] == "A":
            delay[(ks[n] - ks[n - 1]) % 10] = ph1[n] - inj[n]
    dl = np.array(list(delay.values()))
    if np.any(np.isnan(dl)) or len(delay) != 10:
        print("steps.py: DR-4 delays missing", file=sys.stderr)
        return 1
    print(f"dr4_inj_ph1_spread_ps = {(dl.max() - dl.min()) * 1e12:.3f}")
    for dd in sorted(delay):
        print(f"dr4_inj_ph1_d{dd}_ps = {delay[dd] * 1e12:.3f}")

    # DR-5: decisions of part B (cycle n compares PH9 of n with PH1 of n+1)
    slip = v["v(slip)"]
    cycles = slips = bad5 = 0
    for n in range(ncyc - 2):
        if part[n] in ("A", "S0", "S"):
            continue
        held = np.interp(ref[n + 2] - 50e-12, t, slip) > vdd / 2
        if np.isnan(ph1[n + 1]) or np.isnan(ph9[n]):
            print(f"steps.py: DR-5 cycle {n}: PH1 or PH9 missing", file=sys.stderr)
            return 1
        late = held or ph1[n + 1] < ph9[n]
        cycles += 1
        slips += int(held)
        bad5 += int(not late)
        print(f"steps.py: cycle {n} x = {part[n]}: PH9 - PH1(n+1) = "
              f"{(ph9[n] - ph1[n + 1]) * 1e12:.0f} ps, slip {int(held)}, "
              f"INJ - REF = {(inj[n + 1] - ref[n + 1]) * 1e12:.0f} ps", file=sys.stderr)
    print(f"dr5_cycles = {cycles}")
    print(f"dr5_slips = {slips}")
    print(f"dr5_bad_cycles = {bad5}")

    # DR-16: the isolated slip (part S) and the on-time edges of stage 2
    s0 = part.index("S0")
    iso_seen = slip_flag(t, v, ref[s0], vdd)
    print(f"steps.py: isolated slip: REF {ref[s0] * 1e9:.3f} ns, INJ - REF = "
          f"{(inj[s0] - ref[s0]) * 1e12:.0f} ps, SLIP {iso_seen}", file=sys.stderr)
    bad_a = 0
    for n in range(s0, ncyc):
        if part[n] not in ("S0", "S"):
            break
        a = [np.interp(inj[n], t, v[f"v(a{i})"]) > vdd / 2 for i in range(10)]
        if sum(a) != 1 or not a[ks[n]]:
            bad_a += 1
            print(f"steps.py: cycle {n}: bank A at INJ {[int(x) for x in a]}, k = {ks[n]}",
                  file=sys.stderr)
    on_time = [n for n in range(1, ncyc) if part[n] in ("A", "S")]
    slips_on_time = sum(slip_flag(t, v, ref[n], vdd) for n in on_time)
    try:
        inj_hi, nrst = inj_high_at_reset(t, v, vdd)
    except ValueError as e:
        print(f"steps.py: stage 2: {e}", file=sys.stderr)
        return 1

    # DR-15, DR-22: reset margins in part A's cycles after the bias has settled (2..)
    part_a = [n for n in range(2, ncyc) if part[n] == "A"]
    try:
        off = lock_offsets(t, v, inj, vdd)
        cell, latch = margins(t, v, [ref[n] for n in part_a], [inj[n] for n in part_a],
                              [ks[n] for n in part_a], [off[n] for n in part_a], vdd)
    except ValueError as e:
        print(f"steps.py: reset margins: {e}", file=sys.stderr)
        return 1
    print(f"lock_offset_a_max_ps = {np.max(np.abs(off[part_a])) * 1e12:.1f}")
    print(f"reset_margin_cell_ns = {cell * 1e9:.4f}")
    print(f"reset_margin_latch_ns = {latch * 1e9:.4f}")
    print(f"inj_high_at_reset = {inj_hi}")
    print(f"reset_edges = {nrst}")
    print(f"slips_on_time = {slips_on_time}")
    print(f"isolated_slip_seen = {iso_seen}")
    print(f"bank_a_bad_after_slip = {bad_a}")
    print(f"steps.py: done in {time.time() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
