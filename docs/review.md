# Review table: design-review findings and second-review cases

Each finding of the design review of the plan (DR-1 to DR-14) and each case of the second review,
with the test or run that covers it and its last result. A test that fails stays in: it is a listed
miss on `signoff/pending`, not a CI failure. "pending" names the work that owns an untested finding.
Results below come from `signoff sim signoff/mdll.toml BENCH --corner tt` runs of this build (folders
`build/signoff/mdll.sim.BENCH/`) unless a row names another run; `make test` remakes them under
`build/signoff/mdll/`.

## Design review of the plan

| finding | covered by | last result |
|---|---|---|
| DR-1 branch select one cycle ahead | bank B loads from bank A on the BRST pulse (PH4 of the next cycle), never from sel_nxt (`spice/retimer.spice`); bench `steps` (real retimer and injection latch, every k' - k), row `dr1_branch_select` | met: 0 bad cycles of 11 (`steps`, tt) |
| DR-2 old branch gate open into the next cycle | br_steer switches from bank A inside RST_RING; bench `steps`, row `dr2_one_edge_per_cycle` (exactly one INJ, PH1, PH7, RST_RING a cycle) | met: 0 bad cycles (`steps`, tt) |
| DR-3 open branch gate loads PH6's node | br_steer sends each tap into its branch or a dummy of the same size; bench `line` prints the eight intervals for every injection cell; row `dr3_intervals` (0.1 % of td) | **missed**: 1.75 % (`line`, tt); the worst position is PH7 -> PH8 (branch cell 1 to 2), -31 ps on average (matrix helper's run `iv1`). Listed on `signoff/pending` |
| DR-4 reset leaves internal nodes history-dependent | reset pulls every ring cell's internal node high (one-shot `dly_cell`); bench `rotor` (VBN held), row `dr4_reset_history` (2 ps); `steps` prints INJ -> PH1 for every k' - k | `rotor`: met: 0.03 ps; `steps` with the real idac: 13.0 ps, but the two largest values are the first two cycles after the DC start while the bias settles (the other eight spread 1.5 ps); the per-cycle duty of the loop run is in the loop row |
| DR-5 a late line swallows REF | inj_latch holds a REF edge that finds INJ or RST_RING high and injects when RST_RING falls, flagging `slip`; the logic counts slip as late; bench `steps` (line 10-90 % of a band step slow), row `dr5_late_line`; planted fault `tests/faults/slip_ignored.patch` against the RTL bench | met: 0 decisions read early of 7, 4 slips, no REF lost (`steps`, tt); the fault is caught by the logic bench (`signoff run`, check faults) |
| DR-6 relock within 48 cycles | the model's relock row and the logic's wake sequence | pending: neither is built (`mdll:spec:relock`, `standby`) |
| DR-7 scrambling makes decisions random near lock | the logic's gear and lock rules count sums, never alternations (`rtl/mdll_ctrl.sv`); the RTL bench checks gear steps on balanced and one-sided sequences and lock on sums; the model's true mean error at lock is not built | RTL bench: 82 passed, 0 failed (`make rtl-test`); model part pending (`model`) |
| DR-8 no gear-up, loss of lock only at a rail | gear-up on a one-sided window (threshold a parameter, 12 of 16), lol on \|sum32\| >= 28 with a return to gear 8 (RTL bench); reference steps in the model are not built | RTL bench: 82 passed, 0 failed (`make rtl-test`); the 64- and 512-cycle restarts are not built (`lol_restart`) |
| DR-9 power-up dead state | both banks are transparent while `clr` (reset and two cycles after it); the loop bench starts from an operating point with every bank bit at zero (`.ic`) | met: from banks at zero the ring starts on the first REF edge after `clr` falls (cycle 5), in the 10-cycle run dr9 (lead's folder) and in the whole-loop run F1 (docs/bringup.md) |
| DR-10 starve devices at 2 x L_min | starve devices L = 2 um in dly_cell and half_cell; the per-cell delay spread of a mismatch draw belongs to the model bench (not built) | sizes as planned; a hand estimate by the rotor's designer gives sigma(td)/td about 0.9 % from the starve nfet at 40 uA, over the 0.4 % budget: not simulated, pending (`model`) |
| DR-11 spur budget adds in amplitude | the model's spur by term and seed | pending (`mdll:spec:spur`, `model`) |
| DR-12 slow PH edges | each dly_cell ends in three restoring inverters (input >= 1 um2 n, 4 um2 p); bench `line` prints the slowest tap slew, row `dr12_tap_slew` (10 mV/ps) | **missed**: 9.06 mV/ps at the taps, 3.86 mV/ps behind the matrix (`line`, tt). Listed on `signoff/pending`. The detector's sigma over 30 mismatch samples is in `pd` (1.16 ps over 30 samples, limit 13.3 ps) |
| DR-13 settling needs a step of the detector's error | the loop bench's 500 ps settling test and the model on the same stimulus | pending (`mdll:spec:settle_agreement`): neither is built |
| DR-14 delta-sigma dither moves every edge | the dither bit switches its own one-LSB unit through a low-pass (`xschem/dith_lpf`); bench `idac` prints its time constant, row `dr14_dither_filter` (>= 8 T_ref = 128 ns); tones and deterministic jitter belong to the model | met: 167.7 ns (`idac`, tt); model part pending |

## Second review of the plan (cases 1 to 5)

The cases that held for the plan are written up in the second-review notes (`doc/design_review.rst`).

| case | answer | covered by | last result |
|---|---|---|---|
| 1 a REF edge during the ring reset can leave no injection cell | fixed in the logic: `sel_nxt` frozen while `slip`, and four slips in a row give a one-cycle `clr` (ring and INJ cleared, banks open) | RTL bench (watchdog and freeze checks); the retimer bench showed the race (two bits captured once) | RTL bench: 82 passed, 0 failed (`make rtl-test`); the recovery is not run in transistors |
| 2 the ring reset at 7 td swallows the branch edge | fixed in the cells: one-shot dly_cell with a keeper; the branch has its own reset (BRST) | bench `rotor`, row `case2_branch_keeps_edge` (ring reset at 7 td + 0.1 ns) | met: 1 (R[b] fell 0.2 ns after B[b][1] rose; B[b][2] and B[b][3] rose) |
| 3 gear and lock rules need about 100 cycles to relock | held; not built yet (no standby or wake; the model that times relock is not built) | pending `relock`, `standby` | the loop at tt locked after 107 cycles from mid-code, in line with the case |
| 4 each dither carry kicks the delay | held; not built yet (common low-pass of fine steps and dither at low gears) | pending `carry_kick` | not tested |
| 5 the logic stays clocked in standby | held; not built yet (standby, clock gate, standby bench with the logic's power) | pending `standby` | not tested |
