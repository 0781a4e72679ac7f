"""noise: the device noise of one rotor cell and of the bias, for the loop model (model/loop.py).

Every reference cycle restarts the line from the injected REF edge, so a cell's fast noise does not
accumulate past one cycle; what moves the delay td slowly, each cell's flicker and the bias (VBN)
noise common to all cells, is left to the loop, which tracks it only well below its bandwidth
(architecture, sections 2 and 4). This module measures three things at one corner and turns them
into the three noise terms that the loop model draws per reference cycle:

  white    one cell's delay error per firing, independent from firing to firing and cell to cell:
           sigma_white_s^2 = sum_k  integral  S_k,white(tau) / 2 * Gamma_k(tau)^2  dtau
  flicker  one cell's slow delay fluctuation, one-sided PSD
           S_td(f) = sum_(k,d) [ integral Gamma_k(tau) * sqrt(S_k,d,1/f(tau, f)) dtau ]^2
                   ~ flicker_k / f * (F_K / f)^(flicker_alpha - 1)      (flicker_k = S_td(F_K) F_K)
           (the kit's flicker is not quite 1/f: flicker_alpha came out 0.84 at tt, ss_hot and
           ff_cold, band 8, F = 8; alpha = 1 is the plain flicker_k / f)
  bias     the fractional delay common to all cells from the VBN noise voltage:
           bias_psd(f) = (d ln td / dV_VBN)^2 * S_VBN(f)   (one-sided, 1/Hz)

Gamma_k(tau) (s/C) is the impulse sensitivity of the cell's delay to charge put on node k at time
tau after its input A crosses vdd/2; S_k(tau, f) (A^2/Hz, one-sided) is the noise current that the
devices on node k put into it, with the cell frozen at its state at tau; k runs over the nodes of
the edge's path: X (the starved node, which the starve current discharges through the input
stack), XB, YB and Y (the output). A device's flicker is slow, so it adds coherently over the whole
firing (the square of an integral, device by device); the white parts add in power. Two devices
are independent.

How each part is measured (one call of `measure`, four ngspice decks in `rundir`, each run alone,
one thread, in this order):

  a. noise_bias: the idac (spice/idac.spice over its leaf cells) at (band, fine), FILT high (the
     fine filter in circuit as at lock; an idac with the earlier DITH port: its dither unit off),
     pdn low, IBIAS an ideal (noiseless) current {ibias_ua}, with the rotor's load on VBN and VBP
     as the idac bench has it (52 starve nfets W=4 L=2 with their drains idle at VSS: 40 rotor
     cells and 12 half cells; 12 starve pfets on VBP; 45 fF of wire on each). `.op` gives VBN (the
     cell runs below use it); `.noise` of v(VBN) from 10 kHz to 1 GHz gives S_VBN, split into its
     flicker part (the kit's `1overf` generators) and the rest (thermal and shot: "white").
  b1. noise_pilot: one dly_cell in its rotor neighbours (model/fit.py's cell_in_rotor, the fit's
     own cell circuit: a driver cell through an inj_mux ring leg; the DUT drives an inj_mux ring
     leg into the next cell, a br_steer into a branch cell and a dummy gate, six matrix tg of which
     one is on into the PH net, 7.5 fF of tap and 22.5 fF of PH wire, the nine off tg of the PH
     net's other columns and the combiner's half_cell and pulse_gen inputs on PH), VBN held by
     an ideal source at the idac's value. The driver alone runs on VBN + DV_DRIVER: a shorter
     firing, and the same output edge (its edge is set by its output inverters, not by its
     starve current). Two firings, each after a reset (RST/RSTB) as in the rotor; the second
     gives td, the time of every node's transition for placing the kicks, and the node voltages
     that the source runs hold.
  b2. noise_isf: one transient, the cell fired again and again, a reset between firings. One
     warm-up firing, N_REF unkicked reference firings spread through the run, and one kick per
     other firing: a current pulse (5 ps ramps, 10 ps flat) of charge q into X, XB, YB, Y or N at
     a time tau in that node's window, Gamma = (td - td_ref) / q, with td_ref the references
     interpolated in firing order. Windows (from the pilot, after A's crossing): X from 0 to
     KICK_END before Y's crossing (half the kicks before X falls through vdd/2, half after); XB from
     X falling through vdd/2; YB from XB rising through 0.1 vdd; Y from YB falling through
     0.9 vdd; all to KICK_END before Y crosses (a kick after Y's crossing cannot move it; from the
     last kick to the crossing its Gamma and sources are held). Linearity: some kicks are
     repeated at 2 q (`isf_lin`: Gamma at 2 q against q). N (the starve device's drain)
     is kicked at three times as a check that charge on N acts as on X (`isf_n_over_x`): N is tied
     to X by the on switches of the input stack, so the starve device's noise is counted once, as
     a current into X. Two more firings run at VBN +- DV_BIAS (the source steps in the resets
     around them) for d(ln td)/dV; these move every cell of the bench alike, and td is taken from
     A to Y of the DUT alone.
  b3. noise_src: the DUT alone (no neighbours), A, X, XB, YB and Y each held by a voltage source
     at the pilot's value at one kick time (the cell frozen in its state at that time: these are
     the bias points that stand for the ramp), the nodes inside its stacks free, VBN ideal; `.noise`
     of the current in the held node's source (read by a unit current-controlled voltage source),
     10 kHz to 1 GHz, once per kick time of X, XB, YB and Y. The white part of a source is read at
     F_WHITE (flat there); the flicker part is kept per device and per frequency.

What is in, and what is left out:
  in:  every device of the dly_cell on X, XB, YB and Y (the starve device, the input stack, the
       restoring inverters, the reset devices that are off, the X capacitor and feedback device);
       every device of the idac and its mirror chain (VBN), thermal, shot and flicker.
  out: the driver's and the neighbours' devices (a neighbour's own noise is its own cell's);
       the channel noise of the inj_mux, br_steer and matrix TGs (not simulated), the combiner,
       the output buffer,
       the bbpd, inj_latch and retimer; the reference (REF) jitter; the supply; the VBP bias (the
       rotor's cells starve on VBN only); the cell's noise while it is idle or in reset (it does
       not move a delay); a source's change between two kick times (the sources are frozen at
       each kick time and Gamma^2 S, Gamma sqrt(S) are integrated by the trapezoid rule over the
       kick times); cell flicker above f_ref/2 (it would add to the per-firing white term:
       `sigma_flicker_hf_s` gives its size from 31.25 MHz to 1/td; not added).
  The per-cycle bias term of `synth` is VBN's fractional delay averaged over one reference cycle
  (the eight cells of a cycle fire one after the other across it), sampled once a cycle.

Checked (script build/h_noise/check_synth.py on the results of `measure` at tt, ss_hot and
ff_cold, band 8, F = 8, runs build/h_noise/run_<corner>; 32768 cycles, 40 cells): the
periodograms of synth's white, flicker and bias series against the PSDs above, in log-spaced
bands, agree within their statistical scatter; jitter_estimate against the same measure
(model/loop.py's psd and band) on open-loop edges built from synth's series, four seeds: within
1 % for white and flicker, within about 1.5 % for the bias.

Units: seconds, volts, amperes, coulombs, hertz; PSDs one-sided.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import edges  # noqa: E402

IDAC = ROOT / "spice" / "idac.spice"

# ---- Settings -----------------------------------------------------------------------------------
# Kick charges: each moves td by about 5 to 25 ps at its node's largest Gamma (X: 1 fC on about
# 50 fF is 20 mV of a 1.5 V ramp; XB and YB are a few fF, so their charges are small). Step bound:
# at tt, unkicked firings scattered by 0.04 ps rms at TMAX = 5 ps and 2 ps and by 0.12 ps at 10 ps,
# and a 4 fC kick on Y 20 ps before its crossing moved it by -12.58, -12.60 and -12.97 ps
# (scripts build/h_noise/dbg2.py and dbg2b.py); 5 ps costs about 2 CPU s a firing at tt.
Q_KICK = {"x": 1e-15, "xb": 0.5e-15, "yb": 1e-15, "y": 2e-15, "n": 1e-15}   # C
N_KICK = {"x": 14, "xb": 8, "yb": 5, "y": 5, "n": 3}                       # kicks per node
LIN = (("x", 0.1), ("x", 0.5), ("x", 0.75), ("xb", 0.5), ("yb", 0.75), ("y", 0.75))
KICK_EDGE, KICK_FLAT = 5e-12, 10e-12    # kick pulse: q = I_peak * (KICK_EDGE + KICK_FLAT)
KICK_END = 30e-12                       # the last kick's centre before Y's crossing: its pulse
#                                         ends 20 ps before it, and moves the crossing <= 7 ps
DV_BIAS = 3e-3                          # VBN step for d(ln td)/dV
DV_DRIVER = 0.25                        # the driver's VBN above the DUT's: a shorter firing; the
#                                         DUT's td moved by < 0.3 ps at tt (2017.1 to 2017.2 ps with
#                                         the driver on VBN, 2017.2 to 2017.4 on VBN + 0.25 V;
#                                         runs build/h_noise/t2 and run_tt)
T_LEAD = 0.2e-9                         # end of a reset to the driver's input edge
T_TAIL = 0.25e-9                        # DUT output crossing to the next reset
W_RST = 0.5e-9                          # reset width: longer than the retimer's 0.23 to 0.41 ns
#                                         (dly_cell's X is within 2 mV of VDD 0.22 ns after RST at
#                                         tt, 0.25 ns at ss_hot, by its schematic's note)
T_EDGE = 50e-12                         # RST, RSTB, IN and VBN step edges
P_PILOT = 8e-9                          # the pilot's firing period (two firings)
TMAX = "5p"                             # transient step bound (see Q_KICK)
RELTOL = 1e-4
N_REF = 5                               # unkicked reference firings (after one warm-up firing)
F_WHITE = 10e6                          # the white part of a source is read here
F_K = 1e6                               # flicker_k = S_td(F_K) * F_K
F_FIT = (1e4, 31.25e6)                  # flicker_alpha is fitted over this band
F_REPORT = 1e6                          # the sources reported "at 1 MHz"
NOISE_SWEEP = "dec 10 1e4 1e9"
NODES = ("x", "xb", "yb", "y")          # nodes whose sources enter the jitter
HOLD = ("a", "x", "xb", "yb", "y")      # nodes held at their transient values in noise_src
WAVES = ["v(in)", "v(a)", "v(y)", "v(xdut.x)", "v(xdut.n)", "v(xdut.xb)", "v(xdut.yb)"]


# ---- ngspice -------------------------------------------------------------------------------------

def _cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _run(rundir, name, lines):
    """Write `name`.sp, run `ngspice -b` in rundir (the deck sets num_threads=1); return (log text,
    CPU seconds). Raises on a non-zero exit, on any log line that reports an error, a failed
    analysis or a missing vector, and when the deck's last echo (`deck_done`) is missing."""
    deck = rundir / f"{name}.sp"
    log = rundir / f"{name}.log"
    deck.write_text("\n".join(lines) + "\n")
    c0 = _cpu_children()
    err = rundir / f"{name}.err"
    # stderr apart, so that ngspice's notes cannot land inside a printed value (model/fit.py)
    with open(log, "w") as fh, open(err, "w") as fe:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, stdout=fh, stderr=fe)
    cpu = _cpu_children() - c0
    text = log.read_text(errors="replace")
    # "Warning: Dynamic gmin stepping failed" is a DC start that ngspice went on from (true gmin or
    # source stepping then converged); a start that no method solves ends in an error line.
    both = text + "\n" + err.read_text(errors="replace")
    bad = [ln.strip() for ln in both.splitlines()
           if re.search(r"error|timestep too small|aborted|no such vector|could not find|"
                        r"not available|failed|singular|fatal|unknown|non-increasing", ln, re.I)
           and not re.match(r"\s*warning: dynamic gmin stepping failed", ln, re.I)]
    if p.returncode != 0 or bad or "deck_done" not in text:
        raise RuntimeError(f"{name}: ngspice failed (exit {p.returncode}); see {log}: "
                           + ("; ".join(bad[:4]) if bad else "no `deck_done` at its end"))
    return text, cpu


def _figures(text):
    """The `name = number` lines of a log, as a dict."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def _need(fig, names, deck):
    missing = [n for n in names if n not in fig or not math.isfinite(fig[n])]
    if missing:
        raise RuntimeError(f"{deck}: no figure for {missing}")
    return [fig[n] for n in names]


def _read_raw(path):
    """An ngspice ASCII raw file of real vectors: {name: array}, names in lower case."""
    lines = Path(path).read_text().splitlines()
    try:
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npt = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = next(i for i, ln in enumerate(lines) if ln.startswith("Values:"))
    except (StopIteration, ValueError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = [lines[iv + 1 + k].split()[1].lower() for k in range(nv)]
    words = " ".join(lines[ival + 1:]).split()
    if len(words) != npt * (nv + 1):
        raise ValueError(f"{path}: {len(words)} numbers, expected {npt * (nv + 1)}")
    data = np.array(words, dtype=float).reshape(npt, nv + 1)[:, 1:]
    return {n: data[:, k] for k, n in enumerate(names)}


def _subckt(path, name):
    """(ports, body lines) of `.subckt name` in a SPICE file, continuation lines joined."""
    out, inside = [], False
    for ln in Path(path).read_text().splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
            continue
        w = ln.split()
        if not inside and len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == name:
            inside, out = True, [ln]
        elif inside and w and w[0].lower().startswith(".ends"):
            break
        elif inside:
            out.append(ln)
    if not out:
        raise ValueError(f"{path}: no .subckt {name}")
    return [p for p in out[0].split()[2:] if "=" not in p], out[1:]


def _starve_device(netlist):
    """The ngspice name of the dly_cell's starve device (the one device with its gate on VBN) inside
    instance xdut; checks the ports and the internal nodes this module kicks and holds."""
    ports, body = _subckt(netlist, "dly_cell")
    want = ["a", "y", "rst", "rstb", "vbn", "vdd", "vss"]
    if [p.lower() for p in ports] != want:
        raise ValueError(f"dly_cell ports {ports}, expected {want}")
    dev = {}
    for ln in body:
        w = ln.split()
        if w and w[0].lower().startswith("x") and len(w) >= 6:
            dev[w[0].lower()] = ([x.lower() for x in w[1:5]], w[5].lower())
    nodes = {n for d, _ in dev.values() for n in d}
    for n in ("x", "xb", "yb", "n"):
        if n not in nodes:
            raise ValueError(f"dly_cell has no internal node {n.upper()}")
    starve = [k for k, (d, _) in dev.items() if d[1] == "vbn"]
    if len(starve) != 1:
        raise ValueError(f"dly_cell: {len(starve)} devices with the gate on VBN, expected 1")
    return f"m.xdut.{starve[0]}.m{dev[starve[0]][1]}"


def _head(header, netlist, title, extra=()):
    return [f"* {title} (written by model/noise.py)",
            f".include {header}",
            f".include {netlist}", *[f".include {e}" for e in extra],
            ".csparam vddc={vdd}"]


def _control_head():
    return [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
            "set numdgt=14", "set filetype=ascii", "echo \"vdd_v = $&vddc\""]


def _control_tail():
    return ["echo deck_done", "quit 0", ".endc", ".end"]


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.9g}" for t, v in points) + ")"


def _split(raw, what):
    """From a noise plot: (f, total PSD, flicker PSD, {device: flicker PSD}, {device: total PSD}),
    one-sided unit^2/Hz (the raw vectors are densities, unit/rtHz). The flicker part is the sum of
    the `1overf` generators. Raises on a NaN or negative generator."""
    f = raw["frequency"]
    tot = raw["onoise_spectrum"] ** 2
    if not np.all(np.isfinite(tot)):
        raise RuntimeError(f"{what}: the total output noise is NaN")
    gen = {}
    for name, v in raw.items():
        if name.startswith("onoise."):
            if not np.all(np.isfinite(v)) or np.any(v < 0):
                raise RuntimeError(f"{what}: noise generator {name} is NaN or negative")
            gen[name[len("onoise."):]] = v ** 2
    fl_dev, dev_tot = {}, {}
    for body, v in gen.items():
        if body.endswith(".1overf"):
            d = body[:-len(".1overf")]
            fl_dev[d] = fl_dev.get(d, 0.0) + v
    # a device's own total is the vector whose name prefixes its generators' names
    for body, v in gen.items():
        if any(o.startswith(body + ".") for o in gen):
            dev_tot[body] = v
    fl = sum(fl_dev.values()) if fl_dev else np.zeros_like(f)
    if np.any(fl > tot * (1 + 1e-6)):
        raise RuntimeError(f"{what}: flicker above the total")
    return f, tot, fl, fl_dev, dev_tot


# ---- a. the bias: idac .op and .noise ----------------------------------------------------------

def _bias(header, netlist, rundir, band, fine):
    if not (0 <= band <= 15 and 0 <= fine <= 15):
        raise ValueError(f"band {band}, fine {fine}: each must be 0..15")
    ports, _ = _subckt(IDAC, "idac")
    s = _head(header, netlist, f"noise_bias: idac at band {band}, F = {fine}, dither off; VBN and "
              "its noise", [IDAC])
    s += ["Vdd VDD 0 {vdd}",
          "Vss VSS 0 DC 0 AC 1                    ; AC 1: the noise analysis's input (any source)",
          "Ibias VDD IBIAS {ibias_ua*1u}          ; the host's reference: ideal, noiseless",
          "Xidac " + " ".join(ports) + " idac"]
    s += [f"VBAND{i} BAND{i} 0 {'{vdd}' if i < band else 0}" for i in range(15)]
    s += [f"VFINE{i} FINE{i} 0 {'{vdd}' if (fine >> i) & 1 else 0}" for i in range(4)]
    # FILT high: the fine filter in circuit, as at lock (gears 0 and 2, DR-30); an idac with the
    # earlier DITH port has its dither finger off
    s += ["VFILT FILT 0 {vdd}" if "FILT" in {q.upper() for q in ports} else "VDITH DITH 0 0",
          "VPDN PDN 0 0",
          "* the rotor's load, as in the idac bench: 52 starve nfets (40 rotor cells, 12 half",
          "* cells) with their drains idle at VSS, 12 starve pfets on VBP, 45 fF of wire on each",
          "XLN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 m=52",
          "XLP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 m=12",
          "Cwn VBN 0 45f",
          "Cwp VBP 0 45f",
          ".options klu=0                         ; KLU breaks .noise (toolchain notes)"]
    s += _control_head()
    s += ["op",
          "let vbn_op = v(vbn)",
          "let i_op = i(v.xidac.vmeas_i) * 1e6",
          "echo \"vbn_v = $&vbn_op\"",
          "echo \"i_bias_ua = $&i_op\"",
          f"noise v(VBN) Vss {NOISE_SWEEP} 1",
          "setplot noise1",
          "write noise_bias.raw",
          *_control_tail()]
    text, cpu = _run(rundir, "noise_bias", s)
    vdd, vbn, i_ua = _need(_figures(text), ["vdd_v", "vbn_v", "i_bias_ua"], "noise_bias")
    f, tot, fl, _, dev_tot = _split(_read_raw(rundir / "noise_bias.raw"), "noise_bias")
    return {"vdd": vdd, "vbn": vbn, "i_ua": i_ua, "f": f, "s_tot": tot, "s_fl": fl,
            "s_w": tot - fl, "dev_tot": dev_tot, "cpu": cpu}


# ---- b1. the cell in its neighbours: the pilot ---------------------------------------------------

def _cell_circuit():
    """One dly_cell (Xdut) in its rotor neighbours: model/fit.py's cell_in_rotor, the driver on
    VBND."""
    from model import fit as fit_mod
    return fit_mod.cell_in_rotor("VBN", "VBND")


def _firing_sources(starts, ends, vdd, vbn_pts):
    """RST high (RSTB low) from 0 to starts[0] and from ends[i] to starts[i+1]; IN rises T_LEAD
    after each start and falls when the next reset begins; VBN (and VBND above it) as a PWL."""
    rst, inp = [(0.0, vdd)], [(0.0, 0.0)]
    for i, s in enumerate(starts):
        rst += [(s, vdd), (s + T_EDGE, 0.0)]
        inp += [(s + T_LEAD, 0.0), (s + T_LEAD + T_EDGE, vdd)]
        if i + 1 < len(starts):
            rst += [(ends[i], 0.0), (ends[i] + T_EDGE, vdd)]
            inp += [(ends[i], vdd), (ends[i] + T_EDGE, 0.0)]
    return [f"Vrst RST 0 {_pwl(rst)}",
            f"Vrstb RSTB 0 {_pwl([(t, vdd - v) for t, v in rst])}",
            f"Vin IN 0 {_pwl(inp)}",
            f"Vbn VBN 0 {_pwl(vbn_pts)}",
            f"Vbnd VBND 0 {_pwl([(t, v + DV_DRIVER) for t, v in vbn_pts])}"]


def _pilot(header, netlist, rundir, vbn, vdd):
    starts = [1e-9, 1e-9 + P_PILOT]
    ends = [starts[1] - W_RST]
    t_stop = starts[1] + P_PILOT - W_RST
    s = _head(header, netlist, "noise_pilot: two firings of one dly_cell in its neighbours")
    s += ["Vdd VDD 0 {vdd}", *_firing_sources(starts, ends, vdd, [(0.0, vbn)]),
          *_cell_circuit(), f".options method=trap reltol={RELTOL}"]
    s += _control_head()
    s += ["save " + " ".join(WAVES),
          f"tran {TMAX} {t_stop:.6g} 0 {TMAX}",
          "wrdata noise_pilot.txt " + " ".join(WAVES), *_control_tail()]
    _, cpu = _run(rundir, "noise_pilot", s)
    d = edges.load_wrdata(rundir / "noise_pilot.txt")
    t, vh = d["time"], vdd / 2
    ta = edges.crossings(t, d["v(a)"], vh, "rise")
    ty = edges.crossings(t, d["v(y)"], vh, "rise")
    if ta.size != 2 or ty.size != 2 or not (ta[0] < ty[0] < ends[0] < ta[1] < ty[1]):
        raise RuntimeError(f"noise_pilot: A rises at {ta}, Y at {ty}: not one firing a period")
    if ty[1] + T_TAIL > t_stop:
        raise RuntimeError("noise_pilot: the firing does not fit the pilot's period")
    sel = t >= starts[1] - 0.1e-9
    name = {"a": "v(a)", "y": "v(y)", "x": "v(xdut.x)", "xb": "v(xdut.xb)", "yb": "v(xdut.yb)",
            "n": "v(xdut.n)"}
    return {"t": t[sel] - ta[1], "v": {k: d[n][sel] for k, n in name.items()},
            "a_off": ta[1] - starts[1], "td": ty[1] - ta[1], "td_first": ty[0] - ta[0], "cpu": cpu}


# ---- b2. the kicks: impulse sensitivity in one transient -----------------------------------------

def _cross_after(t, v, level, edge):
    c = edges.crossings(t, v, level, edge, required=False)
    c = c[c > 0.0]
    if not c.size:
        raise RuntimeError(f"noise_pilot: no {edge} crossing of {level:.3g} V after A's")
    return float(c[0])


def _kick_plan(pil, vdd):
    """The firings of noise_isf as (kind, node, tau, q): kind warm, ref, kick, lin (a kick again
    at 2 q) or dv (node '+' or '-', q the VBN step)."""
    t, v, td = pil["t"], pil["v"], pil["td"]
    end = td - KICK_END
    t_xh = _cross_after(t, v["x"], 0.5 * vdd, "fall")
    start = {"xb": t_xh,
             "yb": _cross_after(t, v["xb"], 0.1 * vdd, "rise"),
             "y": _cross_after(t, v["yb"], 0.9 * vdd, "fall")}
    nx = N_KICK["x"]
    taus = {"x": np.concatenate([np.linspace(0.0, t_xh, nx // 2, endpoint=False),
                                 np.linspace(t_xh, end, nx - nx // 2)]),
            "n": np.linspace(0.1 * t_xh, 0.9 * t_xh, N_KICK["n"])}
    for k in ("xb", "yb", "y"):
        if not start[k] < end:
            raise RuntimeError(f"the kick window of {k} is empty ({start[k]:.4g} .. {end:.4g} s)")
        taus[k] = np.linspace(start[k], end, N_KICK[k])
    body = [("kick", k, float(tau), Q_KICK[k]) for k in ("x", "xb", "yb", "y", "n")
            for tau in taus[k]]
    body += [("lin", k, float(taus[k][int(round(fr * (len(taus[k]) - 1)))]), 2 * Q_KICK[k])
             for k, fr in LIN]
    body += [("dv", "+", 0.0, DV_BIAS), ("dv", "-", 0.0, -DV_BIAS)]
    plan = [("warm", None, 0.0, 0.0)]
    step = len(body) / (N_REF - 1)
    for i in range(N_REF):
        plan.append(("ref", None, 0.0, 0.0))
        if i < N_REF - 1:
            plan += body[int(round(i * step)):int(round((i + 1) * step))]
    return plan


def _isf(header, netlist, rundir, vbn, vdd, pil):
    plan = _kick_plan(pil, vdd)
    per = pil["a_off"] + pil["td"] + T_TAIL + W_RST
    starts = [1e-9 + i * per for i in range(len(plan))]
    ends = [st + per - W_RST for st in starts]
    pulses = {k: [(0.0, 0.0)] for k in ("x", "xb", "yb", "y", "n")}
    centres = []
    for i, (kind, node, tau, q) in enumerate(plan):
        c = starts[i] + pil["a_off"] + tau
        centres.append(c)
        if kind in ("kick", "lin"):
            ipk, h = q / (KICK_EDGE + KICK_FLAT), KICK_FLAT / 2
            pulses[node] += [(c - h - KICK_EDGE, 0.0), (c - h, ipk), (c + h, ipk),
                             (c + h + KICK_EDGE, 0.0)]
    # VBN of each firing (vbn + q in a dv firing); it steps in the middle of the reset before
    level = [vbn + (q if kind == "dv" else 0.0) for kind, _, _, q in plan]
    vbn_pts = [(0.0, level[0])]
    for i in range(1, len(plan)):
        if level[i] != level[i - 1]:
            t_step = starts[i] - W_RST / 2
            vbn_pts += [(t_step, level[i - 1]), (t_step + T_EDGE, level[i])]
    s = _head(header, netlist, f"noise_isf: {len(plan)} firings of one dly_cell, charge kicks")
    s += ["Vdd VDD 0 {vdd}", *_firing_sources(starts, ends[:-1], vdd, vbn_pts), *_cell_circuit(),
          "* kicks: current pulses into the node (positive charge into it)"]
    for k, pts in pulses.items():
        s.append(f"Ik{k} 0 {'Y' if k == 'y' else 'xdut.' + k} {_pwl(pts)}")
    s += [f".options method=trap reltol={RELTOL}"]
    s += _control_head()
    s += ["save v(a) v(y)",
          f"tran {TMAX} {ends[-1]:.6g} 0 {TMAX}",
          "wrdata noise_isf.txt v(a) v(y)", *_control_tail()]
    _, cpu = _run(rundir, "noise_isf", s)
    d = edges.load_wrdata(rundir / "noise_isf.txt")
    t, vh = d["time"], vdd / 2
    ta = edges.crossings(t, d["v(a)"], vh, "rise")
    ty = edges.crossings(t, d["v(y)"], vh, "rise")
    if ta.size != len(plan) or ty.size != len(plan):
        raise RuntimeError(f"noise_isf: {ta.size} A and {ty.size} Y edges for {len(plan)} firings")
    for i in range(len(plan)):
        if not (starts[i] < ta[i] < ty[i] < ends[i]):
            raise RuntimeError(f"noise_isf: firing {i} ran out of its period")
    return {"plan": plan, "td": ty - ta, "tau": np.array(centres) - ta, "period": per,
            "t_stop": ends[-1], "cpu": cpu}


# ---- b3. the sources: .noise at the frozen states ------------------------------------------------

def _sources(header, netlist, rundir, vbn, pil, points, starve):
    t, v = pil["t"], pil["v"]
    s = _head(header, netlist, "noise_src: noise currents into the held nodes of one dly_cell")
    s += ["Vdd VDD 0 {vdd}",
          f"Vbn VBN 0 {vbn:.9g}",
          "Vrst RST 0 0",
          "Vrstb RSTB 0 {vdd}",
          "Xdut A Y RST RSTB VBN VDD 0 dly_cell",
          "Vha A 0 DC 0 AC 1",
          "Vhx xdut.x 0 DC 0 AC 1",
          "Vhxb xdut.xb 0 DC 0 AC 1",
          "Vhyb xdut.yb 0 DC 0 AC 1",
          "Vhy Y 0 DC 0 AC 1"]
    s += [f"Ho{k} o{k} 0 Vh{k} 1                  ; v(o{k}) = the current in Vh{k}" for k in NODES]
    s += [".options klu=0                         ; KLU breaks .noise (toolchain notes)"]
    s += _control_head()
    for j, (node, tau) in enumerate(points):
        s += [f"alter Vh{h} dc = {np.interp(tau, t, v[h]):.9g}" for h in HOLD]
        s += ["op"]
        if node == "x":
            s += [f"let sv = @{starve}[vds] - @{starve}[vdsat]",
                  f"echo \"starve_headroom_{j} = $&sv\""]
        s += [f"noise v(o{node}) Vh{node} {NOISE_SWEEP} 1",
              f"setplot noise{2 * j + 1}",
              f"write noise_src_{j}.raw",
              "setplot const"]
    s += _control_tail()
    text, cpu = _run(rundir, "noise_src", s)
    fig = _figures(text)
    out = [_split(_read_raw(rundir / f"noise_src_{j}.raw"), f"noise_src point {j} ({node})")
           for j, (node, _) in enumerate(points)]
    head = [fig.get(f"starve_headroom_{j}", float("nan")) for j in range(len(points))]
    return out, head, cpu


# ---- measure -------------------------------------------------------------------------------------

def _trapz(y, x):
    y, x = np.asarray(y, float), np.asarray(x, float)
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2) if x.size > 1 else 0.0


def _loglog(f, s, f0):
    """s(f0) by log-log interpolation in a table (f ascending)."""
    return float(np.exp(np.interp(math.log(f0), np.log(f), np.log(np.maximum(s, 1e-300)))))


def _top(dev_tot, f, f0, total, n=4):
    """The n largest device contributions at f0, as (device, share of the total)."""
    i = int(np.argmin(np.abs(np.log(f / f0))))
    items = sorted(((d, float(v[i] / total[i])) for d, v in dev_tot.items()), key=lambda x: -x[1])
    return items[:n]


def measure(header, netlist, rundir, band, fine):
    """The noise of one cell and of the bias at the corner that `header` sets (see the module
    docstring). header: models, temperature, seed, .param vdd and ibias_ua; netlist: the leaf cells
    (dly_cell, inj_mux, br_steer, tg, half_cell, pulse_gen and the idac's leaves); rundir: where the
    four decks, their logs and data go; (band, fine): the idac's code (dither off).

    Returns a dict, every figure in SI units:
      sigma_white_s      rms delay error of one cell per firing from the white part of its sources
      flicker_k          S_td(F_K) * F_K (s^2): one cell's delay PSD S_td(f) = flicker_k / f at
                         alpha = 1; with flicker_alpha, S_td(f) = flicker_k/f * (F_K/f)^(alpha-1)
      flicker_alpha      the exponent of S_td fitted over F_FIT; flicker_f_k_hz = F_K
      flicker_f_hz, flicker_psd   the measured S_td(f) table (s^2/Hz), 10 kHz..1 GHz
      bias_f_hz, bias_psd         (d ln td/dV)^2 S_VBN(f) (1/Hz); bias_psd_white, bias_psd_flicker
      and the intermediates: vdd_v, band, fine, vbn_v, i_bias_ua, td_s (mean of the reference
      firings), td_first_s (the pilot's first firing, from the DC start), td_ref_ptp_s,
      dlntd_dv (1/V), dtd_dv_s_per_v, vbn_psd (V^2/Hz, with _white, _flicker), vbn_1mhz (V/rtHz:
      total, white, flicker), bias_top (largest VBN contributors at 1 MHz, share of the PSD),
      isf {node: tau_s, gamma_s_per_c, q_c, int_gamma (s/C * s), int_gamma2 (s^2/C^2 * s),
      gamma_max}, isf_lin (node, tau, Gamma(q), Gamma(2q), relative difference), isf_n_over_x,
      src_white {node: A^2/Hz at each kick time}, src_1mhz {node: (total, white, flicker) A^2/Hz
      at the kick time of that node's largest |Gamma|}, sigma_white_by_node_s, flicker_top
      (largest (node, device) shares of S_td at 1 MHz), starve_headroom_v (the starve device's
      Vds - Vdsat at each X kick time), sigma_flicker_hf_s, cpu_s {bias, pilot, isf, src, total}.
    Raises RuntimeError on any ngspice error, failed run or missing figure."""
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    starve = _starve_device(netlist)

    b = _bias(header, netlist, rundir, band, fine)
    vdd, vbn = b["vdd"], b["vbn"]
    pil = _pilot(header, netlist, rundir, vbn, vdd)
    isf = _isf(header, netlist, rundir, vbn, vdd, pil)

    # Gamma per kick; the references interpolated in firing order
    plan, td_all, tau_all = isf["plan"], isf["td"], isf["tau"]
    i_ref = np.array([i for i, p in enumerate(plan) if p[0] == "ref"])
    td_ref = np.interp(np.arange(len(plan)), i_ref, td_all[i_ref])
    td = float(td_all[i_ref].mean())
    g = {k: ([], []) for k in ("x", "xb", "yb", "y", "n")}
    lin_runs = []
    for i, (kind, node, tau, q) in enumerate(plan):
        if kind == "kick":
            g[node][0].append(tau_all[i])
            g[node][1].append((td_all[i] - td_ref[i]) / q)
        elif kind == "lin":
            lin_runs.append((node, tau_all[i], (td_all[i] - td_ref[i]) / q))
    g = {k: (np.array(a), np.array(c)) for k, (a, c) in g.items()}
    isf_lin = []
    for node, tau, g2 in lin_runs:
        j = int(np.argmin(np.abs(g[node][0] - tau)))
        g1 = float(g[node][1][j])
        isf_lin.append((node, float(tau), g1, float(g2), float(g2 / g1 - 1)))
    n_over_x = [float(gn / np.interp(tn, *g["x"])) for tn, gn in zip(*g["n"])]
    i_p = next(i for i, p in enumerate(plan) if p[0] == "dv" and p[1] == "+")
    i_m = next(i for i, p in enumerate(plan) if p[0] == "dv" and p[1] == "-")
    dlntd_dv = (math.log(td_all[i_p]) - math.log(td_all[i_m])) / (2 * DV_BIAS)

    # the sources at every kick time of the nodes on the edge's path
    points = [(k, float(tau)) for k in NODES for tau in g[k][0]]
    src, headroom, cpu_src = _sources(header, netlist, rundir, vbn, pil, points, starve)
    f = src[0][0]
    iw = int(np.argmin(np.abs(np.log(f / F_WHITE))))
    ir = int(np.argmin(np.abs(np.log(f / F_REPORT))))
    # integrals over each node's kick times, the last kick's Gamma and sources held to Y's
    # crossing (tau = td: no kick after it can move it)
    sig2, src_white, src_1mhz, fl_amp, g_ext = {}, {}, {}, {}, {}
    for k in NODES:
        tk, gk = g[k]
        g_ext[k] = (np.append(tk, td), np.append(gk, gk[-1]))
        idx = [points.index((k, float(tau))) for tau in tk]
        sw = np.array([src[j][1][iw] - src[j][2][iw] for j in idx])
        src_white[k] = sw
        sig2[k] = _trapz(np.append(sw, sw[-1]) / 2 * g_ext[k][1] ** 2, g_ext[k][0])
        jm = idx[int(np.argmax(np.abs(gk)))]
        src_1mhz[k] = (float(src[jm][1][ir]), float(src[jm][1][ir] - src[jm][2][ir]),
                       float(src[jm][2][ir]))
        for m, j in enumerate(idx + [idx[-1]]):
            for dname, psd in src[j][3].items():
                fl_amp.setdefault((k, dname), np.zeros((len(tk) + 1, len(f))))[m] = np.sqrt(psd)
    s_td = np.zeros(len(f))
    fl_dev = {}
    for (k, dname), amp in fl_amp.items():
        tk, gk = g_ext[k]
        c = np.array([_trapz(gk * amp[:, m], tk) for m in range(len(f))]) ** 2
        fl_dev[(k, dname)] = c
        s_td += c
    band_sel = (f >= F_FIT[0] * 0.999) & (f <= F_FIT[1] * 1.001)
    slope = np.polyfit(np.log(f[band_sel]), np.log(s_td[band_sel]), 1)[0]
    flicker_k = _loglog(f, s_td, F_K) * F_K
    fl_top = sorted(((k, d, float(c[ir] / s_td[ir])) for (k, d), c in fl_dev.items()),
                    key=lambda x: -x[2])[:4]
    hf = (f >= 31.25e6) & (f <= 1.0 / td)
    sig_fl_hf = math.sqrt(_trapz(s_td[hf], f[hf]))

    g_ext["n"] = g["n"]
    isf_out = {k: {"tau_s": g[k][0], "gamma_s_per_c": g[k][1], "q_c": Q_KICK[k],
                   "int_gamma": _trapz(g_ext[k][1], g_ext[k][0]),
                   "int_gamma2": _trapz(g_ext[k][1] ** 2, g_ext[k][0]),
                   "gamma_max": float(g[k][1][np.argmax(np.abs(g[k][1]))])}
               for k in g}
    cpu = {"bias": b["cpu"], "pilot": pil["cpu"], "isf": isf["cpu"], "src": cpu_src}
    cpu["total"] = sum(cpu.values())
    return {
        "vdd_v": vdd, "band": band, "fine": fine, "vbn_v": vbn, "i_bias_ua": b["i_ua"],
        "td_s": td, "td_first_s": pil["td_first"], "td_pilot_s": pil["td"],
        "td_ref_ptp_s": float(np.ptp(td_all[i_ref])), "n_firings": len(plan),
        "dlntd_dv": dlntd_dv, "dtd_dv_s_per_v": dlntd_dv * td,
        "sigma_white_s": math.sqrt(sum(sig2.values())),
        "sigma_white_by_node_s": {k: math.sqrt(v) for k, v in sig2.items()},
        "flicker_k": flicker_k, "flicker_alpha": float(-slope), "flicker_f_k_hz": F_K,
        "flicker_f_hz": f, "flicker_psd": s_td, "flicker_top": fl_top,
        "sigma_flicker_hf_s": sig_fl_hf,
        "bias_f_hz": b["f"], "bias_psd": dlntd_dv ** 2 * b["s_tot"],
        "bias_psd_white": dlntd_dv ** 2 * b["s_w"], "bias_psd_flicker": dlntd_dv ** 2 * b["s_fl"],
        "vbn_psd": b["s_tot"], "vbn_psd_white": b["s_w"], "vbn_psd_flicker": b["s_fl"],
        "vbn_1mhz": tuple(math.sqrt(_loglog(b["f"], x, F_REPORT))
                          for x in (b["s_tot"], b["s_w"], b["s_fl"])),
        "bias_top": _top(b["dev_tot"], b["f"], F_REPORT, b["s_tot"]),
        "isf": isf_out, "isf_lin": isf_lin, "isf_n_over_x": n_over_x,
        "src_white": src_white, "src_1mhz": src_1mhz,
        "starve_headroom_v": [h for (k, _), h in zip(points, headroom) if k == "x"],
        "cpu_s": cpu,
    }


# ---- synth: the per-cycle time series for the loop model -----------------------------------------

def flicker_psd(p, f):
    """One cell's delay PSD from flicker, s^2/Hz: flicker_k / f * (F_K / f)^(alpha - 1)."""
    a = p.get("flicker_alpha", 1.0)
    fk = p.get("flicker_f_k_hz", F_K)
    f = np.asarray(f, float)
    return p["flicker_k"] / f * (fk / f) ** (a - 1.0)


def _bias_cont(p, f, which="bias_psd"):
    """bias_psd at f by log-log interpolation; below the table a power law from its first two
    points, above it zero."""
    ft, st = np.asarray(p["bias_f_hz"], float), np.maximum(np.asarray(p[which], float), 1e-300)
    f = np.asarray(f, float)
    lf, ls = np.log(ft), np.log(st)
    out = np.exp(np.interp(np.log(np.maximum(f, 1e-30)), lf, ls))
    lo = f < ft[0]
    k = (ls[1] - ls[0]) / (lf[1] - lf[0])
    out[lo] = np.exp(ls[0] + k * (np.log(np.maximum(f[lo], 1e-30)) - lf[0]))
    out[f > ft[-1]] = 0.0
    return out


def bias_cycle_psd(p, f, f_ref, which="bias_psd"):
    """The PSD (1/Hz, one-sided, 0 < f <= f_ref/2) of b(n), the bias's fractional delay averaged
    over reference cycle n and sampled once a cycle: the continuous table through the cycle's
    average (|sinc(f/f_ref)|^2) and folded at f_ref: sum over m of S(|f - m f_ref|) sinc^2."""
    f = np.atleast_1d(np.asarray(f, float))
    m_max = int(np.ceil(np.max(p["bias_f_hz"]) / f_ref)) + 1
    out = np.zeros_like(f)
    for m in range(-m_max, m_max + 1):
        fm = f - m * f_ref
        out += _bias_cont(p, np.abs(fm), which) * np.sinc(fm / f_ref) ** 2
    return out


def _shaped(rng, n, fs, psd, count):
    """`count` real series of n samples at rate fs with one-sided PSD psd(f) (a function) at every
    FFT bin f_m = m fs/n, m = 1..n/2, zero mean: complex Gaussian bins scaled to
    E|X_m|^2 = psd(f_m) n fs / 2 (the Nyquist bin real, E|X|^2 = psd n fs / 2), inverse FFT.
    Then var = sum of psd(f_m) fs/n over the bins (the Nyquist bin counted half)."""
    nb = n // 2 + 1
    fm = np.arange(1, nb) * fs / n
    amp = np.sqrt(psd(fm) * n * fs / 4.0)
    X = np.zeros((count, nb), complex)
    X[:, 1:] = amp * (rng.standard_normal((count, nb - 1))
                      + 1j * rng.standard_normal((count, nb - 1)))
    if n % 2 == 0:
        X[:, -1] = np.sqrt(2.0) * amp[-1] * rng.standard_normal(count)
    return np.fft.irfft(X, n, axis=1)


def synth(p, n_cycles, f_ref, n_cells, rng):
    """Seeded time series for the loop model, one value per reference cycle (rng: a numpy
    Generator, e.g. default_rng(<fixed int>); the draws are made in the order white, flicker, bias):
      white    (n_cycles, n_cells) s: independent Gaussians of rms sigma_white_s
      flicker  (n_cycles, n_cells) s: each cell its own process with one-sided PSD flicker_psd(p, f)
               at f = f_ref/n_cycles .. f_ref/2 (FFT shaping, zero mean)
      bias     (n_cycles,) fractional: PSD bias_cycle_psd(p, f, f_ref) (the VBN table averaged over
               a cycle and folded at f_ref; below the table's 10 kHz a power law)
    How the PSD is realised: every FFT bin m = 1..n/2 gets a complex Gaussian of variance
    S(f_m) n f_ref / 2 (real at the Nyquist bin), bin 0 is zero, and the inverse real FFT gives the
    series; so a series' periodogram has mean S(f) at every bin, its variance is the sum of
    S(f_m) f_ref/n, and it is periodic in n_cycles (a model that wraps its index sees no step)."""
    n, fs = int(n_cycles), float(f_ref)
    if n < 4 or n_cells < 1:
        raise ValueError("n_cycles must be >= 4 and n_cells >= 1")
    white = rng.standard_normal((n, n_cells)) * p["sigma_white_s"]
    flick = _shaped(rng, n, fs, lambda f: flicker_psd(p, f), n_cells).T
    bias = _shaped(rng, n, fs, lambda f: bias_cycle_psd(p, f, fs), 1)[0]
    return {"white": white, "flicker": flick, "bias": bias}


# ---- jitter_estimate: closed form, open loop -----------------------------------------------------

def jitter_estimate(p, f_ref, f_lo=1e4, f_hi=31.25e6, n_edges=8):
    """rms jitter by source of the output edges with no loop tracking (open loop), the injection
    cell fixed, for the docs and as a check of the loop model. Edge j = 1..N of a cycle
    (N = n_edges, output rate f_out = N f_ref) lies j cell delays after the injection, so its
    time error is
      x_j(n) = sum_(c <= j) u_c(n) + j td b(n),
    u_c the white and flicker delay errors of the cell at position c, b the bias term. The edge
    sequence's one-sided PSD (the same measure as the loop model's time error), for f < f_ref/2:
      S_x(f) = 1/N^2 [ sum_c S_u(f) |H_c(w)|^2 + td^2 S_b(f) |G(w)|^2 ],  w = 2 pi f / f_out,
      H_c(w) = sum_(p = c-1 .. N-1) exp(i w p),   G(w) = sum_(p = 0 .. N-1) (p + 1) exp(i w p),
    with S_u = 2 sigma_white^2 / f_ref (white), flicker_psd(p, f) (flicker), and S_b =
    bias_cycle_psd (its white and flicker parts apart). Each rms is sqrt of the integral of S_x from
    f_lo to f_hi (trapezoid on 4000 log-spaced points). Returns seconds by source: white, flicker,
    bias_white, bias_flicker, bias, line (white and flicker), total."""
    if not 0 < f_lo < f_hi <= f_ref / 2 * (1 + 1e-9):
        raise ValueError("need 0 < f_lo < f_hi <= f_ref/2")
    N = int(n_edges)
    f = np.geomspace(f_lo, f_hi, 4000)
    w = 2 * np.pi * f / (N * f_ref)
    ph = np.exp(1j * np.outer(w, np.arange(N)))                 # [f, p]
    h2 = sum(np.abs(ph[:, c - 1:].sum(axis=1)) ** 2 for c in range(1, N + 1))
    g2 = np.abs((ph * np.arange(1, N + 1)).sum(axis=1)) ** 2
    td = p["td_s"]
    terms = {"white": 2 * p["sigma_white_s"] ** 2 / f_ref * h2,
             "flicker": flicker_psd(p, f) * h2,
             "bias_white": td ** 2 * bias_cycle_psd(p, f, f_ref, "bias_psd_white") * g2,
             "bias_flicker": td ** 2 * bias_cycle_psd(p, f, f_ref, "bias_psd_flicker") * g2}
    var = {k: _trapz(v / N ** 2, f) for k, v in terms.items()}
    var["bias"] = var["bias_white"] + var["bias_flicker"]
    var["line"] = var["white"] + var["flicker"]
    var["total"] = var["line"] + var["bias"]
    return {k: math.sqrt(v) for k, v in var.items()}
