# speck-rotor

speck-rotor is a x8 multiplying delay-locked clock (an edge-combining DLL) for the PHY of a wide
stacked-memory interface on a SKY130 base die: 62.5 MHz in, 500 MHz out (50-75 MHz in, 400-600 MHz
out), 1.8 V +-5 %, -40 to 105 C. Its reference is injected into a rotational delay line (a ring of
ten current-starved cells with ten three-cell branches) at a cell that a PRNG picks every reference
cycle, so delay-cell mismatch no longer repeats at the reference period and its spur is spread
(after "A DLL based clock multiplier using rotational DCDL and PRNG for spur reduction", section 2).
A bang-bang detector drives a 12-bit integrator with gear shifting; its codes set a current DAC that
starves the line. It is meant to keep its codes through standby and relock in a few cycles.

The second build followed the revised architecture section 2 (a fixed-width ring reset from PH7, a
one-shot cell whose input path is cut in reset, an injection latch that flags `slip` only for an edge
it really held, a pre-bank register), and its logic, loop model and corner benches followed. The third
build (the issue "The cycle at every corner") makes the reference cycle work in a bench that traces it
in minutes: the cycle bench (`benches/cycle.py`, DR-32) runs the whole analog core open loop at every
corner with the logic's drives, in place of the steps, margins and rotor benches. The combiner is the
self-resetting rebuild on its own bias VBNC from `idac_copy` (DR-27); the idac settles a band step of
any size with its one-unit time constant, now 6.5 to 11.2 ns (DR-33, DR-25), and carries the range
change (a 1.25x unit on a five-unit base, IBIAS passed whole at ss, -40 C, 1.71 V); dly_cell has the
range change and an idle leg that keeps its starve current constant, so its firing no longer kicks VBN
(DR-34); BRST is its own 0.6 to 1.0 ns pulse and the ring reset ends after bank A has switched
(DR-31); the branch entry is the ring hop's element (DR-3). The fine filter, the logic's clean clears,
the model's latency and the loop at all three corners are the next issue's; layout, standby in
transistors and the flow are not built yet. Misses are listed in `signoff/pending`.

The third build's second pass made CI fit its time: the loop deck starts with CLR at its reset value
(at ff_cold its DC start had repeated until CI ran out of time), the cycle bench runs as two jobs a
corner and now holds SEL_NXT through a clear as the logic does, and the loops are capped so that
they end before the cycle bench starts. It also measured how far the decks' timing is from a
reference run (`docs/failures.md`): tens of picoseconds at the cycle bench's and the loop's settings;
at trtol 1 and a 50 ps bound the cycle bench's DR-4 spread falls from 27.6 to 0.51 ps at tt, but the
bench then costs twice the CPU, more than CI's time allows at ff_cold, so it is not applied.

## Block diagram

```
 REF ──► inj_latch ──INJ──► rotor: 10 ring cells + 10 x 3 branch cells ──R, B──► matrix ──PH1..PH9──┐
           │ SLIP  ▲ PH2    ▲ bank A (inj_mux, br_steer)  ▲ RST_RING, BRST                           │
           │       └ RST_RING└──── retimer (pre-bank register from PH3; RST_RING from PH7, ended  ◄─┤
           │                        after bank A's copy; BRST its own pulse from PH4, bank B in it)  │
           ▼                                                                                         ├─PH1..PH8─► combiner (VBNC) ─► CLKOUT (250 fF)
 mdll_ctrl (SystemVerilog, clk = REF) ◄── EARLY ── bbpd (PH9 vs PH1 of the next cycle, PH5 clears) ◄─┘
   band search, integrator 12 b + gears, band hops, delta-sigma, LFSR -> one-hot sel_nxt,
   lock/lol and restarts, watchdog, registers (scramble, standby, restart, start band, status)
           │ band (15), fine (4), dith, sel_nxt (10), clr, pdn
           ▼
 IBIAS 10 uA ─► idac ─► VBN (starve bias of every line cell) ─► idac_copy ─► VBNC (the combiner's own bias)
```

## Results

Each figure names its run. "CI 969e309" is the `signoff run` inside `.ci/run` on a clean clone at
commit 969e309 (the third build's second pass; 64.5 minutes on 8 cores, SIGNOFF OPEN: every failed
item is on `signoff/pending`; folders `build/signoff/mdll/spec/BENCH/CORNER` of that clone, the
cycle bench's `CORNER_part_1` and `_part_2`). The blocks are those of commit c669f07, whose CI gave
the same figures where both ran. Every unmet row is on `signoff/pending` with its reason.

| row | limit | result | run |
|---|---|---|---|
| range_low / range_high | <= 400 / >= 600 MHz | f_low 213.5 to 319.8 MHz; f_high 658.0 (ss_hot, -40 C, 1.71 V) to 964.2 MHz: met at all twelve points, with 8 MHz over the 650 aimed at for the drawn ring | CI 969e309 |
| band_overlap | >= 10 % | 15.7 to 20.1 % at the twelve points | CI 969e309 |
| spur: worst of 500 MHz +- k 62.5 MHz, scrambling on, 5 mismatch samples | <= -35 dBc | **met**: -44.99 dBc worst (-50.74, -45.18, -44.99, -45.68, -45.30; nominal -55.49); every sample gives its value | CI 969e309 |
| spur_gain (stretch): fixed line minus scrambled | >= 6 dB | **met**: 6.43 dB worst (18.98, 8.34, 6.43, 7.72, 7.27) | CI 969e309 |
| random_jitter: device noise, 10 kHz - 31.25 MHz | <= 10 ps | 6.47 ps at tt, 6.27 at ss_hot, 6.61 at ff_cold (the bias is the largest term: 5.1 to 5.7 ps) | CI 969e309 |
| cold_lock (model), worst of 50 / 62.5 / 75 MHz | <= 400 cycles | **982** at tt, **898** at ss_hot, **858** at ff_cold: slow near a fine carry (the carry kick, the next issue) | CI 969e309 |
| relock (model), 20 C drift either way | <= 48 cycles | **58** at tt, **54** at ss_hot, **58** at ff_cold | CI 969e309 |
| carry kick (DR-19, project budget, reported) | <= 2 ps | **73.0** ps at tt, 60.4 at ss_hot, 88.3 at ff_cold | CI 969e309 |
| loop_locks_tt / loop_locks: the transistor loop locks and holds its window | 1 | **no lock** within the caps (stopped at cycle 45 at tt and ss_hot, 35 at ff_cold, from two bands above the model's band), no slip at any corner; 32.8 / 28.1 / 121 CPU minutes per 100 cycles; CI c669f07's tt loop reached gear 0 at cycle 186 and had not locked by 215 | CI 969e309 |
| spe_loop, duty_low / duty_high, active_power | <= 40 ps, 45-55 %, <= 15 mW | not measured (no locked window); the second build's loop at tt: 1.5 ps, 48.9-57.1 %, 1.84 mW (run L2) | CI 969e309 |
| pd_sigma: detector offset sigma, 30 mismatch samples | <= 13.3 ps | 1.14 ps | CI 969e309 |
| dr3_intervals: PH interval error (DR-3) | <= 0.1 % of td | **met**: 0.087 % | CI 969e309 |
| dr12_tap_slew (DR-12) | >= 10 mV/ps | **9.51** mV/ps | CI 969e309 |
| cell_td_sigma (DR-10), 30 mismatch samples | <= 0.4 % | **0.697 %** at tt | CI 969e309 |
| dr25_bias_tau / bias_large_step (DR-25, DR-33) | <= 13.3 ns / <= 80 ns | tau 8.53 / 11.19 / 6.45 ns, largest step to 0.25 % 52.4 / 71.5 / 37.9 ns (tt / ss_hot / ff_cold) | CI 969e309 |
| dr14_dither_filter | >= 128 ns | 180.3 / 215.7 / 150.2 ns | CI 969e309 |
| combiner (DR-20, DR-27): duty at 400 and 600 MHz; rearm; power | 47-53 %; >= 0; <= 2.5 mW | 51.2-52.0 / 48.8-49.8 / 51.6-52.5 %; >= 2.13 ns; **2.59** / 2.37 / **2.81** mW (tt / ss_hot / ff_cold) | CI 969e309 |
| cycle bench (DR-32), every corner, both parts: reset margins at cell, latch | >= 0.3 ns | least 0.33 ns (cell) and 0.37 ns (latch), both at ss_hot in part 2; 0.60 / 0.64 at tt, 0.90 / 0.92 at ff_cold | CI 969e309 |
| cycle: ring nodes restored, branch cells low at BRST's end (DR-31); INJ low at reset | 0 | 0 of 58 ring and branch resets, INJ low at all 56 RST_RING edges, at every corner | CI 969e309 |
| cycle: bad edge runs (one PH7, ring and branch runs); DR-1; DR-2 | 0 | 0 at every corner (3 in CI c669f07: the script moved SEL_NXT as CLR fell) | CI 969e309 |
| cycle: EARLY against the line's sign; slips on time; isolated slip flagged; bank A after it | 0; 0; 1; 0 | met at every corner (0 wrong of 43 to 46 decisions) | CI 969e309 |
| cycle: VBN ripple a cycle at held codes (DR-27, DR-34) | <= 0.1 mV | **0.73** / **1.23** / **0.51** mV (tt / ss_hot / ff_cold; 10.5 / 11.0 mV on the second build's core) | CI 969e309 |
| cycle: line drift after the 15 -> 8 step (DR-33) | +-0.25 % | -0.09 / 0.00 / 0.06 %, met (the deck's own error is about 0.2 % of 8 td) | CI 969e309 |
| cycle: INJ -> PH1 spread over k' - k (DR-4); ring against branch | <= 2 ps; +-0.1 % | **27.6** / **23.1** / **41.2** ps, the deck's own error: 0.51 / 1.82 ps (tt / ss_hot) at trtol 1 and a 50 ps bound, a setting too slow for CI (933c874's CI run, stopped); **-0.88** / **-1.11** / **-1.07 %** (-1.15 / -1.01 % at trtol 1) | CI 969e309 |
| cycle: duty of every output cycle of the run | 47-53 % | **33.4-76.7** / **33.8-67.1** / **40.0-77.8 %** (lines up to 19 % off REF and the cycles after band steps included) | CI 969e309 |
| cycle: sweep cases on their side of REF | 0 off | **3** of part 2's five at every corner (the cell-chain td table is 3 to 7 % off the core's line) | CI 969e309 |
| logic_bench: failed RTL bench checks | 0 | 0 | CI 969e309 |
| logic_power, flow_setup/hold/drc, standby, layout | see the specification | not built | - |

Plots: the lock transient at tt, `docs/lock_tt.png` (written by `benches/loop.py`: run L5 of the second build, `signoff sim signoff/mdll.toml loop --corner tt` at commit f3a72d6; not redrawn: the third build's loop did not lock in CI c669f07); phase
noise of the output by source at tt, `docs/noise_tt.png` (written by `benches/loop.py --model --plot`
in CI c669f07; `docs/noise.md`); tuning curves at tt, `docs/tuning_tt.png` (the first build's line
run, before the second build's cell; not redrawn for the third build).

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
| `xschem/` | leaf cells (schematic + symbol, written and edited by hand), the reason for each size beside the device |
| `spice/` | blocks above the leaves (edited by hand): rotor, matrix, idac, retimer, combiner, the top; `spice/beh/` the behavioural views |
| `rtl/` | mdll_ctrl (logic: band search, loop, registers, standby), mdll_cg (its clock gate) and mdll_cosim (its d_cosim top) |
| `benches/` | ngspice decks and the bench scripts: loop and model (`loop.py`), cycle (`cycle.sp`, `cycle.py`), line and line_taps (`line.py`), combiner (`combiner.py`), pd, cell, idac, and the cell decks dly_cell and half_cell |
| `model/` | the loop model: `loop.py` (the loop cycle by cycle), `ctrl.py` (the logic's mirror), `fit.py` (the line and idac measured at a corner), `noise.py` (device noise); `edges.py` (edge measurement) |
| `tests/` | pytest tests, the RTL bench, planted faults |
| `signoff/` | `mdll.toml` (benches, cells, project rows), the locked limits, `pending` |
| `docs/` | design notes, bring-up log, review table, failures, plots |
