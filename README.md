# speck-rotor

speck-rotor is a x8 multiplying delay-locked clock (an edge-combining DLL) for the PHY of a wide
stacked-memory interface on a SKY130 base die: 62.5 MHz in, 500 MHz out (50-75 MHz in, 400-600 MHz
out), 1.8 V +-5 %, -40 to 105 C. Its reference is injected into a rotational delay line (a ring of
ten current-starved cells with ten three-cell branches) at a cell that a PRNG picks every reference
cycle, so delay-cell mismatch no longer repeats at the reference period and its spur is spread
(after "A DLL based clock multiplier using rotational DCDL and PRNG for spur reduction", section 2).
A bang-bang detector drives a 12-bit integrator with gear shifting; its codes set a current DAC that
starves the line. It is meant to keep its codes through standby and relock in a few cycles.

This is the second build. The first closed the whole loop at the typical corner with every analog
block in transistors and the logic in ngspice's d_cosim; its own runs showed why it did not hold lock
(the ring reset ended 0.2 ns before the next reference edge, so the injection latch flagged false
slips). The second build follows the revised architecture section 2: a fixed-width ring reset from
PH7, a delay cell whose input path is cut in reset, an injection latch that is busy only from its
injection to the ring reset and flags `slip` only for an edge it really held, INJ falling at PH2, and a
pre-bank register loaded at PH3 that feeds bank A. Margins at the other corners, the band search, the
Python loop model, layout, standby and the flow are not built yet (`signoff/pending`).

## Block diagram

```
 REF ──► inj_latch ──INJ──► rotor: 10 ring cells + 10 x 3 branch cells ──R, B──► matrix ──PH1..PH9──┐
           │ SLIP  ▲ PH2    ▲ bank A (inj_mux, br_steer)  ▲ RST_RING, BRST                           │
           │       └ RST_RING└──── retimer (pre-bank register from PH3; bank A in RST_RING from PH7; ◄─┤
           │                        bank B in BRST from PH4; fixed-width pulses)                     │
           ▼                                                                                         ├─PH1..PH8─► combiner ─► CLKOUT (250 fF)
 mdll_ctrl (SystemVerilog, clk = REF) ◄── EARLY ── bbpd (PH9 vs PH1 of the next cycle, PH5 clears) ◄─┘
   integrator 12 b + gears, delta-sigma, LFSR -> one-hot sel_nxt, lock/lol, watchdog
           │ band (15), fine (4), dith, sel_nxt (10), clr
           ▼
 IBIAS 10 uA ─► idac ─► VBN, VBP (starve bias of every cell)
```

## Results

Figures at the typical corner from the second build's runs; "not built" rows have no bench yet.
Each figure names its run: `sim BENCH` is `signoff sim signoff/mdll.toml BENCH --corner tt` (folder
`build/signoff/mdll.sim.BENCH/`; runs marked "helper" were made the same way with `-j 1 --out
build/hN/NAME`), `CI` the `signoff run` inside `.ci/run` on a clean clone (the one run of this build, at commit 50743ba, went past CI's 120 minutes: see `signoff/pending`, row ci_time). Every unmet row is on
`signoff/pending` with its reason. Corners other than tt are not designed for yet.

| row | limit | result (tt) | run |
|---|---|---|---|
| loop_locks_tt: the transistor loop locks and holds 64 cycles | 1 | **1**: lock at cycle 115, 64 window cycles with no slip and no lost PH1/PH9 | sim loop (L1 in docs/bringup.md) |
| loop_locks (every corner) | 1 | met at tt; not expected at ss_hot, ff_cold (band held at 8, no band search) | sim loop; CI |
| spe_loop | <= 40 ps | 39.4 ps (window scatter 110 ps rms, not traced) | sim loop |
| duty_low / duty_high | >= 45 / <= 55 % | **43.4 / 58.4 %** (missed; first build's combiner, DR-20) | sim loop |
| active_power | <= 15 mW | 1.84 mW | sim loop |
| reset_margin_latch (project row, DR-15, DR-22) | >= 0.3 ns | 1.03 ns in the locked window (about 500 MHz) | sim loop |
| window_slips (project row) | 0 | 0 | sim loop |
| range_low / range_high | <= 400 / >= 600 MHz | 285.8 / 604.8 MHz at tt nominal; at the eleven corner points that finished in CI, f_low 189.5 to 339.5 MHz, f_high **433.7 MHz** (ss_hot, -40 C, 1.71 V) to 709.3 MHz, **560.1 MHz** at tt, 105 C, 1.71 V; tt, -40 C, 1.71 V timed out at the bench's 40-minute bound (now 90) | helper line_taps (build/h5/ref_taps); CI at commit 50743ba |
| band_overlap | >= 10 % | 17.5 % at tt nominal; 15.5 to 19.6 % at the eleven corner points that finished in CI | helper line_taps (build/h5/ref_taps); CI at commit 50743ba |
| pd_sigma: detector offset sigma, 30 mismatch samples | <= 13.3 ps | 1.12 ps (offsets -2.14 to +2.86 ps) | CI at commit 50743ba |
| DR-1, DR-2 (project rows) | 0 bad cycles | 0 and 0 of 24 | sim steps |
| DR-23: INJ at or above 0.1 V at a ring reset (project row) | 0 | 0 of 24 | sim steps |
| DR-15: slips for a line on time (project row) | 0 | 0 | sim steps |
| DR-16: isolated slip flagged; bank A not one-hot after it (project rows) | 1; 0 | 1; 0 | sim steps |
| DR-5: late line, decisions read early | 0 | **3 of 7** (the bench's locked period is 1.7 % off; pending) | sim steps |
| DR-4: INJ -> R[k] spread over k' - k (project row) | <= 2 ps | 0.1 ps (VBN held) | helper sim rotor |
| ring against branch cell delay (project row) | +-0.1 % | -0.047 % | helper sim rotor |
| second review case 2: branch keeps its edge through the ring reset | 1 | 1 | helper sim rotor |
| DR-3: PH interval error (project row) | <= 0.1 % of td | **1.04 %** (missed) | helper line_taps (build/h5/ref_taps) |
| DR-12: slowest tap slew (project row) | >= 10 mV/ps | **8.68 mV/ps** (missed) | helper line_taps (build/h5/ref_taps) |
| DR-14: dither unit's low-pass time constant (project row) | >= 128 ns | 167.7 ns | sim idac |
| logic_bench: failed RTL bench checks | 0 | 0 | `make rtl-test`; CI |
| settle_agreement, spur, random_jitter, cold_lock, relock | see the specification | not built (model, settling test) | - |
| logic_power, flow_setup/hold/drc | see the specification | not built (flow) | - |

Plots: the lock transient at tt, `docs/lock_tt.png` (run L1, `signoff sim signoff/mdll.toml loop
--corner tt`: the fine code settles near F = 10.4); tuning curves at tt, `docs/tuning_tt.png` (the
first build's line run, before the second build's cell).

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
| `rtl/` | mdll_ctrl (logic) and mdll_cosim (its d_cosim top) |
| `benches/` | ngspice decks and the bench scripts (line, loop, pd, cell benches) |
| `model/` | edge measurement (`edges.py`); the loop model comes later |
| `tests/` | pytest tests, the RTL bench, planted faults |
| `signoff/` | `mdll.toml` (benches, cells, project rows), the locked limits, `pending` |
| `docs/` | design notes, bring-up log, review table, failures, plots |
