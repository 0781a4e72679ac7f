# speck-rotor

speck-rotor is a x8 multiplying delay-locked clock (an edge-combining DLL) for the PHY of a wide
stacked-memory interface on a SKY130 base die: 62.5 MHz in, 500 MHz out (50-75 MHz in, 400-600 MHz
out), 1.8 V +-5 %, -40 to 105 C. Its reference is injected into a rotational delay line (a ring of
ten current-starved cells with ten three-cell branches) at a cell that a PRNG picks every reference
cycle, so delay-cell mismatch no longer repeats at the reference period and its spur is spread
(after "A DLL based clock multiplier using rotational DCDL and PRNG for spur reduction", section 2).
A bang-bang detector drives a 12-bit integrator with gear shifting; its codes set a current DAC that
starves the line. It is meant to keep its codes through standby and relock in a few cycles.

The second build followed the revised architecture section 2: a fixed-width ring reset from PH7, a
delay cell whose input path is cut in reset, an injection latch that is busy only from its injection
to the ring reset and flags `slip` only for an edge it really held, INJ falling at PH2, and a pre-bank
register loaded at PH3 that feeds bank A. Since then (the first repairs, logic, model and corner
work): the logic has its band search from a start-band register, loss-of-lock and no-lock restarts,
band hops, a register block and standby in the logic; the reset margins at lock are measured at every
corner; a cycle-accurate Python loop model (`model/`), which mirrors the logic cycle by cycle and runs
on the line, idac and device noise that its bench measures at each corner, gives the spur, jitter,
cold-lock and relock figures; and the cell mismatch, bias time constant and line range at the corners
are measured. A change of the cell and the idac that meets the range at all twelve points was run on
a copy of the project (line, idac, cell and margins benches) and is not applied yet. Misses and the
fixes studied are listed in `signoff/pending`. Layout, standby in transistors and the flow are not
built yet.

## Block diagram

```
 REF ──► inj_latch ──INJ──► rotor: 10 ring cells + 10 x 3 branch cells ──R, B──► matrix ──PH1..PH9──┐
           │ SLIP  ▲ PH2    ▲ bank A (inj_mux, br_steer)  ▲ RST_RING, BRST                           │
           │       └ RST_RING└──── retimer (pre-bank register from PH3; bank A in RST_RING from PH7; ◄─┤
           │                        bank B in BRST from PH4; fixed-width pulses)                     │
           ▼                                                                                         ├─PH1..PH8─► combiner ─► CLKOUT (250 fF)
 mdll_ctrl (SystemVerilog, clk = REF) ◄── EARLY ── bbpd (PH9 vs PH1 of the next cycle, PH5 clears) ◄─┘
   band search, integrator 12 b + gears, band hops, delta-sigma, LFSR -> one-hot sel_nxt,
   lock/lol and restarts, watchdog, registers (scramble, standby, restart, start band, status)
           │ band (15), fine (4), dith, sel_nxt (10), clr, pdn
           ▼
 IBIAS 10 uA ─► idac ─► VBN, VBP (starve bias of every cell)
```

## Results

Each figure names its run. "CI a6dd2d5" is the `signoff run` inside `.ci/run` on a clean clone at
commit a6dd2d5 (5725 s, SIGNOFF OPEN; folders `build/signoff/mdll/spec/BENCH/` of that clone); its
loop at tt repeated runs L2 and L5 of `docs/bringup.md` exactly (lock at cycle 157 in band 8, 30.6
CPU minutes per 100 cycles), and its model bench at tt gave the figures of `signoff sim
signoff/mdll.toml model --corner tt --samples 0`. `sim BENCH` is `signoff sim signoff/mdll.toml BENCH
--corner C` (folder `build/signoff/mdll.sim.BENCH/`). The later commits change only documents,
`signoff/pending` and one row's reason text. Every unmet row is on `signoff/pending` with its reason.

| row | limit | result | run |
|---|---|---|---|
| loop_locks_tt: the transistor loop locks and holds 64 cycles | 1 | **1** at tt: band search from band 10, lock at cycle 157 in band 8, 64 window cycles with no slip and no lost PH1/PH9 | CI a6dd2d5 (= L2, L5) |
| loop_locks (every corner) | 1 | met at tt; ss_hot and ff_cold capped at 130 cycles for CI's time (stop at cycle 63 unless locked): no lock (ss_hot stopped at its integrator's rail after 51 cycles; ff_cold 20 slips in 63) | CI a6dd2d5 |
| spe_loop | <= 40 ps | 1.5 ps at tt (window scatter 61.6 ps rms, not traced) | CI a6dd2d5 |
| duty_low / duty_high | >= 45 / <= 55 % | 48.9 / **57.1 %** at tt (the first build's combiner; DR-20's rebuild taken back out) | CI a6dd2d5 |
| active_power | <= 15 mW | 1.84 mW at tt | CI a6dd2d5 |
| reset_margin_latch, window_slips (project rows) | >= 0.3 ns; 0 | 0.99 ns; 0 at tt | CI a6dd2d5 |
| range_low / range_high | <= 400 / >= 600 MHz | f_low 189.5 to 339.5 MHz (met); f_high **433.7** (ss_hot, -40 C, 1.71 V) to 709.3 MHz, under 600 at 6 of the 12 points | CI a6dd2d5 |
| band_overlap | >= 10 % | 15.7 to 19.7 % at the 12 points | CI a6dd2d5 |
| pd_sigma: detector offset sigma, 30 mismatch samples | <= 13.3 ps | 1.14 ps | CI a6dd2d5 |
| reset margins at lock, line's fastest point and near 400 MHz (project rows, DR-15, DR-22) | >= 0.3 ns | cell 0.95 to 1.18 ns, latch 0.91 to 1.14 ns over the three corners (tt at 615 MHz, ss_hot at 504 MHz: the line's top there, ff_cold at 711 MHz) | CI a6dd2d5; sim margins |
| DR-23: INJ at or above 0.1 V at a ring reset (project rows) | 0 | 0 of 24 (steps, tt), 0 of 12 a corner (margins) | CI a6dd2d5 |
| DR-1, DR-2; slips for a line on time (project rows) | 0 | 0, 0 of 24; 0 | CI a6dd2d5 |
| DR-16: isolated slip flagged; bank A not one-hot after it (project rows) | 1; 0 | 1; 0 | CI a6dd2d5 |
| DR-5: late line, decisions read early (project row) | 0 | 0 of 7 (locked period from a calibration run) | CI a6dd2d5 |
| DR-4: INJ -> R[k] spread over k' - k (project row) | <= 2 ps | 0.1 ps (VBN held) | CI a6dd2d5 |
| ring against branch cell delay (project row) | +-0.1 % | -0.047 % | CI a6dd2d5 |
| second review case 2: branch keeps its edge through the ring reset | 1 | 1 | CI a6dd2d5 |
| DR-3: PH interval error (project row) | <= 0.1 % of td | **1.04 %** | CI a6dd2d5 |
| DR-12: slowest tap slew (project row) | >= 10 mV/ps | **8.68 mV/ps** | CI a6dd2d5 |
| DR-14: dither unit's low-pass time constant (project row) | >= 128 ns | 138.9 to 203.1 ns over the corners | CI a6dd2d5 |
| DR-25: bias time constant (project row) | <= 13.3 ns | **16.2 ns** (tt), **20.9 ns** (ss_hot), 12.5 ns (ff_cold) | CI a6dd2d5 |
| DR-10: sigma(td)/td of one cell, 30 mismatch samples (project row) | <= 0.4 % | **0.619 %** at tt | CI a6dd2d5; sim cell |
| logic_bench: failed RTL bench checks | 0 | 0 (211 passed) | `make rtl-test` (at this commit) |
| spur: worst of 500 MHz +- k 62.5 MHz (k = 1..7), scrambling on, 5 mismatch samples | <= -35 dBc | **-34.72 dBc** at tt, worst of four samples (-37.22, -36.03, -34.72, -35.94; sample 2's interval run failed its DC start: no value); nominal -36.81: the line's own PH6 -> PH9 pattern repeats at every injection cell | CI a6dd2d5 |
| random_jitter: device noise, 10 kHz - 31.25 MHz | <= 10 ps | 5.57 ps at tt (cell white 2.75, cell flicker 0.63, bias 4.83), 6.47 ps at ff_cold; none at ss_hot (the line's top, about 493 MHz, is under 500: no lock at 62.5 MHz) | CI a6dd2d5; `docs/noise.md` |
| cold_lock: reset to lock, band search from 15, worst of 50 / 62.5 / 75 MHz | <= 400 cycles | 340 at tt (340, 286, 122); **722** at ff_cold (290, 442, 722); at ss_hot no lock at 62.5 and 75 MHz (808 at 50 MHz) | CI a6dd2d5 |
| relock: standby with codes kept, 20 C drift either way | <= 48 cycles | **70** at tt (46 hot, 70 cold); **58** at ff_cold (58, 50); none at ss_hot (no lock) | CI a6dd2d5 |
| spur_gain (stretch): fixed line minus scrambled | >= 6 dB | -0.07 dB at tt (nominal), 2.4 to 7.4 dB on the four samples: scrambling cannot spread the pattern that repeats at every injection cell | CI a6dd2d5 |
| DR-19 carry kick (project budget, reported) | <= 2 ps | **31.8 ps** at tt, 11.5 ps at ss_hot, 42.3 ps at ff_cold | CI a6dd2d5 |
| settle_agreement | <= 20 % | the model's 500 ps settling: 230 cycles at tt, 314 at ff_cold; the transistor side is not run | CI a6dd2d5 |
| logic_power, flow_setup/hold/drc | see the specification | not built (flow) | - |

Plots: the lock transient at tt, `docs/lock_tt.png` (written by `benches/loop.py`: run L5, `signoff
sim signoff/mdll.toml loop --corner tt` at commit f3a72d6, the band search from band 10, which CI
a6dd2d5 repeated exactly); phase noise of the output by source at tt, `docs/noise_tt.png` (written
by `benches/loop.py --model --plot` in CI a6dd2d5; `docs/noise.md`); tuning curves at tt,
`docs/tuning_tt.png` (the first build's line run, before the second build's cell).

## Commands

- Main job, the whole loop at tt (transistors, logic in d_cosim, scrambling on), writing the lock
  plot `docs/lock_tt.png`: `make loop`
- Tests (pytest, the RTL bench, and `signoff run signoff/mdll.toml`): `make test`

`signoff` is a tool the project needs (on PATH; `signoff help`). Its last line is the verdict, and
only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means everything that failed is on
`signoff/pending`, which CI prints.

## Layout of the repository

| folder | what |
|---|---|
| `xschem/` | leaf cells (schematic + symbol, edited by hand), the reason for each size beside the device |
| `spice/` | blocks above the leaves (edited by hand): rotor, matrix, idac, retimer, combiner, the top; `spice/beh/` the behavioural views |
| `rtl/` | mdll_ctrl (logic: band search, loop, registers, standby), mdll_cg (its clock gate) and mdll_cosim (its d_cosim top) |
| `benches/` | ngspice decks and the bench scripts (loop, line, steps and margins, rotor, pd, cell, idac, dly_cell, combiner) |
| `model/` | the loop model: `loop.py` (the loop cycle by cycle), `ctrl.py` (the logic's mirror), `fit.py` (the line and idac measured at a corner), `noise.py` (device noise); `edges.py` (edge measurement) |
| `tests/` | pytest tests, the RTL bench, planted faults |
| `signoff/` | `mdll.toml` (benches, cells, project rows), the locked limits, `pending` |
| `docs/` | design notes, bring-up log, review table, failures, plots |
