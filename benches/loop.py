#!/usr/bin/env python3
"""The whole-loop bench: the analog core (spice/mdll_top.spice) with the logic (rtl/mdll_ctrl.sv)
co-simulated in ngspice's d_cosim, from reset, scrambling on, for a fixed number of reference cycles.
Two parts a corner, each a run of its own (ngspice keeps a run's options through `resume`, so the
settings cannot change between a lock and its window; architecture section 5, DR-18, DR-38).

The lock part (SIGNOFF_PART = 1): the band search from the start-band register, at the acquisition
settings (xtrtol 7, reltol 2e-3, steps bounded at 100 ps), stopped LOCK_HOLD cycles after the lock
flag rises. It judges only the lock:
  locked        1 when the lock flag rises and stays high for LOCK_HOLD cycles, each with one PH1
                and one PH9
  lock_cycles   reference cycles from reset release to the lock flag
  band, integ_at_lock   the codes at the lock flag (the window part's preload is a named lock-part
                run's codes, written in signoff/mdll.toml)
  slips         REF edges that inj_latch held in the run
  start_band    the start-band register the bench wrote (the search starts there)

Which run is the default (no part) is `--default`: `window` (the window part below; signoff's CI
runs it at every corner) or `search` (the band search run to its 32-cycle window at the
acquisition settings, with the window part's figures and no preload; docs/bringup.md).

The window part (the default with --default window): from the preload at this corner's lock codes
(`--preload`), written in the start-up cycles, the logic waits the bias and tracks from gear 4 to
the lock flag; the 32 locked cycles after it are the window. The whole run is at the accurate
settings (xtrtol 1, reltol 1e-3, steps bounded at 50 ps) or, with `--window-settings` for the
corner, at the acquisition settings (window_accurate says which). It prints:
  locked        1 when the lock flag rises and stays high through the window (every window cycle
                with one PH1 and one PH9)
  lock_cycles, band, integ_at_lock, preload_band, preload_integ, start_band   as above
  spe_ps        |mean of t(PH1 of cycle n+1) - t(PH9 of cycle n)| over the window (detector inputs)
  spe_se_ps     its standard error: the scatter of the window's errors over sqrt(window)
  err_rms_ps    the window's scatter of t(PH1 of n+1) - t(PH9 of n), ps rms (the loop's own scatter)
  window_cycles the reference cycles in the window (32: architecture section 5)
  duty_min_pct, duty_max_pct   least and largest high time / period of any CLKOUT cycle in the
                window, at 250 fF
  power_mw      mean supply power of the analog core over the window, the combiner's included
  slips, window_slips   REF edges that inj_latch held (SLIP read by the logic at the next REF edge),
                in the whole run and in the window (a line on time holds none)
  reset_margin_latch_min_ns   least time in the window from RST_RING rising (where the latch stops
                holding a REF edge) to the next REF rising (architecture section 2, DR-22)
  integ_window_mean   the integrator 1 ns after each window edge, averaged (the core's lock code)
  window_accurate 1 at the accurate settings, 0 at the acquisition settings
  the output's fixed pattern by position over the window's 32 cycles (DR-44; model/edges.py
                fixed_pattern defines each; window_pattern below finds the edges):
                ph_interval_err_ps_1 .. _8 and ph_interval_spread_ps_1 .. _8 (the mean over the
                cycles of (PH(j+1) - PHj) - (PH9 - PH1) / 8 and its max - min), ph_interval_err_max_ps
                and _pct (the largest |mean|, in % of td: the architecture's 0.1 %, DR-3),
                ph_pattern_ps_1 .. _8 and ph_pattern_rms_ps (PHj's offset from its cycle's even
                grid), clkout_pattern_ps_1 .. _8, clkout_pattern_rms_ps (CLKOUT's rises, the
                combiner's replay under --comb load), ph_pattern_spur_dbc and clkout_pattern_spur_dbc
                (and _k: the spur that the pattern alone makes, worst of f_out +- k f_ref, k = 1..7,
                model/loop.py spurs() on the strictly periodic train), pattern_cycles, pattern_td_ns
With `--settle-cycles` for the corner the run goes on: the REF edge after the window's last one
(STEP_AFTER + 1 edges after the lock flag's) comes 500 ps late and REF's period stays 500 ps longer
(architecture section 4; the specification's settle_agreement), up to that many cycles:
  step_cycle    the REF cycle (from reset release) that is the first longer one
  settle_cycles the cycles from the step until the 8-cycle mean of PH9 (cycle n) - PH1 (n+1)
                stays within +-50 ps (a window with a cycle that lacks either edge is not
                settled), counted as the model counts it (model/loop.py settle_cycles)
  settle_model_cycles, settle_model_lock_cycles   the model from the same preload, start band
                and step, over as many cycles, on its own fit at this corner (model/fit.py, in
                the run's folder model/), without device noise, as the transient; its line's td
                scaled (settle_model_scale) so that it holds lock at the core's own code, the
                window's band and mean integrator (integ_window_mean; model/loop.py scale_to)
  settle_err_pct  |settle_model_cycles - settle_cycles| / settle_cycles
  slips_after_step  REF edges held by inj_latch from the step on
Figures that need lock are printed only when the loop locked: a missing figure is never a zero.

The combiner (`--comb`): `whole` simulates spice/combiner.spice inside the core. `load` (signoff's
runs) puts in its place on each of PH1..PH8 the combiner's input load (the leaf comb_load: the
gates that PH and VBNC drive in one half_cell and one pulse_gen) and takes CLKOUT out: CLKOUT is not
in the loop, and the combiner's back-action on the line is its PH load and its pull on VBNC's copy.
The window part then runs the combiner alone (replay.sp: the block, idac_copy and the VBNC wire as
in the core, on a supply of its own) on the core's own PH1..PH8 and VBN as the core's run recorded
them over the window and the two cycles before it (an XSPICE filesource, linear between the run's
points), at the same settings: the duty is that run's CLKOUT at 250 fF, and power_mw adds its
combiner supply to the core's. The comparison of the two at tt is in docs/bringup.md.

Under signoff this runs once per corner and part, with SIGNOFF_HEADER (models, temperature, seed),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (its run folder), SIGNOFF_VDD and SIGNOFF_IBIAS_UA.
The SPICE blocks above the leaves come from spice/. `--beh rotor,matrix,...` swaps blocks for their
behavioural views (spice/beh/) for bring-up; the signoff bench uses none.

The band search starts at the logic's start-band register, which the bench writes in the
start-up cycles after reset (architecture, section 5: the full search from band 15 where CI's time
allows, two bands above the predicted band elsewhere, DR-26). `--start-band` takes one band for every
corner or a list `corner=band,...` read with SIGNOFF_CORNER (a corner not listed starts at 15).
`--preload corner=BAND:INTEG,...` (or one `BAND:INTEG` for every corner; INTEG decimal or 0x hex)
writes the logic's preload in the two start-up cycles (the integrator at the first edge after reset
release, the band, which arms it, at the second; the start band then at the third, for any later
search): the start loads those codes, waits the bias and tracks from gear 4 (the host's fast start
from stored codes, architecture section 4).
"""
import argparse
import json
import os
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import edges  # noqa: E402

BLOCKS = ["idac", "inj_latch", "rotor", "matrix", "retimer", "bbpd", "combiner"]
WINDOW = 32          # locked cycles measured (architecture, section 5: 32 where CI's time needs it)
T_REF = 16e-9        # 62.5 MHz
RESET_CYCLES = 2     # rst_n low for the first two reference cycles
SAT_STOP = 32        # cycles tracking with the integrator at a rail after which the run stops
STEP = 500e-12       # the settling test's step of REF's period (specification, settle_agreement)
LOCK_HOLD = 8        # the lock part: cycles of the lock flag after which it stops (locked = 1)
LOCK_CAP_WINDOW = 120  # the window part: cycles from reset release by which the lock flag must rise
                     # (from CI's preloads it rose at cycle 89 at tt and ss_hot and 57 at
                     # ff_cold: runs build/lead/acq, acc, ffA)
STEP_AFTER = WINDOW + 2  # the window part: cycles after the lock flag's REF edge at the old period;
                     # the window's last edge is the 34th, and the 35th comes STEP late
LOCK_CAP_SETTLE_MODEL = 600  # the model's lock cap from the same preload (on its line scaled to
                     # the core's lock code it locked at cycle 57 at tt and ss_hot, build/lead/acq)
# The d_cosim vectors, most significant bit first (rtl/mdll_cosim.sv's header).
COSIM_IN = (["wd%d" % i for i in range(11, -1, -1)] + ["ad%d" % i for i in range(2, -1, -1)]
            + ["we", "slip", "early", "rstn", "ref"])
COSIM_OUT = (["rdata%d" % i for i in range(11, -1, -1)] + ["state%d" % i for i in range(2, -1, -1)]
             + ["pdn"] + ["integ%d" % i for i in range(11, -1, -1)]
             + ["lol", "lock", "clr"] + ["sel_nxt%d" % i for i in range(9, -1, -1)] + ["filt"]
             + ["fine%d" % i for i in range(3, -1, -1)] + ["band%d" % i for i in range(14, -1, -1)])
S_TRACK = 3          # the logic's state code for tracking (after the band search)
A_START = 1          # the start-band register's address
A_BAND = 3           # a write: the preload band, and arms the preload
A_INTEG = 5          # a write: the preload integrator


def deck(args, header, netlist, vdd, ibias_ua, cosim):
    """The ngspice deck: models and leaf cells from signoff, blocks from spice/, the top, the logic."""
    beh = set(args.beh)
    top = open(os.path.join(ROOT, "spice", "mdll_top.spice")).read()
    for b in beh:
        top = top.replace(" %s\n" % b, " %s_beh\n" % b)
    comb_line = "Xcmb PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBNC VDD VSS CLKOUT combiner\n"
    if args.comb == "load":
        # the combiner's input load on each PH net (leaf comb_load) in its place; CLKOUT is left
        # to the deck's own load
        if comb_line not in top:
            sys.exit("loop: spice/mdll_top.spice has no line %r" % comb_line.strip())
        top = top.replace(comb_line, "".join("Xcld%d PH%d VBNC VDD VSS comb_load\n" % (j, j)
                                             for j in range(1, 9)))
    inc = [".include %s" % header, ".include %s" % netlist]
    for b in ["idac", "retimer", "rotor", "matrix", "combiner"]:
        path = os.path.join(ROOT, "spice", b + ".spice")
        if b not in beh and os.path.exists(path):
            inc.append(".include %s" % path)
    if beh:
        for f in ["cells_beh", "idac_beh", "logic_beh", "rotor_beh", "matrix_beh"]:
            inc.append(".include %s" % os.path.join(ROOT, "spice", "beh", f + ".spice"))
    open("mdll_top_run.spice", "w").write(top)
    band = ["BAND%d" % i for i in range(15)]
    fine = ["FINE%d" % i for i in range(4)]
    sel = ["SEL_NXT%d" % i for i in range(10)]
    n = args.cycles
    tstop = (n + 0.5) * T_REF
    hold = WINDOW if args.search else LOCK_HOLD
    # The digital outputs that the analog core reads go through dac bridges with 50 ps edges; the
    # rest (lock, integrator, state, register readback) are brought out the same way so that wrdata
    # can record them.
    dac_nodes = " ".join("d_%s" % s for s in COSIM_OUT)
    ana_nodes = " ".join("CLR_D" if s == "clr" else
                         s.upper() if s.startswith(("band", "fine", "sel_nxt", "filt", "pdn")) else "a_%s" % s
                         for s in COSIM_OUT)
    # The register port: writes at REF edges after reset release, inside the start-up clear (the
    # search starts at the third edge): we, address and data held from 4 ns before the edge to
    # 4 ns after it; every other input bit of the port is 0. Without a preload, the start band at
    # the second edge; with one, the preload integrator at the first, its band (which arms it) at
    # the second, and the start band at the third (the start takes the preload; the start band
    # is for a later search).
    if args.preload is None:
        writes = [(2, A_START, args.start_band)]
    else:
        writes = [(1, A_INTEG, args.preload[1]), (2, A_BAND, args.preload[0]),
                  (3, A_START, args.start_band)]
    high = {b: [] for b in ["we"] + ["ad%d" % i for i in range(3)] + ["wd%d" % i for i in range(12)]}
    for edge, a, d in writes:
        t_wr = (RESET_CYCLES + edge - 0.5) * T_REF
        high["we"].append(t_wr)
        for i in range(3):
            if (a >> i) & 1:
                high["ad%d" % i].append(t_wr)
        for i in range(12):
            if (d >> i) & 1:
                high["wd%d" % i].append(t_wr)

    def wr_pwl(times):
        pts = ["0 0"] + ["%g 0 %g {vdd} %g {vdd} %g 0" % (t - 4e-9, t - 3.95e-9, t + 4e-9, t + 4.05e-9)
                         for t in times]
        return "pwl(%s)" % " ".join(pts)
    port = ["V%s %s_A 0 %s" % (b, b.upper(), wr_pwl(ts) if ts else "0") for b, ts in sorted(high.items())]
    # the vectors that loop.txt holds (wrdata), also the ones the run keeps (save)
    replay = (" " + " ".join("v(x1.PH%d)" % j for j in range(2, 9)) + " v(x1.VBN)") if (args.window or args.search) else ""
    written = ("v(REF) v(x1.PH1) v(x1.PH9) v(CLKOUT) v(a_lock) v(EARLY) v(SLIP) v(x1.RST_RING) i(Vdd)" + replay + " "
               + " ".join("v(a_integ%d)" % i for i in range(12)) + " "
               + " ".join("v(a_state%d)" % i for i in range(3)) + " "
               + " ".join("v(band%d)" % i for i in range(15)))
    lines = ["* loop: the whole MDLL loop from reset, logic in d_cosim (benches/loop.py)"] + inc + [
        ".include mdll_top_run.spice",
        ".param vdd=%s" % vdd if vdd else "",
        "Vdd VDDA 0 {vdd}",
        "Ib VDDA IBIAS {ibias_ua*1u}",
        "Vref REF 0 pulse(0 {vdd} %g 50p 50p %g %g)" % (T_REF / 2, T_REF / 2 - 50e-12, T_REF),
        # rst_n starts high for 1 ns: the co-simulated flip-flops reset on its falling edge.
        "Vrst RSTN_A 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 %g 0 %g {vdd})" % (RESET_CYCLES * T_REF + 2e-9, RESET_CYCLES * T_REF + 2.05e-9),
        ] + port + [
        "Cload CLKOUT 0 250f",
        "X1 REF IBIAS %s %s FILT PDN %s CLR CLKOUT EARLY SLIP VDDA 0 mdll_top" % (" ".join(band), " ".join(fine), " ".join(sel)),
        ".model lg_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model lg_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=50p t_fall=50p)",
        "Ain [%s] [%s] lg_adc" % (" ".join(b.upper() + "_A" if b not in ("slip", "early", "ref") else b.upper()
                                           for b in COSIM_IN), " ".join("d_" + b for b in COSIM_IN)),
        "Actl [%s] [%s] lg_ctl" % (" ".join("d_" + b for b in COSIM_IN), dac_nodes),
        ".model lg_ctl d_cosim simulation=\"%s\" delay=100p" % cosim,
        "Aout [%s] [%s] lg_dac" % (dac_nodes, ana_nodes),
        # CLR starts high, as the logic's reset leaves it (clr_q is 1 in reset): the co-simulated
        # flip-flops take their reset only at rst_n's falling edge (1 ns), so at the DC start their
        # outputs are not yet the reset's, and at ff_cold that start (CLR low, every latch of the
        # detector and inj_latch free) failed every homotopy and, with the detector's outputs
        # changing between solutions, repeated the operating point for over an hour (CI c669f07;
        # runs build/lead/prof/loop_ff and loop_ff2). From 2 ns CLR is the logic's own.
        "BCLR CLR 0 V = max(v(CLR_D), time < 2n ? {vdd} : 0)",
        # Tracking (after the band search; the search itself holds the integrator at 0), an
        # integrator that sits at a rail for SAT_STOP cycles in a row has no band left to hop to and
        # cannot lock: cnt counts those cycles (1 V a cycle, cleared at once when the integrator
        # leaves the rail or the logic leaves tracking) and the run stops there (locked = 0).
        "Bsat sat 0 V = (%s) ? ((%s) > %d ? 1 : ((%s) < 0.5 ? 1 : 0)) : 0" % (
            " && ".join("v(a_state%d) %s {vdd/2}" % (i, ">" if (S_TRACK >> i) & 1 else "<") for i in range(3)),
            " + ".join("(v(a_integ%d) > {vdd/2})" % i for i in range(12)), 11,
            " + ".join("(v(a_integ%d) > {vdd/2})" % i for i in range(12))),
        "Ccnt cnt 0 1p",
        "Rcnt cnt 0 1e12",
        ".ic v(cnt)=0",
        # DR-9: the run starts from an operating point with the pre-bank register and both select
        # banks at zero (no injection cell, no branch); only reset (clr) can bring the ring up.
        "" if "retimer" in beh else ".ic " + " ".join("v(x1.xret.PQ%d)=0 v(x1.A%d)=0 v(x1.BB%d)=0" % (i, i, i)
                                                     for i in range(10)),
        "Bcnt 0 cnt I = v(sat) > 0.5 ? 1p/%g : -v(cnt)*1m" % T_REF,
        # held counts the cycles since the lock flag rose (cleared if it falls); the run stops once
        # the measured window and two more cycles are in.
        "Cheld held 0 1p",
        "Rheld held 0 1e12",
        ".ic v(held)=0",
        "Bheld 0 held I = v(a_lock) > {vdd/2} ? 1p/%g : -v(held)*1m" % T_REF,
        # XSPICE devices make ngspice cut trtol to 1 (7x tighter truncation error, 2.5x the run
        # time); xtrtol=7 restores the analog default for the transistor loop. The behavioural
        # views' steep B-source edges stopped a run at 7 ("timestep too small"), so they keep 1.
        # Steps are bounded at 100 ps.
        # reltol 2e-3 (twice the default) took a further 31 % off (runs opt_d against opt_e,
        # under build/lead): the run must fit CI's time at three corners. No device bypass: with bypass=1 the
        # DC start at ff_cold was not physical (every node near 0.8 V, VBN at 1.69 V, 0.8 A from the
        # supply), and the ring lost its PH7 from it (the cycle bench's runs, folder
        # build/h_cycle/runs/t_c and op).
        # rshunt 1e12 (1.8 pA a node at most) as the cycle and line decks: the third build's
        # dly_cell stopped a line deck on "timestep too small" without it (run build/lead/ts).
        # The window part runs at the accurate settings (DR-18, DR-38): trtol 1, reltol 1e-3 and
        # steps bounded at 50 ps, from its start, since ngspice keeps the options through resume.
        ".options method=trap klu xtrtol=%d reltol=%s rshunt=1e12" % (
            1 if (beh or args.accurate) else 7, "1e-3" if args.accurate else "2e-3"),
        # The combiner's output latch starts reset (CLKOUT low): its DC start otherwise falls back
        # to a slow homotopy (about 100 s against 31 s, run build/h_comb/runs/L_ic).
        "" if ("combiner" in beh or args.comb == "load") else ".ic v(x1.xcmb.xbuf.Q)={vdd}",
        ".control",
        "set num_threads=1",
        "stop when v(cnt) > %d" % SAT_STOP,
        ] + ([
        # The lock part: LOCK_HOLD cycles of the lock flag (with --default search, the window's
        # WINDOW) and it stops; a flag that has not risen (or has fallen) so late that they cannot
        # fit stops it too (locked = 0).
        "stop when v(held) > %d" % (hold + 3),
        "stop when time > %g when v(held) < 0.5" % (tstop - (hold + 3) * T_REF),
        ] if not args.window else [
        # The window part without the step: the window and one more cycle, then it stops; no lock
        # flag by LOCK_CAP_WINDOW cycles from reset release stops it (locked = 0).
        "stop when v(held) > %d" % (WINDOW + 3),
        "stop when time > %g when v(held) < 0.5" % ((RESET_CYCLES + LOCK_CAP_WINDOW + 0.5) * T_REF),
        ] if not args.settle else [
        # The window part with the step: 0.6 cycle after the window's last REF edge (STEP_AFTER
        # cycles after the lock flag rose: REF low, its next rising edge about 0.4 cycle away) the
        # run stops; that edge comes STEP late and REF's period is STEP longer from it on (the
        # pulse restarted with its first edge there and the longer period), the stops are deleted
        # and the run resumes to its end.
        "stop when v(held) > %g" % (STEP_AFTER + 0.6),
        "stop when time > %g when v(held) < 0.5" % ((RESET_CYCLES + LOCK_CAP_WINDOW + 0.5) * T_REF),
        ]) + [
        # Only what wrdata writes and the stop conditions read is kept: with every node kept a run
        # held 3.23 GB (ff_cold), with this 2.48 GB (tt), and CI runs eight at once in 23 GB.
        "save %s v(cnt) v(held) v(sat)" % written,
        "tran %s %g" % ("50p" if args.accurate else "100p", tstop),
        ] + ([] if not args.settle else [
        "let held_at = v(held)[length(v(held)) - 1]",
        "if held_at > %g" % (STEP_AFTER + 0.55),
        "let t_stop = time[length(time) - 1]",
        "let t_next = ceil((t_stop - %g) / %g) * %g + %g" % (T_REF / 2, T_REF, T_REF, T_REF / 2),
        "let pw = %g" % ((T_REF + STEP) / 2 - 50e-12),
        "let t_late = t_next + %g" % STEP,
        "alter @vref[pulse] = [ 0 %g $&t_late 50p 50p $&pw %g ]" % (args.vdd, T_REF + STEP),
        "delete 1 2 3",
        "resume",
        "end",
        ]) + [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt " + written,
        ".endc",
        ".end",
    ]
    return "\n".join(l for l in lines if l) + "\n"


def for_corner(spec, corner, default, name):
    """The text of an option for this corner: `VALUE` for every corner, or `corner=VALUE,...`
    (`default` for a corner not listed; None as default means none)."""
    try:
        if "=" not in spec:
            return spec
        return dict(p.split("=") for p in spec.split(",") if p).get(corner, default)
    except ValueError:
        sys.exit("loop: cannot read --%s %r" % (name, spec))


def per_corner(spec, corner, default, name):
    """`N`, or `corner=N,...` read for this corner (the default for a corner not listed)."""
    try:
        return int(for_corner(spec, corner, default, name))
    except ValueError:
        sys.exit("loop: cannot read --%s %r" % (name, spec))


def start_band(spec, corner, header=None, netlist=None, vdd=None):
    """The start band from --start-band: `N`, `model`, or `corner=N|model,...` (15 for a corner not
    listed). `model`: two above the band where the search stops by the model's td table at this
    corner (model/fit.py predict_band, DR-26), at most 15."""
    val = for_corner(spec, corner, "15", "start-band")
    if val == "model":
        from model import fit as fit_mod
        pred = fit_mod.predict_band(header, netlist, os.path.join(os.getcwd(), "predict"), vdd, 1 / T_REF)
        print("predicted_band = %d" % pred)
        return min(15, pred + 2)
    band = per_corner(val, corner, "15", "start-band")
    if not 0 <= band <= 15:
        sys.exit("loop: start band %d is not 0..15" % band)
    return band


def preload(spec, corner):
    """The preload from --preload: `BAND:INTEG` or `corner=BAND:INTEG,...` (None for a corner not
    listed, or without the option): (band, integ)."""
    val = for_corner(spec, corner, None, "preload") if spec else None
    if val is None:
        return None
    try:
        band, integ = (int(x, 0) for x in val.split(":"))
    except ValueError:
        sys.exit("loop: cannot read --preload %r" % spec)
    if not (0 <= band <= 15 and 0 <= integ <= 4095):
        sys.exit("loop: preload band %d / integrator %d is not 0..15 / 0..4095" % (band, integ))
    return band, integ


def code_at(d, prefix, nbits, idx, vdd):
    return sum((1 << b) for b in range(nbits) if d["v(a_%s%d)" % (prefix, b)][idx] > vdd / 2)


def measure(d, vdd, window=WINDOW):
    """The lock and its window of `window` locked cycles: the figures the docstring lists (the lock
    part reads only the lock's). Returns (figures, REF edges after reset release, window (t0, t1)
    or None)."""
    t = d["time"]
    ref = edges.rising_edges(t, d["v(ref)"], vdd)
    lock_v = d["v(a_lock)"]
    rst_release = RESET_CYCLES * T_REF + 2e-9
    lock_on = edges.crossings(t, lock_v, vdd / 2, "rise", required=False)
    out = {}
    # cycle index of each REF edge after reset release
    ref_run = ref[ref > rst_release]
    # SLIP as the logic reads it: its level just before each REF edge (the flag of the edge before)
    slip_at = np.interp(ref_run - 20e-12, t, d["v(slip)"]) > vdd / 2
    out["slips"] = int(slip_at.sum())
    if len(lock_on) == 0:
        out["locked"] = 0
        return out, ref_run, None
    t_lock = lock_on[0]
    out["lock_cycles"] = int((ref_run < t_lock).sum())
    # the codes 1 ns after the flag's crossing: the logic's outputs of that REF edge have all settled
    out["band"] = int(sum(np.interp(t_lock + 1e-9, t, d["v(band%d)" % i]) > vdd / 2 for i in range(15)))
    out["integ_at_lock"] = int(sum((1 << b) for b in range(12)
                                   if np.interp(t_lock + 1e-9, t, d["v(a_integ%d)" % b]) > vdd / 2))
    win = ref_run[ref_run >= t_lock][: window + 2]
    lock_off = edges.crossings(t, lock_v, vdd / 2, "fall", required=False)
    held = len(win) == window + 2 and not any((lock_off > t_lock) & (lock_off < win[-1]))
    ph1 = edges.rising_edges(t, d["v(x1.ph1)"], vdd)
    ph9 = edges.rising_edges(t, d["v(x1.ph9)"], vdd)
    if held:
        # A locked clock drops no cycle: every window cycle has one PH1 and one PH9 (PH9 of
        # cycle n falls in window n+1). A cycle without them (a lost or cleared injection) means
        # the loop did not hold lock, whatever the flag says.
        miss = sum(1 for n in range(len(win) - 1)
                   if ((ph1 >= win[n]) & (ph1 < win[n + 1])).sum() != 1
                   or ((ph9 >= win[n]) & (ph9 < win[n + 1])).sum() != 1)
        out["window_missing_cycles"] = miss
        held = miss == 0
    out["locked"] = 1 if held else 0
    if not held:
        return out, ref_run, None
    t0, t1 = win[0], win[-1]
    in_win = (ref_run > t0) & (ref_run <= t1)
    out["window_slips"] = int(slip_at[in_win].sum())
    rr = edges.rising_edges(t, d["v(x1.rst_ring)"], vdd)
    margins = [(r - rr[rr < r][-1]) * 1e9 for r in win[1:] if (rr < r).any()]
    if len(margins) != len(win) - 1:
        raise SystemExit("loop: a window cycle has no RST_RING edge before its REF edge")
    out["reset_margin_latch_min_ns"] = min(margins)
    err = edges.phase_errors(win, ph1, ph9)
    out["spe_ps"] = abs(err.mean()) * 1e12
    out["err_rms_ps"] = err.std() * 1e12
    out["spe_se_ps"] = err.std() / np.sqrt(len(err)) * 1e12
    # the integrator 1 ns after each window edge, averaged: the code at which the core holds lock
    out["integ_window_mean"] = float(np.mean([
        sum((1 << b) for b in range(12) if np.interp(r + 1e-9, t, d["v(a_integ%d)" % b]) > vdd / 2)
        for r in win[:-1]]))
    out["power_core_mw"] = edges.mean_power(t, -d["i(vdd)"], vdd, t0, t1) * 1e3
    out["window_cycles"] = len(win) - 2
    return out, ref_run, (t0, t1)


def clkout_duty(t, v, vdd, t0, t1):
    m = (t >= t0) & (t <= t1)
    duty = edges.duty_cycles(t[m], v[m], vdd)
    return duty.min(), duty.max()


def replay_combiner(d, vdd, t0, t1, header, netlist, accurate=True):
    """The combiner alone on the core's own PH1..PH8 and VBN over [t0 - 2 T_REF, t1 + T_REF/2]
    (module docstring): its CLKOUT's duty over [t0, t1] and its own supply's mean power there (W)."""
    t = d["time"]
    ta, tb = t0 - 2 * T_REF, t1 + T_REF / 2
    m = (t >= ta) & (t <= tb)
    ta = t[m][0]                        # the file's time starts at a point of the run
    cols = [d["v(x1.ph%d)" % j][m] for j in range(1, 9)] + [d["v(x1.vbn)"][m]]
    np.savetxt("replay.txt", np.column_stack([t[m] - ta] + cols), fmt="%.9e")
    n = len(cols)
    span = tb - ta
    lines = [
        "* loop: the combiner on the core's recorded PH1..PH8 and VBN (benches/loop.py, window part)",
        ".include %s" % header, ".include %s" % netlist,
        ".include %s" % os.path.join(ROOT, "spice", "combiner.spice"),
        "Vdd VDDA 0 {vdd}",
        "Vdc VDDC 0 {vdd}",
        ".model rec filesource (file=\"replay.txt\" amploffset=[%s] amplscale=[%s] timeoffset=0"
        " timescale=1 timerelative=false amplstep=false)" % (" ".join(["0"] * n), " ".join(["1"] * n)),
        "Arec %%vd([%s]) rec" % " ".join("%s 0" % p for p in
                                        ["PH%d" % j for j in range(1, 9)] + ["VBN"]),
        # the combiner's bias as in spice/mdll_top.spice: idac_copy from VBN (on the core's
        # supply, which the window part's power already holds), the VBNC wire
        "Xcopy VBN VBNC VDDA 0 idac_copy",
        "Cvbnc VBNC 0 45f",
        "Xcmb PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 VBNC VDDC 0 CLKOUT combiner",
        "Cload CLKOUT 0 250f",
        ".ic v(xcmb.xbuf.Q)={vdd}",
        # the window part's settings (the filesource, an XSPICE device, sets trtol 1 unless xtrtol)
        ".options method=trap klu xtrtol=%d reltol=%s rshunt=1e12" % ((1, "1e-3") if accurate else (7, "2e-3")),
        ".control",
        "set num_threads=1",
        "save v(CLKOUT) i(Vdc)",
        "tran %s %g" % ("50p" if accurate else "100p", span),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata replay_out.txt v(CLKOUT) i(Vdc)",
        ".endc",
        ".end",
    ]
    open("replay.sp", "w").write("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", "replay.sp"], stdout=open("replay.log", "w"), stderr=subprocess.STDOUT)
    if r.returncode != 0 or not os.path.exists("replay_out.txt"):
        raise SystemExit("loop: the combiner's replay failed (see replay.log)")
    q = {k.lower(): v for k, v in edges.load_wrdata("replay_out.txt", repeated_time="keep_last").items()}
    if q["time"][-1] < span - T_REF:
        raise SystemExit("loop: the combiner's replay stopped at %g s of %g" % (q["time"][-1], span))
    dmin, dmax = clkout_duty(q["time"], q["v(clkout)"], vdd, t0 - ta, t1 - ta)
    p = edges.mean_power(q["time"], -q["i(vdc)"], vdd, t0 - ta, t1 - ta)
    rises = edges.crossings(q["time"], q["v(clkout)"], vdd / 2, "rise", required=False) + ta
    return dmin, dmax, p, rises


def window_pattern(d, vdd, t0, t1, clk_rises):
    """The output's fixed pattern by position over the window [t0, t1] (its REF edges; DR-44): the
    window's cycles n = 0..WINDOW-1, PH1 of cycle n the one in [REF_n, REF_n+1) and PH9 of n the one
    in the next REF window (as measure() and phase_errors() pair them), PH2..PH8 the one edge of each
    between them, CLKOUT's rise of position j the one in [PHj, PH(j+1)) (`clk_rises`, in the run's
    time). model/edges.py fixed_pattern's figures; the CLKOUT ones are left out (a note says why)
    when its rises do not fall one a position."""
    t = d["time"]
    ref = edges.rising_edges(t, d["v(ref)"], vdd)
    win = ref[(ref >= t0 - 1e-12) & (ref <= t1 + 1e-12)]
    rise = {j: edges.rising_edges(t, d["v(x1.ph%d)" % j], vdd) for j in range(1, 10)}
    ph1 = edges.cycle_edges(win, rise[1], "PH1 edges")[:-1]
    ph9 = edges.cycle_edges(win, rise[9], "PH9 edges (PH9 of cycle m-1)", first=1)
    ph = edges.by_position(ph1, ph9, [rise[j] for j in range(2, 9)], names=["PH%d" % j for j in range(2, 9)])
    try:
        ck = edges.clkout_by_position(ph, clk_rises)
    except ValueError as exc:
        print("note: CLKOUT's fixed pattern is not measured: %s" % exc)
        ck = None
    return edges.fixed_pattern(ph, ck)


def measure_settle(d, vdd):
    """The step (the first REF period STEP longer) and the errors of every cycle from it (PH9 of
    the cycle less PH1 of the next, the model's sign; NaN for a cycle without exactly one PH1 and
    one PH9 in the window where the detector compares them). None where there is no step."""
    t = d["time"]
    ref = edges.rising_edges(t, d["v(ref)"], vdd)
    rst_release = RESET_CYCLES * T_REF + 2e-9
    ref_run = ref[ref > rst_release]
    out = {}
    per = np.diff(ref_run)
    long_ = np.nonzero(per > T_REF + STEP / 2)[0]
    if long_.size == 0:
        return out, None                        # no step: not locked in time
    i_step = long_[0]                           # ref_run[i_step] starts the first longer period
    out["step_cycle"] = int(i_step)
    if not (np.abs(per[i_step:] - (T_REF + STEP)) < 5e-12).all() or \
            (np.abs(per[:i_step] - T_REF) > 5e-12).any():
        raise SystemExit("loop: REF's periods are not %g s before the step and %g s from it"
                         % (T_REF, T_REF + STEP))
    ph1 = edges.rising_edges(t, d["v(x1.ph1)"], vdd)
    ph9 = edges.rising_edges(t, d["v(x1.ph9)"], vdd)
    r = ref_run[i_step:]
    es = []
    for m in range(1, len(r) - 1):              # PH9 of cycle m-1 and PH1 of cycle m, in [r_m, r_m+1)
        a = ph1[(ph1 >= r[m]) & (ph1 < r[m + 1])]
        b = ph9[(ph9 >= r[m]) & (ph9 < r[m + 1])]
        es.append(b[0] - a[0] if a.size == 1 and b.size == 1 else np.nan)
    slip_at = np.interp(ref_run - 20e-12, t, d["v(slip)"]) > vdd / 2
    out["slips_after_step"] = int(slip_at[i_step + 1:].sum())
    return out, np.asarray(es)


def settle_model(args, header, netlist, vdd, temp, corner, run, cap, band, integ):
    """The model from the same state: the fit at this corner (model/fit.py, in run/model), its line
    scaled so that it holds lock at the code where the core held it over the window (band, the
    window's mean integrator `integ`; the fit's cell-chain line is a few per cent off the whole
    core's, pending model_line_offset), the same preload, start band and step (STEP_AFTER cycles
    after the lock flag's cycle, whose REF edge comes late as the transient's), no device noise
    (the transient has none); its settling cycles over `cap` cycles from the step, as many as the
    transient's (None: none), its lock cycles and the scale."""
    from model import fit as fit_mod
    from model import loop as lm
    sub = os.path.join(run, "model")
    os.makedirs(sub, exist_ok=True)
    fit = fit_mod.fit(header, netlist, sub, vdd, temp)
    with open(os.path.join(sub, "fit.json"), "w") as fh:
        json.dump(fit, fh, indent=1)
    line = lm.Line(fit)
    scale = lm.scale_to(line, band, int(round(integ)), T_REF)
    n_lock, n_set, es = lm.settle_preloaded(line, corner, 1 / T_REF, args.preload[0],
                                            args.preload[1], args.start_band, noise=None,
                                            lock_cap=LOCK_CAP_SETTLE_MODEL, after=STEP_AFTER,
                                            step_s=STEP, cap=cap, now=True, drift=scale)
    return n_lock, n_set, scale


def window_part(args, d, vdd, cpu, header, netlist, corner, run):
    """The window part's figures: the window (with the combiner's replay under --comb load), then,
    with a step, the settling of the transient and of the model from the same state."""
    out, _, win = measure(d, vdd)
    out["start_band"] = args.start_band
    if args.preload is not None:
        out["preload_band"], out["preload_integ"] = args.preload
    if win is not None:
        t0, t1 = win
        if args.comb == "load":
            out["duty_min_pct"], out["duty_max_pct"], p_cmb, clk = replay_combiner(
                d, vdd, t0, t1, header, netlist, args.accurate)
            out["power_combiner_mw"] = p_cmb * 1e3
            out["power_mw"] = out["power_core_mw"] + out["power_combiner_mw"]
        else:
            out["duty_min_pct"], out["duty_max_pct"] = clkout_duty(d["time"], d["v(clkout)"], vdd, t0, t1)
            out["power_mw"] = out["power_core_mw"]
            clk = edges.crossings(d["time"], d["v(clkout)"], vdd / 2, "rise", required=False)
        try:
            out.update(window_pattern(d, vdd, t0, t1, clk))
        except ValueError as exc:               # the window's other figures stand; these are missing
            print("note: the window's fixed pattern is not measured: %s" % exc)
    if args.settle and win is not None:
        try:
            settle_figures(args, d, vdd, header, netlist, corner, run, out)
        except Exception as exc:                # the window's figures stand; the settling's are missing
            print("note: the settling test failed: %r (no settle figure is printed)" % (exc,))
    out["window_accurate"] = 1 if args.accurate else 0
    report(out, d, vdd, cpu, args.plot, "loop bench, %s%s, corner %s, run %s"
           % ("band search and window" if args.search else "window part",
              " and 500 ps step" if args.settle else "", corner or "?", os.path.relpath(run, ROOT)))
    return 0


def settle_figures(args, d, vdd, header, netlist, corner, run, out):
    """The settling test after the window: the transient's settling and the model's from the same
    state, into `out`."""
    from model import loop as lm
    so, es = measure_settle(d, vdd)
    out.update(so)
    if es is None:
        return
    n_tr = lm.settle_cycles(es)
    out["settle_steps_measured"] = len(es)
    if n_tr is not None:
        out["settle_cycles"] = n_tr
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    n_lock_m, n_m, scale = settle_model(args, header, netlist, vdd, temp, corner, run, len(es),
                                        out["band"], out["integ_window_mean"])
    out["settle_model_scale"] = scale
    if n_lock_m is not None:
        out["settle_model_lock_cycles"] = n_lock_m
    if n_m is not None:
        out["settle_model_cycles"] = n_m
    if n_m is not None and "settle_cycles" in out:
        out["settle_err_pct"] = abs(n_m - out["settle_cycles"]) / out["settle_cycles"] * 100


def lock_part(args, d, vdd, cpu, corner, run):
    """The lock part's figures: the lock only."""
    full, _, _ = measure(d, vdd, window=LOCK_HOLD)
    out = {k: full[k] for k in ("locked", "lock_cycles", "band", "integ_at_lock", "slips",
                                "window_missing_cycles") if k in full}
    out["start_band"] = args.start_band
    report(out, d, vdd, cpu, args.plot, "loop bench, lock part, corner %s, run %s"
           % (corner or "?", os.path.relpath(run, ROOT)))
    return 0


def report(out, d, vdd, cpu, plot, title):
    """Print the figures, the cycles simulated and the CPU a cycle; the lock plot."""
    for k, v in out.items():
        print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.4g" % v)))
    print("sim_cycles = %d" % int(round((d["time"][-1] - T_REF / 2) / T_REF)))
    print("cpu_min_per_100_cycles = %.4g" % (cpu / 60 / max(1e-9, (d["time"][-1] / T_REF)) * 100))
    if plot:
        plot_lock(d, vdd, plot, title)


def main():
    if "--model" in sys.argv:
        return model_bench()
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cycles", default="280",
                    help="the lock part: most reference cycles simulated (at most 500), one number or "
                         "corner=N,... (SIGNOFF_CORNER picks; a corner not listed gets 280); the run stops "
                         "earlier %d cycles after the lock flag, when the integrator has sat at a rail for %d "
                         "cycles, or when the lock flag is down so late that they cannot fit" % (LOCK_HOLD, SAT_STOP))
    ap.add_argument("--beh", default="", help="blocks to simulate in their behavioural view, comma separated")
    ap.add_argument("--comb", default="whole", choices=("whole", "load"),
                    help="the combiner in the core (whole), or its input load in the core and the combiner "
                         "replayed on the window's PH edges (load)")
    ap.add_argument("--start-band", default="15",
                    help="the band search's start band: one band for every corner, or corner=band,... "
                         "(SIGNOFF_CORNER picks; a corner not listed starts at 15)")
    ap.add_argument("--preload", default="",
                    help="the window part's preload, written in the start-up cycles: BAND:INTEG for every "
                         "corner, or corner=BAND:INTEG,... (SIGNOFF_CORNER picks)")
    ap.add_argument("--settle-cycles", default="",
                    help="the window part: with the 500 ps step after the window, the most reference cycles "
                         "simulated, as --cycles (a corner not listed: no step, the run stops after its window)")
    ap.add_argument("--window-settings", default="accurate",
                    help="the window part's settings, accurate or acquisition, for every corner or "
                         "corner=SETTINGS,... (a corner not listed: accurate)")
    ap.add_argument("--default", default="window",
                    help="what the default run (no part) is, for every corner or corner=KIND,... (a corner "
                         "not listed: window): the window part from the preload (window), or the band "
                         "search with its 32-cycle window at the acquisition settings (search)")
    ap.add_argument("--plot", default="lock.png", help="the lock transient PNG, in the run folder")
    args = ap.parse_args()
    args.beh = [b for b in args.beh.split(",") if b]
    bad = set(args.beh) - set(BLOCKS)
    corner = os.environ.get("SIGNOFF_CORNER", "")
    part = os.environ.get("SIGNOFF_PART", "")
    part = "%g" % float(part) if part.replace(".", "", 1).isdigit() else part
    if part not in ("", "1"):
        sys.exit("loop: part %r is not 1 (the lock part) or none (the window part)" % part)
    kind = for_corner(args.default, corner, "window", "default")
    if kind not in ("window", "search"):
        sys.exit("loop: --default %r is not window or search" % kind)
    args.search = part == "" and kind == "search"
    args.window = part == "" and not args.search
    args.settle = False
    ws = for_corner(args.window_settings, corner, "accurate", "window-settings")
    if ws not in ("accurate", "acquisition"):
        sys.exit("loop: --window-settings %r is not accurate or acquisition" % ws)
    args.accurate = args.window and ws == "accurate"
    if args.window:
        if preload(args.preload, corner) is None:
            sys.exit("loop: the window part needs --preload for corner %r" % corner)
        n_settle = per_corner(args.settle_cycles, corner, "0", "settle-cycles") if args.settle_cycles else 0
        args.settle = n_settle > 0
        args.cycles = n_settle if args.settle else LOCK_CAP_WINDOW + WINDOW + 4
    else:
        args.cycles = per_corner(args.cycles, corner, "280", "cycles")
    if bad or args.cycles > 500:
        sys.exit("loop: unknown block %s or more than 500 cycles" % sorted(bad))
    run = os.environ.get("SIGNOFF_DIR") or sys.exit("loop: SIGNOFF_DIR is not set")
    header = os.environ.get("SIGNOFF_HEADER") or sys.exit("loop: SIGNOFF_HEADER is not set")
    netlist = os.environ.get("SIGNOFF_NETLIST") or sys.exit("loop: SIGNOFF_NETLIST is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    args.vdd = vdd
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    os.chdir(run)
    args.start_band = start_band(args.start_band, corner, header, netlist, vdd)
    args.preload = preload(args.preload, corner) if args.window else None
    cosim = os.path.join(ROOT, "build", "cosim", "mdll_cosim.so")
    if not os.path.exists(cosim):
        sys.exit("loop: %s is missing (make cosim)" % cosim)
    os.chdir(run)
    open("loop.sp", "w").write(deck(args, header, netlist, None, None, cosim))
    t0 = os.times()
    r = subprocess.run(["ngspice", "-b", "loop.sp"], stdout=open("loop.log", "w"), stderr=subprocess.STDOUT)
    t1 = os.times()
    cpu = (t1.children_user + t1.children_system) - (t0.children_user + t0.children_system)
    if r.returncode != 0 or not os.path.exists("loop.txt"):
        sys.exit("loop: ngspice failed (see %s/loop.log)" % run)
    d = {k.lower(): v for k, v in edges.load_wrdata("loop.txt", repeated_time="keep_last").items()}
    if args.window or args.search:
        return window_part(args, d, vdd, cpu, header, netlist, corner, run)
    return lock_part(args, d, vdd, cpu, corner, run)


def plot_lock(d, vdd, path, title=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = d["time"]
    ref = edges.rising_edges(t, d["v(ref)"], vdd)
    idx = [min(max(0, int(t.searchsorted(r)) - 2), len(t) - 1) for r in ref]
    integ = [sum((1 << b) for b in range(12) if d["v(a_integ%d)" % b][i] > vdd / 2) / 256 for i in idx]
    ph1 = edges.rising_edges(t, d["v(x1.ph1)"], vdd)
    ph9 = edges.rising_edges(t, d["v(x1.ph9)"], vdd)
    errs = []
    for n in range(len(ref) - 2):
        a = ph9[(ph9 >= ref[n + 1]) & (ph9 < ref[n + 2])]
        b = ph1[(ph1 >= ref[n + 1]) & (ph1 < ref[n + 2])]
        errs.append((b[0] - a[0]) * 1e12 if len(a) == 1 and len(b) == 1 else float("nan"))
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    if title:
        ax[0].set_title(title, fontsize=8)
    ax[0].plot(integ, lw=1)
    ax[0].set_ylabel("fine code F\n(integrator/256)")
    ax[1].plot(errs, ".", ms=2)
    ax[1].set_ylabel("PH1(n+1) - PH9(n)\n[ps]")
    ax[1].set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


# ---- The model bench (`python3 benches/loop.py --model`) ----------------------------------------

F_REF = 62.5e6
LOCK_FREFS = (50e6, 62.5e6, 75e6)     # cold_lock: worst of the three (specification)
LOCK_CAP = 2000                       # cycles from reset release; four no-lock restarts
HUNT_N = 300                          # locked cycles without noise read for the hunt (scatter part)
N_SPUR = 4096                         # reference cycles in a spur window (a multiple of 16)
N_RJ = 16384                          # reference cycles in the jitter window: bins of 3.8 kHz
N_DSM = 4096
DSM_FREFS = tuple(F_REF * (1 + d) for d in (-0.012, -0.008, -0.004, 0.0, 0.004, 0.008, 0.012))
NOISE_SEED = 20261221                 # the device-noise draw (fixed)
N_DRAWS = 10                          # cold lock and relock: draws NOISE_SEED + 0..9, worst and median
RJ_BAND = (1e4, 31.25e6)
SWEEP_FREFS = tuple(1e6 * f for f in range(50, 76))   # lock_sweep: 50..75 MHz in 1 MHz steps
SWEEP_CAP = 400                       # lock_sweep: lock within the cold_lock limit
DAC_SEEDS = tuple(range(1, 31))      # the DAC's mismatch samples (model/fit.py dac_samples): 30,
                                      # as the idac_mm rows; sample s runs with noise draw s mod N_DRAWS
N_HOLD = 100000                       # locked cycles of each long run at 62.5 MHz (DR-35)
N_HOLD_RUNS = 3                       # long runs: noise draw r and DAC sample r + 1, r = 0..2
N_HOLD_SYN = 131072                   # noise cycles synthesised for a long run (no repeat in N_HOLD)


def tones(x, f_out, f_lo, f_hi, f_ref):
    """Worst tone of the output's phase, in dBc, between f_lo and f_hi, away from the carrier and
    from the reference's multiples (those are the spur row's): exp(j 2 pi f0 x_m) through a Hann
    window, each bin against the carrier's bin (up to 1.4 dB low for a tone between bins)."""
    z = np.exp(-2j * np.pi * f_out * x)
    w = np.hanning(z.size)
    Z = np.abs(np.fft.fft(z * w))
    f = np.abs(np.fft.fftfreq(z.size, 1.0 / f_out))
    df = f_out / z.size
    near_ref = np.abs(f / f_ref - np.round(f / f_ref)) * f_ref < 3 * df
    sel = (f >= max(f_lo, 3 * df)) & (f <= f_hi) & ~near_ref
    if not sel.any():
        return float("nan"), float("nan")
    i = np.argmax(np.where(sel, Z, 0))
    return 20 * np.log10(Z[i] / Z[0]), f[i]


def model_bench():
    """The model bench: the line and the idac measured at this corner (model/fit.py), the device
    noise (model/noise.py), then the loop model (model/loop.py). Prints, as `name = number`:
      spur_dbc          worst of 500 MHz +- k 62.5 MHz, k = 1..7, scrambling on (row spur)
      spur_fixed_dbc    the same with scrambling off (the logic holds k), same draw
      spur_gain_db      spur_fixed_dbc - spur_dbc (row spur_gain)
      rj_ps             rms time error of the output edges from device noise, 10 kHz - 31.25 MHz,
                        an ideal interval pattern (no scrambled mismatch), no reference jitter,
                        the logic's codes held after lock (open loop) (row random_jitter);
                        rj_white_ps, rj_flicker_ps, rj_bias_ps: one source each
      rj_loop_ps        the same with the loop running, over the long runs below (the worst): the
                        clock the customer gets, device noise, the line's measured pattern, a DAC
                        mismatch sample and the loop's own action (project row rj_loop)
      lock_cycles       the most cycles from reset release to the lock flag at 50, 62.5, 75 MHz,
                        band search from band 15 included, over the 30 DAC mismatch samples (fit's
                        dac_mm, DAC_SEEDS), sample s with noise draw s mod N_DRAWS of N_DRAWS fixed
                        draws (row cold_lock); lock_cycles_median beside it; lock_cycles_F and its
                        median for each; a reference that does not lock within LOCK_CAP in some runs
                        prints no_lock_F = that number and no lock_cycles
      relock_cycles     the most cycles from the wake write to the lock flag after standby with the
                        line's delay moved by the fit's +-20 C drift, over the same samples and draws
                        (row relock); relock_cycles_median, relock_hot_cycles, relock_cold_cycles
                        (and medians); no_relock_hot/cold = the runs with no relock within 400
      lock_sweep_fails  reference frequencies, of the 26 from 50 to 75 MHz in 1 MHz steps and the 15
                        that put the lock code on each fine carry of 62.5 MHz's band (lock_sweep_band),
                        at which the model does not lock from band 15 within SWEEP_CAP (row
                        lock_sweep), the i-th frequency on DAC sample i mod 30 and the first draw;
                        lock_sweep_worst_cycles, the most cycles of those that lock
      dac_samples, dac_samples_nonmono   the DAC mismatch samples the lock runs use, and how many
                        of them have a fine step F -> F+1 that is not positive in some band (reported;
                        the loop model runs such a sample as it is)
      hold_losses, hold_searches   a lock that holds (DR-35): after the first lock at 62.5 MHz,
                        N_HOLD_RUNS long runs of N_HOLD cycles each (device noise draw r, DAC sample
                        r + 1, the measured pattern): losses of lock and band searches, summed over
                        the runs (project rows, 0 each); hold_hops and hold_unlocked_cycles beside
                        them, and hold_losses_r, hold_searches_r for each run
      dsm_tone_dbc, dsm_tone_mhz   the worst tone away from the reference's multiples, no noise,
                        ideal pattern, over seven reference frequencies around 62.5 MHz
      dj_ps             the largest rms time error (10 kHz - 31.25 MHz) of those noiseless runs
      carry_kick_ps     DR-19, DR-30: the 16-cycle mean of PH9 - PH1 after integ 0x7F0 -> 0x800 at
                        gear 0: its largest excursion beyond the interval between its values before
                        and after the step (as the idac bench's carry_ps); carry_step_ps, that step
                        (the intended 1/16 LSB)
      fit_tau_filt_ns   the fine filter's tau (fit_tau_filt_measured 1: on the idac's FILT; 0: the
                        design value, 200 ns); fit_wake_replayed 1: the wake replays the fit's own
                        idac transient (fit_wake_ns, its time to 0.25 %), 0: the bias tau from zero
      settle_model_cycles   the 500 ps settling test in the model (architecture, section 4)
      lock_band_62p5    the band where the model locks at 62.5 MHz (the loop bench starts two above)
      scatter_ps        the scatter (rms) of PH9(n) - PH1(n+1) over a 32-cycle locked window at
                        62.5 MHz without device noise (the loop bench's err_rms_ps window: lock, 200
                        cycles, 32 cycles; issue 14, part 5): the scrambling pattern and the
                        delta-sigma alone
      hunt_run_max, hunt_windows_over_pct, hunt_scatter_ps, hunt_integ_pp   over the 300 locked
                        cycles after that window, without device noise: the longest run of
                        one-sided decisions, the 32-decision windows (sliding) whose |sum| lies
                        above the logic's LOCK_MAX, the scatter of PH9(n) - PH1(n+1), the
                        integrator's peak-to-peak (the loop's hunt through the fine low-pass;
                        `--params prop=0` shows it without the proportional term)
    In a mismatch-sampled run (header with MC_MM_SWITCH=1) only the spur figures are computed: the
    pattern then carries that sample's mismatch; the other rows are judged on the nominal runs.
    """
    from model import fit as fit_mod, loop as lm, noise as noise_mod
    ap = argparse.ArgumentParser(description="the model bench")
    ap.add_argument("--model", action="store_true")
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--from", dest="src", default=None,
                    help="a model run's folder: its fit.json and noise.json in place of the ngspice "
                         "runs (with --corner; figures only, nothing written)")
    ap.add_argument("--corner", default=None)
    ap.add_argument("--params", default="",
                    help="name=value,... over the logic's windows and thresholds for a try (model/ctrl.py's "
                         "constructor arguments; without it, ctrl.py's defaults, which are the RTL's)")
    ap.add_argument("--only", default="",
                    help="comma list of parts to run: spur, lock, relock, sweep, hold, rj, dsm, settle, scatter")
    args = ap.parse_args()
    prm = {}
    for kv in (x for x in args.params.split(",") if x):
        k, v = kv.split("=")
        prm[k] = int(v)
    only = set(x for x in args.only.split(",") if x)

    def part(name):
        return not only or name in only

    def say(name, v, fmt="%.4g"):
        print(("%s = " + fmt) % (name, v))
        sys.stdout.flush()

    if args.src:
        corner = args.corner or sys.exit("loop --model --from: give --corner")
        fit = json.load(open(os.path.join(args.src, "fit.json")))
        p = {k: (np.asarray(v) if isinstance(v, list) else v)
             for k, v in json.load(open(os.path.join(args.src, "noise.json"))).items()}
        run = None
    else:
        env = os.environ
        try:
            run, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
            corner = env["SIGNOFF_CORNER"]
            vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
        except KeyError as e:
            sys.exit("loop --model: environment variable %s is not set" % e)
        header, netlist = os.path.abspath(header), os.path.abspath(netlist)
        os.makedirs(run, exist_ok=True)
        sampled_hdr = fit_mod.is_sampled(header)
        fit = fit_mod.fit(header, netlist, run, vdd, temp,
                          dac_seeds=() if sampled_hdr else DAC_SEEDS)
        with open(os.path.join(run, "fit.json"), "w") as fh:     # what the model ran on, for --from
            json.dump(fit, fh, indent=1)
    line = lm.Line(fit)
    sampled = bool(fit["sampled"])
    say("fit_td_ns", fit["interval_td_ns"])
    say("fit_band", fit["interval_code"][0], "%d")
    say("fit_fine", fit["interval_code"][1], "%d")
    say("fit_tau_ns", fit["tau_ns"])
    say("fit_tau_filt_ns", fit["tau_filt_ns"])
    # 1: measured on the idac's FILT (DR-30); 0: the design value (the idac has no FILT port yet)
    say("fit_tau_filt_measured", int(fit["tau_filt_measured"]), "%d")
    # the wake: 1, the fit's own idac transient replayed; 0, none (the bias tau from zero)
    say("fit_wake_replayed", int(bool(fit.get("wake"))), "%d")
    if fit.get("wake"):
        say("fit_wake_ns", fit["wake"]["wake_ns"])

    if not args.src:
        band, fine = fit["interval_code"]
        p = noise_mod.measure(header, netlist, run, band, fine)
        with open(os.path.join(run, "noise.json"), "w") as fh:
            json.dump(p, fh, indent=1, default=lambda v: np.asarray(v).tolist())
    rng = np.random.default_rng(NOISE_SEED)
    n_syn = 32768
    nz_all = noise_mod.synth(p, n_syn, F_REF, 40, rng)
    zero = {"white": np.zeros((n_syn, 40)), "flicker": np.zeros((n_syn, 40)), "bias": np.zeros(n_syn)}
    rj = {}
    flat = line.flat()          # the ideal pattern: for the jitter and delta-sigma runs

    # Spur: the measured pattern (with this sample's mismatch when sampled), device noise on (a
    # fixed line with no noise at all need not settle to gear 0: its decisions are not random).
    # A run that does not lock at 62.5 MHz (the line cannot reach 500 MHz at this corner) prints
    # no_lock_FIGURE = 1 in place of the figure: a missing figure, never a stand-in.
    if part("spur"):
        sp = {}
        for scr in (True, False):
            win, lp = lm.locked_window(line, corner, F_REF, N_SPUR, noise=nz_all, scramble=scr,
                                       cap=LOCK_CAP, params=prm)
            if win is not None:
                sp[scr] = max(lm.spurs(lm.edges_out(win), F_REF).values())
        if True in sp:
            say("spur_dbc", sp[True], "%.3f")
        else:
            say("no_lock_spur", 1, "%d")
        if False in sp:
            say("spur_fixed_dbc", sp[False], "%.3f")
        if len(sp) == 2:
            say("spur_gain_db", sp[False] - sp[True], "%.3f")

    if sampled:
        return 0

    # Cold lock from band 15 (the measured pattern), over N_DRAWS fixed noise draws: the worst
    # (the row's figure) and the median.
    draws = [nz_all] + [noise_mod.synth(p, n_syn, F_REF, 40, np.random.default_rng(NOISE_SEED + d))
                        for d in range(1, N_DRAWS)] if part("lock") or part("relock") else []
    mm = [line.with_dac(i) for i in fit.get("dac_mm", {}).get("i_ua", [])]
    if (part("lock") or part("relock") or part("sweep") or part("hold")) and len(mm) != len(DAC_SEEDS):
        sys.exit("loop --model: the fit holds %d DAC samples, not %d" % (len(mm), len(DAC_SEEDS)))
    say("dac_samples", len(mm), "%d")
    # the samples with a fine step F -> F+1 that is not positive in some band (reported)
    say("dac_samples_nonmono", sum(1 for ln_s in mm if np.any(np.diff(ln_s.i_code, axis=1) <= 0)), "%d")
    if part("lock"):
        worst, none, all_n = 0, [], []
        for f in LOCK_FREFS:
            tag = ("%.1f" % (f / 1e6)).replace(".", "p")
            got = []
            for s_i, ln_s in enumerate(mm):
                lp, nl = lm.lock_run(ln_s, corner, f, LOCK_CAP, noise=draws[s_i % N_DRAWS],
                                     params=prm)
                got.append(nl)
                if f == F_REF and s_i == 0 and nl is not None:
                    say("lock_band_62p5", lp.ctrl.band, "%d")
            fails = sum(1 for v in got if v is None)
            if fails:
                say("no_lock_%s" % tag, fails, "%d")
                none.append(f)
            else:
                say("lock_cycles_%s" % tag, max(got), "%d")
                say("lock_cycles_%s_median" % tag, float(np.median(got)), "%.1f")
                worst = max(worst, max(got))
                all_n += got
        if not none:
            say("lock_cycles", worst, "%d")
            say("lock_cycles_median", float(np.median(all_n)), "%.1f")

    # Relock after standby with the +-20 C drift, over the same draws.
    if part("relock"):
        rl = {}
        for name, dr in (("hot", line.drift_hot), ("cold", line.drift_cold)):
            rl[name] = [lm.relock(ln_s, corner, F_REF, dr, noise=draws[s_i % N_DRAWS], params=prm)
                        for s_i, ln_s in enumerate(mm)]
            fails = sum(1 for v in rl[name] if v is None)
            if fails:
                say("no_relock_%s" % name, fails, "%d")
            else:
                say("relock_%s_cycles" % name, max(rl[name]), "%d")
                say("relock_%s_cycles_median" % name, float(np.median(rl[name])), "%.1f")
        if all(v is not None for vs in rl.values() for v in vs):
            say("relock_cycles", max(max(vs) for vs in rl.values()), "%d")
            say("relock_cycles_median", float(np.median(rl["hot"] + rl["cold"])), "%.1f")

    # Lock sweep: every 1 MHz from 50 to 75 MHz, and the frequencies that put the lock code on
    # each of the 15 fine carries of the band where 62.5 MHz locks (F - 1 -> F, F = 1..15: the
    # line at I(band, F), f = 1 / (8 td)); cold lock from band 15 within SWEEP_CAP, one draw.
    if part("sweep"):
        sw_band = lm.lock_run(line, corner, F_REF, LOCK_CAP, noise=nz_all, params=prm)[0].ctrl.band
        sweep = list(SWEEP_FREFS) + [1.0 / (8 * line.td(line.i_code[sw_band][fc])) for fc in range(1, 16)]
        sw_fail, sw_worst = 0, 0
        for i, f in enumerate(sweep):
            _, nl = lm.lock_run(mm[i % len(mm)], corner, f, SWEEP_CAP, noise=nz_all, params=prm)
            if nl is None:
                sw_fail += 1
                print("lock_sweep: no lock at %.4f MHz" % (f / 1e6))
            else:
                sw_worst = max(sw_worst, nl)
        say("lock_sweep_band", sw_band, "%d")
        say("lock_sweep_fails", sw_fail, "%d")
        say("lock_sweep_worst_cycles", sw_worst, "%d")

    # A lock that holds (DR-35): long locked runs at 62.5 MHz with device noise (a draw of
    # N_HOLD_SYN cycles, no repeat) and a DAC mismatch sample; losses of lock, band searches, hops
    # and the closed-loop jitter of the output (rj_loop_ps, the worst run).
    rj_loop = []
    if part("hold"):
        tot = {"losses": 0, "searches": 0, "hops": 0, "unlocked": 0}
        done = 0
        for r_i in range(N_HOLD_RUNS):
            nz_h = noise_mod.synth(p, N_HOLD_SYN, F_REF, 40, np.random.default_rng(NOISE_SEED + r_i))
            h = lm.hold_run(mm[r_i + 1], corner, F_REF, N_HOLD, noise=nz_h, cap=LOCK_CAP, params=prm)
            if h["lock_cycles"] is None:
                say("no_lock_hold_%d" % r_i, 1, "%d")
                continue
            done += 1
            for k in tot:
                tot[k] += h[k]
            say("hold_losses_%d" % r_i, h["losses"], "%d")
            say("hold_searches_%d" % r_i, h["searches"], "%d")
            x = lm.time_error(h["edges"], 8 * F_REF)
            rj_loop.append(lm.rms_band(x, 8 * F_REF, *RJ_BAND))
            say("rj_loop_%d_ps" % r_i, rj_loop[-1] * 1e12)
        if done == N_HOLD_RUNS:
            say("hold_losses", tot["losses"], "%d")
            say("hold_searches", tot["searches"], "%d")
            say("hold_hops", tot["hops"], "%d")
            say("hold_unlocked_cycles", tot["unlocked"], "%d")
            say("rj_loop_ps", max(rj_loop) * 1e12)

    # Random jitter: ideal pattern, device noise, by source, the logic's codes held after lock
    # (open loop: the device noise's own jitter; the loop's action below its bandwidth is left out,
    # which can only overstate it). Then the closed loop with the noise: that figure also holds the
    # loop's own dither and carry kicks (deterministic, see dj_ps).
    if part("rj"):
        for name, nz in (("all", nz_all),
                         ("white", dict(zero, white=nz_all["white"])),
                         ("flicker", dict(zero, flicker=nz_all["flicker"])),
                         ("bias", dict(zero, bias=nz_all["bias"]))):
            win, lp = lm.open_window(flat, corner, F_REF, N_RJ, nz, cap=LOCK_CAP,
                                      params=prm)
            if win is not None:
                x = lm.time_error(lm.edges_out(win), 8 * F_REF)
                rj[name] = (lm.rms_band(x, 8 * F_REF, *RJ_BAND), x)
        if "all" in rj:
            say("rj_ps", rj["all"][0] * 1e12)
        else:
            say("no_lock_rj", 1, "%d")
        for name in ("white", "flicker", "bias"):
            if name in rj:
                say("rj_%s_ps" % name, rj[name][0] * 1e12)

    # Delta-sigma tones and deterministic jitter: ideal pattern, no noise.
    if part("dsm"):
        tone, tone_f, dj = -999.0, 0.0, 0.0
        for f in DSM_FREFS:
            win, lp = lm.locked_window(flat, corner, f, N_DSM, cap=LOCK_CAP, params=prm)
            if win is None:
                continue
            x = lm.time_error(lm.edges_out(win), 8 * f)
            tn, tf = tones(x, 8 * f, RJ_BAND[0], RJ_BAND[1], f)
            if tn > tone:
                tone, tone_f = tn, tf
            dj = max(dj, lm.rms_band(x, 8 * f, *RJ_BAND))
        if tone > -999.0:
            say("dsm_tone_dbc", tone, "%.3f")
            say("dsm_tone_mhz", tone_f / 1e6)
            say("dj_ps", dj * 1e12)
        else:
            say("no_lock_dsm", 1, "%d")
        kick, step = lm.carry_kick(line, 1 / F_REF)
        say("carry_kick_ps", kick * 1e12)
        say("carry_step_ps", step * 1e12)

    # The window's deterministic scatter: the loop bench's window without device noise; then the
    # hunt through the fine low-pass over HUNT_N more locked cycles (the decisions' one-sided runs
    # and the 32-decision windows whose sum lies above the logic's lock threshold).
    if part("scatter"):
        win, lp = lm.locked_window(line, corner, F_REF, 32, noise=None, cap=LOCK_CAP, params=prm)
        if win is not None:
            es = np.array([r["e"] for r in win if "e" in r])
            say("scatter_ps", es.std() * 1e12)
            i0 = len(lp.log)
            for _ in range(HUNT_N):
                lp.cycle()
            log = lp.log[i0:]
            late = np.array([1 if (r["slip_in"] or not r["early_in"]) else -1 for r in log])
            runs, n = [], 1
            for a, b in zip(late[:-1], late[1:]):
                if a == b:
                    n += 1
                else:
                    runs.append(n)
                    n = 1
            runs.append(n)
            s32 = np.abs(np.convolve(late, np.ones(32), mode="valid"))
            es = np.array([r["e"] for r in log if "e" in r])
            say("hunt_run_max", max(runs), "%d")
            say("hunt_windows_over_pct", 100.0 * np.mean(s32 > lp.ctrl.lock_max), "%.1f")
            say("hunt_scatter_ps", es.std() * 1e12)
            say("hunt_integ_pp", max(r["integ"] for r in log) - min(r["integ"] for r in log), "%d")

    # The settling test from lock at 62.5 MHz (noise on).
    if part("settle"):
        win, lp = lm.locked_window(line, corner, F_REF, 64, noise=nz_all, cap=LOCK_CAP,
                                   params=prm)
        if win is not None:
            n_set, _ = lm.settle_test(lp)
            if n_set is not None:
                say("settle_model_cycles", n_set, "%d")

    if args.plot and run and "all" in rj:
        plot_noise(rj, os.path.join(run, "noise.png"),
                   "model bench, corner %s, run %s" % (corner, os.path.relpath(run, ROOT)))
    return 0


def plot_noise(rj, path, title):
    """Phase noise of the 500 MHz output by source (L(f) = S_phi/2, dBc/Hz) from the jitter runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import loop as lm
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    f0 = 8 * F_REF
    for name in [n for n in ("all", "white", "flicker", "bias", "loop") if n in rj]:
        f, S = lm.psd(rj[name][1], f0)
        # S averaged in 60 log-spaced bins from 10 kHz to 31.25 MHz (for reading, not for the figures)
        edges_f = np.logspace(4, np.log10(31.25e6), 61)
        idx = np.digitize(f, edges_f)
        fb = np.array([f[idx == i].mean() for i in range(1, 61) if (idx == i).any()])
        Sb = np.array([S[idx == i].mean() for i in range(1, 61) if (idx == i).any()])
        L = 10 * np.log10(np.maximum((2 * np.pi * f0) ** 2 * Sb / 2, 1e-30))
        ax.semilogx(fb, L, lw=1.0,
                    label="%s: %.2f ps" % ({"all": "all sources, open loop", "loop": "closed loop (with its dither)"}
                                          .get(name, name), rj[name][0] * 1e12))
    ax.set_xlabel("offset from 500 MHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
