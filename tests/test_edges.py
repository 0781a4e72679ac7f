"""model/edges.py on signals with known answers, and its refusals of bad input.

Run from the repository root: python3 -m pytest -q tests/test_edges.py
"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import edges  # noqa: E402

VDD = 1.8
T_OUT = 2e-9        # 500 MHz output period
T_REF = 16e-9       # 62.5 MHz reference period
TD = T_REF / 8      # cell delay


# ---------------------------------------------------------------------------------------------
# Known signals
# ---------------------------------------------------------------------------------------------

def ideal_square(t, t_rise, period, duty):
    """0 / VDD square wave, high for duty*period from t_rise + n*period; transitions are instant."""
    return VDD * (((t - t_rise) % period) < duty * period)


def trapezoid_breakpoints(rise50, fall50, tr, tf):
    """Breakpoints (t, v) of a 0 / VDD pulse train with 50 % crossings rise50[n], fall50[n]."""
    tb, vb = [], []
    for r, f in zip(rise50, fall50):
        tb += [r - tr / 2, r + tr / 2, f - tf / 2, f + tf / 2]
        vb += [0.0, VDD, VDD, 0.0]
    return np.array(tb), np.array(vb)


def sample(tb, vb, t):
    return np.interp(t, tb, vb)


# ---------------------------------------------------------------------------------------------
# Ideal square waves: every edge within half a step, so duty and skew within one step
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("step", [T_OUT / 20, T_OUT / 2000], ids=["coarse", "fine"])
def test_square_duty_and_skew(step):
    t = np.arange(0, 40 * T_OUT, step)
    t0, duty, skew = 0.3137e-9, 0.40, 37.3e-12
    a = ideal_square(t, t0, T_OUT, duty)
    b = ideal_square(t, t0 + skew, T_OUT, duty)

    ra = edges.rising_edges(t, a, VDD)
    rb = edges.rising_edges(t, b, VDD)
    true = t0 + T_OUT * np.arange(ra.size)
    assert np.all(np.abs(ra - true) <= step / 2 * (1 + 1e-9))
    assert ra.size == rb.size == 40
    assert np.all(np.abs((rb - ra) - skew) <= step * (1 + 1e-9))

    d = edges.duty_cycles(t, a, VDD)
    assert d.size == 39                          # complete cycles only
    assert np.all(np.abs(d - 100 * duty) <= 100 * 2 * step / T_OUT)
    assert np.all(np.abs(edges.periods(ra) - T_OUT) <= step * (1 + 1e-9))


def test_square_on_the_grid_is_exact():
    # Edges half-way between samples: the interpolated crossing is exactly the edge.
    step = 50e-12
    t = np.arange(0, 10 * T_OUT, step)
    a = ideal_square(t, step / 2, T_OUT, 0.5)
    r = edges.rising_edges(t, a, VDD)
    assert np.allclose(r, step / 2 + T_OUT * np.arange(10), rtol=0, atol=1e-21)
    assert np.allclose(edges.duty_cycles(t, a, VDD), 50.0, rtol=0, atol=1e-9)


# ---------------------------------------------------------------------------------------------
# Finite-slew trapezoids: duty at vdd/2 is exact when the crossing's samples lie on the ramp
# ---------------------------------------------------------------------------------------------

def test_trapezoid_duty_matches_analytic():
    tr, tf = 80e-12, 120e-12
    n = 30
    rise_start = 0.1e-9 + T_OUT * np.arange(n)
    fall_start = rise_start + 0.9e-9
    rise50, fall50 = rise_start + tr / 2, fall_start + tf / 2
    duty = 100 * (fall50[0] - rise50[0]) / T_OUT             # 46 %
    assert duty == pytest.approx(46.0)

    tb, vb = trapezoid_breakpoints(rise50, fall50, tr, tf)
    uniform = np.arange(0, n * T_OUT, 10e-12)                 # step < tr/2: samples on the ramp
    rng = np.random.default_rng(1)
    ngspice_like = np.unique(np.concatenate((tb, rng.uniform(0, n * T_OUT, 3000))))
    for t in (uniform, ngspice_like):
        v = sample(tb, vb, t)
        d = edges.duty_cycles(t, v, VDD)
        assert d.size == n - 1
        assert np.allclose(d, duty, rtol=1e-12, atol=0)
        assert np.allclose(edges.falling_edges(t, v, VDD), fall50, rtol=0, atol=1e-20)


def test_trapezoid_crossing_at_other_levels():
    # At 20 % and 80 % of VDD the rise is 0.2 and 0.8 of the way through the ramp.
    tr = 100e-12
    tb, vb = trapezoid_breakpoints([1e-9], [2e-9], tr, tr)
    t = np.linspace(0, 3e-9, 3001)
    v = sample(tb, vb, t)
    lo = edges.crossings(t, v, 0.2 * VDD, "rise")
    hi = edges.crossings(t, v, 0.8 * VDD, "rise")
    assert hi[0] - lo[0] == pytest.approx(0.6 * tr, rel=1e-9)
    both = edges.crossings(t, v, VDD / 2, "both")
    assert np.allclose(both, [1e-9, 2e-9], rtol=0, atol=1e-21)


# ---------------------------------------------------------------------------------------------
# A jittered edge sequence: periods recovered to 1 fs
# ---------------------------------------------------------------------------------------------

def test_jittered_periods_recovered():
    rng = np.random.default_rng(20240611)
    n = 500
    true_periods = T_OUT + 2e-12 * rng.standard_normal(n)
    rise50 = 0.2e-9 + np.concatenate(([0.0], np.cumsum(true_periods)))
    fall50 = rise50 + T_OUT / 2 + 1e-12 * rng.standard_normal(rise50.size)
    tb, vb = trapezoid_breakpoints(rise50, fall50, 50e-12, 50e-12)
    t = np.arange(0, rise50[-1] + T_OUT / 2, 5e-12)
    v = sample(tb, vb, t)

    r = edges.rising_edges(t, v, VDD)
    assert r.size == n + 1
    assert np.max(np.abs(r - rise50)) < 1e-15
    assert np.max(np.abs(edges.periods(r) - true_periods)) < 1e-15
    d = edges.duty_cycles(t, v, VDD)
    assert np.allclose(d, 100 * (fall50[:-1] - rise50[:-1]) / true_periods, rtol=1e-9, atol=0)


# ---------------------------------------------------------------------------------------------
# Samples exactly at the level: handled once
# ---------------------------------------------------------------------------------------------

def test_samples_at_the_level():
    half = VDD / 2
    t = np.arange(6.0)
    # through the level on a sample: one rise, at that sample
    assert list(edges.crossings(t, [0, 0, half, VDD, VDD, VDD], half)) == [2.0]
    # a plateau at the level: one rise, where the level is first reached
    assert list(edges.crossings(t, [0, half, half, half, VDD, VDD], half)) == [1.0]
    # one fall through a sample, with 'both' giving each crossing once
    assert list(edges.crossings(t, [0, half, VDD, half, 0, 0], half, "both")) == [1.0, 3.0]
    # a touch of the level is no crossing
    with pytest.raises(ValueError, match="no rise crossing"):
        edges.crossings(t, [0, 0, half, 0, 0, 0], half)
    # a record that starts at the level has no crossing there
    with pytest.raises(ValueError, match="no rise crossing"):
        edges.crossings(t, [half, VDD, VDD, VDD, VDD, VDD], half)


# ---------------------------------------------------------------------------------------------
# PH9 of cycle n against PH1 of cycle n+1
# ---------------------------------------------------------------------------------------------

def synthetic_ref_ph(m=40, seed=7):
    """REF edges, PH1 edges (one a cycle, REF + td), PH9 edges set by a known error sequence."""
    rng = np.random.default_rng(seed)
    ref = 0.5e-9 + np.concatenate(([0.0], np.cumsum(T_REF + 3e-12 * rng.standard_normal(m - 1))))
    ph1 = ref + TD + 5e-12 * rng.standard_normal(m)
    err = rng.uniform(-50e-12, 50e-12, m - 1)
    err[5], err[9] = 0.9 * TD, -5e-9                   # PH9 nearly one td early; PH9 5 ns late
    ph9 = ph1[1:] - err                                # PH9 of n, n = 0..m-2
    ph1 = np.concatenate(([ref[0] - 7 * TD], ph1))     # a PH1 edge before the record: ignored
    return ref, ph1, ph9, err


def test_phase_errors_known_sequence():
    ref, ph1, ph9, err = synthetic_ref_ph()
    e = edges.phase_errors(ref, ph1, ph9)
    assert e.size == ref.size - 2                      # n = 0..M-3; cycle M-2 has no window
    assert np.allclose(e, err[:ref.size - 2], rtol=0, atol=1e-21)
    p9, p1 = edges.pair_next(ref, ph1, ph9)
    assert np.all((p9 >= ref[1:-1]) & (p9 < ref[2:]))
    assert np.all((p1 >= ref[1:-1]) & (p1 < ref[2:]))


def test_phase_errors_from_waveforms():
    ref, ph1, ph9, err = synthetic_ref_ph(m=12, seed=3)
    t = np.arange(-2e-9, ref[-1] + T_REF, 10e-12)
    slew, width = 60e-12, 1e-9
    wave = {name: sample(*trapezoid_breakpoints(e, e + width, slew, slew), t)
            for name, e in (("ref", ref), ("ph1", ph1), ("ph9", ph9))}
    r = {name: edges.rising_edges(t, v, VDD) for name, v in wave.items()}
    e = edges.phase_errors(r["ref"], r["ph1"], r["ph9"])
    assert np.allclose(e, err[:ref.size - 2], rtol=0, atol=1e-18)


def test_phase_errors_refuses_missing_and_double_edges():
    ref, ph1, ph9, _ = synthetic_ref_ph()
    with pytest.raises(ValueError, match=r"PH9 edges .*: window 5 .* holds 0 edges"):
        edges.phase_errors(ref, ph1, np.delete(ph9, 4))          # PH9 of cycle 4 missing
    extra = np.sort(np.append(ph1, ref[6] + 3 * TD))            # two PH1 edges in one cycle
    with pytest.raises(ValueError, match=r"PH1 edges .*: window 6 .* holds 2 edges"):
        edges.phase_errors(ref, extra, ph9)
    with pytest.raises(ValueError, match="at least 3"):
        edges.phase_errors(ref[:2], ph1, ph9)
    with pytest.raises(ValueError, match="not strictly increasing"):
        edges.phase_errors(ref, ph1[::-1], ph9)


# ---------------------------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------------------------

def test_power_of_a_known_current():
    # A linear current: trapezoids are exact, also with window ends between samples.
    rng = np.random.default_rng(11)
    t = np.unique(rng.uniform(0, 100e-9, 777))
    i0, k = 4e-3, 2e4                                   # 4 mA + 20 uA/ns
    i = i0 + k * t
    t0, t1 = 13.37e-9, 71.1e-9
    p = edges.mean_power(t, i, VDD, t0, t1)
    assert p == pytest.approx(VDD * (i0 + k * (t0 + t1) / 2), rel=1e-12)
    # the same with vdd as a waveform
    assert edges.mean_power(t, i, np.full(t.size, VDD), t0, t1) == pytest.approx(p, rel=1e-14)

    # A sine riding on 5 mA, over whole periods: the mean is VDD * 5 mA.
    t = np.linspace(0, 8 * T_REF, 8 * 2000 + 1)
    i = 5e-3 + 3e-3 * np.sin(2 * np.pi * t / T_OUT)
    assert edges.mean_power(t, i, VDD, 0, 8 * T_REF) == pytest.approx(VDD * 5e-3, rel=1e-9)


def test_power_refuses_bad_windows():
    t = np.linspace(0, 10e-9, 101)
    i = np.full(t.size, 1e-3)
    with pytest.raises(ValueError, match="outside the axis"):
        edges.mean_power(t, i, VDD, 5e-9, 12e-9)               # a truncated run
    with pytest.raises(ValueError, match="t0 < t1"):
        edges.mean_power(t, i, VDD, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="vdd must be a positive"):
        edges.mean_power(t, i, 0.0, 1e-9, 2e-9)
    i[50] = np.nan
    with pytest.raises(ValueError, match="i_supply has NaN"):
        edges.mean_power(t, i, VDD, 1e-9, 9e-9)


# ---------------------------------------------------------------------------------------------
# Bad input to the measurements
# ---------------------------------------------------------------------------------------------

def test_measurements_refuse_bad_input():
    t = np.linspace(0, 10e-9, 1001)
    v = ideal_square(t, 1.1e-9, T_OUT, 0.5)
    with pytest.raises(ValueError, match="no rise crossing"):
        edges.rising_edges(t, np.full(t.size, 0.2), VDD)       # stuck low
    with pytest.raises(ValueError, match="no fall crossing"):
        edges.falling_edges(t, np.where(t > 1e-9, VDD, 0.0), VDD)
    with pytest.raises(ValueError, match="not strictly increasing"):
        edges.rising_edges(t[::-1], v, VDD)
    t_dup = t.copy()
    t_dup[10] = t_dup[9]
    with pytest.raises(ValueError, match="not strictly increasing at index 10"):
        edges.rising_edges(t_dup, v, VDD)
    v_nan = v.copy()
    v_nan[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        edges.rising_edges(t, v_nan, VDD)
    with pytest.raises(ValueError, match="shape"):
        edges.rising_edges(t, v[:-1], VDD)
    with pytest.raises(ValueError, match="at least 2"):
        edges.rising_edges(t[:1], v[:1], VDD)
    with pytest.raises(ValueError, match="edge must be"):
        edges.crossings(t, v, VDD / 2, "up")
    # truncated axis: one rising edge gives no period and no complete cycle
    short = t < 2e-9
    with pytest.raises(ValueError, match="at least 2"):
        edges.periods(edges.rising_edges(t[short], v[short], VDD))
    with pytest.raises(ValueError, match="no complete cycle"):
        edges.duty_cycles(t[short], v[short], VDD)


# ---------------------------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------------------------

def write_wrdata(path, names, columns):
    """The layout ngspice 45 writes: a leading space, each field '% .8e' padded to 16 columns."""
    lines = ["".join(f" {n:<15}" for n in names)]
    for row in np.column_stack(columns):
        lines.append("".join(f" {x:.8e} " if x >= 0 else f"{x:.8e} " for x in row))
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_round_trip(tmp_path):
    t = np.linspace(0, 8e-9, 801)
    ph1 = ideal_square(t, 1e-9, T_OUT, 0.5)
    i = -3e-3 * np.ones(t.size)
    f = tmp_path / "single.txt"
    write_wrdata(f, ["time", "v(ph1)", "i(vdd)"], [t, ph1, i])
    d = edges.load_wrdata(f)
    assert sorted(d) == ["i(vdd)", "time", "v(ph1)"]
    assert np.allclose(d["time"], t, rtol=1e-8, atol=0)
    assert np.array_equal(d["v(ph1)"], ph1)
    assert edges.rising_edges(d["time"], d["v(ph1)"], VDD).size == 4
    assert edges.mean_power(d["time"], -d["i(vdd)"], VDD, 0, 8e-9) == pytest.approx(5.4e-3)

    # Without wr_singlescale: time/value pairs with the same axis are folded into one.
    g = tmp_path / "pairs.txt"
    write_wrdata(g, ["time", "v(ph1)", "time", "i(vdd)"], [t, ph1, t, i])
    p = edges.load_wrdata(g)
    assert sorted(p) == sorted(d)
    assert all(np.array_equal(p[k], d[k]) for k in d)


def test_wrdata_refusals(tmp_path):
    def refused(text, match, name="bad.txt"):
        f = tmp_path / name
        f.write_text(text)
        with pytest.raises(ValueError, match=match):
            edges.load_wrdata(f)

    with pytest.raises(ValueError, match="no such file"):
        edges.load_wrdata(tmp_path / "missing.txt")
    refused("", "empty file")
    refused("  \n\n", "empty file")
    refused(" 0.0 0.0\n 1e-9 1.8\n", "no header")
    refused(" v-sweep v(a)\n 0 0\n 1 1\n", "expected 'time'")
    refused(" time v(a)\n", "0 data row")
    refused(" time v(a)\n 0 0\n", "1 data row")
    refused(" time v(a) v(b)\n 0 0 0\n 1e-9 1.8\n 2e-9 0 0\n", "line 3 has 2 columns")
    refused(" time v(a)\n 0 0\n 1e-9 1.8 0.5\n", "line 3 has 3 columns")
    refused(" time v(a)\n 0 0\n 1e-9 abc\n", "line 3: 'abc' is not a number")
    # line numbers count the lines of the file, blank ones too
    refused(" time v(a)\n\n 0 0\n 1e-9 1,8\n", "line 4: '1,8' is not a number")
    refused(" time v(a)\n 0 0\n 1e-9 nan\n 2e-9 0\n", "line 3, column 'v[(]a[)]' is NaN")
    refused(" time v(a)\n 0 0\n 2e-9 1.8\n 1e-9 0\n", "not strictly increasing")
    refused(" time v(a)\n 0 0\n 0 1.8\n", "not strictly increasing")
    refused(" time v(a) time v(b)\n 0 0 0 0\n 1e-9 1 2e-9 1\n", "differs from column 1")
    refused(" time v(a) v(a)\n 0 0 0\n 1e-9 1 1\n", "repeated vector names")


def test_repeated_time_keep_last(tmp_path):
    """An event row written twice at one time: refused by default, second row kept on request."""
    f = tmp_path / "rep.txt"
    f.write_text("time v(a)\n0 0\n1e-9 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(ValueError, match="not strictly increasing"):
        edges.load_wrdata(f)
    d = edges.load_wrdata(f, repeated_time="keep_last")
    assert list(d["time"]) == [0, 1e-9, 2e-9]
    assert list(d["v(a)"]) == [0, 1.8, 1.8]
    g = tmp_path / "back.txt"
    g.write_text("time v(a)\n0 0\n2e-9 0\n1e-9 1.8\n")
    with pytest.raises(ValueError, match="not strictly increasing"):
        edges.load_wrdata(g, repeated_time="keep_last")


def test_crossings_not_required():
    """A flag that never falls: an empty array when asked with required=False, an error otherwise."""
    t = np.linspace(0, 1e-8, 11)
    v = np.where(t > 4e-9, 1.8, 0.0)
    assert edges.crossings(t, v, 0.9, "fall", required=False).size == 0
    with pytest.raises(ValueError, match="no fall crossing"):
        edges.crossings(t, v, 0.9, "fall")
    assert edges.crossings(t, v, 0.9, "rise", required=False).size == 1


# ---------------------------------------------------------------------------------------------
# The output's fixed pattern by position (DR-44; the closed forms are in model/edges.py)
# ---------------------------------------------------------------------------------------------

def pattern_cycles(e, n=12, seed=11, td_jitter=2e-12, clk_delay=None):
    """PH1..PH9 of n cycles whose intervals are td_n + e_j (e sums to zero), td_n moving a little
    from cycle to cycle, cycles 16 ns apart with a random offset; the output's rises PHj + d_j."""
    rng = np.random.default_rng(seed)
    e = np.asarray(e, float)
    td = TD * 0.93 + td_jitter * rng.standard_normal(n)
    start = 1e-9 + np.arange(n) * T_REF + 20e-12 * rng.standard_normal(n)
    ph = start[:, None] + np.concatenate(([0.0], np.arange(1, 9))) * td[:, None] \
        + np.concatenate(([0.0], np.cumsum(e)))[None, :]
    clk = None if clk_delay is None else ph[:, :8] + np.asarray(clk_delay, float)[None, :]
    return ph, clk


def one_edge_spur(d, t_out):
    th = 2 * np.pi * d / t_out
    return 20 * np.log10(2 * abs(np.sin(th / 2)) / np.sqrt(50 + 14 * np.cos(th)))


def test_pattern_even_grid_has_no_spur():
    s = edges.pattern_spurs(np.zeros(8), T_REF)
    assert sorted(s) == [-7, -6, -5, -4, -3, -2, -1, 1, 2, 3, 4, 5, 6, 7]
    assert max(s.values()) < -250
    ph, clk = pattern_cycles(np.zeros(8), clk_delay=np.full(8, 310e-12))
    f = edges.fixed_pattern(ph, clk)
    assert f["ph_interval_err_max_ps"] < 1e-6 and f["ph_pattern_rms_ps"] < 1e-6
    assert f["ph_pattern_spur_dbc"] < -200 and f["clkout_pattern_spur_dbc"] < -200


@pytest.mark.parametrize("d", [1e-12, 10e-12, 40e-12, 200e-12])
@pytest.mark.parametrize("pos", [1, 4, 7])
def test_pattern_one_edge_moved(d, pos):
    # exact in spurs()'s terms at any d: 2 |sin(pi d/T_out)| / sqrt(50 + 14 cos(2 pi d/T_out)), every k
    x = np.zeros(8)
    x[pos] = d
    s = edges.pattern_spurs(x, T_REF)
    want = one_edge_spur(d, T_OUT)
    assert all(abs(v - want) < 1e-6 for v in s.values())
    # the small-d form pi d / (4 T_out): -48.1 dBc for 10 ps at 500 MHz
    if d <= 10e-12:
        assert abs(want - 20 * np.log10(np.pi * d / (4 * T_OUT))) < 0.01
    # the same from whole cycles: PH edge pos+1 late by d means intervals +d, -d
    e = np.zeros(8)
    e[pos - 1], e[pos] = d, -d
    ph, _ = pattern_cycles(e)
    f = edges.fixed_pattern(ph)
    t_out = np.mean(ph[:, 8] - ph[:, 0]) / 8                    # the cycles' own output period
    assert abs(f["ph_pattern_spur_dbc"] - one_edge_spur(d, t_out)) < 1e-6
    assert abs(f[f"ph_pattern_ps_{pos + 1}"] - d * 1e12) < 1e-3
    assert abs(f["ph_pattern_rms_ps"] - d * 1e12 * np.sqrt(7) / 8) < 1e-3


@pytest.mark.parametrize("j", [0, 3, 7])
def test_pattern_one_interval_longer(j):
    # one interval d longer, the cycle closing: spur_k ~ pi d / (8 T_out sin(pi k / 8)), worst at
    # k = +-1 and +-7 alike (spurs() reads k = 7 as k = -1)
    d = 2e-12
    e = np.full(8, -d / 8)
    e[j] += d
    ph, _ = pattern_cycles(e)
    err = edges.interval_errors(ph)
    assert np.allclose(err, e[None, :], rtol=0, atol=1e-17)
    per = ph[:, 8] - ph[:, 0]
    x = edges.edge_pattern(ph[:, :8], per).mean(axis=0)
    s = edges.pattern_spurs(x, per.mean())
    for k in range(1, 8):
        want = 20 * np.log10(np.pi * d / (per.mean() * np.sin(np.pi * k / 8)))
        assert abs(s[k] - want) < 0.01 and abs(s[-k] - want) < 0.01
    f = edges.fixed_pattern(ph)
    assert abs(f["ph_pattern_spur_dbc"] - s[1]) < 1e-9 and abs(f["ph_pattern_spur_k"]) == 1   # ties: least |k|


def test_pattern_interval_errors_mean_and_spread():
    # intervals by position: a known fixed pattern plus a known per-cycle wobble at position 3
    e = np.array([0.0, 40, 20, -8, 9, 20, -35, -46]) * 1e-12
    e -= e.mean()
    ph, _ = pattern_cycles(e, n=10)
    wob = np.array([-3, 1, 0, 2, 3, 0, -1, 0, 0, -2]) * 1e-12     # sums to zero
    ph[:, 3:] += wob[:, None]                                    # PH4..PH9 move: interval 3 only
    f = edges.fixed_pattern(ph)
    td = np.mean(ph[:, 8] - ph[:, 0]) / 8
    for j in range(8):
        assert abs(f[f"ph_interval_err_ps_{j + 1}"] - e[j] * 1e12) < 1e-3
    # the wobble also moves each cycle's grid (PH9 - PH1) by wob/8 at every position
    assert abs(f["ph_interval_spread_ps_3"] - 6.0 * 7 / 8) < 1e-3
    assert abs(f["ph_interval_spread_ps_1"] - 6.0 / 8) < 1e-3
    assert abs(f["ph_interval_err_max_ps"] - np.abs(e).max() * 1e12) < 1e-3
    assert abs(f["ph_interval_err_max_pct"] - np.abs(e).max() / td * 100) < 1e-6
    assert f["pattern_cycles"] == 10 and abs(f["pattern_td_ns"] - td * 1e9) < 1e-9
    # the pattern is the running sum of the interval errors
    xs = np.concatenate(([0.0], np.cumsum(e)[:-1]))
    assert all(abs(f[f"ph_pattern_ps_{j + 1}"] - xs[j] * 1e12) < 1e-3 for j in range(8))
    assert abs(f["ph_pattern_rms_ps"] - np.std(xs) * 1e12) < 1e-3


def test_pattern_clkout_by_position():
    # the output's rises: PHj plus a delay by position; its pattern is PH's plus the delays' own
    e = np.array([0.0, 30, 12, -8, 9, 15, -26, -32]) * 1e-12
    e -= e.mean()
    dly = np.array([300, 305, 298, 310, 300, 302, 296, 300.0]) * 1e-12
    ph, clk = pattern_cycles(e, clk_delay=dly)
    stray = np.sort(np.concatenate((clk.ravel(), [ph[0, 0] - 1e-9, ph[-1, 8] + 1e-9])))
    got = edges.clkout_by_position(ph, stray)
    assert np.array_equal(got, clk)
    f = edges.fixed_pattern(ph, got)
    xs = np.concatenate(([0.0], np.cumsum(e)[:-1])) + dly - dly[0]
    assert all(abs(f[f"clkout_pattern_ps_{j + 1}"] - xs[j] * 1e12) < 1e-3 for j in range(8))
    assert abs(f["clkout_pattern_spur_dbc"] - max(edges.pattern_spurs(xs, T_REF * 0.93).values())) < 0.02
    assert f["clkout_pattern_spread_max_ps"] < 1e-3
    with pytest.raises(ValueError, match=r"cycle 2: 0 rises in \[PH4, PH5\)"):
        edges.clkout_by_position(ph, np.delete(clk.ravel(), 2 * 8 + 3))
    with pytest.raises(ValueError, match=r"cycle 5: 2 rises in \[PH8, PH9\)"):
        edges.clkout_by_position(ph, np.sort(np.append(clk.ravel(), ph[5, 7] + 900e-12)))


def test_pattern_by_position_from_waveforms():
    # PH1..PH9 as trapezoids on a sampled axis: rising_edges, then by_position, recover the pattern
    e = np.array([0.0, 40, 20, -8, 9, 20, -35, -46]) * 1e-12
    e -= e.mean()
    ph, clk = pattern_cycles(e, n=6, clk_delay=np.full(8, 350e-12))
    t = np.arange(0, ph[-1, 8] + 3e-9, 5e-12)
    wave = {}
    for j in range(9):
        r = ph[:, j]
        wave[j + 1] = sample(*trapezoid_breakpoints(r, r + 0.9e-9, 80e-12, 80e-12), t)
    r = {j: edges.rising_edges(t, wave[j], VDD) for j in wave}
    got = edges.by_position(r[1], r[9], [r[j] for j in range(2, 9)],
                            names=[f"PH{j}" for j in range(2, 9)])
    assert np.allclose(got, ph, rtol=0, atol=1e-15)
    f = edges.fixed_pattern(got)
    assert all(abs(f[f"ph_interval_err_ps_{j + 1}"] - e[j] * 1e12) < 1e-3 for j in range(8))
    with pytest.raises(ValueError, match=r"PH5: cycle 3 .* holds 0 edges"):
        edges.by_position(r[1], r[9], [r[j] if j != 5 else np.delete(r[5], 3) for j in range(2, 9)],
                          names=[f"PH{j}" for j in range(2, 9)])
    with pytest.raises(ValueError, match=r"cycle 1: its first or last edge is missing"):
        edges.by_position(np.where(np.arange(6) == 1, np.nan, r[1]), r[9], [])


def test_pattern_refusals():
    with pytest.raises(ValueError, match="cycles x 9"):
        edges.interval_errors(np.zeros((4, 8)))
    with pytest.raises(ValueError, match="position 3 is not after position 2"):
        edges.interval_errors(np.array([[0, 1, 1, 2, 3, 4, 5, 6, 7.0]]))
    with pytest.raises(ValueError, match="NaN"):
        edges.fixed_pattern(np.array([[0, 1, 2, 3, np.nan, 5, 6, 7, 8.0]]))
    with pytest.raises(ValueError, match="eight finite offsets"):
        edges.pattern_spurs(np.zeros(9), T_REF)
    with pytest.raises(ValueError, match="half an output period"):
        edges.pattern_spurs(np.array([0, 1.2e-9, 0, 0, 0, 0, 0, 0]), T_REF)
    with pytest.raises(ValueError, match="one positive number a cycle"):
        edges.edge_pattern(np.tile(np.arange(8.0), (3, 1)), [8.0, 8.0])


def test_pattern_spur_agrees_with_the_loop_model():
    """model/loop.py's spur of a locked model run (spurs() on its output edges, as the spur row)
    against this file's pattern spur of the same run's PH edges, cycle by cycle: the model's line
    carries a fixed interval pattern (the same for every injection cell), no device noise."""
    from model import loop as lm
    e = np.array([0.0, 30, 12, -8, 9, 15, -26, -32])
    e -= e.mean()
    i_tab = np.geomspace(10.0, 120.0, 16)
    fit = {"td_of_i": {"i_ua": i_tab.tolist(), "td_ns": (2.0 * (41.0 / i_tab) ** 0.7).tolist()},
           "i_ua": [[20 + 3 * n + 0.25 * f for f in range(16)] for n in range(16)],
           "tau_ns": 8.0, "tau_filt_ns": 200.0, "wake": None,
           "intervals_ps": [(2000.0 + e).tolist() for _ in range(10)], "ph1_ps": None,
           "interval_code": [7, 0], "drift": {"td_ns": 2.0, "td_hot_ns": 2.04, "td_cold_ns": 1.96}}
    win, _ = lm.locked_window(lm.Line(fit), "tt", 1 / T_REF, 64, noise=None)
    assert win is not None
    model = max(lm.spurs(lm.edges_out(win), 1 / T_REF).values())
    ph = np.array([r["ph"] for r in win if r["fired"]])
    f = edges.fixed_pattern(ph, ph[:, :8])
    assert f["pattern_cycles"] == 64
    assert abs(f["ph_pattern_spur_dbc"] - model) < 0.05
    assert abs(f["clkout_pattern_spur_dbc"] - model) < 0.05
    # and the two formulas on one strictly periodic record, of a pattern from DR-44's size
    x = np.concatenate(([0.0], np.cumsum(e)[:-1])) * 1e-12
    t = (np.arange(8 * 32) / 8) * T_REF + np.tile(x, 32)
    assert max(lm.spurs(t, 1 / T_REF).values()) == pytest.approx(
        max(edges.pattern_spurs(x, T_REF).values()), abs=1e-9)
