"""Edge measurement on ngspice transient data: crossings, periods, duty, PH9-PH1 phase error, power,
and the output's fixed pattern by position (PH intervals, PH and CLKOUT edge patterns, their spur).

Every function checks its input and raises ValueError with the reason (missing or malformed file,
NaN, a time axis that is not strictly increasing, too few points, no crossing where one is needed,
a window outside the axis). None returns 0 or an empty array in place of a figure.

Units are those of the data: seconds, volts, amperes, watts.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from model import loop as _loop  # noqa: E402  (its spur formula, spurs(), is the one used here)


# ---------------------------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------------------------

def _axis(t, v=None, name="v"):
    """t (and v) as float arrays: 1-D, equal length, >= 2 points, finite, t strictly increasing."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1:
        raise ValueError(f"time axis must be 1-D, got shape {t.shape}")
    if t.size < 2:
        raise ValueError(f"time axis has {t.size} point(s); at least 2 are needed")
    if not np.all(np.isfinite(t)):
        i = int(np.flatnonzero(~np.isfinite(t))[0])
        raise ValueError(f"time axis has NaN or inf at index {i}")
    dt = np.diff(t)
    if np.any(dt <= 0):
        i = int(np.flatnonzero(dt <= 0)[0])
        raise ValueError(f"time axis is not strictly increasing at index {i + 1}: "
                         f"t[{i}] = {t[i]:.12g}, t[{i + 1}] = {t[i + 1]:.12g}")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"{name} has shape {v.shape}, the time axis {t.shape}")
    if not np.all(np.isfinite(v)):
        i = int(np.flatnonzero(~np.isfinite(v))[0])
        raise ValueError(f"{name} has NaN or inf at index {i} (t = {t[i]:.6g} s)")
    return t, v


def _edge_list(edges, name="edges", at_least=1):
    """A list of edge times: 1-D, finite, strictly increasing, at least `at_least` of them."""
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"{name} must be 1-D, got shape {e.shape}")
    if e.size < at_least:
        raise ValueError(f"{name} has {e.size} edge(s); at least {at_least} are needed")
    if not np.all(np.isfinite(e)):
        raise ValueError(f"{name} has NaN or inf")
    if np.any(np.diff(e) <= 0):
        i = int(np.flatnonzero(np.diff(e) <= 0)[0])
        raise ValueError(f"{name} are not strictly increasing at index {i + 1}")
    return e


def _vdd(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be a positive number, got {vdd}")
    return vdd


# ---------------------------------------------------------------------------------------------
# ngspice wrdata files
# ---------------------------------------------------------------------------------------------

def load_wrdata(path, repeated_time="error"):
    """Read an ngspice `wrdata` file; return {name: array}, with the axis under 'time'.

    ngspice writes a time point twice where an event (a d_cosim or XSPICE output) lands on an
    analog step. With repeated_time="keep_last" such a pair of equal times keeps its second row
    (the state after the event); a time that goes backwards is refused either way. The default
    refuses any repeated time.

    Written with `set wr_vecnames` and `set wr_singlescale`: the first line is the vector names,
    the first of them `time`, then one row a time point, whitespace separated.
    Without wr_singlescale ngspice writes pairs of columns (time v1 time v2 ...); that form is
    accepted when every time column is the same, and refused otherwise.
    A file without the name line (wr_vecnames not set) is refused: the columns cannot be named.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    lines = [(k + 1, ln) for k, ln in enumerate(text.splitlines()) if ln.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0][1].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line of vector names "
                         "(write the file with `set wr_vecnames`)")
    if names[0].lower() != "time":
        raise ValueError(f"{path}: first column is '{names[0]}', expected 'time' (a transient)")
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data row(s); at least 2 are needed")

    try:
        data = np.loadtxt([ln for _, ln in rows], dtype=float, comments=None, ndmin=2)
        if data.shape[1] != len(names):
            raise ValueError
    except ValueError:
        _diagnose_rows(path, names, rows)   # raises with the line and the reason
        raise ValueError(f"{path}: data rows do not parse as {len(names)} numbers") from None
    if not np.all(np.isfinite(data)):
        k, j = np.argwhere(~np.isfinite(data))[0]
        raise ValueError(f"{path}: line {rows[k][0]}, column '{names[j]}' is NaN or inf")

    # Pairs form (no wr_singlescale): time v1 time v2 ...; fold the repeated time columns into one.
    if len(names) > 2 and names[2].lower() == "time":
        if len(names) % 2 or any(n.lower() != "time" for n in names[0::2]):
            raise ValueError(f"{path}: header {names} is neither single-scale nor time/value pairs")
        for j in range(2, len(names), 2):
            if not np.array_equal(data[:, j], data[:, 0]):
                raise ValueError(f"{path}: time column {j + 1} differs from column 1; "
                                 "write the file with `set wr_singlescale`")
        names = ["time"] + names[1::2]
        data = data[:, [0] + list(range(1, data.shape[1], 2))]

    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in header {names}")
    if repeated_time not in ("error", "keep_last"):
        raise ValueError(f"repeated_time must be 'error' or 'keep_last', got {repeated_time!r}")
    if repeated_time == "keep_last" and data.shape[0] > 1:
        keep = np.append(np.diff(data[:, 0]) != 0, True)
        data = data[keep]
    _axis(data[:, 0])                       # strictly increasing, >= 2 points
    out = {"time": data[:, 0].copy()}
    out.update({name: data[:, j].copy() for j, name in enumerate(names) if j > 0})
    return out


def _diagnose_rows(path, names, rows):
    """Raise ValueError at the first row that is ragged or not numeric."""
    for line, text in rows:
        words = text.split()
        if len(words) != len(names):
            raise ValueError(f"{path}: line {line} has {len(words)} columns, "
                             f"the header {len(names)}")
        for word in words:
            if not _is_number(word):
                raise ValueError(f"{path}: line {line}: '{word}' is not a number")


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------------------------
# Crossings, periods, duty
# ---------------------------------------------------------------------------------------------

def _crossings(t, v, level):
    """All crossings of `level` in time order, and whether each is rising (see crossings)."""
    t, v = _axis(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    d = v - level
    off = np.flatnonzero(d != 0)            # samples on one side or the other of the level
    a, b = off[:-1], off[1:]                # consecutive off-level samples
    change = np.sign(d[a]) != np.sign(d[b])
    a, b = a[change], b[change]
    adjacent = b == a + 1
    tc = np.where(adjacent,
                  t[a] + (level - v[a]) * (t[b] - t[a]) / (v[b] - v[a]),
                  t[a + 1])                       # first sample exactly at the level
    return tc, d[a] < 0


def crossings(t, v, level, edge="rise", required=True):
    """Times where v crosses `level`, by linear interpolation between the samples around it.

    A crossing is a change of sign of d = v - level between two samples with d != 0. Between two
    adjacent samples a and b it is at  t = t_a + (level - v_a) (t_b - t_a) / (v_b - v_a).
    Samples exactly at the level (d = 0) are handled once: a run of them between a sample below
    and one above gives one crossing, at the first sample of the run (the level is reached there);
    a run that returns to the side it came from (a touch) is no crossing, nor is a run at the
    start of the record. No hysteresis: a glitch through the level counts.
    edge: 'rise' (below -> above), 'fall' (above -> below) or 'both' (all of them, in time order).
    Raises ValueError if there is no crossing of that kind, unless required=False (for a flag
    whose absence is itself the answer, such as a lock flag that never falls): then an empty array.
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    tc, rising = _crossings(t, v, level)
    if edge == "rise":
        tc = tc[rising]
    elif edge == "fall":
        tc = tc[~rising]
    if tc.size == 0 and required:
        t, v = np.asarray(t, float), np.asarray(v, float)
        raise ValueError(f"no {edge} crossing of {float(level):.6g} in [{t[0]:.6g}, {t[-1]:.6g}] s "
                         f"(signal spans {v.min():.6g} .. {v.max():.6g})")
    return tc


def rising_edges(t, v, vdd):
    """Rising crossings of vdd/2."""
    return crossings(t, v, _vdd(vdd) / 2, "rise")


def falling_edges(t, v, vdd):
    """Falling crossings of vdd/2."""
    return crossings(t, v, _vdd(vdd) / 2, "fall")


def periods(edges):
    """T_n = e[n+1] - e[n] for a list of same-kind edges (at least 2)."""
    e = _edge_list(edges, "edges", at_least=2)
    return np.diff(e)


def duty_cycles(t, v, vdd):
    """Duty of each complete cycle, in percent: 100 (f_n - r_n) / (r_{n+1} - r_n).

    A cycle runs from one rising crossing of vdd/2 (r_n) to the next (r_{n+1}); f_n is the one
    falling crossing between them. Partial cycles at either end of the record are not counted.
    Raises ValueError when there is no complete cycle.
    """
    tc, rising = _crossings(t, v, _vdd(vdd) / 2)
    rises, falls = tc[rising], tc[~rising]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edge(s) at vdd/2: no complete cycle to measure duty")
    # Rises and falls alternate (sign changes), so each cycle holds exactly one fall.
    k = np.searchsorted(falls, rises[:-1], side="right")
    if k[-1] >= falls.size or np.any(falls[k] >= rises[1:]):
        raise ValueError("a cycle has no falling edge between its rising edges")
    return 100.0 * (falls[k] - rises[:-1]) / (rises[1:] - rises[:-1])


# ---------------------------------------------------------------------------------------------
# Phase error PH9 (cycle n) against PH1 (cycle n+1)
# ---------------------------------------------------------------------------------------------

def cycle_edges(ref_edges, edges, name="edges", first=0):
    """The one edge in each complete REF window W_m = [ref[m], ref[m+1]), m = first..M-2.

    Raises ValueError naming the window (m counts from ref[0]) if it holds no edge or more than
    one. Edges outside [ref[first], ref[-1]) are ignored.
    """
    ref = _edge_list(ref_edges, "REF edges", at_least=first + 2)
    e = _edge_list(edges, name, at_least=1)
    lo = np.searchsorted(e, ref[first:-1], side="left")    # first edge >= ref[m]
    hi = np.searchsorted(e, ref[first + 1:], side="left")  # first edge >= ref[m+1]
    count = hi - lo
    if np.any(count != 1):
        m = first + int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"{name}: window {m} [{ref[m]:.6g}, {ref[m + 1]:.6g}) s holds "
                         f"{count[m - first]} edges, one expected")
    return e[lo]


def pair_next(ref_edges, ph1_edges, ph9_edges):
    """Pairs (PH9 of cycle n, PH1 of cycle n+1), the two edges the detector compares.

    Assignment rule (REF rising edges ref[0..M-1]; cycle n starts at ref[n]):
      - a PH1 edge belongs to the cycle whose REF edge precedes it: PH1 of n lies in W_n;
      - PH9 of cycle n lies about one td after ref[n+1]: PH9 of n is the PH9 edge in W_{n+1}.
    So both edges of pair n lie in W_{n+1} = [ref[n+1], ref[n+2]), for n = 0..M-3 (M >= 3).
    Each complete window W_1..W_{M-2} must hold exactly one PH1 and one PH9 edge (ValueError
    otherwise; the message names the window m). The rule holds while PH9 of n falls after
    ref[n+1], i.e. while PH9 is less than about one td (the REF -> PH1 delay) early; far from
    lock (line delay below T_ref/9) it would take PH9 of n+1 for PH9 of n: use a locked window.
    Pass the REF edges of the window to be measured; PH1 and PH9 may cover more.
    """
    ref = _edge_list(ref_edges, "REF edges", at_least=3)
    ph1 = cycle_edges(ref, ph1_edges, "PH1 edges (PH1 of cycle m)", first=1)
    ph9 = cycle_edges(ref, ph9_edges, "PH9 edges (PH9 of cycle m-1)", first=1)
    return ph9, ph1


def phase_errors(ref_edges, ph1_edges, ph9_edges):
    """e_n = t(PH1 of n+1) - t(PH9 of n), n = 0..M-3; positive = PH9 early. See pair_next."""
    ph9, ph1 = pair_next(ref_edges, ph1_edges, ph9_edges)
    return ph1 - ph9


# ---------------------------------------------------------------------------------------------
# Power
# ---------------------------------------------------------------------------------------------

def mean_power(t, i_supply, vdd, t0, t1):
    """P = 1/(t1 - t0) * integral_{t0}^{t1} vdd i dt, by trapezoids; vdd a number or a waveform.

    i_supply is the current drawn from the supply (with ngspice's sign convention that is
    -i(Vdd)). The end points are interpolated linearly, so [t0, t1] need not fall on samples,
    but it must lie inside the axis (ValueError otherwise: a truncated run).
    """
    t, i = _axis(t, i_supply, "i_supply")
    if np.ndim(vdd) == 0:
        p = _vdd(vdd) * i
    else:
        _, vv = _axis(t, vdd, "vdd")
        p = vv * i
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1) and t0 < t1):
        raise ValueError(f"window must have t0 < t1, got [{t0}, {t1}]")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s is outside the axis "
                         f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    pw = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    energy = np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw))
    return energy / (t1 - t0)


# ---------------------------------------------------------------------------------------------
# The output's fixed pattern by position (DR-3, DR-36, DR-44)
# ---------------------------------------------------------------------------------------------
#
# A cycle is one run of the line: PH1..PH9 (PH9 closes the cycle: at lock it meets PH1 of the
# next, so the cycle's period is 8 td = PH9 - PH1), and the output's eight rising edges, one for
# each of PH1..PH8. Cycles are rows, positions columns; times in seconds.
#
#   interval error   e_j = (PH(j+1) - PHj) - (PH9 - PH1) / 8,  j = 1..8 (they sum to zero)
#   edge pattern     x_j = (t_j - t_1) - (j - 1) (PH9 - PH1) / 8,  j = 1..8 (x_1 = 0): an edge's
#                    offset from the even grid of its own cycle; for PH, x_j = e_1 + .. + e_(j-1)
#   pattern rms      the rms over the eight positions of the mean pattern (mean over cycles), the
#                    mean over positions removed (a common offset is no pattern)
#   pattern spur     the line spectrum of the strictly periodic train with the eight mean offsets
#                    in every period T = mean(PH9 - PH1): model/loop.py's spurs() on one period
#                    (a whole number of periods, so its sums are the lines themselves, no window).
#                    spurs() takes the output's fundamental, phase phi_m = -2 pi f0 x_m at edge m,
#                    and its line at f0 + k/T against the carrier's:
#                      S_k = sum_m exp(j phi_m) exp(-j 2 pi k m / 8),  spur_k = 20 log10 |S_k / S_0|
#                    worst of k = +-1..+-7 (offsets k and k - 8 read alike, its docstring).
#                    These are the fundamental's lines, as the spur row's: the sidebands of the
#                    output's harmonics (DC's and 2 f0's, which reach f0 -+ k f_ref at large k and
#                    depend on the pulse's shape) are not in them. On case A's pattern at tt a 50 %
#                    square wave whose pulses carry the offsets gives the same worst line within
#                    0.2 dB (k = -1); a train of impulses, whose 2 f0 is as strong as f0, 5.5 dB more
#                    at k = +7 (run build/pattern/c6_tt).
#
# Known answers (tests/test_edges.py):
#   - an even grid: S_k = 0 for every k != 0, no spur;
#   - one edge moved by d (x = d at one position, 0 elsewhere): S_k = exp(-j theta) - 1 (times a
#     phase), S_0 = 7 + exp(-j theta), theta = 2 pi d / T_out, so at every k
#       spur = 20 log10( 2 |sin(pi d / T_out)| / sqrt(50 + 14 cos(2 pi d / T_out)) )
#            ~ 20 log10( pi d / (4 T_out) )            (-48.1 dBc for 10 ps at 500 MHz)
#     flat in k. Its intervals are +d, -d: their own transform is 2 sin(pi k / 8) d, and the edges
#     are the running sum of the intervals, which divides by |1 - exp(-j 2 pi k / 8)| = 2 sin(pi k/8),
#     so the factor 2 sin(pi k / 8) belongs to the interval pattern, not to the spur;
#   - one interval d longer, the cycle still closing (e = 7d/8 there, -d/8 at the seven others):
#     x is a step less a ramp, |sum_m x_m exp(-j 2 pi k m / 8)| = d / (2 sin(pi k / 8)), so
#       spur_k ~ 20 log10( pi d / (8 T_out sin(pi k / 8)) ),   the worst at k = +-1 (and +-7,
#     the same offsets to spurs()).


def _rows(a, name, cols):
    a = np.asarray(a, dtype=float)
    if a.ndim != 2 or a.shape[1] != cols:
        raise ValueError(f"{name} must be cycles x {cols}, got shape {a.shape}")
    if a.shape[0] < 1:
        raise ValueError(f"{name} holds no cycle")
    if not np.all(np.isfinite(a)):
        n = int(np.argwhere(~np.isfinite(a))[0][0])
        raise ValueError(f"{name}: cycle {n} has NaN or inf (an edge missing)")
    if np.any(np.diff(a, axis=1) <= 0):
        n, j = (int(v) for v in np.argwhere(np.diff(a, axis=1) <= 0)[0])
        raise ValueError(f"{name}: cycle {n}: position {j + 2} is not after position {j + 1}")
    return a


def by_position(first, last, middle, names=None):
    """Each cycle's edges by position: row n = [first[n], the one edge of each list of `middle`
    inside (first[n], last[n]), last[n]] (for PH: first = PH1, last = PH9 of each cycle, middle
    the rising edges of PH2..PH8 over the record). A list with other than one edge inside a
    cycle, or a row out of order, raises ValueError naming the cycle and the list."""
    first = np.asarray(first, dtype=float)
    last = np.asarray(last, dtype=float)
    if first.ndim != 1 or first.shape != last.shape or first.size < 1:
        raise ValueError(f"first and last must be 1-D of one length (>= 1), got {first.shape}, "
                         f"{last.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(last))):
        n = int(np.flatnonzero(~(np.isfinite(first) & np.isfinite(last)))[0])
        raise ValueError(f"cycle {n}: its first or last edge is missing (NaN)")
    if np.any(last <= first):
        n = int(np.flatnonzero(last <= first)[0])
        raise ValueError(f"cycle {n}: the last edge is not after the first")
    names = names or [f"edge list {i + 2}" for i in range(len(middle))]
    rows = [first]
    for e, nm in zip(middle, names):
        e = _edge_list(e, nm, at_least=1)
        lo = np.searchsorted(e, first, side="right")     # first edge > first[n]
        hi = np.searchsorted(e, last, side="left")       # first edge >= last[n]
        if np.any(hi - lo != 1):
            n = int(np.flatnonzero(hi - lo != 1)[0])
            raise ValueError(f"{nm}: cycle {n} [{first[n]:.6g}, {last[n]:.6g}] s holds "
                             f"{hi[n] - lo[n]} edges, one expected")
        rows.append(e[lo])
    rows.append(last)
    return _rows(np.column_stack(rows), "edges by position", len(rows))


def clkout_by_position(ph, rises, name="CLKOUT"):
    """The output's rising edge of position j in each cycle: the one rise in [PHj, PH(j+1)),
    j = 1..8 (ph: cycles x 9, PH1..PH9). Returns cycles x 8. Other than one rise in such an
    interval raises ValueError naming the cycle and the position."""
    ph = _rows(ph, "PH edges", 9)
    r = _edge_list(rises, f"{name} rises", at_least=1)
    lo = np.searchsorted(r, ph[:, :8], side="left")
    hi = np.searchsorted(r, ph[:, 1:], side="left")
    if np.any(hi - lo != 1):
        n, j = (int(v) for v in np.argwhere(hi - lo != 1)[0])
        raise ValueError(f"{name}: cycle {n}: {hi[n, j] - lo[n, j]} rises in [PH{j + 1}, PH{j + 2}), "
                         "one expected")
    return r[lo]


def interval_errors(ph):
    """e[n, j-1] = (PH(j+1) - PHj) - (PH9 - PH1) / 8 of each cycle n, j = 1..8 (ph: cycles x 9)."""
    ph = _rows(ph, "PH edges", 9)
    return np.diff(ph, axis=1) - (ph[:, 8:] - ph[:, :1]) / 8


def edge_pattern(rises, period):
    """x[n, j-1] = (t_j - t_1) - (j - 1) period[n] / 8 of each cycle n, j = 1..8: the eight edges'
    offsets from the even grid of their cycle (rises: cycles x 8; period: each cycle's 8 td)."""
    r = _rows(rises, "rises", 8)
    p = np.asarray(period, dtype=float).reshape(-1)
    if p.shape != (r.shape[0],) or not np.all(np.isfinite(p)) or np.any(p <= 0):
        raise ValueError(f"period must hold one positive number a cycle ({r.shape[0]}), got {p}")
    return (r - r[:, :1]) - np.arange(8) * p[:, None] / 8


def pattern_spurs(x, period):
    """The spur that a fixed pattern alone makes: {k: dBc} at f0 + k / period, k = +-1..+-7, of
    the strictly periodic train with eight edges a period at offsets x (s) from its even grid
    (model/loop.py spurs(), the header above)."""
    x = np.asarray(x, dtype=float)
    period = float(period)
    if x.shape != (8,) or not np.all(np.isfinite(x)):
        raise ValueError(f"a pattern is eight finite offsets, got {x}")
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive, got {period}")
    if np.any(np.abs(x) >= period / 16):
        raise ValueError(f"an offset of the pattern is half an output period or more: {x}")
    return _loop.spurs(np.arange(8) * period / 8 + x, 1.0 / period)


def _rms(x):
    x = np.asarray(x, dtype=float)
    return float(np.sqrt(np.mean((x - x.mean()) ** 2)))


def fixed_pattern(ph, clk=None):
    """The fixed-pattern figures of cycles of PH1..PH9 (cycles x 9) and, when given, the output's
    rising edges by position (cycles x 8, clkout_by_position), as {name: number} in the units of
    their names:
      pattern_cycles, pattern_td_ns       cycles measured; td = mean(PH9 - PH1) / 8
      ph_interval_err_ps_J                mean over the cycles of e_J (PHJ -> PH(J+1)), J = 1..8
      ph_interval_spread_ps_J             its spread over the cycles, max - min
      ph_interval_err_max_ps, _pct        the largest |mean e_J|, in ps and in % of td
      ph_interval_spread_max_ps           the largest spread
      ph_pattern_ps_J                     the mean edge pattern x_J of PHJ, J = 1..8 (x_1 = 0)
      ph_pattern_rms_ps                   its rms over the eight positions (mean removed)
      ph_pattern_spur_dbc, _k             the worst spur of that pattern alone, and its offset k
      clkout_pattern_ps_J, clkout_pattern_spread_max_ps, clkout_pattern_rms_ps,
      clkout_pattern_spur_dbc, _k         the same for the output's edges (grid of PH9 - PH1)
    The spur's period is mean(PH9 - PH1): at lock the reference period."""
    ph = _rows(ph, "PH edges", 9)
    per = ph[:, 8] - ph[:, 0]
    td = per.mean() / 8
    e = interval_errors(ph)
    em = e.mean(axis=0)
    sp = e.max(axis=0) - e.min(axis=0)
    out = {"pattern_cycles": int(ph.shape[0]), "pattern_td_ns": float(td) * 1e9}
    for j in range(8):
        out[f"ph_interval_err_ps_{j + 1}"] = float(em[j]) * 1e12
    for j in range(8):
        out[f"ph_interval_spread_ps_{j + 1}"] = float(sp[j]) * 1e12
    out["ph_interval_err_max_ps"] = float(np.abs(em).max()) * 1e12
    out["ph_interval_err_max_pct"] = float(np.abs(em).max() / td) * 100
    out["ph_interval_spread_max_ps"] = float(sp.max()) * 1e12
    groups = [("ph", ph[:, :8])] + ([("clkout", clk)] if clk is not None else [])
    for name, rises in groups:
        x = edge_pattern(rises, per)
        xm = x.mean(axis=0)
        for j in range(8):
            out[f"{name}_pattern_ps_{j + 1}"] = float(xm[j]) * 1e12
        if name == "clkout":
            out["clkout_pattern_spread_max_ps"] = float((x.max(axis=0) - x.min(axis=0)).max()) * 1e12
        out[f"{name}_pattern_rms_ps"] = _rms(xm) * 1e12
        s = pattern_spurs(xm, per.mean())
        k = max(s, key=lambda q: (round(s[q], 6), -abs(q), q))     # a tie: the least |k|
        out[f"{name}_pattern_spur_dbc"] = float(s[k])
        out[f"{name}_pattern_spur_k"] = int(k)
    return out
