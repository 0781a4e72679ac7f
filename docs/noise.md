# Noise budget by source, and what the loop model shows

Random jitter, the specification's row: rms jitter of the 500 MHz output from device noise, 10 kHz
to 31.25 MHz, no reference jitter, no scrambled mismatch (limit 10 ps). The architecture's budget
(section 5): line thermal 4, line and bias flicker 5, idac thermal 3, combiner and buffer 2 ps (RSS
7.5 ps).

## How it is measured (bench `model`, `python3 benches/loop.py --model`)
The bench measures at its own corner, through signoff's header and the leaf netlist, and runs the
loop model on what it measured (architecture, section 6):

- **Cell noise** (`model/noise.py`). One dly_cell in its rotor neighbours at the VBN of the code
  nearest 500 MHz, fired 49 times in one transient: 35 small charge kicks (X, XB, YB, Y and N) give
  the impulse sensitivity of the cell's delay, six repeated at twice the charge show it is linear
  (within 3 %). `.noise` with each of those nodes held at its value at the kick times gives the
  current noise each node receives, device by device, split into thermal and flicker. White part:
  half the white source times the sensitivity squared, integrated over the firing; flicker part: the
  square of the sensitivity-weighted source, so a cell's delay wanders as S(f) = k / f^0.84 (the
  kit's flicker slope).
- **Bias noise.** `.noise` of VBN from the idac at that code with the starve gates as its load,
  times d(ln td)/d(VBN) from two firings at VBN +- 3 mV: a delay change common to every cell.
- **Left out** (not measured): the TG channels of inj_mux, br_steer and the matrix, the combiner and
  the output buffer (budget 2 ps), the neighbours' own devices, the supply, REF.
- **The loop model** (`model/loop.py`) draws each cell's white and flicker series and the common
  bias series (`noise.synth`, fixed seed 20261221, 32768 cycles) and adds them to every firing;
  the output's rising edges are PH1..PH8 of each cycle.
- **rj_ps** is taken with the logic's codes held after lock (open loop) and an ideal interval
  pattern: the device noise's own jitter. The loop would take out some of the slow part below its
  bandwidth, so this can only overstate it. The same run with the loop closed (`rj_loop_ps`) also
  holds the loop's own dither and the carry kicks (DR-19), which are deterministic and are reported
  apart (`dj_ps`, `dsm_tone_dbc`, `carry_kick_ps`).

## Figures now (CI f24eb84)
Runs: the clean-clone `.ci/run` at commit f24eb84, bench `model` (folders
`build/signoff/mdll/spec/model/CORNER` of that clone; the figures in this table equal CI 2f89a92's, the model and
its fits having not changed since). The loop locks at 500 MHz in band 5 at tt and ss_hot and band 4
at ff_cold (the transistor loop's windows in the same CI run).

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| cell white (thermal) | 3.37 ps | 3.65 ps | 3.23 ps |
| cell flicker | 0.86 ps | 0.71 ps | 1.03 ps |
| bias (VBN) | 5.09 ps | 4.91 ps | 5.70 ps |
| all sources, the loop's codes held (rj_ps) | **6.18 ps** | **6.16 ps** | **6.58 ps** (limit 10) |
| the loop running, worst of three long runs (rj_loop_ps) | **6.60 ps** | **6.48 ps** | **7.15 ps** (project row, 10) |

The bias is still the largest term and over its 3 ps budget. With the fine filter and the
delta-sigma on the binary code (DR-30) and the proportional term, the closed loop adds 0.3 to 0.6 ps
to the held codes' figure (411.5 ps at tt in the third build below, through the carry kick). The
plot `docs/noise_tt.png` (written by `benches/loop.py --model --plot` in CI f24eb84, tt) shows L(f) of
the output by source, averaged in 60 log-spaced bins.

## Figures in the third build (CI c669f07)
Runs: the clean-clone `.ci/run` at commit c669f07, bench `model` (folders
`build/signoff/mdll/spec/model/CORNER` of that clone). The third build's line reaches 500 MHz at every
corner, so every corner now has a figure. Lock code at 500 MHz: band 5, F = 9 at tt; band 6, F = 6 at
ss_hot; band 4, F = 12 at ff_cold.

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| cell white (thermal) | 3.41 ps | 3.64 ps | 3.25 ps |
| cell flicker | 0.86 ps | 0.71 ps | 1.02 ps |
| bias (VBN) | 5.41 ps | 5.13 ps | 5.71 ps |
| all sources (rj_ps) | **6.47 ps** | **6.27 ps** | **6.61 ps** (limit 10) |

The bias is still the largest term and over its 3 ps budget; the third build's VBN diode carries four
times the cell current with 6 pF (DR-25, DR-34), and the IBIAS diode's noise still passes it. The
cell's white term rose from 2.75 ps (second build, tt) with the range change's faster cell and its
idle leg; not split by device for this build.

With the loop closed (`rj_loop_ps`) the same noise gives 411.5 ps at tt, 21.3 at ss_hot and 29.8 at
ff_cold: the carry kick (73.0 / 60.4 / 88.3 ps, `carry_kick_ps`, budget 2 ps, DR-19) is larger with the
1.25x DAC unit, and at tt the lock code's loop does not settle near a carry (`dsm_tone_dbc` -15.6 dBc,
`dj_ps` 725 ps). The fine filter and the delta-sigma on the binary code (DR-30) are the next issue's.

The plot of that build (CI c669f07) has been replaced by the one above.

## Figures at tt in the second build (for comparison; band 9, F = 1, td 2.027 ns)
Runs: `signoff sim signoff/mdll.toml model --corner tt --samples 0` (folder
`build/signoff/mdll.sim.model/spec/model/tt`), and the same figures in the clean-clone `.ci/run` at
commit a6dd2d5 (folder `build/signoff/mdll/spec/model/tt` of that clone, whose noise.json the
sources below are read from). At ff_cold (same CI run): 6.47 ps (cell white 2.78, bias 5.76 ps; the
flicker-only run did not lock, so it has no figure). At ss_hot none: the line's top is about 493 MHz,
under 500, so the model does not lock at 62.5 MHz.

| source | what was measured | jitter, 10 kHz - 31.25 MHz |
|---|---|---|
| cell white (thermal) | 1.67 ps rms a firing; 1.52 ps from the starved node X, 0.68 ps from the first inverter's output XB | 2.75 ps |
| cell flicker | S_td(1 MHz) = 1.6e-26 s^2/Hz, slope f^-0.84; 94 % from the starve nfet | 0.63 ps |
| bias (VBN) | 69 nV/rtHz at 1 MHz (48 white, 50 flicker); d ln td / dV = -2.94 /V; 64 % of it from the IBIAS diode in idac_ref, 15 % the reference mirror, 15 % the VBN diode | 4.83 ps |
| all sources | | **5.57 ps** (limit 10) |

The bias is the largest term and over its 3 ps budget: the VBN node's pole (the bias time constant,
15 ns) passes its noise well beyond the loop's bandwidth. A quieter IBIAS diode (longer, or a filter
on the reference mirror's gate) is the lever; not tried.

With the loop closed the same noise gives 69.6 ps: at tt the lock code sits near a carry of the
fine code, where the fine unit steps in the bias time constant (15 ns) but the dither unit's share
decays in its own (165 ns), so every carry kicks PH9 - PH1 by up to 31.8 ps for about ten cycles
(`carry_kick_ps`; budget 2 ps, DR-19). A noiseless loop at a carry does not reach gear 0 and
restarts every 512 cycles (`dsm_tone_dbc` -17.1 dBc at 0.12 MHz, `dj_ps` 310.7 ps over seven
reference frequencies near 62.5 MHz). The common low-pass that the architecture asks for at low
gears is not built (pending `carry_kick`).
