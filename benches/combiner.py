"""combiner: the edge combiner alone at 400 and 600 MHz output (architecture sections 3 and 5, DR-20).

A command bench (signoff/mdll.toml, bench `combiner`). signoff runs it from the project root with
SIGNOFF_DIR, SIGNOFF_HEADER (models, temperature, .param vdd), SIGNOFF_NETLIST (the leaf cells) and
SIGNOFF_VDD set. It writes two kinds of ngspice deck into SIGNOFF_DIR, runs them (one thread) and
reads the edges with model/edges.py.

1. Bias (deck cal.sp). The bias is the line's at each frequency: bias_ideal (the idac's diode, the
   same VBN law) at the current I for which the line's cell, dly_cell in its rotor load (the dly_cell
   bench's arrangement: driven by a cell of its kind through an inj_mux, loaded by an inj_mux into a
   cell, a br_steer, six matrix tg and the tap wire), has td = 1/f at this corner. td is run at
   CAL_UA and I found by linear interpolation of 1/td against I (1/td is near linear in I). Where
   the cell cannot reach td = 1/f within CAL_UA (600 MHz at ss_hot: the line's range_high), the
   bench runs at the top current and at the cell's td there, and says so (f{f}_reached = 0).
2. Combiner (decks comb{f}.sp). The combiner runs on its own bias VBNC (DR-27), made from that VBN
   by the idac's copy (idac_copy) as in spice/mdll_top.spice. Ideal PH1..PH8 edges, 10 mV/ps, PHj
   rising (50 %) at j*td once per reference period 8 td; the ring PHs (1..6) fall at 7 td + 0.2 ns
   (RST_RING), the branch PHs (7, 8) at 12 td + 0.2 ns (BRST of the next cycle), as the rotor
   drives them. CLKOUT drives 250 fF. Three reference periods; the figures are taken over the last
   two (16 output cycles); the first lets every latch and half_cell pass its first pulse.

Figures (f = 400 and 600):
  f{f}_i_ua, f{f}_td_ps, f{f}_reached   the bias current, the cell's td (the PH spacing) and 1 if
                                         td = 1/f was reached (0: the top current's td is used)
  f{f}_duty_min_pct, _max_pct           CLKOUT high time / period (50 % crossings), every cycle
  f{f}_width_offset_min_ps, _max_ps     CLKOUT high time minus td/2 (the combiner's width offset)
  f{f}_width_min_ps, _max_ps            CLKOUT high time; f{f}_width_err_max_pct: the largest
                                         |high time - td/2| as % of td
  f{f}_width{j}_ps                      mean high time of the pulses started by PHj
  f{f}_period_spread_ps                 max - min of the CLKOUT rising-edge intervals
  f{f}_rearm_margin_min_ns              least over every pulse_gen and cycle of: PHj's next rise
                                         (50 %) minus its re-arm, the later of the half_cell's
                                         release (HRSTB above 90 % of vdd) and its X node back
                                         within 2 mV of its rest value after the pulse (> 0 needed)
  f{f}_power_mw                         the combiner's own supply (bias_ideal and idac_copy on their own), mean
                                         over the last two reference periods
  f{f}_pulses                            CLKOUT pulses counted in the last two periods (16)
  f{f}_latency_ps                        PH1 rising to CLKOUT rising (50 %)
  duty_min_pct, duty_max_pct, rearm_margin_min_ns, power_max_mw   over both frequencies

Exits non-zero when a simulation fails or a figure cannot be measured; never prints a stand-in.
"""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import edges  # noqa: E402

FREQS_MHZ = [400, 600]
CAL_UA = [20, 25, 30, 35, 40, 50, 60, 75, 90, 110]   # cell td at these bias currents
TFD = 0.2e-9        # PH falls this long after 7 td (ring) or 12 td (branch): the resets' latency
SLEW = 10e-3 / 1e-12  # PH edges: 10 mV/ps
CLOAD = 250e-15
N_REF = 3           # reference periods simulated; the last two are measured


def run(deck):
    """ngspice -b, one thread; raise on a failed run."""
    log = deck.with_suffix(".log")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", str(deck)], stdout=fh, stderr=subprocess.STDOUT,
                           cwd=deck.parent, env=env)
    text = log.read_text(errors="replace")
    if p.returncode != 0 or "\nError" in text or "doAnalyses: TRAN:  Timestep too small" in text:
        raise RuntimeError(f"{deck.name}: ngspice failed (exit {p.returncode}); see {log}")
    return text


def cal_deck(rundir, header, netlist):
    lines = [
        "combiner bench, bias: dly_cell td in its rotor load against the bias current",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches/fixtures/bias_ideal.spice'}",
        ".param ib=40u",
        ".csparam vddc={vdd}",
        "Vdd VDD 0 {vdd}",
        "Xb VBN VBP VDD 0 bias_ideal i={ib}",
        "Vrst RST 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)",
        "Vrstb RSTB 0 PWL(0 0 1n 0 1.05n {vdd})",
        "Vin IN 0 PWL(0 0 2n 0 2.1n {vdd})",
        "* driver: a cell of the same kind with the same load, into the DUT through an inj_mux ring leg",
        "Xd IN DY RST RSTB VBN VDD 0 dly_cell",
        "Xdm DY 0 0 VDD A VDD 0 inj_mux",
        "Xds DY VDD 0 DS1 DS2 VDD 0 br_steer",
        "Xdsc DS1 DS1Y RST RSTB VBN VDD 0 dly_cell",
        "XdsD 0 DS2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15",
        "Xdt DY PHD 0 VDD VDD 0 tg m=6",
        "Cdw DY 0 7.5f",
        "Cdph PHD 0 22.5f",
        "* the cell whose td is taken, in a ring node's load",
        "Xdut A Y RST RSTB VBN VDD 0 dly_cell",
        "Xm Y 0 0 VDD L1 VDD 0 inj_mux",
        "Xl1 L1 L1Y RST RSTB VBN VDD 0 dly_cell",
        "Xs Y VDD 0 S1 S2 VDD 0 br_steer",
        "Xl2 S1 S1Y RST RSTB VBN VDD 0 dly_cell",
        "XsD 0 S2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15",
        "Xt Y PH 0 VDD VDD 0 tg m=6",
        "Cw Y 0 7.5f",
        "Cph PH 0 22.5f",
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        "let vh = 0.5*vddc",
        "foreach iu " + " ".join(str(i) for i in CAL_UA),
        "  let ibv = $iu*1e-6",
        "  alterparam ib = $&ibv",
        "  reset",
        "  tran 2p 12n",
        "  let td = -1",
        "  meas tran td trig v(A) val=$&vh rise=1 targ v(Y) val=$&vh rise=1",
        "  let tdp = td*1e12",
        '  echo "cal_i$iu = $&tdp"',
        "end",
        ".endc",
        ".end",
    ]
    path = rundir / "cal.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def bias_for(td_by_i, f_hz):
    """The current for td = 1/f by linear interpolation of 1/td in I; (I, td, reached)."""
    i = np.array(sorted(td_by_i))
    td = np.array([td_by_i[k] for k in i])
    if np.any(np.diff(td) >= 0):
        raise ValueError(f"cell td does not fall with the current: {dict(zip(i, td))}")
    target = 1.0 / f_hz
    if target > td[0]:
        raise ValueError(f"td = {target * 1e12:.0f} ps is slower than the cell at {i[0]} uA")
    if target < td[-1]:
        return float(i[-1]), float(td[-1]), 0
    g = 1.0 / td
    k = int(np.searchsorted(g, 1.0 / target))
    i0, i1, g0, g1 = i[k - 1], i[k], g[k - 1], g[k]
    iu = i0 + (1.0 / target - g0) * (i1 - i0) / (g1 - g0)
    return float(iu), target, 1


def comb_deck(rundir, header, netlist, f, iu, td, vdd):
    T = 8 * td
    tr = vdd / SLEW
    tstop = N_REF * T + 3 * td   # PH8 of the last period rises at N_REF * T; PH1 after it at + td
    lines = [
        f"combiner bench, {f} MHz: ideal PH1..PH8 at td = {td * 1e12:.2f} ps, bias {iu:.3f} uA",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches/fixtures/bias_ideal.spice'}",
        f".include {ROOT / 'spice/combiner.spice'}",
        "Vdd VDD 0 {vdd}",
        "Vdb VDDB 0 {vdd}",
        f"Xb VBN VBP VDDB 0 bias_ideal i={iu:.4f}u",
        "* the combiner's own bias VBNC: the idac's static copy of VBN (idac_copy, DR-27), on the",
        "* bias stand-in's supply, with the 300 um bias wire of the top level",
        "Xcopy VBN VBNC VDDB 0 idac_copy",
        "Cvbnc VBNC 0 45f",
    ]
    for j in range(1, 9):
        tf = (7 * td if j <= 6 else 12 * td) + TFD
        rise = j * td - tr / 2
        width = tf - j * td - tr
        lines.append(f"V{j} PH{j} 0 PULSE(0 {{vdd}} {rise:.6e} {tr:.6e} {tr:.6e} {width:.6e} {T:.6e})")
    saves = ["v(CLKOUT)"] + [f"v(PH{j})" for j in range(1, 9)]
    saves += [f"v(xc.HRB{j})" for j in range(1, 9)] + [f"v(xc.xh{j}.x)" for j in range(1, 9)]
    saves += ["i(Vdd)"]
    lines += [
        "Xc PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBNC VDD 0 CLKOUT combiner",
        f"Cload CLKOUT 0 {CLOAD:.3e}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "save " + " ".join(saves),
        f"tran 5p {tstop:.6e} 0 10p",
        f"wrdata comb{f}.dat " + " ".join(saves),
        ".endc",
        ".end",
    ]
    path = rundir / f"comb{f}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(rundir, f, td, vdd, out):
    d = {k.lower(): v for k, v in
         edges.load_wrdata(rundir / f"comb{f}.dat", repeated_time="keep_last").items()}
    t = d["time"]
    T = 8 * td
    ck = d["v(clkout)"]
    rise = edges.crossings(t, ck, vdd / 2, "rise")
    fall = edges.crossings(t, ck, vdd / 2, "fall")
    # the pulses of the PH rises of periods 2 and 3 (T + j td, j = 1..16), found by the latency
    # from PH1's rise at T + td to the next CLKOUT rise
    lat = rise[rise > T + td]
    if lat.size == 0:
        raise ValueError(f"{f} MHz: no CLKOUT rise after PH1 of period 2")
    lat = lat[0] - (T + td)
    if not 0 < lat < td:
        raise ValueError(f"{f} MHz: CLKOUT rises {lat * 1e12:.0f} ps after PH1, over td")
    t0 = T + 0.5 * td + lat
    t1 = t0 + (N_REF - 1) * T
    r = rise[(rise > t0) & (rise < t1)]
    if r.size != 16:
        raise ValueError(f"{f} MHz: {r.size} CLKOUT rising edges in the last two periods, 16 expected")
    hi = []
    for tr_ in r:
        nf = fall[fall > tr_]
        if nf.size == 0:
            raise ValueError(f"{f} MHz: no CLKOUT fall after {tr_:.4e}")
        hi.append(nf[0] - tr_)
    hi = np.array(hi)
    nxt = rise[rise > r[-1]]
    if nxt.size == 0:
        raise ValueError(f"{f} MHz: no CLKOUT rise after the window")
    per = np.diff(np.append(r, nxt[0]))
    duty = 100 * hi / per
    # which PH started each pulse: the PH rise one latency before it
    ph_rise = {j: edges.crossings(t, d[f"v(ph{j})"], vdd / 2, "rise") for j in range(1, 9)}
    width_j = {}
    for j in range(1, 9):
        w = [h for tr_, h in zip(r, hi)
             if np.any(np.abs(tr_ - lat - ph_rise[j]) < 0.5 * td)]
        if len(w) != 2:
            raise ValueError(f"{f} MHz: {len(w)} pulses found for PH{j}, 2 expected")
        width_j[j] = float(np.mean(w))
    # re-arm: after each pulse (period 2), the later of HRSTB rising through 90 % vdd and X back
    # within 2 mV of its rest value (its value just before PHj's next rise), against PHj's next rise
    margins = []
    for j in range(1, 9):
        hrb = d[f"v(xc.hrb{j})"]
        x = d[f"v(xc.xh{j}.x)"]
        for n in (1, 2):            # PHj's rises in periods 2 and 3; its pulse in the period before
            h = 0.5 * td
            t_next = ph_rise[j][(ph_rise[j] > n * T + h) & (ph_rise[j] < (n + 1) * T + h)]
            t_prev = ph_rise[j][(ph_rise[j] > (n - 1) * T + h) & (ph_rise[j] < n * T + h)]
            if t_next.size != 1 or t_prev.size != 1:
                raise ValueError(f"{f} MHz: PH{j} rises not found around period {n + 1}")
            tn, tp = t_next[0], t_prev[0]
            rel = edges.crossings(t, hrb, 0.9 * vdd, "rise")
            rel = rel[(rel > tp) & (rel < tn)]
            if rel.size == 0:
                raise ValueError(f"{f} MHz: half_cell {j} not released before PH{j} rises again")
            k = int(np.searchsorted(t, tn - 5e-12))
            x_rest = x[k]
            xr = edges.crossings(t, x, x_rest - 2e-3, "rise", required=False)
            xr = xr[(xr > tp) & (xr < tn)]
            if xr.size == 0:
                raise ValueError(f"{f} MHz: X of half_cell {j} not back within 2 mV before PH{j}")
            margins.append(tn - max(rel[-1], xr[-1]))
    # power: the combiner's own supply over the last two periods
    p = edges.mean_power(t, -d["i(vdd)"], vdd, T + 0.5 * td, N_REF * T + 0.5 * td)
    out[f"f{f}_duty_min_pct"] = float(duty.min())
    out[f"f{f}_duty_max_pct"] = float(duty.max())
    out[f"f{f}_width_min_ps"] = float(hi.min() * 1e12)
    out[f"f{f}_width_max_ps"] = float(hi.max() * 1e12)
    out[f"f{f}_width_offset_min_ps"] = float((hi.min() - td / 2) * 1e12)
    out[f"f{f}_width_offset_max_ps"] = float((hi.max() - td / 2) * 1e12)
    out[f"f{f}_width_err_max_pct"] = float(np.max(np.abs(hi - td / 2)) / td * 100)
    for j in range(1, 9):
        out[f"f{f}_width{j}_ps"] = width_j[j] * 1e12
    out[f"f{f}_period_spread_ps"] = float((per.max() - per.min()) * 1e12)
    out[f"f{f}_rearm_margin_min_ns"] = float(min(margins) * 1e9)
    out[f"f{f}_power_mw"] = float(p * 1e3)
    out[f"f{f}_pulses"] = int(r.size)
    out[f"f{f}_latency_ps"] = float(lat * 1e12)


def main():
    env = os.environ
    try:
        rundir = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as e:
        sys.exit(f"combiner.py: {e.args[0]} is not set (run it through signoff)")
    start = time.time()
    text = run(cal_deck(rundir, header, netlist))
    td_by_i = {}
    for line in text.splitlines():
        if line.startswith("cal_i") and "=" in line:
            k, v = line.split("=")
            td_by_i[int(k.strip()[5:])] = float(v) * 1e-12
    if len(td_by_i) != len(CAL_UA) or min(td_by_i.values()) <= 0:
        sys.exit(f"combiner.py: cell td not measured at every current: {td_by_i}")
    out = {}
    for f in FREQS_MHZ:
        iu, td, reached = bias_for(td_by_i, f * 1e6)
        out[f"f{f}_i_ua"] = iu
        out[f"f{f}_td_ps"] = td * 1e12
        out[f"f{f}_reached"] = reached
        run(comb_deck(rundir, header, netlist, f, iu, td, vdd))
        measure(rundir, f, td, vdd, out)
    out["duty_min_pct"] = min(out[f"f{f}_duty_min_pct"] for f in FREQS_MHZ)
    out["duty_max_pct"] = max(out[f"f{f}_duty_max_pct"] for f in FREQS_MHZ)
    out["rearm_margin_min_ns"] = min(out[f"f{f}_rearm_margin_min_ns"] for f in FREQS_MHZ)
    out["power_max_mw"] = max(out[f"f{f}_power_mw"] for f in FREQS_MHZ)
    for i in CAL_UA:
        print(f"cal_td_i{i}_ps = {td_by_i[i] * 1e12:.2f}")
    for k, v in out.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"combiner.py: ngspice {time.time() - start:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
