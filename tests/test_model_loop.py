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
