# speck-rotor

speck-rotor is a x8 multiplying delay-locked clock (an edge-combining DLL) for the PHY of a wide
stacked-memory interface on a SKY130 base die: 62.5 MHz in, 500 MHz out (50-75 MHz in, 400-600 MHz
out), 1.8 V +-5 %, -40 to 105 C. Its reference is injected into a rotational delay line (a ring of
ten current-starved cells with ten three-cell branches) at a cell that a PRNG picks every reference
cycle, so delay-cell mismatch no longer repeats at the reference period and its spur is spread
(after "A DLL based clock multiplier using rotational DCDL and PRNG for spur reduction", section 2).
A bang-bang detector drives a 12-bit integrator with gear shifting; its codes set a current DAC that
starves the line. It is meant to keep its codes through standby and relock in a few cycles.

This is the first whole-loop build: every analog block is a first-cut transistor design, the logic
runs in ngspice through d_cosim, and the loop is brought up at the typical corner. Margins, corners,
the Python loop model, layout, standby and the band search are not built yet (`signoff/pending`).

## Block diagram

```
 REF ──► inj_latch ──INJ──► rotor: 10 ring cells + 10 x 3 branch cells ──R, B──► matrix ──PH1..PH9──┐
           │ SLIP           ▲ bank A (inj_mux, br_steer)  ▲ RST_RING, BRST                           │
           │                └──────── retimer (banks A, B; RST_RING from PH7, BRST from PH4) ◄───────┤
           ▼                                                                                         ├─PH1..PH8─► combiner ─► CLKOUT (250 fF)
 mdll_ctrl (SystemVerilog, clk = REF) ◄── EARLY ── bbpd (PH9 vs PH1 of the next cycle, PH5 clears) ◄─┘
   integrator 12 b + gears, delta-sigma, LFSR -> one-hot sel_nxt, lock/lol, watchdog
           │ band (15), fine (4), dith, sel_nxt (10), clr
           ▼
 IBIAS 10 uA ─► idac ─► VBN, VBP (starve bias of every cell)
```

## Results

Figures at the typical corner from this build's runs; "not built" rows have no bench yet. Each
figure names its run: `sim BENCH` is `signoff sim signoff/mdll.toml BENCH --corner tt` (folder
`build/signoff/mdll.sim.BENCH/`), `CI` the `signoff run` inside `.ci/run` on a clean clone. Every
unmet row is on `signoff/pending` with its reason. Corners other than tt are not designed for yet.

| row | limit | result (tt) | run |
|---|---|---|---|
| range_low: lowest output frequency | <= 400 MHz | 277 MHz (tt); 233 to 332 MHz at eleven of the twelve corner points; no figures at ss_hot, -40 C, 1.71 V (the bench failed there; pending) | sim line; corners: CI |
| range_high: highest output frequency | >= 600 MHz | 642 MHz (tt); 605 to 682 MHz at -40/105 C, 1.71/1.89 V; **571 MHz at ss_hot, 105 C, 1.71 V** (not met; the line is designed at tt only) | sim line; ss_hot: CI |
| band_overlap | >= 10 % | 20.3 % (tt); 19.3 to 20.7 % at eleven of the twelve corner points (none at ss_hot, -40 C, 1.71 V) | sim line; corners: CI |
| loop_locks_tt: the transistor loop locks and holds 64 cycles | 1 | **0**: lock flag at cycle 107, but 9 of the 64 window cycles lost PH1/PH9 (false SLIP near lock fires the watchdog) | F1 in docs/bringup.md (sim loop); CI: no lock flag within 200 cycles |
| spe_loop, duty_low/high, active_power | 40 ps; 45-55 %; 15 mW | not measured: no clean locked window | sim loop |
| pd_sigma: detector offset sigma, 30 mismatch samples | <= 13.3 ps | 1.16 ps (offsets -2.3 to +2.8 ps) | sim pd |
| settle_agreement, spur, random_jitter, cold_lock, relock | see the specification | not built (model, settling test) | - |
| logic_power, flow_setup/hold/drc | see the specification | not built (flow) | - |
| logic_bench: failed RTL bench checks | 0 | 0 (82 passed, 0 failed) | `make rtl-test`; CI |
| DR-1, DR-2: branch select and one edge a cycle (project rows) | 0 bad cycles | 0 and 0 of 11 | sim steps |
| DR-5: late line, decisions read early | 0 | 0 of 7 (4 slips) | sim steps |
| DR-4: INJ -> R[k] spread over k' - k (project row) | <= 2 ps | 0.03 ps (VBN held) | sim rotor |
| ring against branch cell delay (project row) | +-0.1 % | +0.0024 % | sim rotor |
| second review case 2: branch keeps its edge through the ring reset | 1 | 1 | sim rotor |
| DR-3: PH interval error (project row) | <= 0.1 % of td | **1.75 %** (missed) | sim line |
| DR-12: slowest tap slew (project row) | >= 10 mV/ps | **9.06 mV/ps** (missed) | sim line |
| DR-14: dither unit's low-pass time constant (project row) | >= 128 ns | 167.7 ns | sim idac |
| idac coarse span | >= 2.4 (budget) | 3.03 | sim idac |

Plots: tuning curves at tt, `docs/tuning_tt.png` (sim line); lock transient at tt,
`docs/lock_tt.png` (run F1 of docs/bringup.md, `signoff sim ... loop --corner tt`; the fine code
settles near F = 12.7 and PH1(n+1) - PH9(n) near +150 ps, biased by false slips).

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
| `xschem/` | leaf cells (schematic + symbol), the reason for each size beside the device; `xschem/gen/` the scripts that wrote them |
| `spice/` | blocks above the leaves: rotor, matrix, idac, retimer, combiner, the top; `spice/beh/` the behavioural views |
| `rtl/` | mdll_ctrl (logic) and mdll_cosim (its d_cosim top) |
| `benches/` | ngspice decks and the bench scripts (line, loop, pd, cell benches) |
| `model/` | edge measurement (`edges.py`); the loop model comes later |
| `tests/` | pytest tests, the RTL bench, planted faults |
| `signoff/` | `mdll.toml` (benches, cells, project rows), the locked limits, `pending` |
| `docs/` | design notes, bring-up log, review table, failures, plots |
