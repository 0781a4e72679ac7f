"""fit: what the loop model knows of the circuits, measured at one corner in the bench's own run.

The `model` bench (architecture, section 6) calls fit(header, netlist, rundir, vdd, temp) at every
corner, and at tt in each mismatch-sampled run. Nothing is read from another bench or a cache: four
ngspice decks are written into `rundir` and run there (`ngspice -b`, one thread each, one after the
other), at the corner that `header` sets (models, temperature, seed, .param vdd and ibias_ua), with the
leaf cells of `netlist` and the SPICE blocks idac, rotor and matrix of the project's spice/ folder.

  1. fit_idac.sp   the idac alone with its bias load (the starve gates of the rotor's dly_cells and
                   the copy device of idac_copy, W, L and model read from `netlist`, the counts from
                   the rotor and mdll_top blocks; 45 fF of bias wire on VBN and on VBP):
                   .op at every code, band n = 0..15 (thermometer count) x F = 0..15, FILT low
                   (the fine code already holds the delta-sigma bit, DR-30; an idac with the earlier
                   DITH port has DITH low, its separate dither finger unused):
                     i_ua[n][F] = i(Vmeas_i), the current into the VBN diode; vbn_v[n][F] = v(VBN);
                   transient, band 7 -> 8 at F = 8:  tau_ns, from the step to 63.2 % of the way
                     from the band-7 to the band-8 .op current (the idac bench's definition);
                   transient, F 8 -> 9 at band 8 with FILT high: tau_filt_ns, the same on the fine
                     filter's step (DR-30); an idac with DITH in place of FILT has no such filter:
                     then tau_filt_ns = TAU_FILT_NS, the design value, and tau_filt_measured = False;
                   transient, PDN high -> low at band 8, F = 8, FILT low: the wake (the circuit
                     clamps VBN in standby), normalised to the .op current, wake.g against
                     wake.t_ns, and wake.wake_ns, the time to within 0.25 % (the idac bench's).
  2. fit_cell.sp   one dly_cell in its neighbours (cell_in_rotor, the same circuit as the noise
                   runs': driven by a dly_cell through an inj_mux ring leg, loaded by an inj_mux
                   ring leg into the next cell, a br_steer, six matrix tg and the tap wire; the PH
                   net with 22.5 fF, nine off tg and the combiner's inputs), VBN held by a source at the .op's VBN of N_TABLE codes at even steps of sqrt(I)
                   from band 0, F = 0 to band 15, F = 15 (the highest current the loop can set);
                   td = the driver's output at vdd/2 to the cell's output at vdd/2 (tap to tap,
                   the inj_mux included, as the line's td). One transient a point, from the
                   cells' reset. The codes nearest the midpoints of CHECK_INTERVALS of
                   the table's intervals are run too: td_check holds their td and the table's error
                   there (at most CHECK_MAX = 0.05 %, else fit raises).
  3. fit_line.sp   the line bench's circuit (benches/line.py: idac + rotor + matrix, ideal REF and
                   retimer), its interval run at the code whose table td is nearest 2 ns (500 MHz
                   out): eleven reference cycles of 16 ns, k = 0 then 0..9, the last ten measured,
                   tmax 100 ps, reltol 3e-4, trtol 1, trap, KLU, from the DC solution of that code
                   with the line bench's start (direct Newton, then ten spice3 gmin steps):
                     intervals_ps[k][j-1] = PH(j+1) - PH(j), k = 0..9, j = 1..8;
                     interval_td_ns = their mean; line_scale = interval_td / td_table(I(code));
                     ph1_ps[k] = PH1 - REF in the same cycles (REF: the ideal INJ edge at vdd/2).
                   In a mismatch-sampled run the pattern carries the line's cell mismatch.
  4. fit_drift.sp  the idac and the cell chain of 2 in one deck, the chain's VBN following the idac's
                   VBN through an ideal buffer, the idac at the interval code; .op and the transient
                   at temp - DT_DRIFT, temp + DT_DRIFT and temp, the temperature moved by
                   `option temp` in .control (the header's `.temp` sets it only at the start):
                     drift.td_cold_ns = td_ns * td(temp - 20) / td(temp), the same for hot,
                     drift.td_ns = line_scale * td_table(I(code)) = interval_td_ns.
                   (A ratio within one deck: in a sampled run the chain's own mismatch draw, which
                   differs from deck 2's, cancels.) At tt, `option temp=T` in .control gave the
                   same .op and td, to every printed digit, as a header with `.temp T` (5 and 45 C,
                   run h_fit/t4).

The table the model reads: td_of_i = {"i_ua": I_m, "td_ns": line_scale * td_m}, td falling strictly
with I; between points ln td is linear in ln I:
    td(I) = td_m * (I / I_m) ** (ln(td_m+1 / td_m) / ln(I_m+1 / I_m)),   I_m <= I <= I_m+1.

What the table does not hold. The chain's VBN is a source; the line's is the idac's node, which its
own cells kick: in the line bench's circuit after a DC start (one injection, tt, run
h_fit/t5) VBN swings by -9 to +8 mV and sits 1.4 mV (band 0, F = 0) to 1.9 mV (band 15, F = 15)
above its .op value between PH1 and PH9, and the line runs 0.88 % and 0.43 % faster than with VBN
held by 1 uF. The chain's td also bends differently from the held line's (chain against held line:
+0.66 % at band 0, F = 0, +1.74 % at band 15, F = 15). line_scale is exact at the interval code
only; against the line bench's one-injection sweep the scaled table runs from -1.6 % (band 0, F = 0)
to 0.0 % (band 15, F = 15) in f at tt (run h5/new_taps) and from -2.4 % to -0.2 % at ss_hot
(h_line/new_ss_105; fit runs h_fit/final/tt and ss_hot).
The interval pattern's first and last rows are not like the other eight (fit runs h_fit/final, nominal
corners, where every k should give the same row): k = 0 (cycle 1) comes one cycle after the DC start,
with the bias still settling (its PH1 is 32 to 39 ps early against the other cycles' ph1_ps) and
its PH6 -> PH7 interval 27 to 34 ps off theirs; k = 9 is the last cycle, with no injection after it,
and its PH8 -> PH9 interval differs by 5 to 19 ps (in the other cycles PH9 comes 0.17 to 0.38 ns
after the next cycle's PH1, since REF is every 16 ns and td is 1.1 to 2.4 % above 2 ns). Rows
k = 2..8 agree within 0.8 ps, k = 1 within 2.4 ps of them. So part of the pattern is the run's
sequence, not the cells.
The bias load is the loop's (the rotor's 40 dly_cell and idac_copy's copy device; the combiner's
half_cells sit on VBNC, DR-27).

Raises RuntimeError when ngspice fails, a measurement is missing or not positive, or a table is not
monotone (i_ua must rise with n at every F and with F in every band; td must fall with I).
cpu_s holds the CPU seconds (user + system) of each deck's ngspice process.

Run alone: python3 model/fit.py HEADER NETLIST RUNDIR VDD TEMP writes RUNDIR/fit.json.
"""

import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
import line  # noqa: E402  (benches/line.py: the line circuit, its interval run and its parsing)

IDAC = ROOT / "spice" / "idac.spice"
TD_TARGET = 2e-9          # the interval run's td: 500 MHz out
N_TABLE = 16              # points of the td table, even steps of sqrt(I) (see table_points)
CHECK_INTERVALS = (0, 8, 14)   # table intervals whose midpoint code is run as a check
CHECK_MAX = 0.05          # % : the interpolation error allowed at a check point
DT_DRIFT = 20.0           # C either side of the corner's temperature
# cell chain (decks 2 and 4): step bound and reltol as the cell bench's order (2 ps there): at tt,
# band 8, F = 8, 5 ps moved td by +0.004 % against 2 ps (run h_fit/t2)
TMAX_CELL, RELTOL_CELL = "5p", 1e-4
T_STEP = 10e-9            # idac transients: the step's time
TSTOP_TAU = 150e-9        # band step: the 63 % point is about 12 to 21 ns after the step
TSTOP_FILT = 1200e-9      # fine filter step: tau about 200 ns (the design value, DR-30)
TSTOP_WAKE = 2000e-9      # wake: 150 to 195 ns to 0.25 % in the idac bench (pending idac_wake);
                          # from a long standby the earlier idac overshot by 10 % at 150 ns and was
                          # still 1.4 % high at 400 ns (tt, run h_model/runs/m1_tt)
TAU_FILT_NS = 200.0       # the fine filter's design tau (>= 8 T_ref at 50 MHz), used while the idac
                          # has no FILT port to measure it on
TMAX_IDAC = "0.2n"


# ---------------------------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------------------------

BAD = ("timestep too small", "simulation(s) aborted", "no such vector", "could not find",
       "unknown subckt", "fatal", "error", "failed", "singular", "not converge")
# Notes of a DC start that ngspice went on from: its dynamic gmin stepping gave up and the next
# method (true gmin or source stepping) converged; a start that no method solves ends in an error
# line, which BAD still catches.
RECOVERED = ("warning: dynamic gmin stepping failed",)


def ngspice(deck, lines):
    """Write `deck`, run ngspice -b on it; return (log text, CPU seconds of the process)."""
    deck.write_text("\n".join(lines) + "\n")
    log, err = deck.with_suffix(".log"), deck.with_suffix(".err")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # stderr apart: ngspice's notes there (gmin stepping) landed inside printed values when both
    # went to one file (the switched-filter idac at ss_hot, run build/h_model/runs/m2_ss_hot)
    with open(log, "w") as fh, open(err, "w") as fe:
        p = subprocess.run(["ngspice", "-b", str(deck)], stdout=fh, stderr=fe, cwd=deck.parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    both = text + "\n" + err.read_text(errors="replace")
    bad = [ln.strip() for ln in both.splitlines() if any(w in ln.lower() for w in BAD)
           and not ln.strip().lower().startswith(RECOVERED)]
    if p.returncode != 0 or bad:
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {p.returncode}); see {log}: "
                           + "; ".join(bad[:3]))
    return text, cpu


def printed(text, names):
    """Values that `print NAME` wrote into the log ("NAME = value"); every name must be there and
    finite (a failed meas or a missing vector leaves none)."""
    got = {}
    for m in re.finditer(r"^(?:\w+\.)?(\w+) = (\S+)\s*$", text, re.M):
        got[m.group(1).lower()] = m.group(2)
    out = {}
    for n in names:
        try:
            out[n] = float(got[n.lower()])
        except (KeyError, ValueError):
            raise RuntimeError(f"measurement {n} missing from the ngspice log") from None
        if not np.isfinite(out[n]):
            raise RuntimeError(f"measurement {n} is {out[n]}")
    return out


def header_lines(header, netlist):
    return [f".include {header}", f".include {netlist}"]


# ---------------------------------------------------------------------------------------------
# The idac and its load
# ---------------------------------------------------------------------------------------------

def subckt_body(path, name):
    """Lines of `.subckt name` ... `.ends` in a SPICE file (continuations joined)."""
    lines, body, inside = [], [], False
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name:
            inside = True
        elif inside and w[0].lower().startswith(".ends"):
            return body
        elif inside:
            body.append(ln)
    raise RuntimeError(f"{path}: no .subckt {name}")


def gate_device(netlist, cell, gate):
    """(model, W, L, m) of the one transistor of `cell` whose gate is `gate` (the starve device)."""
    found = []
    for ln in subckt_body(netlist, cell):
        w = ln.split()
        if w[0][0].upper() == "X" and len(w) > 5 and w[2].upper() == gate:
            kv = dict(x.split("=", 1) for x in w[6:] if "=" in x)
            kv = {k.lower(): v.strip("'") for k, v in kv.items()}
            found.append((w[5], float(kv["w"]), float(kv["l"]), int(float(kv.get("m", 1)))))
    if len(found) != 1:
        raise RuntimeError(f"{cell}: {len(found)} devices with the gate on {gate}, one expected")
    return found[0]


def count_instances(block, name, cell):
    """Instances of `cell` inside `.subckt name` of a SPICE block."""
    return sum(1 for ln in subckt_body(ROOT / "spice" / block, name)
               if ln.split() and ln.split()[0][0].upper() == "X" and ln.split()[-1] == cell)


def bias_load(netlist):
    """The starve gates on VBN in the loop: every dly_cell of the rotor and the gate of idac_copy's
    copy device (the combiner's half_cells sit on their own bias VBNC, DR-27, and no cell uses VBP),
    drains and sources idle at their rail; 45 fF of wire on VBN and on VBP (300 um at 0.15 fF/um,
    architecture section 3)."""
    n_dly = count_instances("rotor.spice", "rotor", "dly_cell")
    n_copy = count_instances("mdll_top.spice", "mdll_top", "idac_copy")
    out = []
    for tag, cell, gate, n, rail, bulk in (("LN", "dly_cell", "VBN", n_dly, "VSS", "VSS"),
                                           ("LC", "idac_copy", "VBN", n_copy, "VSS", "VSS")):
        model, w, l, m = gate_device(netlist, cell, gate)
        out.append(f"X{tag} {rail} {gate} {rail} {bulk} {model} W={w:g} L={l:g} m={n * m}"
                   f"   ; the gate on VBN of {n} {cell}")
    return out + ["Cwn VBN VSS 45f", "Cwp VBP VSS 45f"]


def idac_filt():
    """True when the idac has the switched fine filter's port FILT (DR-30), False when it has the
    earlier separate dither finger's DITH."""
    ports = {p.upper() for p in line.subckt_ports(IDAC, "idac")}
    if "FILT" in ports:
        return True
    if "DITH" in ports:
        return False
    raise RuntimeError("idac: neither a FILT nor a DITH port")


def idac_circuit(header, netlist, load):
    """The idac with codes from two sources (band count, fine code), FILT (or, in the earlier idac,
    DITH) held by a third, PDN low. Sources that are 0 at t = 0 (so no .op is touched) add a step:
    to BAND7 (eb), to the fine code (ef, one LSB more), or end PDN (ew: PDN high until the step)."""
    ctl = "FILT" if idac_filt() else "DITH"
    nets = ({f"BAND{i}" for i in range(15)} | {f"FINE{i}" for i in range(4)}
            | set(f"IBIAS {ctl} PDN VBN VBP VDD VSS".split()))
    s = ["* fit: the idac (written by model/fit.py)"] + header_lines(header, netlist) + [
        f".include {IDAC}",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Ibias VDD IBIAS {ibias_ua*1u}",
        line.instance("Xidac", "idac", IDAC, nets),
        "Vn ncode 0 0                ; band: thermometer count n",
        "Vf fcode 0 0                ; fine code F, binary",
        f"Vdc dcode 0 0               ; {ctl} held (0 or 1)",
        f"Vstep step 0 PWL(0 0 {T_STEP:g} 0 {T_STEP + 0.1e-9:g} 1)   ; the step (0 in every .op)",
        "Veb eb 0 0                  ; 1: the step moves BAND7",
        "Vef ef 0 0                  ; 1: the step adds one to F",
        "Vew ew 0 0                  ; 1: PDN high until the step (the wake)",
        "BPDN PDN 0 V = {vdd} * v(ew) * (1 - v(step))",
        ".func bit(x, i) = floor(x / pow(2, i) + 0.01) - 2 * floor(x / pow(2, i + 1) + 0.01)"]
    for i in range(15):
        step = " + v(eb) * v(step)" if i == 7 else ""
        s.append(f"BB{i} BAND{i} 0 V = {{vdd}} * min(1, (v(ncode) > {i + 0.5}){step})")
    for i in range(4):
        s.append(f"BF{i} FINE{i} 0 V = {{vdd}} * bit(v(fcode) + v(ef) * v(step), {i})")
    s.append(f"BD {ctl} 0 V = {{vdd}} * v(dcode)")
    return s + (load if load else [])


def set_idac(n, f, d=0):
    """Band count n, fine code F, FILT (or DITH) d; every step source off."""
    return [f"alter Vn dc={n}", f"alter Vf dc={f}", f"alter Vdc dc={d}", "alter Veb dc=0",
            "alter Vef dc=0", "alter Vew dc=0"]


def fit_idac(header, netlist, rundir, vdd, transients=False, deck="fit_idac.sp", monotone=True):
    """Deck 1: every code's .op (FILT or DITH low) and, with `transients`, the band step's tau, the
    fine filter's tau (FILT high; an idac with DITH has no such filter: TAU_FILT_NS, the design
    value, stands in and tau_filt_measured is False) and the wake from standby."""
    has_filt = idac_filt()
    s = idac_circuit(header, netlist, bias_load(netlist))
    s += [".options method=trap reltol=1e-4 abstol=1e-13 vntol=1e-7",
          ".control", "set num_threads=1", "option numdgt=10"]
    names = []
    ops = [(n, f, 0) for n in range(16) for f in range(16)]
    for n, f, d in ops:
        tag = f"{n}_{f}_{d}"
        s += set_idac(n, f, d) + ["op", f"let i_{tag} = i(v.xidac.vmeas_i)",
                                  f"let v_{tag} = v(vbn)", f"print i_{tag} v_{tag}", "destroy all"]
        names += [f"i_{tag}", f"v_{tag}"]
    if transients:
        s += ["set wr_singlescale", "set wr_vecnames",
              "* band 7 -> 8 at F = 8"] + set_idac(7, 8) + [
              "alter Veb dc=1",
              f"tran 0.1n {TSTOP_TAU:g} 0 {TMAX_IDAC}",
              f"wrdata {rundir / 'fit_tau.txt'} i(v.xidac.vmeas_i)",
              "destroy all",
              "* wake: PDN high -> low at band 8, F = 8, FILT (DITH) low"] + set_idac(8, 8) + [
              "alter Vew dc=1",
              f"tran 0.1n {TSTOP_WAKE:g} 0 {TMAX_IDAC}",
              f"wrdata {rundir / 'fit_wake.txt'} i(v.xidac.vmeas_i)",
              "destroy all"]
        if has_filt:
            s += ["* the fine filter: F 8 -> 9 at band 8 with FILT high"] + set_idac(8, 8, 1) + [
                  "alter Vef dc=1",
                  f"tran 0.1n {TSTOP_FILT:g} 0 {TMAX_IDAC}",
                  f"wrdata {rundir / 'fit_tau_filt.txt'} i(v.xidac.vmeas_i)"]
    s += ["quit", ".endc", ".end"]
    text, cpu = ngspice(rundir / deck, s)
    v = printed(text, names)
    i_ua = np.array([[v[f"i_{n}_{f}_0"] for f in range(16)] for n in range(16)]) * 1e6
    vbn = np.array([[v[f"v_{n}_{f}_0"] for f in range(16)] for n in range(16)])
    if np.any(i_ua <= 0):
        raise RuntimeError("idac: a code's current is not positive")
    if monotone and (np.any(np.diff(i_ua, axis=0) <= 0) or np.any(np.diff(i_ua, axis=1) <= 0)):
        raise RuntimeError("idac: the current does not rise with n at every F and with F in every band")
    top = (v["i_15_15_0"] * 1e6, v["v_15_15_0"])
    out = dict(i_ua=i_ua, vbn_v=vbn, top=top, cpu=cpu, tau_filt_measured=has_filt)
    if transients:
        out["tau_ns"] = step_tau(rundir / "fit_tau.txt", v["i_7_8_0"], v["i_8_8_0"]) * 1e9
        out["tau_filt_ns"] = (step_tau(rundir / "fit_tau_filt.txt", v["i_8_8_0"], v["i_8_9_0"]) * 1e9
                              if has_filt else TAU_FILT_NS)
        out["wake"] = wake_profile(rundir / "fit_wake.txt", v["i_8_8_0"])
    return out


def dac_samples(header, netlist, rundir, vdd, seeds):
    """The idac's currents at every code (deck 1's .op sweep, no transients) with device mismatch,
    one run a seed: the corner's own header with mismatch on (MC_MM_SWITCH = 1) and `.option seed`
    set to the seed, written as dac_mm_SEED.header.spice beside the deck. Returns a list of
    i_ua[n][F] arrays, one a seed. A header without those two lines raises (no sample drawn is
    never a nominal run in its place). A sample's steps need not be positive: a fine step that
    mismatch makes negative is the circuit's, and the loop model runs it as it is (the nominal
    table is checked in fit)."""
    text, rundir = Path(header).read_text(), Path(rundir)
    out = []
    for sd in seeds:
        t, k1 = re.subn(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1", text,
                        flags=re.M | re.I)
        t, k2 = re.subn(r"^\s*\.option\s+seed\s*=\s*\d+\s*$", f".option seed={sd}", t,
                        flags=re.M | re.I)
        if k1 != 1 or k2 != 1:
            raise RuntimeError(f"{header}: no single MC_MM_SWITCH and seed line to set a DAC sample")
        h = Path(rundir) / f"dac_mm_{sd}.header.spice"
        h.write_text(t)
        out.append(fit_idac(h, netlist, rundir, vdd, deck=f"dac_mm_{sd}.sp", monotone=False)["i_ua"])
    return out


def wake_profile(path, i1):
    """The wake transient normalised to the final (.op) current: g(t) from PDN's fall, on a 0.5 ns
    grid, and wake_ns, the time after which |g - 1| stays within 0.25 % (the idac bench's)."""
    d = edges.load_wrdata(path)
    t, i = d["time"], d[[k for k in d if k != "time"][0]]
    sel = t >= T_STEP
    tt, g = t[sel] - T_STEP, i[sel] / i1
    if abs(g[-1] - 1) > 0.0025:
        raise RuntimeError(f"{path.name}: the wake has not settled within 0.25 % at the end "
                           f"({(g[-1] - 1) * 100:+.2f} %)")
    bad = np.nonzero(np.abs(g - 1) > 0.0025)[0]
    wake = float(tt[bad[-1] + 1]) if bad.size else 0.0
    grid = np.arange(0.0, tt[-1], 0.5e-9)
    return {"t_ns": (grid * 1e9).tolist(), "g": np.interp(grid, tt, g).tolist(),
            "wake_ns": wake * 1e9}


def step_tau(path, i0, i1):
    """Time from T_STEP to the last crossing of i0 + 0.632 (i1 - i0) (a switching glitch may
    cross earlier); i0, i1 are the .op currents before and after the step."""
    d = edges.load_wrdata(path)
    t, i = d["time"], d[[k for k in d if k != "time"][0]]
    level = i0 + 0.632 * (i1 - i0)
    edge = "rise" if i1 > i0 else "fall"
    tc = edges.crossings(t[t >= T_STEP], i[t >= T_STEP], level, edge)
    if abs(i[-1] - i0) < 0.9 * abs(i1 - i0):
        raise RuntimeError(f"{path.name}: the step has not reached 90 % of its .op value at the end")
    return tc[-1] - T_STEP


# ---------------------------------------------------------------------------------------------
# The cell chain
# ---------------------------------------------------------------------------------------------

def cell_in_rotor(vbn="VBN", vbn_driver=None):
    """One dly_cell (Xdut, A -> Y) in its rotor neighbours: the one circuit of this module's cell
    chain and of model/noise.py's cell runs (after benches/cell.sp). A driver dly_cell (input IN,
    on `vbn_driver`, else `vbn`) with the DUT's load feeds A through an inj_mux ring leg; the DUT
    drives an inj_mux ring leg into the next cell, a br_steer (branch leg into a cell, dummy leg
    into a cell input's gates), six matrix tg (five off, one on into its PH net) and 7.5 fF of
    tap wire; the PH net holds 22.5 fF of wire, the nine off tg of the matrix's other injection
    columns, and the combiner's half_cell and pulse_gen inputs (their gate load: the half_cell's
    own bias VBNC is tied to `vbn` here, DR-27). RST, RSTB and IN are the caller's."""
    b, d = vbn, vbn_driver or vbn
    return [
        "* driver: a dly_cell with the DUT's load, into the DUT through an inj_mux ring leg",
        f"Xd IN DY RST RSTB {d} VDD 0 dly_cell",
        "Xdm DY 0 0 VDD A VDD 0 inj_mux",
        "Xds DY VDD 0 DS1 DS2 VDD 0 br_steer",
        f"Xdsc DS1 DS1Y RST RSTB {b} VDD 0 dly_cell",
        "* a dummy cell input: dly_cell's gates on A (input switch, the idle-leg NAND's n and p)",
        "XdsD 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15",
        "XdsDn 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3",
        "XdsDp VDD DS2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3",
        "Xdt DY PHD 0 VDD VDD 0 tg m=6",
        "Cdw DY 0 7.5f",
        "Cdph PHD 0 22.5f",
        "* device under test and its load: the next ring cell through an inj_mux, a branch cell and",
        "* a dummy input through a br_steer, six matrix tg (one on into PH), tap wire",
        f"Xdut A Y RST RSTB {b} VDD 0 dly_cell",
        "Xm Y 0 0 VDD L1 VDD 0 inj_mux",
        f"Xl1 L1 L1Y RST RSTB {b} VDD 0 dly_cell",
        "Xs Y VDD 0 S1 S2 VDD 0 br_steer",
        f"Xl2 S1 S1Y RST RSTB {b} VDD 0 dly_cell",
        "XsD 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15",
        "XsDn 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.3",
        "XsDp VDD S2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3",
        "Xt Y PH 0 VDD VDD 0 tg m=5",
        "Xton Y PH VDD 0 VDD 0 tg",
        "Cw Y 0 7.5f",
        "* PH net: its wire, the nine off tg of the other columns, the combiner's inputs",
        "Cph PH 0 22.5f",
        "Xpo 0 PH 0 VDD VDD 0 tg m=9",
        f"Xh PH HY HR HRB {b} VDD 0 half_cell",
        "Xpg PH HY PD EB HR HRB VDD 0 pulse_gen"]


def cell_chain(vbn_node="VBN"):
    """The cell in its rotor neighbours (cell_in_rotor) with the chain's drives: every cell in
    reset until 0.3 ns, the driver's input rising at 0.6 ns."""
    return [
        "Vrst RST 0 PWL(0 {vdd} 0.3n {vdd} 0.35n 0)",
        "Vrstb RSTB 0 PWL(0 0 0.3n 0 0.35n {vdd})",
        "Vin IN 0 PWL(0 0 0.6n 0 0.7n {vdd})"] + cell_in_rotor(vbn_node)


def chain_run(tag, vdd, tstop):
    """One transient of the chain and its td (driver output to DUT output, both at vdd/2)."""
    vh = vdd / 2
    return [f"tran {TMAX_CELL} {tstop:.4g} 0 {TMAX_CELL}",
            f"meas tran td_{tag} trig v(dy) val={vh:.6g} rise=1 targ v(y) val={vh:.6g} rise=1",
            f"print td_{tag}", "destroy all"]


def chain_tstop(i_ua):
    """Room for the driver and the DUT: td is about 2 ns at 41 uA at tt and goes about as 1/I;
    six times that (ss_hot is about 1.3 times slower). The run stops once the DUT's output is high."""
    return 1e-9 + 6 * 2e-9 * 41.0 / i_ua


def fit_cell(header, netlist, rundir, vdd, points):
    """Deck 2: td at each (I, VBN) of `points`, VBN held by a source."""
    s = ["* fit: one dly_cell in its neighbours (written by model/fit.py)"] + header_lines(
        header, netlist) + ["Vdd VDD 0 {vdd}", "Vbn VBN 0 0"] + cell_chain() + [
        f".options method=trap reltol={RELTOL_CELL}",
        ".control", "set num_threads=1", "option numdgt=10",
        f"stop when v(y) > {0.8 * vdd:.4g}"]
    for m, (i_ua, vb) in enumerate(points):
        s += [f"alter Vbn dc={vb:.10g}"] + chain_run(f"p{m}", vdd, chain_tstop(i_ua))
    s += ["quit", ".endc", ".end"]
    text, cpu = ngspice(rundir / "fit_cell.sp", s)
    v = printed(text, [f"td_p{m}" for m in range(len(points))])
    td = np.array([v[f"td_p{m}"] for m in range(len(points))])
    if np.any(td <= 0):
        raise RuntimeError("cell: a td is not positive (failed measurement)")
    return td, cpu


def td_interp(i_tab, td_tab, i):
    """ln td linear in ln I between table points (the model's interpolation)."""
    return float(np.exp(np.interp(np.log(i), np.log(i_tab), np.log(td_tab))))


# ---------------------------------------------------------------------------------------------
# The line: interval run
# ---------------------------------------------------------------------------------------------

# The interval run's injection cells: two cycles first (the bias settles from its DC start: the
# first cycle read PH1 32 to 39 ps early in the runs h_fit/final), then k = 0..9, then one
# more (so k = 9 also has an injection after it, as every cycle of a running loop has); cycles 2..11
# are measured.
K_FIT = [0, 5] + list(range(10)) + [0]
# reltol 3e-4: 1.2 ps at most from 1e-4 on every interval, 378 against 425 to 530 CPU s (tt,
# run h_fit/t9).
RELTOL_FIT = 3e-4


def fit_line(header, netlist, rundir, vdd, code):
    """Deck 3: benches/line.py's circuit and interval run at `code` = (band, F), with the injection
    cells K_FIT (line.py's circuit reads its module's K_SEQ)."""
    vecs = [f"v(PH{j})" for j in range(1, 10)]
    saved = line.K_SEQ
    line.K_SEQ = K_FIT
    try:
        tstop = line.T_INJ + (len(line.K_SEQ) + 0.25) * line.T_SEQ + 2e-9   # as line.py's
        c = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=12", "save " + " ".join(vecs)] + line.set_code(*code) + [
            "alter Vmode dc=1",
            # the DC start as the line bench's: direct Newton, then ten spice3 gmin steps (ngspice's
            # default, dynamic then true gmin stepping, failed on the mismatch sample 2 at tt)
            f"option reltol={RELTOL_FIT} trtol={line.TRTOL_SEQ} gminsteps=10",
            f"tran {line.TMAX_SEQ} {tstop:.4g}",
            f"wrdata {rundir / 'fit_intervals.txt'} " + " ".join(vecs),
            "quit", ".endc", ".end"]
        _, cpu = ngspice(rundir / "fit_line.sp", line.circuit(header, netlist) + c)
        try:
            iv = line.interval_run(rundir / "fit_intervals.txt", vdd)[1:11]  # cycles 2..11: k 0..9
        except ValueError as e:
            raise RuntimeError(f"line: intervals: {e}") from None
        if np.any(iv <= 0):
            raise RuntimeError("line: a PH interval is not positive")
        try:
            p1 = ph1_delays(rundir / "fit_intervals.txt", vdd)[1:11]
        except ValueError as e:
            raise RuntimeError(f"line: PH1: {e}") from None
    finally:
        line.K_SEQ = saved
    return iv, p1, cpu


def ph1_delays(path, vdd):
    """REF to PH1 in cycles 1..10 of the interval run (k = 0..9), s. REF is the ideal INJ edge at
    vdd/2 (its 100 ps linear rise: 50 ps after the edge's start); no inj_latch in this circuit."""
    d = edges.load_wrdata(path)
    e = edges.crossings(d["time"], line.vec(d, "v(PH1)"), vdd / 2, "rise")
    ncyc = len(line.K_SEQ)
    ref = line.T_INJ + np.arange(ncyc) * line.T_SEQ + 50e-12
    w = line.T_INJ + np.arange(ncyc + 1) * line.T_SEQ - 3 * line.T_SEQ / 8   # as line.interval_run
    p1 = edges.cycle_edges(w, e, "PH1") - ref
    if np.any(p1[1:] <= 0):
        raise ValueError("PH1 before its REF")
    return p1[1:]


# ---------------------------------------------------------------------------------------------
# Drift: the idac and the chain at temp -+ DT_DRIFT
# ---------------------------------------------------------------------------------------------

def fit_drift(header, netlist, rundir, vdd, temp, code, i_ua):
    """Deck 4: td of the chain biased by the idac at `code`, at three temperatures."""
    s = idac_circuit(header, netlist, None) + [
        "* the chain's VBN follows the idac's (an ideal buffer: the idac sees no load)",
        "Ebn VBNC 0 VBN 0 1"] + cell_chain("VBNC") + [
        f".options method=trap reltol={RELTOL_CELL}",
        ".control", "set num_threads=1", "option numdgt=10",
        f"stop when v(y) > {0.8 * vdd:.4g}"] + set_idac(*code)
    temps = {"cold": temp - DT_DRIFT, "hot": temp + DT_DRIFT, "nom": temp}
    for tag, t in temps.items():
        s += [f"option temp={t:g}", "op", f"let vbn_{tag} = v(vbn)",
              f"let i_{tag} = i(v.xidac.vmeas_i)", f"print vbn_{tag} i_{tag}", "destroy all"]
        s += chain_run(tag, vdd, chain_tstop(0.8 * i_ua))
    s += ["quit", ".endc", ".end"]
    text, cpu = ngspice(rundir / "fit_drift.sp", s)
    v = printed(text, [f"{p}_{tag}" for tag in temps for p in ("td", "vbn", "i")])
    if any(v[f"td_{tag}"] <= 0 for tag in temps):
        raise RuntimeError("drift: a td is not positive (failed measurement)")
    return v, cpu


# ---------------------------------------------------------------------------------------------
# fit
# ---------------------------------------------------------------------------------------------

def table_points(i_ua, vbn, top):
    """N_TABLE codes (I, VBN) nearest to even steps of sqrt(I) from the lowest code to `top`, and
    the codes nearest the midpoints of the CHECK_INTERVALS intervals.
    Why sqrt(I): ln td bends faster against ln I at high current (the slope d ln td / d ln I runs
    from -0.80 to -0.50 over the range at tt, -0.75 to -0.30 at ss_hot, -0.83 to -0.65 at ff_cold),
    so the points are put closer there, but less so than even steps of I. From 31 points of this
    chain at each corner (runs h_fit/t3, t6, t7, a polynomial through them), 16 points at
    even steps of sqrt(I) interpolate within 0.024 % (tt), 0.036 % (ss_hot, largest near the middle
    of the range) and 0.013 % (ff_cold); 14 at even steps of ln I within 0.052, 0.056, 0.029 %.
    The check intervals are the two ends and the middle."""
    codes = [(i_ua[n, f], vbn[n, f]) for n in range(16) for f in range(16)] + [top]
    ci = np.array([c[0] for c in codes])
    lo, hi = ci.min(), top[0]
    if hi < ci.max():
        raise RuntimeError("idac: band 15, F = 15 is not the highest current")
    grid = np.linspace(math.sqrt(lo), math.sqrt(hi), N_TABLE) ** 2

    def nearest(x):
        return codes[int(np.argmin(np.abs(ci - x)))]
    pts = [nearest(x) for x in grid]
    if len({p[0] for p in pts}) != N_TABLE:
        raise RuntimeError("td table: two grid points fall on one code")
    mids = [nearest((pts[k][0] + pts[k + 1][0]) / 2) for k in CHECK_INTERVALS]
    return pts, mids


def predict_band(header, netlist, rundir, vdd, f_ref):
    """The band where the logic's search from band 15 stops at f_ref (architecture, section 4: it
    steps to the next longer band while a band at F = 0 reads all early, 8 td(n, 0) < 1/f_ref), from
    the idac's codes and the cell chain's td table alone (decks 1 and 2: about a minute; the line's
    own td runs 1 to 2 % longer than the chain's, so this can read one band low). For the loop
    bench's start band (two above, DR-26)."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    dac = fit_idac(header, netlist, rundir, float(vdd))
    i_ua, vbn = dac["i_ua"], dac["vbn_v"]
    pts, _ = table_points(i_ua, vbn, dac["top"])
    td_tab, _ = fit_cell(header, netlist, rundir, float(vdd), pts)
    i_tab = np.array([p[0] for p in pts])
    for n in range(15, -1, -1):
        if 8 * td_interp(i_tab, td_tab, i_ua[n, 0]) >= 1.0 / f_ref:
            return n
    return 0


def is_sampled(header):
    """True when the header draws device mismatch (signoff's mismatch-sampled runs)."""
    return bool(re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text(),
                          re.M | re.I))


def fit(header, netlist, rundir, vdd, temp, dac_seeds=()):
    """Measure the idac, the line's td against the idac current, the line's PH intervals, the bias
    time constants and the drift, at the corner of `header`; return a JSON-serialisable dict."""
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    vdd, temp = float(vdd), float(temp)
    sampled = is_sampled(header)

    # 1. idac
    dac = fit_idac(header, netlist, rundir, vdd, transients=True)
    i_ua, vbn = dac["i_ua"], dac["vbn_v"]

    # 2. td against I
    pts, mids = table_points(i_ua, vbn, dac["top"])
    td_all, cpu_cell = fit_cell(header, netlist, rundir, vdd, pts + mids)
    i_tab = np.array([p[0] for p in pts])
    td_tab = td_all[:N_TABLE]
    if np.any(np.diff(td_tab) >= 0):
        raise RuntimeError(f"td table does not fall with I: {td_tab}")
    chk = [(m[0], td, td_interp(i_tab, td_tab, m[0])) for m, td in zip(mids, td_all[N_TABLE:])]
    worst = max(abs(c[2] / c[1] - 1) * 100 for c in chk)
    if worst > CHECK_MAX:
        raise RuntimeError(f"td table: interpolation errs {worst:.4f} % at a check point "
                           f"(allowed {CHECK_MAX} %)")

    # 3. the interval run at the code nearest 2 ns by the table
    td_code = np.array([[td_interp(i_tab, td_tab, i_ua[n, f]) for f in range(16)]
                        for n in range(16)])
    n, f = np.unravel_index(int(np.argmin(np.abs(td_code - TD_TARGET))), td_code.shape)
    code = (int(n), int(f))
    iv, p1, cpu_line = fit_line(header, netlist, rundir, vdd, code)
    td_line = float(iv.mean())
    scale = td_line / td_code[code]

    # 4. drift at the interval code
    dv, cpu_drift = fit_drift(header, netlist, rundir, vdd, temp, code, i_ua[code])
    td_ns = float(scale * td_code[code] * 1e9)

    # 5. the DAC with device mismatch, one sample a seed (the model's lock runs, DR-35)
    mm = dac_samples(header, netlist, rundir, vdd, dac_seeds) if dac_seeds else []

    return {
        "i_ua": i_ua.tolist(),
        "vbn_v": vbn.tolist(),
        "td_of_i": {"i_ua": i_tab.tolist(), "td_ns": (td_tab * scale * 1e9).tolist()},
        "td_check": {"i_ua": [float(c[0]) for c in chk],
                     "td_ns": [float(c[1] * scale * 1e9) for c in chk],
                     "err_pct": [float((c[2] / c[1] - 1) * 100) for c in chk]},
        "intervals_ps": (iv * 1e12).tolist(),
        "ph1_ps": (p1 * 1e12).tolist(),
        "interval_code": list(code),
        "interval_td_ns": float(td_line * 1e9),
        "line_scale": float(scale),
        "tau_ns": float(dac["tau_ns"]),
        "tau_filt_ns": float(dac["tau_filt_ns"]),
        "tau_filt_measured": bool(dac["tau_filt_measured"]),
        "wake": dac["wake"],
        "drift": {"dT_c": DT_DRIFT,
                  "td_cold_ns": float(td_ns * dv["td_cold"] / dv["td_nom"]),
                  "td_hot_ns": float(td_ns * dv["td_hot"] / dv["td_nom"]),
                  "td_ns": td_ns,
                  "vbn_v": [dv["vbn_cold"], dv["vbn_nom"], dv["vbn_hot"]],
                  "i_ua": [dv["i_cold"] * 1e6, dv["i_nom"] * 1e6, dv["i_hot"] * 1e6],
                  "td_chain_ns": [dv["td_cold"] * 1e9, dv["td_nom"] * 1e9, dv["td_hot"] * 1e9]},
        "sampled": sampled,
        "dac_mm": {"seeds": [int(x) for x in dac_seeds], "i_ua": [m.tolist() for m in mm]},
        "cpu_s": {"idac": dac["cpu"], "cell": cpu_cell, "line": cpu_line, "drift": cpu_drift},
    }


def main(argv):
    if len(argv) != 6:
        print("usage: python3 model/fit.py HEADER NETLIST RUNDIR VDD TEMP", file=sys.stderr)
        return 2
    _, header, netlist, rundir, vdd, temp = argv
    try:
        res = fit(header, netlist, rundir, vdd, temp)
    except (RuntimeError, ValueError, OSError) as e:
        print(f"fit.py: {e}", file=sys.stderr)
        return 1
    (Path(rundir) / "fit.json").write_text(json.dumps(res, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
