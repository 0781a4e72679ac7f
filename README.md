# speck-rotor

speck-rotor is a x8 multiplying delay-locked clock (an edge-combining DLL) for the PHY of a wide
stacked-memory interface on a SKY130 base die: 62.5 MHz in, 500 MHz out (50-75 MHz in, 400-600 MHz
out), 1.8 V +-5 %, -40 to 105 C. Its reference is injected into a rotational delay line (a ring of
ten current-starved cells with ten three-cell branches) at a cell that a PRNG picks every reference
cycle, so delay-cell mismatch no longer repeats at the reference period and its spur is spread
(after "A DLL based clock multiplier using rotational DCDL and PRNG for spur reduction", section 2).
A bang-bang detector drives a 12-bit integrator with gear shifting; its codes set a current DAC that
starves the line. It is meant to keep its codes through standby and relock in a few cycles.

## Block diagram

```
 REF ──► inj_latch ──INJ──► rotor: 10 ring cells + 10 x 3 branch cells ──R, B──► matrix ──PH1..PH9──┐
           │ SLIP  ▲ PH2    ▲ bank A (inj_mux, br_steer)  ▲ RST_RING, BRST                           │
           │       └ RST_RING└──── retimer (pre-bank register from PH3; RST_RING from PH7, ended  ◄─┤
           │                        after bank A's copy; BRST its own pulse from PH4, bank B in it)  │
           ▼                                                                                         ├─PH1..PH8─► combiner (VBNC) ─► CLKOUT (250 fF)
 mdll_ctrl (SystemVerilog, clk = REF) ◄── EARLY ── bbpd (PH9 vs PH1 of the next cycle, PH5 clears) ◄─┘
   band search, integrator 12 b + gears, band hops, delta-sigma, LFSR -> one-hot sel_nxt,
   lock/lol and restarts, watchdog, registers (scramble, standby, restart, start band, status,
   preload), clear history (DR-28); fine = (integrator +- PROP after a decision while filt) + delta-sigma bit
           │ band (15), fine (4), filt, sel_nxt (10), clr, pdn
           ▼
 IBIAS 10 uA ─► idac: band units ─────────────► VBN (starve bias of every line cell) ─► idac_copy ─► VBNC (the combiner's own bias)
                     fine units ─► fine_lpf (tau 174-296 ns; bypassed while filt = 0) ─┘
```

## Results

Each figure names its run. "CI f24eb84" is the `.ci/run` on a clean clone at commit f24eb84 (this build's fourth pass: the window part in CI at every corner; 79.7 minutes on 8 cores, exit 0, SIGNOFF OPEN; its model, block and cycle figures equal CI abc5399's). "CI abc5399" is the `.ci/run` on a clean clone at commit abc5399 (this build's third pass: the cycle bench in four parts a corner; 77.5 minutes on 8 cores, exit 0, SIGNOFF OPEN; its loop and model figures equal CI 2f89a92's). "CI 2f89a92" is the `signoff run` inside `.ci/run` on a clean clone at commit 2f89a92 (this build's second pass: the proportional term; its loop and model rows). "CI 478b0ac" is the `signoff run` inside `.ci/run` on a clean clone at commit 478b0ac (this build; its loop rows). "CI 9d34b5a" is the `signoff run` inside `.ci/run` on a clean clone at
commit 9d34b5a (the fifth build's second pass; 97.2 minutes on 8 cores, exit 0, SIGNOFF OPEN; folders
`build/signoff/mdll/spec/BENCH/CORNER` of that clone, the cycle bench's `CORNER_part_1` and `_part_2`,
the loop's settling part `tt_part_2`). "CI 18ffc1c" is the same at commit 18ffc1c (the fifth build,
131 minutes, its settling part failed), and "CI bc599e1" the clean-clone run of the fourth build; CI
9d34b5a read the same figures as those runs in every row that names them (the loop, the model and
the block benches did not change but for the settling part and the RTL bench's line model).
Every failed item that the run reached is on `signoff/pending` with its reason.

| row | limit | result | run |
|---|---|---|---|
| range_low / range_high | <= 400 / >= 600 MHz | f_low 214.2 to 323.6 MHz; f_high 655.9 (ss_hot, -40 C, 1.71 V) to 969.5 MHz: met at all twelve points, 5.9 MHz over the 650 aimed at for the drawn ring | CI bc599e1 |
| band_overlap | >= 10 % | 13.7 to 21.5 % at the twelve points | CI bc599e1 |
| loop_locks: the transistor loop (the combiner's input load in its place) locks from reset with the preload at the corner's lock codes and holds its 32-cycle window | 1 | **locked at tt, ss_hot and ff_cold** (cycles 89 / 89 / 57 from tt 5:0x3B0, ss_hot 5:0xAA0, ff_cold 4:0x720), no slip in the window; the band search to lock, outside CI: tt cycle 110, ss_hot 123 (CI 2f89a92), ff_cold 110 (build/lead/ffL) | CI f24eb84 |
| spe_loop / window_scatter: static phase error and scatter in the window; ss_hot and ff_cold at the accurate settings, tt at the acquisition settings (DR-38) | <= 40 ps / <= 10 ps | spe 25.4 / 7.59 / 7.95 ps (tt / ss_hot / ff_cold); scatter **34.3** / 4.13 / **14.1** ps rms; at tt at the accurate settings, outside CI, spe 1.18 ps and scatter 6.07 ps (build/lead/acc); the model without noise 4.9 / 2.2 / 6.2 ps (CI 2f89a92) | CI f24eb84 |
| static_phase_error (goal): spe_loop + 3 pd_sigma | <= 40 ps | 28.8 ps (25.4 at tt + 3 x 1.14) | CI f24eb84 |
| duty_low / duty_high in the window (the combiner alone on the core's recorded PH edges) | >= 45 / <= 55 % | **39.6** / 49.5 % at tt (acquisition; 44.3 / 46.7 at the accurate settings, build/lead/acc), **40.4** / 43.0 % at ss_hot, 46.8 / 49.1 % at ff_cold | CI f24eb84 |
| active_power (tt) / reset_margin_latch / window_slips | <= 15 mW / >= 0.3 ns / 0 | 6.07 mW (core 3.93, combiner 2.15; 5.49 at ss_hot, 6.57 at ff_cold); 1.15 / 0.97 / 1.38 ns; 0 at every corner | CI f24eb84 |
| spur: worst of 500 MHz +- k 62.5 MHz, scrambling on, 5 mismatch samples at tt | <= -35 dBc | **unmet** on the circuit: CLKOUT's fixed PH pattern alone gives -27.0 dBc at tt (pattern_spur_near_lock, build/pattern/c6_tt at commit a591c58); the model, whose intervals come from the line bench without the PH readers, gives -36.1 dBc worst (-50.0, -36.1, -42.2, -48.1, -45.9; nominal -58.0); at ff_cold, outside the row, -34.25 on sample 2 (runs build/lead/M3_ff_cold of the fourth build; spur_ff_cold_sample) | build/pattern/c6_tt; the model CI 2f89a92 |
| spur_gain (stretch): fixed line minus scrambled | >= 6 dB | **2.0** dB on sample 2 (15.7, 2.0, 6.9, 12.1, 4.3): on that sample the spur is the ring-to-branch pattern common to every cell | CI 2f89a92 |
| random_jitter: device noise, 10 kHz - 31.25 MHz, the loop's codes held | <= 10 ps | 6.18 ps at tt, 6.16 at ss_hot, 6.58 at ff_cold | CI 2f89a92 |
| cold_lock (model), worst at 50 / 62.5 / 75 MHz over 30 DAC mismatch samples with ten noise draws | <= 400 cycles | 255 at tt, 245 at ss_hot, 252 at ff_cold (medians 192, 202, 200) | CI 2f89a92 |
| lock_sweep (model): 26 frequencies 50-75 MHz and the 15 fine carries, each on a DAC sample, no lock within 400 | 0 | 0 at every corner | CI 2f89a92 |
| relock (model), 20 C drift either way, worst of 30 DAC samples with ten draws | <= 48 cycles | **74** at tt, **90** at ss_hot, **66** at ff_cold (medians 46, 52, 42), after three recorded attempts; these are wakes at the model's lock codes that stay in their band: a wake whose drift carries the code across a band edge can hunt at gear 8 with one-sided wake windows and relock only through the no-lock restart and a new band search (seen failing, no project run) | CI 2f89a92 |
| hold_losses / hold_searches (model, DR-35): after the first lock, three runs of 10^5 cycles at 62.5 MHz, device noise, a DAC sample each | 0 / 0 | 0 / 0 / 0 (tt / ss_hot / ff_cold; 0 / 2 / 3 before the proportional term); searches 0 | CI 2f89a92 |
| rj_loop (model): the same runs' output jitter with the loop running, 10 kHz - 31.25 MHz | <= 10 ps | 6.60 / 6.48 / 7.15 ps | CI 2f89a92 |
| lock_window_hunt (model): 32-decision windows above the lock threshold, 300 locked cycles without noise | 0 % | 0 / 0 / 0 % (20.4 % at tt without the proportional term) | CI 2f89a92 |
| carry (DR-19, DR-30): PH9's move at 0x7F0 -> 0x800 beyond its step; the bypass switch's move | <= 2 ps; <= 2 ps | 0 / 0.001 / 0 ps (idac bench; the model 0 ps); 1.15 / 1.55 / 1.38 ps (tt / ss_hot / ff_cold) | CI bc599e1 |
| fine filter tau (DR-30); with the bypass closed; bias tau (DR-25); largest band step to 0.25 % (DR-33) | >= 128 ns; <= 13.3 ns; <= 13.3 ns; <= 80 ns | 231.9 / 296.1 / 173.9 ns; 9.67 / 12.69 / 7.24 ns; 8.26 / 10.82 / 6.24 ns; 49.9 / 68.5 / 34.9 ns | CI bc599e1 |
| idac: power at the top code (tt); no negative fine step over 30 samples; carry DNL (stretch) | <= 1000 uW; 0; <= 0.5 LSB | **1064** uW; 0; **1.22** LSB worst (11 of 30 over) | CI bc599e1 |
| pd_sigma: detector offset sigma, 30 mismatch samples | <= 13.3 ps | 1.14 ps | CI bc599e1 |
| dr3_intervals: PH interval error (DR-3) | <= 0.1 % of td | 0.088 % on the line bench (no PH readers, ideal reset and retimer); **2.18 %** at tt on the circuit (interval_error_near_lock, build/pattern/c6_tt at commit a591c58) | CI bc599e1; build/pattern/c6_tt |
| dr12_tap_slew (DR-12) | >= 10 mV/ps | **9.48** mV/ps | CI bc599e1 |
| cell_td_sigma (DR-10), 30 mismatch samples | <= 0.4 % | **0.697 %** at tt | CI bc599e1 |
| combiner (DR-20, DR-27): duty at 400 and 600 MHz; rearm; power | 47-53 %; >= 0; <= 2.5 mW | 51.2-52.0 / 48.8-49.8 / 51.6-52.5 %; >= 2.13 ns; **2.59** / 2.37 / **2.81** mW (tt / ss_hot / ff_cold) | CI bc599e1 |
| cycle bench (DR-32), every corner, all four parts: reset margins at cell, latch | >= 0.3 ns | least 0.42 ns (cell) and 0.46 ns (latch), both at ss_hot in part 2; 0.67 / 0.72 at tt, 0.96 / 0.99 at ff_cold | CI abc5399 |
| cycle: ring nodes restored, branch cells low at BRST's end (DR-31); INJ low at reset; bad edge runs; DR-1; DR-2 | 0 | 0 at every corner | CI abc5399 |
| cycle: EARLY against the line's sign; slips on time; isolated slip flagged; bank A after it; drift after 15 -> 8 (DR-33) | 0; 0; 1; 0; +-0.25 % | met at every corner; drift 0.10 / 0.03 / 0.04 % | CI abc5399 |
| cycle: VBN ripple a cycle (DR-27, DR-34) | <= 0.1 mV | **0.71** / **1.18** / **0.50** mV (tt / ss_hot / ff_cold) | CI abc5399 |
| cycle: INJ -> PH1 spread over k' - k (DR-4); ring against branch | <= 2 ps; +-0.1 % | **27.6** / **22.1** / **36.4** ps (the deck's own error, docs/failures.md); **-1.06** / **-1.25** / **-0.92 %** | CI abc5399 |
| cycle: duty of every output cycle of the run; sweep cases on their side of REF | 47-53 %; 0 off | **32.4-74.7** / **33.7-65.7** / **39.1-78.5 %**; **3** of part 2's five at every corner | CI abc5399 |
| logic_bench: failed RTL bench checks | 0 | 0 of 319 (CI abc5399; 316 in CI 9d34b5a), with the line model that follows the core's long-line reading (the cycle bench's bring-up parts 3 and 4: late, never wrapped, from 8 td = 1.21 to 2.17 T_ref, runs build/h_harm/p3, p4); the planted slip fault fails 52 on its copy | CI 9d34b5a |
| settle_agreement: settling after a 500 ps step of REF's period, model (its line scaled to the core's lock code) against transistor | <= 20 % | **7.3 %** at tt (109 cycles in transistors, 101 in the model); not run at ss_hot and ff_cold in CI (their runs carry the accurate window); outside CI at the acquisition settings 7.9 % at ss_hot and 17.0 % at ff_cold (build/lead/acq) | CI f24eb84 |
| interval_error_near_lock / pattern_spur_near_lock (DR-44): the cycle bench's part 6, the PH interval error by position and CLKOUT's fixed pattern alone | <= 0.1 % of td / <= -35 dBc | **2.18 / 2.81 / 1.79 %**; **-27.0 / -26.2 / -28.9 dBc** (tt / ss_hot / ff_cold); with the PH buffers, the cell's rest keeper and the faster reset path, not in the product yet: 0.44 / 0.74 / 0.21 %, -34.2 / -30.7 / -42.6 dBc (build/runs/cycle at commit e3c58b1) | build/pattern/c6_C at commit a591c58 |
| logic_power, flow_setup/hold/drc, standby, layout | see the specification | not built | - |

Plots: the lock transient at tt, `docs/lock_tt.png` (written by `benches/loop.py` in CI f24eb84's tt
loop, folder build/signoff/mdll/spec/loop/tt of that clone: the window part from the preload and the
500 ps step); phase noise of the output by source at
tt, `docs/noise_tt.png` (written by `benches/loop.py --model --plot` in CI f24eb84; `docs/noise.md`); tuning curves at tt, `docs/tuning_tt.png` (the first build's line
run, before the second build's cell; not redrawn).

## Commands

- Main job, the whole loop at tt (transistors, logic in d_cosim, scrambling on) as CI runs it: from
  reset with the preload at tt's lock codes, the lock, its 32-cycle window and the 500 ps settling
  step, with the model run from the same state; it writes the lock plot `docs/lock_tt.png`: `make loop`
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
| `benches/` | ngspice decks and the bench scripts: loop and model (`loop.py`), cycle (`cycle.sp`, `cycle.py`), line and line_taps (`line.py`), combiner (`combiner.py`), pd, cell, idac, idac_mm (the fine DAC over mismatch), and the cell decks dly_cell and half_cell |
| `model/` | the loop model: `loop.py` (the loop cycle by cycle), `ctrl.py` (the logic's mirror), `fit.py` (the line and idac measured at a corner), `noise.py` (device noise); `edges.py` (edge measurement) |
| `tests/` | pytest tests, the RTL bench, planted faults |
| `signoff/` | `mdll.toml` (benches, cells, project rows), the locked limits, `pending` |
| `docs/` | design notes, bring-up log, review table, failures, plots |
