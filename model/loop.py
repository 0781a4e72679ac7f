"""loop: the cycle-accurate loop model of speck-rotor (architecture, sections 2, 4 and 5).

One call of `Loop.cycle` is one reference cycle. The logic is model/ctrl.py, the Python mirror of
rtl/mdll_ctrl.sv (tests/test_ctrl_trace.py compares the two cycle by cycle); its windows and
thresholds are the constructor arguments `params` (the RTL's parameters of the same names). The
analog part is the line and the idac that model/fit.py measured at this corner, and the device
noise that model/noise.py measured:

  DAC       the logic drives band n, the fine code F (the delta-sigma bit already in it,
            F = min(integ[11:8] + dith, 15)) and filt (architecture, section 4; DR-30). The
            idac's currents at each code, I(n, F), are the fit's .op of the idac at this corner
            (in a mismatch-sampled run they carry that sample's DAC mismatch; in a nominal run
            the DAC is nominal). Split into the band part and the fine part:
              b(n) = I(n, 0),   u(n, F) = I(n, F) - I(n, 0)
  filter    the fine units pass one low-pass, its capacitor state x (a current):
              filt = 1:  dx/dt = (u - x) / tau_filt
              filt = 0:  x = u at once (the switch shorts the resistor; the capacitor always
                         holds the present value, so a toggle of filt moves nothing by itself)
  bias      the VBN node sets the cells' current I with the bias time constant tau:
              dI/dt = (b + x - I) / tau
            solved exactly over each half cycle with the codes held (two poles in cascade:
              I(t) = b + u + (I0 - b - u) e^(-t/tau) + (x0 - u) tau_f/(tau_f - tau)
                     (e^(-t/tau_f) - e^(-t/tau))  with filt = 1).
            Standby (pdn): the circuit clamps VBN, I = 0; x is held. Wake: the fit's own wake
            transient of the idac (PDN falling at band 8, F = 8, FILT = 0, normalised to its
            final current: g(t)) is replayed, I(t) = (b + x) g(t) from the REF edge of the wake
            write, until the recorded transient ends; the fit without that transient falls back
            to the bias tau from zero.
  cell      td(n) = td_of_i(I(n)) * drift * (1 + b_n(n)), ln td interpolated in ln I (I at
            mid-cycle); b_n(n) the common bias noise (fractional)
  edges     PH1(n)     = t_inj(n) + p1[k] * td(n)/td_fit + w_k(n) + f_k(n)
            PHj+1(n)   = PHj(n) + s[k][j] * td(n) + w_c(n) + f_c(n),   j = 1..8,
            s[k][j] = the measured interval of injection cell k, position j, over their mean (the
            line's own pattern, with the cells' mismatch in a sampled run), c the cell that makes
            that interval (ring cell k+j for j = 1..5, branch cell (k+5, j-5) for j = 6..8), w the
            cell's white delay noise and f its flicker, k = the injection cell of cycle n
  detector  e(n) = PH9(n) - PH1(n+1) (late > 0); early = e(n) < 0
  latch     REF(n+1) is held while the reset of cycle n lasts: slip when e(n) > td - D, and the
            injection of cycle n+1 then starts e(n) - (td - D) late (architecture, section 2:
            reset margin = td - d_m - d_rs - w; D = d_m + d_rs + w from the architecture's
            budgets, 0.75 ns at tt, 1.5 times that at ss_hot and 0.7 times at ff_cold)
  latency   (DR-29) the comparison of PH9(n) with PH1(n+1) is made at PH1(n+1), after REF(n+1),
            and the logic samples it (early, slip) at REF(n+2): one decision waits one edge in a
            queue of one entry. sel_nxt after REF(n) is the injection cell of cycle n+1
            (pre-bank register loaded at PH3 of cycle n, bank A in its reset); band, F and filt
            after REF(n) move the bias from REF(n) on. The ring fires in cycle n only when clr
            and pdn are low both as REF(n) rises and after it (the logic's outputs move a
            clock-to-output after the edge: a REF edge that meets CLR still high injects nothing,
            and one whose edge raises CLR is cleared at once); otherwise the detector reads 0
            (late). So after a clear the first cycle to fire is the one after the edge at which
            CLR falls, and the logic ignores the decisions of the two edges after that (DR-28).

The output clock's rising edges are PH1..PH8 of every cycle (the combiner's pulses); the combiner's
and the output buffer's own delays are constant here (their noise is not modelled).
"""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from model import ctrl as ctrl_mod  # noqa: E402

# D = d_m + d_rs + w (architecture, section 2: d_m 0.25 ns, d_rs <= 0.2 ns, w 0.3 ns at tt; the
# fixed latencies about 1.5 times longer at ss_hot and 0.7 times at ff_cold).
D_RESET_NS = {"tt": 0.75, "ss_hot": 1.125, "ff_cold": 0.525}
A_CTRL = 0          # register addresses (rtl/mdll_ctrl.sv)
CTRL_SCRAMBLE, CTRL_STANDBY = 1, 2


class Line:
    """The measured line of one corner (model/fit.py's dict)."""

    def __init__(self, fit):
        t = fit["td_of_i"]
        self.ln_i = np.log(np.asarray(t["i_ua"], float))
        self.ln_td = np.log(np.asarray(t["td_ns"], float) * 1e-9)
        if np.any(np.diff(self.ln_i) <= 0) or np.any(np.diff(self.ln_td) >= 0):
            raise ValueError("td_of_i must rise in I and fall in td")
        self.i_code = np.asarray(fit["i_ua"], float)          # [band][F]
        self.tau = fit["tau_ns"] * 1e-9
        self.tau_filt = fit["tau_filt_ns"] * 1e-9
        w = fit.get("wake")                                      # the idac's wake transient
        self.wake_t = np.asarray(w["t_ns"], float) * 1e-9 if w else None
        self.wake_g = np.asarray(w["g"], float) if w else None
        iv = np.asarray(fit["intervals_ps"], float) * 1e-12    # [k][j-1]
        self.td_fit = iv.mean()
        self.shape = iv / self.td_fit                            # s[k][j]
        p1 = fit.get("ph1_ps")
        self.p1 = (np.asarray(p1, float) * 1e-12 / self.td_fit if p1 is not None
                   else np.ones(10))                             # REF -> PH1 by k, in td
        self.code = tuple(fit["interval_code"])
        d = fit["drift"]
        self.drift_hot = d["td_hot_ns"] / d["td_ns"]
        self.drift_cold = d["td_cold_ns"] / d["td_ns"]

    def td(self, i_ua):
        """The line's cell delay at a bias current (s); outside the table, the end's slope."""
        x = math.log(max(i_ua, 1e-3))
        li, lt = self.ln_i, self.ln_td
        if x <= li[0]:
            y = lt[0] + (x - li[0]) * (lt[1] - lt[0]) / (li[1] - li[0])
        elif x >= li[-1]:
            y = lt[-1] + (x - li[-1]) * (lt[-1] - lt[-2]) / (li[-1] - li[-2])
        else:
            y = float(np.interp(x, li, lt))
        return math.exp(y)

    def with_dac(self, i_ua):
        """The same line driven by another DAC: i_ua[n][F], a mismatch sample's currents (model/fit.py
        dac_samples), so a hop or a carry on mismatched fingers moves the line as the circuit would."""
        other = object.__new__(Line)
        other.__dict__.update(self.__dict__)
        other.i_code = np.asarray(i_ua, float)
        return other

    def flat(self):
        """The same line with an ideal pattern (every interval td): for the noise and dsm runs."""
        other = object.__new__(Line)
        other.__dict__.update(self.__dict__)
        other.shape = np.ones_like(self.shape)
        other.p1 = np.ones(10)
        return other


def cells_of(k):
    """The cell index (0..9 ring, 10 + 3 b + m - 1 branch b, cell m) behind PH1 and behind each of
    the eight intervals of a cycle injected at ring cell k (architecture, section 2)."""
    b = (k + 5) % 10
    return [k] + [(k + j) % 10 for j in range(1, 6)] + [10 + 3 * b + m for m in range(3)]


CELLS = np.array([cells_of(k) for k in range(10)])       # [k][0..8]


class Bias:
    """The idac's current into the cells (the header's DAC, filter and bias equations)."""

    def __init__(self, line):
        self.line = line
        self.i = 0.0            # I: the current VBN sets in every cell
        self.x = 0.0            # the fine filter's capacitor, as the fine current it holds
        self.t_wake = None      # time since PDN fell while the wake transient is replayed

    def settle(self, dt, band, fine, filt, pdn):
        """Advance dt (s) with the codes held."""
        ln = self.line
        if pdn:
            self.i, self.t_wake = 0.0, 0.0               # VBN clamped; x held
            return
        b = ln.i_code[band][0]
        u = ln.i_code[band][fine] - b
        if not filt:
            self.x = u
        if self.t_wake is not None and ln.wake_t is not None:
            self.t_wake += dt
            if filt:
                self.x = u + (self.x - u) * math.exp(-dt / ln.tau_filt)
            self.i = (b + self.x) * float(np.interp(self.t_wake, ln.wake_t, ln.wake_g))
            if self.t_wake >= ln.wake_t[-1]:
                self.t_wake = None
            return
        self.t_wake = None
        a = math.exp(-dt / ln.tau)
        if filt:
            tf = ln.tau_filt
            af = math.exp(-dt / tf)
            if abs(tf - ln.tau) > 1e-3 * tf:
                cross = (self.x - u) * tf / (tf - ln.tau) * (af - a)
            else:
                cross = (self.x - u) * dt / ln.tau * a
            self.i = b + u + (self.i - b - u) * a + cross
            self.x = u + (self.x - u) * af
        else:
            self.i = b + u + (self.i - b - u) * a


def dac_of(c):
    """(band, F, filt, pdn) as the logic drives the idac."""
    return c.band, c.fine, c.filt, c.pdn


class Loop:
    """The whole loop, one reference cycle a call."""

    def __init__(self, line, corner, t_ref, noise=None, seed=0x5A, drift=1.0, params=None):
        self.line = line
        self.ctrl = ctrl_mod.Ctrl(seed=seed, **(params or {}))
        self.D = D_RESET_NS[corner] * 1e-9
        self.t_ref = t_ref
        self.noise = noise              # dict of arrays from noise.synth, or None
        self.drift = drift
        self.n = 0                      # reference cycles done
        self.t = 0.0                    # REF(n)
        self.bias = Bias(line)
        self.k = self.ctrl.k            # injection cell of the coming cycle
        self.prev = None                # (PH9, td, fired) of the cycle before
        self.delay = 0.0                # injection delay of this cycle from a held REF
        self.dec = [(0, 0)]             # the decision waiting for its sampling edge (DR-29)
        self.frozen = None              # a seeded draw of k: the logic's codes held (open loop)
        self.log = []                   # per cycle: dict of what the figures need

    def settle(self, dt):
        self.bias.settle(dt, *dac_of(self.ctrl))

    def cycle(self, rst_n=1, we=0, addr=0, wdata=0, t_ref=None):
        """REF(n) rising: the logic samples the decision of cycle n-1 (the comparison of PH9(n-2)
        with PH1(n-1)) and updates; then cycle n."""
        if t_ref is not None:
            self.t_ref = t_ref
        c, ln = self.ctrl, self.line
        early, slip = self.dec.pop(0)
        k_now = self.k                                  # loaded in the reset of cycle n-1
        held = c.clr or c.pdn                           # CLR or PDN as REF(n) rises
        if self.frozen is None:
            c.step(rst_n=rst_n, early=early, slip=slip, we=we, addr=addr, wdata=wdata)
            self.k = c.k                                # for cycle n+1
        else:
            self.k = int(self.frozen.integers(10))      # codes held, k still drawn
        T = self.t_ref
        self.settle(T / 2)                              # the bias at mid-cycle
        fired = bool(rst_n) and not held and not c.clr and not c.pdn
        rec = {"n": self.n, "t": self.t, "band": c.band, "fine": c.fine, "integ": c.integ,
               "gear": c.gear, "lock": c.lock, "state": c.state, "k": k_now, "fired": fired,
               "filt": c.filt, "slip_in": slip, "early_in": early}
        dec = (0, 0)
        if fired:
            td = ln.td(self.bias.i) * self.drift
            nz = self.noise
            cells = CELLS[k_now]
            if nz is not None:
                i = self.n % nz["white"].shape[0]
                td *= 1.0 + nz["bias"][i]
                d_cell = nz["white"][i, cells] + nz["flicker"][i, cells]
            else:
                d_cell = np.zeros(9)
            ph1 = self.t + self.delay + ln.p1[k_now] * td + d_cell[0]
            ph = ph1 + np.concatenate(([0.0], np.cumsum(ln.shape[k_now] * td + d_cell[1:])))
            rec.update(td=td, ph=ph)
            if self.prev is not None and self.prev[2]:
                ph9_prev, td_prev = self.prev[0], self.prev[1]
                # with no hold, this cycle's PH1 would be ph[0] - self.delay
                e = ph9_prev - (ph[0] - self.delay)
                if e > td_prev - self.D:
                    dec = (1, 1)                        # held: slip wins (counted late)
                else:
                    dec = (1 if e < 0 else 0, 0)
                self.log[-1]["e"] = ph9_prev - ph[0]
            self.prev = (ph[8], td, True)
        else:
            self.prev = None
        self.dec.append(dec)
        # the next cycle's injection is held past its REF when this cycle's reset ends late
        self.delay = 0.0
        if fired:
            late = rec["ph"][8] - (self.t + T + ln.p1[self.k] * rec["td"]) - (rec["td"] - self.D)
            self.delay = max(0.0, late)
        self.settle(T / 2)
        self.log.append(rec)
        self.t += T
        self.n += 1
        return rec


# ---- Runs -----------------------------------------------------------------------------------

def lock_run(line, corner, f_ref, cap, noise=None, scramble=True, seed=0x5A, params=None):
    """From reset (two cycles), the full band search from band 15; until lock or `cap` cycles.
    Returns the Loop and the cycles from reset release to the lock flag (None: no lock)."""
    lp = Loop(line, corner, 1.0 / f_ref, noise=noise, seed=seed, params=params)
    lp.cycle(rst_n=0)
    lp.cycle(rst_n=0)
    if not scramble:
        lp.cycle(we=1, addr=A_CTRL, wdata=0)        # scramble_en = 0 (holds k)
    n0 = lp.n
    while lp.n - n0 < cap:
        r = lp.cycle()
        if r["lock"]:
            return lp, lp.n - n0
    return lp, None


def hold_run(line, corner, f_ref, n_hold, noise=None, cap=2000, seed=0x5A, params=None):
    """A lock that holds (DR-35): lock from reset (band search from band 15, within `cap`), then
    `n_hold` more cycles. Counts, after the first lock: losses of lock (lol rising), band searches
    started (the logic entering SETTLE from tracking), band hops and the cycles without lock.
    Returns a dict of those counts, the cycles to the first lock (None: no lock, nothing else) and
    the output's rising edges of the n_hold cycles (for the closed-loop jitter)."""
    lp, nl = lock_run(line, corner, f_ref, cap, noise=noise, seed=seed, params=params)
    out = {"lock_cycles": nl}
    if nl is None:
        return out
    c = lp.ctrl
    losses = searches = hops = unlocked = 0
    lol, state, band = c.lol, c.state, c.band
    edges = np.empty(8 * n_hold)
    m = 0
    for i in range(n_hold):
        r = lp.cycle()
        losses += c.lol and not lol
        searches += c.state == ctrl_mod.S_SETTLE and state == ctrl_mod.S_TRACK
        hops += c.state == ctrl_mod.S_TRACK and state == ctrl_mod.S_TRACK and c.band != band
        unlocked += not c.lock
        lol, state, band = c.lol, c.state, c.band
        if r["fired"]:
            edges[m:m + 8] = r["ph"][:8]
            m += 8
        if len(lp.log) > 64:
            del lp.log[:-2]                          # the loop reads only the last record
    out.update(losses=losses, searches=searches, hops=hops, unlocked=unlocked, edges=edges[:m],
               band=c.band, gear=c.gear)
    return out


def edges_out(log):
    """The output clock's rising edges (PH1..PH8 of each fired cycle) and their cycle index."""
    t = [r["ph"][:8] for r in log if r["fired"]]
    return np.concatenate(t) if t else np.zeros(0)


def spurs(t_edges, f_ref, ks=range(1, 8)):
    """dBc of the output at f0 +- k f_ref against f0 = 8 f_ref. The clock's fundamental is
    cos(2 pi f0 t + phi), phi_m = -2 pi f0 x_m at its m-th rising edge (x_m its time error): the
    sideband at k f_ref is the Fourier sum of exp(j phi_m) there against its sum at 0. The edges
    must be every edge of a whole number of reference cycles. One sample a period: the offsets k
    and k - 8 read alike (the clock's own spectrum there also holds its second harmonic's
    sidebands, which edge times alone do not fix), so k = 5, 6, 7 repeat k = -3, -2, -1."""
    f0 = 8 * f_ref
    x = time_error(t_edges, f0)
    z = np.exp(-2j * np.pi * f0 * x)
    m = np.arange(z.size)
    a0 = abs(z.sum())
    out = {}
    for k in ks:
        for s in (1, -1):
            a = abs((z * np.exp(-2j * np.pi * s * k * m / 8)).sum())
            out[s * k] = 20 * math.log10(max(a, 1e-300) / a0)
    return out


def time_error(t_edges, f_out):
    """x_m = t_m - m/f_out, the mean removed: the output's time error edge by edge."""
    m = np.arange(t_edges.size)
    x = t_edges - m / f_out
    return x - x.mean()


def psd(x, fs):
    """One-sided PSD of a sequence (Hann window, the window's power removed): f, S (unit^2/Hz)."""
    n = x.size
    w = np.hanning(n)
    X = np.fft.rfft((x - x.mean()) * w)
    S = 2.0 * np.abs(X) ** 2 / (fs * (w ** 2).sum())
    S[0] /= 2.0
    return np.fft.rfftfreq(n, 1.0 / fs), S


def rms_band(x, fs, f_lo, f_hi):
    f, S = psd(x, fs)
    sel = (f >= f_lo) & (f <= f_hi)
    return math.sqrt(np.trapezoid(S[sel], f[sel])) if sel.sum() > 1 else float("nan")


def locked_window(line, corner, f_ref, n_win, noise=None, scramble=True, settle=200, cap=2000,
                  seed=0x5A, params=None):
    """Lock from reset, run `settle` more cycles, then `n_win` cycles; their log (None: no lock)."""
    lp, nl = lock_run(line, corner, f_ref, cap, noise=noise, scramble=scramble, seed=seed,
                      params=params)
    if nl is None:
        return None, lp
    for _ in range(settle):
        lp.cycle()
    i0 = len(lp.log)
    for _ in range(n_win):
        lp.cycle()
    return lp.log[i0:], lp


def open_window(line, corner, f_ref, n_win, noise, settle=200, cap=2000, seed=0x5A, params=None):
    """Lock from reset with the noise on, then hold the logic's codes (band, F, filt) and run
    `n_win` cycles open loop, the injection cell drawn at random (fixed seed): the device noise's
    own jitter with no loop action (the loop, below its bandwidth, would only take some out)."""
    lp, nl = lock_run(line, corner, f_ref, cap, noise=noise, seed=seed, params=params)
    if nl is None:
        return None, lp
    for _ in range(settle):
        lp.cycle()
    lp.frozen = np.random.default_rng(seed)
    i0 = len(lp.log)
    for _ in range(n_win):
        lp.cycle()
    return lp.log[i0:], lp


def relock(line, corner, f_ref, drift, cap=400, noise=None, standby_cycles=50, params=None):
    """Lock, standby with codes kept (the logic's register), the line's delay moved by `drift`
    (a factor), wake: cycles from the wake write to the lock flag (None: none within cap)."""
    lp, nl = lock_run(line, corner, f_ref, 2000, noise=noise, params=params)
    if nl is None:
        return None
    for _ in range(100):
        lp.cycle()
    lp.cycle(we=1, addr=A_CTRL, wdata=CTRL_SCRAMBLE | CTRL_STANDBY)
    for _ in range(standby_cycles):
        lp.cycle()
    lp.drift = drift
    lp.cycle(we=1, addr=A_CTRL, wdata=CTRL_SCRAMBLE)
    n0 = lp.n - 1
    for _ in range(cap):
        r = lp.cycle()
        if r["lock"]:
            return lp.n - n0 - 1
    return None


def settle_cycles(es, band_s=50e-12, mean_n=8):
    """Architecture, section 4: the settling time after a step, in reference cycles. es holds the
    detector's error of every cycle from the step on (PH9 of the cycle less PH1 of the next; NaN
    for a cycle without both edges: a clear, a held or lost edge). Returns the count of cycles
    from the step through the last whose `mean_n`-cycle window (ending there) is not settled: a
    window with a missing error, or a mean outside +-band_s (None: too short, or still not settled
    within the last 16 cycles)."""
    es = np.asarray(es, float)
    if es.size < mean_n + 16:
        return None
    bad = []
    for c in range(mean_n - 1, es.size):
        w = es[c - mean_n + 1:c + 1]
        if not np.isfinite(w).all() or abs(w.mean()) > band_s:
            bad.append(c)
    if not bad:
        return mean_n
    if bad[-1] >= es.size - 16:
        return None                                  # still outside near the end: not settled
    return int(bad[-1] + 1)


def settle_test(lp, step_s=500e-12, cap=400, band_s=50e-12, mean_n=8, now=False):
    """Architecture, section 4: the reference period lengthens by `step_s` from the next cycle on
    (`now`: from the cycle the last call ran, whose closing REF edge comes `step_s` late, as the
    loop bench's settling part steps the edge right after the lock flag); settle_cycles of the
    errors from the first longer period on (None: not within cap), and the errors."""
    T = lp.t_ref + step_s
    i0 = len(lp.log)                                 # the first cycle with the longer period
    if now:
        lp.t += step_s                               # the cycle under way ends step_s late
        i0 -= 1
    for _ in range(cap + 1 - (1 if now else 0)):
        lp.cycle(t_ref=T)
    es = np.array([r.get("e", np.nan) for r in lp.log[i0:-1]])
    return settle_cycles(es, band_s, mean_n), es


def scale_to(line, band, integ, t_ref):
    """The td factor that puts this line's lock at (band, integ), the code at which another line
    (the whole core's) holds 8 td = t_ref: the fine code the logic's first-order delta-sigma makes
    of integ averages integ / 256 (F = integ[11:8] plus a bit with duty integ[7:4] / 16, at most
    15), and its current I(n, F) interpolates between the two codes it dithers on."""
    f0 = min(integ >> 8, 15)
    p = ((integ >> 4) & 15) / 16.0 if f0 < 15 else 0.0
    i_eff = line.i_code[band][f0] * (1 - p) + line.i_code[band][min(f0 + 1, 15)] * p
    return t_ref / (8 * line.td(i_eff))


def settle_preloaded(line, corner, f_ref, band, integ, start_band, noise=None, params=None,
                     lock_cap=400, after=2, step_s=500e-12, cap=400, now=None, drift=1.0):
    """The settling test from the transistor loop's own state (the loop bench's window part): from
    reset, the preload (integrator at the first edge after reset, band at the second, the start
    band at the third, as the bench writes them), tracking from gear 4 to the lock flag, `after`
    more cycles, then the step: with `now` (the default for after = 0) the cycle under way ends
    late, so the (after + 1)-th REF edge after the lock flag's is the first late one, as in the
    loop bench's transient; without it the period lengthens from the next cycle on. Returns
    (cycles from reset release to the lock flag, settling cycles, the errors after the step); None
    where it did not lock or settle. `drift` scales every td (the line scaled to another's lock
    code: scale_to)."""
    lp = Loop(line, corner, 1.0 / f_ref, noise=noise, params=params, drift=drift)
    lp.cycle(rst_n=0)
    lp.cycle(rst_n=0)
    n0 = lp.n
    for a, d in ((ctrl_mod.A_INTEG, integ), (ctrl_mod.A_BAND, band), (ctrl_mod.A_START, start_band)):
        lp.cycle(we=1, addr=a, wdata=d)
    n_lock = None
    while lp.n - n0 < lock_cap:
        if lp.cycle()["lock"]:
            n_lock = lp.n - n0
            break
    if n_lock is None:
        return None, None, None
    for _ in range(after):
        lp.cycle()
    n_set, es = settle_test(lp, step_s=step_s, cap=cap, now=(after == 0) if now is None else now)
    return n_lock, n_set, es


def carry_kick(line, t_ref, integ0=0x7F0, integ1=0x800, cycles=128):
    """DR-19, DR-30: the integrator steps integ0 -> integ1 (0x7F0 -> 0x800: F alternating 7 and 8
    with the delta-sigma at 15/16, then 8 steady) at gear 0 (filt = 1), the loop held, at the
    fit's interval band. The delta-sigma is the logic's (first order on integ[7:4], its bit added
    to integ[11:8], held at 15). PH9 - PH1 = 8 td at mid-cycle; its 16-cycle mean m (one period
    of the delta-sigma at 15/16) is taken before the step (the last 16 cycles at integ0) and after
    it (the last 16 at integ1); returns (kick, step) in s: kick = the largest excursion of m, over
    every 16-cycle window from the step on, beyond the interval between the two values (as the
    idac bench's carry_ps); step = the after value less the before value (the intended 1/16 LSB)."""
    ln = line
    band = ln.code[0]
    bias = Bias(ln)
    acc, out = 0, []
    for n in range(2 * cycles):
        integ = integ0 if n < cycles else integ1
        a = acc + ((integ >> 4) & 15)
        fine = min((integ >> 8) + (a >> 4), 15)
        acc = a & 15
        if n == 0:
            bias.i = ln.i_code[band][fine]
            bias.x = ln.i_code[band][fine] - ln.i_code[band][0]
        bias.settle(t_ref / 2, band, fine, 1, 0)
        out.append(8 * ln.td(bias.i))
        bias.settle(t_ref / 2, band, fine, 1, 0)
    m = np.convolve(np.asarray(out), np.ones(16) / 16, mode="valid")   # m[i]: cycles i..i+15
    before, after = m[cycles - 16], m[-1]
    lo, hi = min(before, after), max(before, after)
    seen = m[cycles - 15:]
    kick = max(0.0, float(seen.max() - hi), float(lo - seen.min()))
    return kick, float(after - before)
