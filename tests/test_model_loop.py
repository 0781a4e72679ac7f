"""The loop model's measuring functions (model/loop.py) against closed forms.

A phase modulation of small index beta on a carrier puts beta/2 in each first sideband
(20 log10(beta / 2) dBc); a time modulation a sin(2 pi f t) of the edges of a clock at f0 is
beta = 2 pi f0 a. White time error of rms sigma sampled at fs spreads sigma^2 evenly over 0..fs/2.
"""
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop as lm  # noqa: E402

F_REF = 62.5e6
F0 = 8 * F_REF


def edges_with(mod, n_ref=1024):
    m = np.arange(8 * n_ref)
    t = m / F0
    return t + mod(t)


def test_spur_of_a_sine_time_modulation():
    a = 2e-12
    t = edges_with(lambda t: a * np.sin(2 * np.pi * 3 * F_REF * t))
    s = lm.spurs(t, F_REF)
    want = 20 * math.log10(2 * math.pi * F0 * a / 2)
    assert abs(s[3] - want) < 0.1 and abs(s[-3] - want) < 0.1
    # one sample a period: the offsets k and k - 8 are the same frequency of the edge samples
    assert abs(s[5] - want) < 0.1 and abs(s[-5] - want) < 0.1
    assert max(v for k, v in s.items() if abs(k) not in (3, 5)) < want - 40


def test_spur_of_a_repeating_interval_pattern():
    # one interval of every cycle 10 ps long and the next 10 ps short: a repeating pattern at f_ref
    n_ref = 512
    x = np.zeros(8 * n_ref)
    x[3::8] = 10e-12
    t = np.arange(8 * n_ref) / F0 + x
    s = lm.spurs(t, F_REF)
    # the pattern's Fourier coefficient at k f_ref: c_k = (1/8) sum_j x_j exp(-j 2 pi k j / 8),
    # here 10 ps / 8 in magnitude; the sideband is 2 pi f0 |c_k| (a sine a sin: c = a/2, beta/2)
    k = 1
    c = 10e-12 / 8
    want = 20 * math.log10(2 * math.pi * F0 * c)
    assert abs(s[k] - want) < 0.1


def test_rms_band_of_white_time_error():
    rng = np.random.default_rng(7)
    sigma = 3e-12
    x = rng.normal(0, sigma, 8 * 16384)
    fs = F0
    got = lm.rms_band(x, fs, 1e4, 31.25e6)
    want = sigma * math.sqrt((31.25e6 - 1e4) / (fs / 2))
    assert abs(got / want - 1) < 0.05


# ---- The loop's latency, the fine filter and the carry on a made-up line ------------------------

def made_up_fit(tau_ns=8.0, tau_filt_ns=200.0):
    """A line of the model's form, not a measured one: td = 2 ns at 41 uA going as I^-0.7, the
    DAC I(n, F) = 20 + 3 n + 0.25 F uA, every PH interval td, no wake transient."""
    i_tab = np.geomspace(10.0, 120.0, 16)
    return {"td_of_i": {"i_ua": i_tab.tolist(), "td_ns": (2.0 * (41.0 / i_tab) ** 0.7).tolist()},
            "i_ua": [[20 + 3 * n + 0.25 * f for f in range(16)] for n in range(16)],
            "tau_ns": tau_ns, "tau_filt_ns": tau_filt_ns, "wake": None,
            "intervals_ps": [[2000.0] * 8 for _ in range(10)], "ph1_ps": None,
            "interval_code": [7, 0],
            "drift": {"td_ns": 2.0, "td_hot_ns": 2.04, "td_cold_ns": 1.96}}


class StepCtrl:
    """A stand-in for the logic with fixed codes that counts its decisions: integ moves +1 on a
    late (or slip) and -1 on an early, at the REF edge that samples it."""

    def __init__(self):
        self.band, self.fine, self.filt, self.pdn, self.clr = 7, 0, 0, 0, 0
        self.k, self.gear, self.lock, self.state, self.integ = 0, 0, 0, 3, 0

    def step(self, rst_n=1, early=0, slip=0, we=0, addr=0, wdata=0):
        self.integ += 1 if (slip or not early) else -1


def test_latency_one_decision_queue():
    # DR-29: the comparison of PH9(n) with PH1(n+1) is sampled at REF(n+2). The line runs early
    # (8 td < T) until cycle m, whose period is then made short: PH9(m) comes after PH1(m+1), and
    # the code must first move up at the edge REF(m+2).
    line = lm.Line(made_up_fit())
    td = line.td(line.i_code[7][0])
    lp = lm.Loop(line, "tt", 8 * td * 1.05)
    lp.ctrl = StepCtrl()
    lp.bias.i = line.i_code[7][0]
    m = 20
    codes = []
    for n in range(30):
        r = lp.cycle(t_ref=8 * td * (0.95 if n >= m else 1.05))
        codes.append(r["integ"])
    moves = np.diff(codes)                 # moves[n - 1]: the move at REF(n)
    assert all(v == -1 for v in moves[1:m + 1])
    assert moves[m] == -1 and moves[m + 1] == +1   # REF(m+1): still early; REF(m+2): late


def test_filter_cascade_and_toggle():
    # filt = 1: I follows b + u through two poles (tau, tau_filt); the closed form over a half
    # cycle against small steps; a toggle of filt with the capacitor at the present value moves
    # nothing.
    line = lm.Line(made_up_fit())
    a, b = lm.Bias(line), lm.Bias(line)
    a.i = b.i = line.i_code[7][3]
    a.x = b.x = line.i_code[7][3] - line.i_code[7][0]
    for _ in range(40):
        a.settle(8e-9, 7, 9, 1, 0)
        for _ in range(800):
            b.settle(1e-11, 7, 9, 1, 0)
    assert abs(a.i - b.i) < 1e-6 * a.i and abs(a.x - b.x) < 1e-6 * a.i
    c = lm.Bias(line)
    c.i, c.x = line.i_code[7][9], line.i_code[7][9] - line.i_code[7][0]
    for filt in (1, 0, 1, 0):
        c.settle(8e-9, 7, 9, filt, 0)
        assert abs(c.i - line.i_code[7][9]) < 1e-12


def test_carry_kick_is_the_intended_step():
    # DR-30: with the delta-sigma on the binary code and one filter for the fine DAC, 0x7F0 -> 0x800
    # moves the 16-cycle mean by 1/16 LSB and no further.
    line = lm.Line(made_up_fit())
    kick, step = lm.carry_kick(line, 16e-9)
    lsb = 8 * (line.td(line.i_code[7][8]) - line.td(line.i_code[7][7]))
    assert kick < 0.01 * abs(lsb)
    assert abs(step / (lsb / 16) - 1) < 0.05


def test_wake_replays_the_fit_transient():
    # DR-29: after standby (VBN clamped, I = 0) the bias follows the fit's wake transient g(t)
    # times the code's current, then the ordinary dynamics from where it ended.
    fit = made_up_fit()
    fit["wake"] = {"t_ns": [0.0, 50.0, 100.0, 150.0], "g": [0.0, 0.5, 1.1, 1.0], "wake_ns": 150.0}
    line = lm.Line(fit)
    b = lm.Bias(line)
    b.settle(8e-9, 7, 4, 0, 1)
    assert b.i == 0.0
    i_code = line.i_code[7][4]
    b.settle(25e-9, 7, 4, 0, 0)
    assert abs(b.i - 0.25 * i_code) < 1e-9
    b.settle(50e-9, 7, 4, 0, 0)
    assert abs(b.i - 0.8 * i_code) < 1e-9
    b.settle(100e-9, 7, 4, 0, 0)             # past the transient: from g = 1.0 on, steady
    assert abs(b.i - i_code) < 1e-9 and b.t_wake is None


def test_settle_cycles_counts_reference_cycles():
    """The settling count (the loop bench's transient and the model both use it): cycles from the
    step through the last cycle whose 8-cycle window is not settled (a mean beyond +-50 ps, or a
    cycle without an error); None when the last 16 cycles are not all settled."""
    es = np.array([-500e-12] * 20 + [0.0] * 40)
    assert lm.settle_cycles(es) == 20 + 7                 # the window ending at cycle 26 holds cycle 19
    es[30] = np.nan                                        # a cycle with a lost edge, later
    assert lm.settle_cycles(es) == 30 + 7 + 1
    es = np.array([-500e-12] * 50 + [0.0] * 10)            # settled only in the last 10 cycles
    assert lm.settle_cycles(es) is None
    es = np.array([-40e-12, -60e-12] * 30)                 # a mean of -50 ps is within the band
    assert lm.settle_cycles(es) == 8


def test_scale_to_puts_the_lock_at_the_given_code():
    """The settling test's model runs on its line scaled to the core's lock code (model/loop.py
    scale_to): on the made-up line, at band 7 and integrator 0x580 (F 5 and 6 dithered half and
    half), the scaled line's 8 td equals T_ref at the filtered current of that code."""
    line = lm.Line(made_up_fit())
    t_ref = 16e-9
    s = lm.scale_to(line, 7, 0x580, t_ref)
    i_mid = 0.5 * (line.i_code[7][5] + line.i_code[7][6])
    assert abs(8 * line.td(i_mid) * s / t_ref - 1) < 1e-12
    # at F 15 the delta-sigma bit is held off: the code's current is I(n, 15)
    s15 = lm.scale_to(line, 7, 0xFF0, t_ref)
    assert abs(8 * line.td(line.i_code[7][15]) * s15 / t_ref - 1) < 1e-12
