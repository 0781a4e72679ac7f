"""model/ctrl.py against rtl/mdll_ctrl.sv, every output every REF cycle (architecture, section 4,
co-simulation).

The stimulus is built here (numpy default_rng with a fixed seed) while a Ctrl runs on it: the
closed-loop parts take their decisions from the line model that tests/rtl/tb_mdll_ctrl.sv describes
(I = 24 + 12 band + integ/256 in fine LSB, 8 td proportional to 1/I, lock at I = istar; the detector
reads early when the line is fast, late within half a period of slow) fed with the Ctrl's band and
integrator. That exact stimulus is then replayed into the RTL under Icarus (tests/rtl/tb_trace.sv,
built and run in build/trace/) and into a fresh Ctrl, and the two traces are compared field by
field.
Before the comparison the test checks that the stimulus reached each case it is meant to cover.

Run from the repository root: python3 -m pytest -q tests/test_ctrl_trace.py
iverilog and vvp must be on PATH; without them the test fails.
"""

import copy
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import ctrl  # noqa: E402
from model.ctrl import (S_START, S_SETTLE, S_VOTE, S_TRACK, S_WAKE, S_STBY,  # noqa: E402
                        A_CTRL, A_START, A_STATUS, A_BAND, A_INTEG)

TRACE_DIR = ROOT / "build" / "trace"
RTL = ["rtl/mdll_cg.sv", "rtl/mdll_ctrl.sv", "tests/rtl/tb_trace.sv"]
FIELDS = ("band", "fine", "filt", "sel_nxt", "clr", "pdn", "lock", "lol", "state", "gear", "integ",
          "rdata")
RNG_SEED = 8126        # the stimulus' numpy seed


def band_istar(band, f):
    """istar of a lock at fine position f (fine LSB) of a band."""
    return 24.0 + 12.0 * band + f


# ---------------------------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------------------------

class Stim:
    """Stimulus rows (rst_n, early, slip, we, addr, wdata), one a REF cycle, and the Ctrl they
    drive (its outputs after each row feed the closed-loop parts). A cycle without a write reads a
    random address, so the read data of every address is compared along the way."""

    def __init__(self, rng, seed=0x5A, params=None):
        self.rng = rng
        self.rows = []
        self.c = ctrl.Ctrl(seed=seed, **(params or {}))
        self.istar = band_istar(8, 6.5)
        self.osw_sgn, self.osw_prev = 1, 0

    def cyc(self, early=0, slip=0, rst_n=1, we=0, addr=None, wdata=0):
        if addr is None:
            addr = int(self.rng.integers(8))
        row = (rst_n, early, slip, we, addr, wdata)
        self.rows.append(row)
        self.c.step(*row)

    def run(self, pat):
        """L late, E early, S slip (with early = 1: slip wins and counts as late)."""
        for ch in pat:
            self.cyc(early=int(ch != "L"), slip=int(ch == "S"))

    def write(self, addr, wdata, dec="E"):
        self.cyc(early=int(dec != "L"), slip=int(dec == "S"), we=1, addr=addr, wdata=wdata)

    def reset(self, n=2):
        for _ in range(n):
            self.cyc(rst_n=0, early=int(self.rng.integers(2)), slip=int(self.rng.integers(2)))

    def release(self, sb=None, n=2):
        """Reset for n cycles; the start band written at the first edge after it; the band search
        starts at the third edge after it."""
        self.reset(n)
        if sb is None:
            self.run("L")
        else:
            self.write(A_START, sb, "L")
        self.run("LL")

    def release_pre(self, band, integ, n=2):
        """Reset for n cycles; the preload written in the two start-up cycles (the integrator, then
        the band, which arms it); the preloaded start at the third edge."""
        self.reset(n)
        self.write(A_INTEG, integ, "L")
        self.write(A_BAND, band, "L")
        self.run("L")

    def preload(self, band, integ, dec="E"):
        """Arm a preload (two writes, each with decision dec, or the line model's with "P")."""
        for a, d in ((A_INTEG, integ), (A_BAND, band)):
            if dec == "P":
                self.write(a, d, self.plant_dec())
            else:
                self.write(a, d, dec)

    X_SLIP = 0.043   # 8 td / T_ref - 1 past which REF finds the ring busy (tb_mdll_ctrl.sv's header)

    def plant_x(self):
        """The line model's 8 td / T_ref - 1 (tb_mdll_ctrl.sv's header)."""
        c = self.c
        i_now = 24.0 + 12.0 * c.band + c.integ / 256.0
        return self.istar / i_now - 1.0

    def plant_dec(self, flip=False):
        """The line model's decision: "E" when the line is fast, "L" when slow, "S" (REF held,
        counted late) past X_SLIP; the core's sign does not wrap. flip inverts early and late
        (a flipped decision is never a slip)."""
        x = self.plant_x()
        if (x > 0.0) == flip:
            return "E"
        return "S" if x > self.X_SLIP and not flip else "L"

    def plant(self, n, stop_at_lock=False, flip=0.0, p_slip=0.0):
        """Closed loop for up to n cycles; each decision flipped with probability flip, a slip
        with probability p_slip. Returns the cycles run."""
        for i in range(n):
            dec = self.plant_dec(flip=bool(flip) and self.rng.random() < flip)
            if p_slip and self.rng.random() < p_slip:
                dec = "S"
            self.run(dec)
            if stop_at_lock and self.c.lock:
                return i + 1
        return n

    def lock(self, istar, sb=None, cap=900, hold=40):
        """From reset to lock at istar (start band sb), then hold more cycles in closed loop."""
        self.istar = istar
        self.release(sb)
        n = self.plant(cap, stop_at_lock=True)
        assert self.c.lock, f"set-up: no lock at istar {istar} in {n} cycles"
        self.plant(hold)

    def osw(self):
        """The next decision of one-sided windows whose sign alternates from one window to the
        next (late first; a window ends where the Ctrl's gear window count wraps): no window steps
        the gear down, so tracking from gear 8 never locks."""
        if self.c.n16 == 0 and self.osw_prev != 0:
            self.osw_sgn ^= 1
        self.osw_prev = self.c.n16
        return "L" if self.osw_sgn else "E"

    def run_osw(self, n):
        for _ in range(n):
            self.run(self.osw())

    def random(self, n, p_early=0.5, p_slip=0.0):
        for _ in range(n):
            if self.rng.random() < p_slip:
                self.run("S")
            else:
                self.run("E" if self.rng.random() < p_early else "L")


def win(n, sm):
    """n decisions with sum sm (+1 a late, -1 an early; n + sm even): alternating pairs, then the
    one-sided rest."""
    a = abs(sm)
    return ("EL" if sm < 0 else "LE") * ((n - a) // 2) + ("E" if sm < 0 else "L") * a


def nolock_pat(c, n, g):
    """n decisions that neither lock nor reach a rail (tests/rtl/tb_mdll_ctrl.sv's nolock_pat), in
    TRACK from gear g with both windows just restarted: balanced windows down to gear 4 (from 8
    or 6), then 16-decision windows of |sum| = the least even value above DOWN_MAX in pairs of one
    sign (++--). Above GEAR_MIN no lock is judged and no window steps down; at GEAR_MIN each
    32-decision lock window has |sum| twice that, above LOCK_MAX."""
    d = c.down_max + 1 + (c.down_max + 1) % 2
    assert d <= 16 and 2 * d > c.lock_max, f"no no-lock windows with DOWN_MAX {c.down_max}"
    p = "LE" * 8 * max(0, (g - 4) // 2)
    while len(p) < n:
        p += win(16, d) * 2 + win(16, -d) * 2
    return p[:n]


def nolock_search(c, n):
    """The same from the edge that starts a band search (no preload): the bias wait and a late vote
    (tracking at 0x800, gear 8), then nolock_pat."""
    return ("L" * (c.settle_cyc + 1) + nolock_pat(c, n, 8))[:n]


def build_stimulus(rng, params=None):
    """The main stimulus; params (Ctrl's constructor arguments) change the Ctrl that runs it. Its
    windows, thresholds and waits are read from that Ctrl."""
    s = Stim(rng, params=params)
    c = s.c
    BAL16 = "LE" * 8

    # ---- Cold starts in closed loop: band search from 15, fine search, gear descent, lock.
    s.lock(band_istar(8, 6.5), hold=100)
    # Locks at several points, low and high bands, near the band edges, from other start bands.
    for band, f, sb in ((0, 6.5, None), (2, 0.5, None), (4, 6.5, 6), (7, 11.5, None),
                        (11, 6.5, None), (13, 3.0, 14), (15, 6.5, None), (15, 11.7, None),
                        (5, 11.5, 7), (1, 9.0, 3)):
        s.lock(band_istar(band, f), sb=sb)
    # A start below the lock band: slips end the search's vote there, tracking climbs to the lock band.
    s.istar = band_istar(15, 6.5)
    s.release(7)
    s.plant(500)

    # ---- Random decisions with slips, near lock and at gear 8; runs of slips (watchdog clr).
    s.lock(band_istar(8, 6.5))
    s.plant(600, flip=0.3, p_slip=0.05)
    s.random(800, p_slip=0.1)             # 80 slips: the slip count saturates at 63
    s.write(A_STATUS, 0, "S")             # the slip at the clearing write's edge counts
    for n in (3, 4, 5, 8, 9):             # slips in the watchdog's clr cycle are not counted
        s.run("E" + "S" * n + "L")
    s.release()
    s.run("SSSSSS" + "E" * 12 + "L")      # four slips in the bias wait: clr there
    s.random(400, p_early=0.5, p_slip=0.3)

    # ---- Window thresholds at their edges (windows aligned from the start of tracking).
    def to_track(sb=None):
        s.release(sb)
        s.run("L" * (c.settle_cyc + 1))   # bias wait, a late vote: tracking at 0x800, gear 8
    to_track(8)                           # band 8: a rail hops (band 15 would start a search)
    # Gear windows of 16 (sums are even): DOWN_MAX + 2 holds the gear, DOWN_MAX steps down; with
    # the defaults nothing steps up (UP_MIN = 17), with the gear-up on (test_trace_gear_up) the
    # one-sided windows and those at UP_MIN do.
    dm = c.down_max
    for sm in (dm + 2, -dm, -(dm + 2), dm, 16, -16, -dm):
        s.run(win(16, sm))                # defaults: 8, 6, 6, 4, 4, 4, 2
    for _ in range(2):
        if s.c.gear > c.gear_min:
            s.run(win(16, dm))            # down to GEAR_MIN (2 -> 0 where it is 0)
    s.run(BAL16)                          # the lock window starts at the last step
    # Lock windows of 32 at GEAR_MIN: LOCK_MAX + 2 does not lock, LOCK_MAX locks; while locked
    # LOL_MIN - 2 holds, LOL_MIN is a loss of lock.
    lm, lo = c.lock_max, c.lol_min
    for sm in (lm + 2, -(lm + 2), -lm, lo - 2, lo):
        s.run(win(32, sm))
    # After the loss, balanced decisions: the descent from max(LOL_GEAR, gear) and a lock window
    # relock in the kept band, no search (DR-35).
    s.run("LE" * (4 * (8 - c.gear_min) + 16))
    # scramble_en changed one edge before a gear step down (4 -> 2) and before a gear step up,
    # and one edge before a loss of lock at GEAR_MIN (the scramble rule's gear 4 against the loss's
    # max(LOL_GEAR, gear)).
    to_track()
    s.run(BAL16 * 2)                      # gear 4
    s.run("LE" * 7)
    s.write(A_CTRL, 0b0000, "L")          # scr_req at the 15th decision's edge
    s.run("E")                            # window end, balanced: gear 4 -> 2 with the re-entry
    s.run(BAL16 + "LE" * 7)
    s.write(A_CTRL, 0b0001, "L")
    s.run("E")
    s.run("L" * 14)
    s.write(A_CTRL, 0b0000, "L")          # the 15th of a one-sided window, whose end takes the
    s.run("L" + BAL16 * 6)                # change (a gear-up where it is on)
    for _ in range(400):                  # on to a lock window's start at GEAR_MIN
        if s.c.lock and s.c.gear == c.gear_min and s.c.n32 == 0:
            break
        s.run("L" if s.c.n16 % 2 else "E")
    assert s.c.lock and s.c.n32 == 0, "set-up: no lock window's start at GEAR_MIN"
    s.run("L" * 30)                       # with the gear-up on, the gear rises one step
    s.write(A_CTRL, 0b0001, "L")          # the edge after it ends a one-sided lock window: lol
    s.run("L" + BAL16 * 2)
    # A start-band write at the edge that starts the band search (the old start band is used).
    s.reset(2)
    s.run("LL")
    s.write(A_START, 5, "E")
    s.run("E" * 20 + "L")
    s.write(A_START, 15)

    # ---- Loss of lock and what follows it (DR-35: tracking from the kept band, a lock or a
    # no-lock search): steps of the lock point (band 8 -> 12 -> 4).
    s.lock(band_istar(8, 6.5))
    for band in (12, 4):
        s.istar = band_istar(band, 6.5)
        s.plant(700, stop_at_lock=False)
    # One-sided runs while locked: 40 late ones (with the gear-up on, the gear rises), then 40
    # early ones (lol) and 64 late ones (tracking on from the kept band).
    s.lock(band_istar(6, 6.5))
    s.run("L" * 40)
    s.plant(300)
    s.run("E" * 40 + "L" * 64 + "E" * 10)

    # ---- Saturated at band 15 and at band 0 (no band to hop to): the rail search (DR-35), again
    # and again.
    s.release(15)
    s.run("L" * 1100)
    s.release(0)
    s.run("E" * 1100)
    # ---- NOLOCK_CYC cycles without lock: from a start (twice: the count restarts at the search),
    # and after a loss (lol held, tracking in the kept band until the search).
    s.release(15)
    s.run(nolock_search(c, 2 * c.nolock_cyc + 40))
    s.lock(band_istar(8, 6.5))
    for _ in range(64):
        if s.c.lol:
            break
        s.run("L")
    assert s.c.lol, "set-up: no loss of lock"
    s.run(nolock_pat(c, c.nolock_cyc + 20, s.c.gear))
    # Random decisions biased late (hops up, rail searches at band 15), then random balanced ones.
    s.release(9)
    s.random(1200, p_early=0.25)
    s.random(600, p_early=0.5)

    # ---- Band hops at both rails, forced and in closed loop.
    s.release(14)
    s.run("E" * c.settle_cyc + "L")       # vote late in band 14: track at 0x800
    s.run("L" * 12)                       # top rail; hop to band 15
    s.run("L" * 20)                       # band 15: no hop; the rail search (from band 14)
    s.run("E" * 40)                       # down to the bottom rail; hops down
    s.run("E" * 40)
    s.release(0)
    s.run("E" * c.settle_cyc + "L" + "E" * 40)   # band 0: no hop at the bottom rail; rail searches
    s.run("L" * 60)                       # hop up to band 1
    s.lock(band_istar(9, 0.03), sb=11)    # locked just above F = 0: a drift hops at GEAR_MIN
    s.istar -= 0.1
    s.plant(200)
    s.lock(band_istar(6, 15.9), sb=6)     # locked near the top of band 6: a drift hops up
    s.istar += 0.2
    s.plant(200)

    # ---- Register writes: each address, good and bad.
    s.lock(band_istar(8, 6.5))
    for a in range(8):
        s.write(a, int(rng.integers(16)), "L")
        s.plant(3)
        s.write(A_STATUS, 0)
        s.plant(2)
    s.write(A_START, 9)
    s.write(A_CTRL, 0b0101, "L")          # restart while locked
    s.plant(5)
    s.write(A_CTRL, 0b0011)               # standby while searching: refused
    s.plant(30)
    s.write(A_CTRL, 0b0111)               # restart with standby (not in standby): standby ignored
    s.plant(20)
    s.plant(300, stop_at_lock=True)
    s.write(A_CTRL, 0b0101, "L")          # restart while locked, then standby at the next edge
    s.write(A_CTRL, 0b0011, "L")          # with the restart pending: refused
    s.plant(300, stop_at_lock=True)
    s.write(A_START, 3)                   # during a search: for the next search
    s.plant(400, stop_at_lock=True)
    s.plant(20)
    s.write(A_START, 15)
    # Restart written in the start-up cycles, then standby while it is pending (refused).
    s.reset(2)
    s.write(A_CTRL, 0b0101, "L")
    s.write(A_CTRL, 0b0011, "L")
    s.run("L")
    s.plant(400, stop_at_lock=True)

    # ---- scramble_en toggles: locked at GEAR_MIN, in a search, at gear 8 (at a gear step and at a
    # loss of lock: with the window thresholds above; in standby: below).
    s.lock(band_istar(8, 6.5))
    s.write(A_CTRL, 0b0001, "L")          # unchanged: nothing
    s.write(A_CTRL, 0b0000, "L")          # 1 -> 0 while locked: gear 4, lock dropped
    s.plant(200, stop_at_lock=True)
    s.plant(40)
    s.write(A_CTRL, 0b0001, "L")
    s.plant(200)
    s.release()
    s.write(A_CTRL, 0b0000)               # in the bias wait (only tracking takes the change)
    s.run("E" * 10 + "L")
    s.write(A_CTRL, 0b0001, "L")          # in tracking at gear 8 (the gear stays 8)
    s.run(BAL16 * 4)

    # ---- Standby and wake: short and long, with a drift, with restarts.
    s.lock(band_istar(8, 6.5), sb=10)
    for n_stby, drift in ((1, 0.0), (2, 0.0), (3, 1.0), (200, 5.0), (700, -3.0)):
        s.write(A_CTRL, 0b0011)
        s.random(n_stby - 1, p_slip=0.2)
        s.istar += drift
        s.write(A_CTRL, 0b0001)           # wake
        s.plant(150, stop_at_lock=True)
        s.plant(60)
    # A change of scramble_en in standby (it waits for the wake), standby = 1 written again in
    # standby (no change), standby written in the wake wait, a restart in the wake wait and
    # standby while it is pending (refused).
    s.write(A_CTRL, 0b0011)
    s.run("L" * 5)
    s.write(A_CTRL, 0b0010)               # scramble off in standby
    s.run("L" * 3)
    s.write(A_CTRL, 0b0010)               # standby 1 again in standby: no change
    s.write(A_CTRL, 0b0000)               # wake, scramble off
    s.run("LL")
    s.write(A_CTRL, 0b0010)               # standby in the wake wait
    s.run("L" * 4)
    s.write(A_CTRL, 0b0001)
    s.run("LLL")
    s.write(A_CTRL, 0b0101)               # restart in the wake wait
    s.write(A_CTRL, 0b0011)               # standby with the restart pending: refused
    s.plant(400, stop_at_lock=True)
    s.plant(20)
    s.write(A_CTRL, 0b0011)
    s.run("E" * 10)
    s.write(A_CTRL, 0b0111)               # restart with standby = 1, in standby: wakes, werr
    s.plant(400, stop_at_lock=True)
    s.write(A_STATUS, 0)
    # Standby written at the edge that starts a band search (the NOLOCK_CYC no-lock restart): the
    # logic stops inside the search; the wake starts the search anew.
    p = nolock_search(c, c.nolock_cyc)
    s.release()
    s.run(p[:-1])
    s.write(A_CTRL, 0b0011, p[-1])
    s.run("L" * 20)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 20)
    # The same, with a second standby in the wake wait (the search stays due: the second wake
    # starts it).
    s.release()
    s.run(p[:-1])
    s.write(A_CTRL, 0b0011, p[-1])
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L")
    s.write(A_CTRL, 0b0011, "L")
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 40)
    # The same, with the second standby at the edge after the first wake's write (the state reads
    # WAKE there, so it is accepted).
    s.release()
    s.run(p[:-1])
    s.write(A_CTRL, 0b0011, p[-1])
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001, "L")
    s.write(A_CTRL, 0b0011, "L")
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 20)
    # Standby at the edge of the no-lock restart after a loss, and at the edge of a rail search
    # (band 15: tracking at 0x800, eight lates to 0xFFF, one past it, the second at the write).
    s.lock(band_istar(8, 6.5))
    for _ in range(64):
        if s.c.lol:
            break
        s.run("L")
    p = nolock_pat(c, c.nolock_cyc, s.c.gear)
    s.run(p[:-1])
    s.write(A_CTRL, 0b0011, p[-1])
    s.run("L" * 8)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 20)
    s.release(15)
    s.run("L" * (c.settle_cyc + 1 + 9))
    s.write(A_CTRL, 0b0011, "L")
    s.run("L" * 8)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 20)

    # Wake windows at their thresholds: gear windows of WAKE_W (|sum| = WAKE_DOWN_MAX + 2 stays,
    # WAKE_DOWN_MAX steps down), then lock windows of WAKE_L at GEAR_MIN (WAKE_LOCK_MAX + 2 does
    # not lock, WAKE_LOCK_MAX locks).
    s.lock(band_istar(8, 6.5))
    s.write(A_CTRL, 0b0011)
    s.run("L" * 10)
    s.write(A_CTRL, 0b0001)
    while s.c.clr:
        s.run("L")
    ww, wd, wl, wk = c.wake_w, c.wake_down_max, c.wake_l, c.wake_lock_max
    steps = (-wd, wd, 0, 0)[:(8 - c.gear_min) // 2]                  # 8 -> 6 -> ... -> GEAR_MIN
    s.run("LL"                            # the two edges after the clear (DR-28)
          + win(ww, wd + 2) + "".join(win(ww, x) for x in steps)     # 8 kept, then the steps
          + win(wl, wk + 2) + win(wl, -wk) + "LE" * 20)                 # no lock, lock
    # Slips in a row before standby (the wake clears the run), a STATUS write with a slip in
    # standby and in a clr cycle, a wake that never locks until a restart.
    s.run("SS")
    s.write(A_CTRL, 0b0011, "S")
    s.write(A_STATUS, 0, "S")
    s.run("SS")
    s.write(A_CTRL, 0b0001, "S")
    while s.c.clr:
        s.write(A_STATUS, 0, "S")
    s.run("S" + "E" + "SSS" + "E")
    s.run("L" * 40)
    s.run("SS")
    s.write(A_CTRL, 0b0101, "S")          # restart while tracking with the wake windows, after
    s.run("ES" + "E" * 6)                 # three slips in a row (the search clears the run)
    s.plant(400, stop_at_lock=True)
    # No lock after a wake and after a scramble change (one-sided windows from gear 8 in band 8:
    # no gear step, a rail hops): the NOLOCK_CYC count restarts at each.
    s.release(8)
    s.osw_sgn = 1
    s.run_osw(100)
    s.write(A_CTRL, 0b0011, s.osw())
    s.run("L" * 10)
    s.write(A_CTRL, 0b0001, "L")
    s.run_osw(450)
    s.write(A_CTRL, 0b0000, s.osw())
    s.run_osw(600)
    s.write(A_CTRL, 0b0001, s.osw())
    s.write(A_START, 15)
    # A vote that starts in a watchdog clr: the fourth slip at the last edge of band 14's bias
    # wait (band 15's wait starts in the start-up clear's two ignored edges, DR-28).
    s.release()
    s.run("E" * (c.settle_cyc + c.vote_n))              # band 15 votes early: band 14's wait
    s.run("E" * (c.settle_cyc - 4) + "SSSS" + "E" * 9 + "E" * 14 + "L")

    # ---- Reset asserted mid-run: locked, in standby, in a vote, in a wake wait.
    s.lock(band_istar(8, 6.5))
    s.reset(1)
    s.run("L" * 10)
    s.reset(3)
    s.run("LLL" + "E" * c.settle_cyc + "EEE")
    s.reset(1)
    s.plant(300, stop_at_lock=True)
    s.write(A_CTRL, 0b0011)
    s.run("L" * 5)
    s.reset(1)
    s.plant(300, stop_at_lock=True)
    s.write(A_CTRL, 0b0011)
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001)
    s.run("LL")
    s.reset(2)
    s.run("L" * 20)

    # ---- Preload (the host's fast start): taken at reset's start-up, a restart, a wake, a no-lock
    # restart and a rail search; disarmed when taken; re-armed at the taking edge; cancelled.
    s.istar = band_istar(8, 6.5)
    s.release_pre(8, 0x640)
    s.plant(300, stop_at_lock=True)
    s.plant(20)
    s.istar = band_istar(5, 3.0)          # the lock point moves: lol, tracking on from band 8
    s.plant(700)
    s.preload(5, 0x300, "P")
    s.write(A_CTRL, 0b0101, "L")          # a restart takes the preload
    s.plant(300, stop_at_lock=True)
    s.preload(5, 0x380, "P")
    s.write(A_CTRL, 0b0101, "L")
    s.write(A_BAND, 6, "L")               # at the taking edge: armed again for the next start
    s.plant(100)
    s.write(A_CTRL, 0b0101, "L")          # takes band 6 (0x380): lock lies in band 5 (a hop down)
    s.plant(400, stop_at_lock=True)
    s.preload(9, 0x100, "P")
    s.write(A_BAND, 0x19, "L")            # cancelled (bit 4)
    s.write(A_CTRL, 0b0101, "L")          # a full search
    s.plant(400, stop_at_lock=True)
    s.plant(20)
    # At a wake (written in standby), with a drift.
    s.write(A_CTRL, 0b0011)
    s.run("L" * 10)
    s.preload(5, 0x2A0)
    s.istar += 1.0
    s.write(A_CTRL, 0b0001)
    s.plant(150, stop_at_lock=True)
    s.plant(20)
    # Standby in a preloaded wake's wait: the next wake still ends at gear 4.
    s.write(A_CTRL, 0b0011)
    s.preload(5, 0x2B0)
    s.write(A_CTRL, 0b0001)
    s.run("LL")
    s.write(A_CTRL, 0b0011)
    s.run("L" * 4)
    s.write(A_CTRL, 0b0001)
    s.plant(150, stop_at_lock=True)
    s.plant(20)
    # A restart written in standby with a preload armed: the wake takes it, no search.
    s.write(A_CTRL, 0b0011)
    s.preload(5, 0x2C0)
    s.write(A_CTRL, 0b0101)
    s.plant(150, stop_at_lock=True)
    s.plant(20)
    # A restart in a preloaded wake's wait: a search after the wait.
    s.write(A_CTRL, 0b0011)
    s.preload(5, 0x2C0)
    s.write(A_CTRL, 0b0001)
    s.run("LL")
    s.write(A_CTRL, 0b0101)
    s.plant(400, stop_at_lock=True)
    s.plant(20)
    # The no-lock restart after a loss takes a preload armed while locked.
    assert s.c.lock, "set-up: not locked"
    s.preload(5, 0x2C0, "P")
    for _ in range(64):
        if s.c.lol:
            break
        s.run("L")
    assert s.c.lol, "set-up: no loss of lock"
    s.run(nolock_pat(c, c.nolock_cyc, s.c.gear))
    s.plant(300, stop_at_lock=True)
    # The no-lock restart from a start takes a preload written during the search; and standby at
    # that edge (the logic stops in the preloaded start's bias wait: the wake then tracks at gear 4).
    p = nolock_search(c, c.nolock_cyc)
    s.release()
    s.preload(3, 0x100, "L")              # p[0] and p[1] are lates
    s.run(p[2:-1])
    s.write(A_CTRL, 0b0011, p[-1])
    s.run("L" * 5)
    s.write(A_CTRL, 0b0001, "L")
    s.run("L" * 60)
    # A rail search (band 15) takes a preload written during the search.
    s.release(15)
    s.preload(12, 0xF00, "L")
    s.run("L" * 600)

    # ---- Random register traffic over a closed loop with noise and slips (writes at every
    # address with random 12-bit data, rare resets), at several lock points.
    for band, f in ((8, 6.5), (3, 2.0), (14, 10.0)):
        s.istar = band_istar(band, f)
        s.release(15)
        for _ in range(2500):
            r = rng.random()
            if r < 0.0008:
                s.reset(int(rng.integers(1, 4)))
            elif r < 0.03:
                a = int(rng.integers(8))
                d = int(rng.integers(4096))
                if a == A_CTRL and rng.random() < 0.7:
                    d &= 0b1011 if rng.random() < 0.5 else 0b0111   # fewer standby or restarts
                s.write(a, d, s.plant_dec())
            else:
                s.plant(1, flip=0.05, p_slip=0.01)
    return s.rows


# ---------------------------------------------------------------------------------------------
# Coverage of the stimulus (from the model's run over it)
# ---------------------------------------------------------------------------------------------

# The gear-up's cases: never reached with the defaults (UP_MIN = 17 lies above any |sum16|), each
# reached in test_trace_gear_up (UP_MIN = UP_G).
GEAR_UP_CASES = ("gear_up", "scr_gear_up", "lol_geared_up")
UP_G = 14              # the gear-up threshold of test_trace_gear_up (above DOWN_MAX = 12)


def coverage(rows, seed=0x5A, params=None):
    """Counts of the cases the stimulus must reach, seen in a Ctrl's run over it."""
    c = ctrl.Ctrl(seed=seed, **(params or {}))
    cov = dict.fromkeys((
        "lock", "lock_band_low", "lock_band_high", "lol", "lol_relock", "nolock_restart",
        "nolock_after_lol", "rail_search_top", "rail_search_bottom", "stby_at_nolock_search",
        "stby_at_rail_search", "hop_up", "hop_down", "no_hop_15", "no_hop_0", "vote_band0",
        "gear_min_step", "gear_up",
        "watchdog", "slip_cnt_63", "standby", "wake_short", "wake_long", "wake_search",
        "wake_lock", "stby_refused", "stby_in_wake", "restart_locked", "restart_in_stby",
        "scr_toggle_track", "scr_toggle_stby", "start_write", "reset_in_track", "reset_in_stby",
        "reset_in_vote", "reset_in_wake", "scr_gear_dn", "scr_lol", "wake_search_kept",
        "stby_at_wake_edge", "ignored_track", "ignored_vote", "ignored_slip", "filt_rise",
        "filt_fall", "filt_stby", "pre_start", "pre_restart", "pre_wake", "pre_rail", "pre_nolock",
        "pre_wake_restart", "pre_rearm", "pre_cancel", "pre_track4", "pre_wake4",
        "pre_stopped_settle", "pre_wake_kept") + GEAR_UP_CASES
        + tuple(f"write_{a}" for a in range(8)), 0)
    stby_len = 0
    for rst_n, early, slip, we, addr, wdata in rows:
        st, band, integ, pdn, lock, lol = c.state, c.band, c.integ, c.pdn, c.lock, c.lol
        seq, wake_search, wake_win, werr, gear, clr_q = (c.seq, c.wake_search, c.wake_win, c.werr,
                                                         c.gear, c.clr_q)
        scr_req = c.scr_req
        late = slip or not early
        if not rst_n:
            key = {S_TRACK: "reset_in_track", S_STBY: "reset_in_stby", S_VOTE: "reset_in_vote",
                   S_WAKE: "reset_in_wake"}.get(st)
            if key:
                cov[key] += 1
        elif we:
            cov[f"write_{addr}"] += 1
            if addr == A_START:
                cov["start_write"] += 1
            if addr == A_CTRL:
                cov["restart_locked"] += bool(wdata & 4 and lock)
                cov["restart_in_stby"] += bool(wdata & 4 and pdn)
                if (wdata & 1) != c.scramble_en:
                    cov["scr_toggle_stby"] += st == S_STBY
                    cov["scr_toggle_track"] += st == S_TRACK
                cov["stby_in_wake"] += bool(wdata & 2 and st == S_WAKE)
        if rst_n and c.scr_req and seq == S_TRACK and not pdn and not c.wake_req:
            # A scramble change taken at this edge: the gear the window rules alone give here, from
            # a copy stepped without the change; the cases where max(4, that gear) matters.
            w = copy.deepcopy(c)
            w.scr_req = 0
            w.step(rst_n, early, slip, we, addr, wdata)
            cov["scr_gear_dn"] += w.gear < gear and w.gear < 4
            cov["scr_gear_up"] += (w.seq == S_TRACK and w.gear > gear
                                   and not (w.lol_q and not c.lol_q))   # a window's gear-up
            cov["scr_lol"] += bool(w.lol_q and not c.lol_q and gear < 4)
        if rst_n and c.wake_req:
            # The wake taken at this edge: from a wake wait whose search is due (standby in it).
            cov["wake_search_kept"] += bool(seq == S_WAKE and wake_search)
        stopped_search = rst_n and c.wake_req and seq in (S_START, S_SETTLE, S_VOTE)
        pre_arm, rst_req, wake_req, filt = c.pre_arm, c.rst_req, c.wake_req, c.filt
        pre_entry = c.pre_entry
        # This edge's decision counts in TRACK, and pushes past a rail with no band left to hop to
        # for the second time in a row (DR-35's rail search, taken where no wake or restart wins).
        tdec = (rst_n and not pdn and not wake_req and seq == S_TRACK
                and not (clr_q or c.clr_h1 or c.clr_h2))
        rail = bool(tdec and c.hop_cnt and not rst_req
                    and ((integ == 0xFFF and late and band == 15)
                         or (integ == 0 and not late and band == 0)))
        # An edge whose decision the clear history ignores (DR-28: no clr in the cycle, one in
        # the two before), in a running state that decides.
        ignored = rst_n and not pdn and not wake_req and not clr_q and (c.clr_h1 or c.clr_h2)
        if ignored:
            cov["ignored_track"] += seq == S_TRACK
            cov["ignored_vote"] += seq == S_VOTE
            cov["ignored_slip"] += bool(slip and seq in (S_VOTE, S_TRACK))
        if rst_n and we and addr == A_BAND and wdata & 16 and pre_arm:
            cov["pre_cancel"] += 1
        if rst_n and wake_req and seq == S_SETTLE and pre_entry:
            cov["pre_stopped_settle"] += 1
        if rst_n and wake_req and seq == S_WAKE and pre_entry:
            cov["pre_wake_kept"] += 1
        c.step(rst_n, early, slip, we, addr, wdata)
        if rst_n and c.pre_take:
            if wake_req:
                cov["pre_wake_restart" if rst_req else "pre_wake"] += 1
            elif seq == S_START:
                cov["pre_start"] += 1
            elif rst_req:
                cov["pre_restart"] += 1
            elif rail:
                cov["pre_rail"] += 1
            else:
                cov["pre_nolock"] += 1
            cov["pre_rearm"] += bool(c.pre_arm)
        if rst_n and seq == S_SETTLE and c.seq == S_TRACK and c.gear == 4:
            cov["pre_track4"] += 1
        if rst_n and seq == S_WAKE and c.seq == S_TRACK and c.gear == 4:
            cov["pre_wake4"] += 1
        if rst_n and seq == S_TRACK and c.seq == S_TRACK:
            cov["filt_rise"] += bool(c.filt and not filt)
            cov["filt_fall"] += bool(filt and not c.filt)
        if rst_n and c.pdn and not pdn:
            cov["filt_stby"] += bool(filt)
        cov["stby_at_wake_edge"] += bool(stopped_search and c.pdn)
        if not rst_n:
            stby_len = 0
            continue
        cov["stby_refused"] += bool(c.werr and not werr and we and addr == A_CTRL)
        if c.lock and not lock:
            cov["lock"] += 1
            cov["lock_band_low"] += c.band <= 2
            cov["lock_band_high"] += c.band >= 13
            cov["wake_lock"] += wake_win
        cov["lol"] += bool(c.lol and not lol)
        # Locked at GEAR_MIN, then a gear-up: the loss comes at a higher gear.
        cov["lol_geared_up"] += bool(c.lol and not lol and gear > c.gear_min)
        # A lock while lol is set: relocked after a loss with no search (a search clears lol).
        cov["lol_relock"] += bool(c.lock and not lock and lol)
        if seq == S_TRACK and c.seq == S_SETTLE and not rst_req:
            if rail:
                cov["rail_search_top" if band == 15 else "rail_search_bottom"] += 1
                cov["stby_at_rail_search"] += bool(c.pdn and not pdn)
            else:
                cov["nolock_restart"] += 1
                cov["nolock_after_lol"] += bool(lol)
                cov["stby_at_nolock_search"] += bool(c.pdn and not pdn)
        if seq == S_TRACK and c.seq == S_TRACK:
            cov["hop_up"] += c.band == band + 1
            cov["hop_down"] += c.band == band - 1
            cov["no_hop_15"] += band == 15 and integ == 0xFFF and late and c.hop_cnt == 1
            cov["no_hop_0"] += band == 0 and integ == 0 and not late and c.hop_cnt == 1
            cov["gear_min_step"] += gear == c.gear_min + 2 and c.gear == c.gear_min
            cov["gear_up"] += c.gear > gear and not c.lol and not scr_req   # a window's gear-up
        cov["vote_band0"] += seq == S_VOTE and band == 0 and c.seq == S_TRACK and not late
        cov["watchdog"] += not clr_q and c.clr_q and c.seq not in (S_START, S_WAKE)
        cov["slip_cnt_63"] += c.slip_cnt == 63
        if c.pdn and not pdn:
            cov["standby"] += 1
            stby_len = 0
        if c.pdn:
            stby_len += 1
        if pdn and not c.pdn:
            cov["wake_short"] += stby_len <= 3
            cov["wake_long"] += stby_len >= 100
            stby_len = 0
        cov["wake_search"] += seq == S_WAKE and wake_search and c.seq == S_SETTLE
    return cov


# ---------------------------------------------------------------------------------------------
# RTL and model traces
# ---------------------------------------------------------------------------------------------

# The logic's parameters that tb_trace's log gives, by the mirror's attribute names.
PARAMS = ("seed_nz", "down_max", "up_min", "lock_max", "lol_min", "settle_cyc", "vote_n",
          "nolock_cyc", "gear_min", "lol_gear", "wake_wait", "wake_w", "wake_down_max", "wake_l",
          "wake_lock_max")


def rtl_trace(rows, folder, seed=None, up_min=None, gear_min=None, lol_gear=None):
    """Run tests/rtl/tb_trace.sv on the rows in folder; the output lines. seed, up_min, gear_min and
    lol_gear set the logic's SEED, UP_MIN, GEAR_MIN and LOL_GEAR (tb_trace's parameters); None
    leaves the logic's default. Every parameter the logic runs with (tb_trace's log) must be the
    mirror's with the same arguments: the RTL's defaults are the mirror's."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the RTL trace cannot run")
    folder.mkdir(parents=True, exist_ok=True)
    stim = folder / "stim.hex"
    out = folder / "trace.txt"
    vvp = folder / "tb_trace.vvp"
    stim.write_text("".join(f"{(r << 3) | (e << 2) | (s << 1) | w:x}{a:x}{d:03x}\n"
                            for r, e, s, w, a, d in rows))
    cmd = ["iverilog", "-g2012", "-Wall", "-o", str(vvp)]
    if seed is not None:
        cmd.append(f"-Ptb_trace.SEED={seed}")
    if up_min is not None:
        cmd.append(f"-Ptb_trace.UP_MIN={up_min}")
    if gear_min is not None:
        cmd.append(f"-Ptb_trace.GEAR_MIN={gear_min}")
    if lol_gear is not None:
        cmd.append(f"-Ptb_trace.LOL_GEAR={lol_gear}")
    p = subprocess.run(cmd + RTL, cwd=ROOT, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"iverilog failed:\n{p.stdout}{p.stderr}"
    p = subprocess.run(["vvp", "-n", str(vvp), f"+stim={stim}", f"+cycles={len(rows)}",
                        f"+out={out}"], cwd=ROOT, capture_output=True, text=True)
    (folder / "vvp.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0 and f"tb_trace: {len(rows)} cycles" in p.stdout \
        and "WARNING" not in p.stdout + p.stderr, f"vvp failed:\n{p.stdout}{p.stderr}"
    args = {k: v for k, v in (("seed", seed), ("up_min", up_min), ("gear_min", gear_min),
                              ("lol_gear", lol_gear)) if v is not None}
    ref = ctrl.Ctrl(**args)
    words = next(ln for ln in p.stdout.splitlines() if ln.startswith("tb_trace: params")).split()[2:]
    rtl_params = {("seed_nz" if k == "seed" else k): int(v) for k, v in zip(words[::2], words[1::2])}
    assert set(rtl_params) == set(PARAMS), f"tb_trace's parameter line: {sorted(rtl_params)}"
    bad = {k: (v, getattr(ref, k)) for k, v in rtl_params.items() if v != getattr(ref, k)}
    assert not bad, f"the logic's parameters differ from the mirror's (rtl, mirror): {bad}"
    lines = out.read_text().splitlines()
    assert len(lines) == len(rows), f"trace has {len(lines)} lines for {len(rows)} cycles"
    return lines


def line_of(c, addr):
    """The bench's output line for the model's state and a read address."""
    return (f"{c.band_therm:04x} {c.fine:x} {c.filt:x} {c.sel_nxt:03x} {c.clr:x} {c.pdn:x} "
            f"{c.lock:x} {c.lol:x} {c.state:x} {c.gear:x} {c.integ:03x} {c.rdata(addr):03x}")


def model_trace(rows, seed=0x5A, params=None):
    """Line i is the outputs in cycle i: after the edge that sampled row i-1, with row i applied
    (its addr read; a low rst_n resets at once, as the asynchronous reset does)."""
    c = ctrl.Ctrl(seed=seed, **(params or {}))
    lines = []
    for row in rows:
        if not row[0]:
            c.reset()
        lines.append(line_of(c, row[4]))
        c.step(*row)
    return lines


def first_difference(rows, rtl, model):
    for i, (a, b) in enumerate(zip(rtl, model)):
        if a != b:
            fa, fb = a.split(), b.split()
            bad = [f"{f}: rtl {x} model {y}" for f, x, y in zip(FIELDS, fa, fb) if x != y]
            near = "\n".join(f"  row {j}: rst_n early slip we addr wdata = {rows[j]}"
                             for j in range(max(0, i - 4), i + 1))
            return (f"first difference at cycle {i} (line {i + 1}): {', '.join(bad)}\n"
                    f"  rtl   {a}\n  model {b}\n{near}")
    return None


# ---------------------------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------------------------

def test_trace_matches_rtl():
    rows = build_stimulus(np.random.default_rng(RNG_SEED))
    assert rows[0][0] == 0 and 20000 <= len(rows) <= 45000, f"{len(rows)} cycles"
    cov = coverage(rows)
    missing = [k for k, v in cov.items() if v == 0 and k not in GEAR_UP_CASES]
    assert not missing, f"the stimulus does not reach: {missing}\n{cov}"
    up = {k: cov[k] for k in GEAR_UP_CASES if cov[k]}
    assert not up, f"with the defaults (UP_MIN = 17) no window gears up: {up}"
    rtl = rtl_trace(rows, TRACE_DIR / "main")
    model = model_trace(rows)
    diff = first_difference(rows, rtl, model)
    assert diff is None, diff


@pytest.mark.parametrize("gear_min", [0, 2])
def test_trace_gear_min(gear_min):
    """GEAR_MIN set (0 or 2, either may be the default) with LOL_GEAR = 4, in the RTL (tb_trace's
    parameters) and in the mirror: the main stimulus, its windows read from that mirror."""
    params = {"gear_min": gear_min, "lol_gear": 4}
    rows = build_stimulus(np.random.default_rng(RNG_SEED), params)
    cov = coverage(rows, params=params)
    missing = [k for k, v in cov.items() if v == 0 and k not in GEAR_UP_CASES]
    assert not missing, f"the stimulus does not reach: {missing}\n{cov}"
    rtl = rtl_trace(rows, TRACE_DIR / f"gear_min_{gear_min}", gear_min=gear_min, lol_gear=4)
    model = model_trace(rows, params=params)
    diff = first_difference(rows, rtl, model)
    assert diff is None, diff


def test_trace_gear_up():
    """The gear-up rule, which the defaults switch off: the main stimulus with UP_MIN = UP_G in
    the RTL (tb_trace's parameter) and in the mirror, every other parameter its default."""
    params = {"up_min": UP_G}
    rows = build_stimulus(np.random.default_rng(RNG_SEED), params)
    cov = coverage(rows, params=params)
    missing = [k for k in GEAR_UP_CASES if cov[k] == 0]
    assert not missing, f"the stimulus does not reach: {missing}\n{cov}"
    rtl = rtl_trace(rows, TRACE_DIR / "gear_up", up_min=UP_G)
    model = model_trace(rows, params=params)
    diff = first_difference(rows, rtl, model)
    assert diff is None, diff


@pytest.mark.parametrize("seed", [0x00, 0xFF])
def test_trace_other_seeds(seed):
    """The seed handling (0 is replaced by 1): random register traffic over random decisions."""
    rng = np.random.default_rng(RNG_SEED + 1 + seed)
    s = Stim(rng, seed=seed)
    s.release()
    for _ in range(3000):
        r = rng.random()
        if r < 0.001:
            s.reset(1)
        elif r < 0.02:
            s.write(int(rng.integers(8)), int(rng.integers(4096)) & 0xFFB, "L")
        else:
            s.random(1, p_slip=0.05)
    rtl = rtl_trace(s.rows, TRACE_DIR / f"seed_{seed:02x}", seed=seed)
    model = model_trace(s.rows, seed=seed)
    diff = first_difference(s.rows, rtl, model)
    assert diff is None, diff
