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
