* pd: bbpd input-referred offset by bisection of the PH9-PH1 spacing
* Measures (rows pd_sigma and, through it, the static_phase_error goal; one mismatch sample a run):
*   offset_ps   the spacing sp = t(PH1) - t(PH9) at which EARLY turns from 0 to 1: PH9 must lead PH1
*               by offset_ps (positive) or may lag it by -offset_ps (negative) to read EARLY = 1. It is
*               the mean of two bisections, one after an early and one after a late decision (the SR
*               output latch then starts in either state); both are printed too.
*   hyst_ps     offset after an early decision minus offset after a late one.
*   decision_ps PH1 (50 %) to EARLY (50 %) for a spacing 20 ps beyond the offset (early), and at 1 ps.
*   power_uw    bbpd supply power over one 16 ns reference period (62.5 MHz) with one early decision.
* Stimulus: ideal edges of 10 mV/ps (rise time vdd/10 mV/ps). Each tran has two reference cycles:
* CLR clears at the start; cycle 0 makes the preceding decision (spacing sp0), cycle 1 is judged (sp).
* PH1 is high 6 td, PH9 3 td (BRST resets the branch at 12 td). PH5 comes from the same line pass as the
* PH9 it precedes: it rises 4 td before cycle 1's PH9 and falls 2 td before it (RST_RING at 7 td).
* A run is one sample: the header supplies models, temperature, seed and vdd.
* Run time (second build): 22 trans of about 1000 steps, about 25 CPU s a sample (before: 30 trans of
* 4400 steps, about 98 s). Each tran runs at a 50 ps bound, and at 5 ps or less (a breakpoint grid)
* from 50 ps before cycle 1's edges to 0.9 ns after them; the bisections span +/-20.48 ps in 10 steps.
* A 25 ps bound gives the same offsets on 3 samples; at 100 ps the offset after an early decision
* breaks (1.18 -> -0.42 ps on one sample). The offsets moved by +0.06 to +0.17 ps against the uniform
* 5 ps step, to within 0.05 ps of a 1 ps-step reference that the 5 ps step missed by 0.11 to 0.14 ps
* (near the offset the SA settles slowly and EARLY is read during it; docs/failures.md). power_uw
* reads 0.6 % higher at the 50 ps bound than at 25 ps or at 5 ps.

* t1a, t1b: PH1 of cycles 0 and 1. The edges are behavioural ramps, not PWL: a PWL corner sets a
* breakpoint, and one landing a hair after a time step (sp = 12.5 ps with a 5 ps bound, 118.75 ps with
* 4.7 ps) stopped ngspice with 'timestep too small'.
.param td=2n tr={vdd*1e-10} sp=0 sp0=-200p
.param t1a=3n t1b={t1a+8*td} t1f={t1a+6*td} t9a={t1a-sp0} t9f={t1a-sp0+3*td} t9b={t1b-sp}
.param t5r={t1b-sp-4*td} t5f={t1b-sp-2*td}
.func ramp(t0) {min(max((time - t0) / tr, 0), 1)}
.options method=trap

Vsup VDD 0 {vdd}
Vss  VSS 0 0
Bclr CLR 0 V = vdd * (1 - ramp(1n))
Bph1 PH1 0 V = vdd * (ramp(t1a) - ramp(t1f) + ramp(t1b))
Bph9 PH9 0 V = vdd * (ramp(t9a) - ramp(t9f) + ramp(t9b))
Bph5 PH5 0 V = vdd * (ramp(t5r) - ramp(t5f))
Xdut PH9 PH1 PH5 CLR EARLY VDD VSS bbpd
Cearly EARLY VSS 5f      ; the controller's input and 30 um of wire

* Step grid where cycle 1 is decided. ngspice has one tmax a tran, so the trans run at a 50 ps bound
* and this source, on a node of its own, puts a breakpoint every 7.2 ps from tw0 to tw1 (132 of them):
* ngspice lands on each, starts the next step at 0.1 of the spacing and at most doubles it, so no
* step there exceeds 2/3 of 7.2 = 4.8 ps (checked after every tran: above 5 ps the run stops with an
* error). tw0 is 50 ps before the earliest cycle-1 edge (PH9 at t1b - 41 ps); tw1 = t1b + 0.9 ns is
* past EARLY for the 1 ps decision (~t1b + 0.75 ns). Nothing else sets a breakpoint, so none of the
* grid's lands a hair after another.
.param tw0={t1b-50p} tw1={tw0+132*7.2p}
.csparam tw0={tw0}
.csparam tw1={tw1}
Vgrid GRID 0 PULSE(0 1 {tw0} 7.2p 7.2p 7.2p 28.8p 33)
Rgrid GRID 0 1k

.control
set num_threads=1
* two bisections of sp from -20.48 ps (late) to +20.48 ps (early), 10 steps each (0.04 ps bracket):
* after an early decision (sp0 = +200 ps) and after a late one (sp0 = -200 ps). A bisection that never
* moves one end has its answer at the bracket's edge: the run then stops with an error, unprinted.
foreach p 200e-12 -200e-12
  setplot const
  let lo = -20.48e-12
  let hi = 20.48e-12
  let nlo = 0
  let nhi = 0
  alterparam sp0 = $p
  repeat 10
    let mid = (lo + hi) / 2
    alterparam sp = $&mid
    reset
    tran 50p 22n 0 50p
    meas tran ve find v(early) at=21.5n
    meas tran vs find v(vdd) at=21.5n
    let n = length(time)
    let dtw = vecmax((time[1,n-1] - time[0,n-2]) * (time[0,n-2] ge tw0) * (time[1,n-1] le tw1))
    if dtw gt 5e-12
      echo "pd: ERROR a step of $&dtw s between tw0 and tw1"
      quit 1
    end
    if ve gt vs / 2
      setplot const
      let hi = mid
      let nhi = nhi + 1
    else
      setplot const
      let lo = mid
      let nlo = nlo + 1
    end
    destroy all
  end
  if (nlo eq 0) | (nhi eq 0)
    echo "pd: ERROR offset at the bracket's edge (sp0 = $p, lo = $&lo, hi = $&hi)"
    quit 1
  end
  if $p > 0
    let offe = (lo + hi) / 2
  else
    let offl = (lo + hi) / 2
  end
end
let offset_after_early_ps = offe * 1e12
let offset_after_late_ps = offl * 1e12
let offset_ps = (offe + offl) / 2 * 1e12
let hyst_ps = (offe - offl) * 1e12
print offset_after_early_ps offset_after_late_ps hyst_ps offset_ps
* decision time and power: a late decision first, then an early one 20 ps and 1 ps beyond the offset
alterparam sp0 = -200e-12
let s20 = offl + 20e-12
alterparam sp = $&s20
reset
tran 50p 22n 0 50p
meas tran dec20 trig v(ph1) val=0.9 rise=2 targ v(early) val=0.9 rise=1
meas tran iavg avg i(vsup) from=4n to=20n
meas tran vs find v(vdd) at=21.5n
let decision_ps = dec20 * 1e12
let power_uw = -iavg * vs * 1e6
print decision_ps power_uw
setplot const
let s1 = offl + 1e-12
alterparam sp = $&s1
reset
tran 50p 22n 0 50p
meas tran dec1 trig v(ph1) val=0.9 rise=2 targ v(early) val=0.9 rise=1
let decision_1ps_ps = dec1 * 1e12
print decision_1ps_ps
.endc
.end
