#!/usr/bin/env python3
"""Writes benches/retimer.sp: the retimer and inj_latch with ideal PH4/PH7/REF/SEL_NXT/CLR stimulus
(a plain ngspice deck; no models, temperature or seed).

Run from the project root: python3 benches/gen_retimer_bench.py (it writes retimer.sp into its own
folder, benches/, found from this file). The deck it writes says so on its second line (the first is
its title).
"""
from pathlib import Path

OUT = Path(__file__).resolve().parent / "retimer.sp"
TD = 2.0          # ns, the stimulus cell delay (the deck's header text is written for td = 2 ns)
IB = "40u"        # the bias current of bias_ideal
T, T0 = 8 * TD, 12.0
KS = [3, 7, 2, 2, 9, 4, 0, 5, 8, 1, 6, 3, 8, 4, 0, 2]   # injection cell of cycle n (k_n)
N = 15                                # cycles 0..14
D7 = {n: 7 * TD for n in range(N)}
D7[6] = 8 * TD - 0.15                 # REF of cycle 7 lands inside RST_RING: held, injected when it falls
D7[8] = 8 * TD + 0.8                  # REF of cycle 9 finds INJ still high: held through RST_RING
CLR_ON, CLR_OFF = T0 + 11 * T + 2, T0 + 12 * T + 2   # CLR in cycles 11..12 (INJ high when it comes)
KC = 6                                # SEL_NXT moved during CLR: both banks must follow it
NOPH = {11, 12}                       # the ring is held in reset: no PH edges
TR = 0.1                              # ns, PH and SEL edges (a 10 mV/ps tap through the matrix)

def t(n):
    return T0 + n * T

def pwl(pts):
    """pts: [(time_ns, level 0/1)] with steps; returns a PWL string of steps TR wide."""
    s, lev = ["0 0" if pts[0][1] == 0 else "0 {vdd}"], pts[0][1]
    for tt, v in pts[1:]:
        if v == lev:
            continue
        a, b = ("0", "{vdd}") if v else ("{vdd}", "0")
        s.append("%.3fn %s %.3fn %s" % (tt, a, tt + TR, b))
        lev = v
    return " ".join(s)

# PH4: rises at 4 td of each cycle, falls when RST_RING resets the ring (7 td + 0.3 ns)
ph4 = [(0, 0)]
ph7 = [(0, 0)]
for n in range(N):
    if n in NOPH:
        continue
    ph4 += [(t(n) + 4 * TD, 1), (t(n) + D7[n] + 0.3, 0)]
for n in range(N):
    if n in NOPH:
        continue
    fall = t(n + 1) + 4 * TD + 0.3                      # BRST of the next cycle resets the branch
    if n + 1 in NOPH:
        fall = CLR_ON + 0.3                             # CLR forces BRST
    ph7 += [(t(n) + D7[n], 1), (fall, 0)]
ph7.sort()
clr = [(0, 1), (10.0, 0), (CLR_ON, 1), (CLR_OFF, 0)]
# SEL_NXT: k_0 from the start; during cycle n (from t_n + 0.5 ns) k_{n+1}; KC in the middle of CLR
sel_ev = [(0, KS[0])] + [(t(n) + 0.5, KS[n + 1]) for n in range(N)]
sel_ev.append((t(11) + 8, KC))
sel_ev.sort()

def sel_at(x):
    k = None
    for tt, kk in sel_ev:
        if tt <= x:
            k = kk
    return k

L = []
L.append("""* retimer: RST_RING/BRST pulses, select banks A and B, and inj_latch, with ideal stimulus
* Written by benches/gen_retimer_bench.py; edit that, not this.
* Measures (the retimer and inj_latch rows of docs/review.md; DR-1, DR-2, DR-5, DR-9):
*   rst_ring_width_ns, brst_width_ns   pulse widths (50 % to 50 %), cycle 2
*   half_cell_ns                       the retimer's own half_cell (PH7 side), input to output (50 %), cycle 2
*   rst_width_over_half_cell           rst_ring_width_ns / half_cell_ns (the pulse is one half_cell wide)
*   ph7_to_rst_ns, ph4_to_brst_ns      PH rising to the pulse rising (50 %)
*   bank_a_errors, bank_b_errors       select bits wrong at three points a cycle (before and after each
*                                      load, and while SEL_NXT has already moved): 0 is right
*   a_settle_ns, a_margin_ns           RST_RING rising to the last bank A output settled (10/90 %), and
*                                      the time left to RST_RING falling, worst of the cycles 0..9 whose
*                                      SEL_NXT is still when RST_RING rises (cycles 6, 8: SEL_NXT moves
*                                      inside RST_RING, judged by bank_a_errors only)
*   b_settle_ns, b_margin_ns           the same for bank B in BRST
*   ref_to_inj_ns, inj_rise_ps, rst_to_inj_clear_ns   INJ's normal set (REF 50 % to INJ 50 %, 10-90 %)
*   inj_edges_errors                   cycles whose count of INJ rising edges is not the expected one
*   pend_in_rst_ns                     REF inside RST_RING: RST_RING falling to INJ rising
*   pend_inj_high_ns                   REF finds INJ high: RST_RING falling to INJ rising
*   slip_errors                        SLIP (read just before the next REF) against 1 for the held
*                                      edges, 0 for the others
*   clr_errors                         during CLR: RST_RING, BRST high, INJ and SLIP low, both banks
*                                      following SEL_NXT (also when it moves); after CLR the first REF injects
*   retimer_power_uw, inj_latch_power_uw, power_uw   supply power, cycles 1..5 (62.5 MHz, k moving each cycle)
* Stimulus: td = 2 ns, T = 16 ns; REF rises at t_n = 12 ns + 16 ns n; PH4 at t_n + 4 td, PH7 at t_n + 7 td
* (cycle 6: 8 td - 0.15 ns, cycle 8: 8 td + 0.8 ns, a late line); SEL_NXT moves 0.5 ns after each REF;
* CLR at start and again in cycles 11..12. Loads: the rotor's reset gates (dly_cell: reset nfet W=1,
* reset pfet W=2; 10 ring, 30 branch cells), the matrix and rotor TG gates on A/AB/BB/BBB, INJ 30 fF + ten
* inj_mux INJ legs. Needs the netlists of retimer, half_cell, rst_pulse, sel_latch, inj_latch, bias_ideal.
.options method=trap
.csparam vdd_c={vdd}

Vsupr VDDR 0 {vdd}
Vsupi VDDI 0 {vdd}
Vsupl VDD 0 {vdd}
Vss  VSS 0 0
Xb VBN VBP VDD VSS bias_ideal i=IBIAS
Vref REF 0 PULSE(0 {vdd} T0n 50p 50p HIGHn PERn)""".replace("T0n", "%.3fn" % T0).replace("HIGHn", "%.3fn" % (T / 2 - 0.05)).replace("PERn", "%.3fn" % T))
L.append("Vclr CLR 0 PWL(%s)" % pwl(clr))
L.append("Vph4 PH4 0 PWL(%s)" % pwl(ph4))
L.append("Vph7 PH7 0 PWL(%s)" % pwl(ph7))
for i in range(10):
    L.append("Vsel%d SEL_NXT%d 0 PWL(%s)" % (i, i, pwl([(tt, 1 if k == i else 0) for tt, k in sel_ev])))
L.append("""
Xret PH4 PH7 SEL_NXT0 SEL_NXT1 SEL_NXT2 SEL_NXT3 SEL_NXT4 SEL_NXT5 SEL_NXT6 SEL_NXT7 SEL_NXT8 SEL_NXT9 CLR VBN VBP
+ RST_RING RST_RINGB BRST BRSTB A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 AB0 AB1 AB2 AB3 AB4 AB5 AB6 AB7 AB8 AB9
+ BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 BB9 BBB0 BBB1 BBB2 BBB3 BBB4 BBB5 BBB6 BBB7 BBB8 BBB9 VDDR VSS retimer
Xinj REF RST_RING CLR INJ SLIP VDDI VSS inj_latch

* loads: the rotor's reset gates, 200 um of wire on each reset net
XLr  VSS RST_RING  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=10   ; 10 ring dly_cell reset nfets
XLrb VDD RST_RINGB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 mult=10   ; 10 ring dly_cell reset pfets
XLb  VSS BRST      VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 mult=30   ; 30 branch dly_cell reset nfets
XLbb VDD BRSTB     VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 mult=30   ; 30 branch dly_cell reset pfets
Cr  RST_RING  VSS 30f
Crb RST_RINGB VSS 30f
Cb  BRST      VSS 30f
Cbb BRSTB     VSS 30f
* INJ: 200 um of wire, nine inj_mux INJ legs off (far side shunted to VSS), one on into a cell input
Cinj INJ VSS 30f
XLin  VSS VSS INJ VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 mult=9
XLip  VSS VDD INJ VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 mult=9
XLon  injy VDD INJ VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15
XLop  injy VSS INJ VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XLcell VSS injy VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15   ; dly_cell input nfet
Cinjy injy VSS 2f
Cslip SLIP VSS 5f      ; the controller's input and 30 um of wire""")
for i in range(10):
    L.append("XLan%d VSS A%d VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 mult=8   ; matrix rows 1..6, inj_mux, br_steer" % (i, i))
    L.append("XLap%d VDD A%d VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 mult=2" % (i, i))
    L.append("XLbn%d VSS AB%d VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 mult=2" % (i, i))
    L.append("XLbp%d VDD AB%d VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 mult=8" % (i, i))
    L.append("Ca%d A%d VSS 15f\nCab%d AB%d VSS 15f" % (i, i, i, i))
    L.append("XLcn%d VSS BB%d VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 mult=3   ; matrix rows 7..9" % (i, i))
    L.append("XLcp%d VDD BBB%d VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 mult=3" % (i, i))
    L.append("Cbb%d BB%d VSS 10f\nCbbb%d BBB%d VSS 10f" % (i, i, i, i))

# ---- checks: expected one-hot values at sample times. Bank A takes SEL_NXT as it stands when RST_RING
# falls (about PH7 + 1.3 ns): in the late cycles that is already the next value, since the logic moves
# SEL_NXT 0.5 ns after REF and that REF lands inside RST_RING. Bank B takes bank A at BRST (4 td).
a_load = [(0.0, KS[0])] + [(t(n) + D7[n], sel_at(t(n) + D7[n] + 1.3)) for n in range(11)]
def a_at(x):
    k = None
    for tt, kk in a_load:
        if tt + 0.05 <= x:
            k = kk
    return k
b_load = [(0.0, (KS[0] + 5) % 10)] + [(t(n) + 4 * TD, (a_at(t(n) + 4 * TD) + 5) % 10) for n in range(11)]
def b_at(x):
    k = None
    for tt, kk in b_load:
        if tt + 0.05 <= x:
            k = kk
    return k
samples = []   # (time, bank, expected k)
for n in range(11):
    for tt in (t(n) + 3.5 * TD, t(n) + 6.5 * TD) + ((t(n) + D7[n] + 1.6,) if n < 10 else ()):
        samples.append((tt, "a", a_at(tt)))
        samples.append((tt, "b", b_at(tt)))
# CLR: banks follow SEL_NXT
clr_samples = [t(11) + 6, t(11) + 12, t(12) + 1.5]
slip_exp = {n: (1 if n in (7, 9) else 0) for n in range(11)}
inj_exp = {n: 1 for n in range(15)}
inj_exp[12] = 0
C = ["", ".control", "set num_threads=1", "tran 10p %.0fn 0 20p" % (t(N)), "let vh = vdd_c / 2",
     "let lo = 0.1 * vdd_c", "let hi = 0.9 * vdd_c"]
C.append("let ea = 0\nlet eb = 0")
for (tt, bank, k) in samples:
    for i in range(10):
        node = ("a%d" % i) if bank == "a" else ("bb%d" % i)
        nodeb = ("ab%d" % i) if bank == "a" else ("bbb%d" % i)
        e = 1 if i == k else 0
        C.append("meas tran q find v(%s) at=%.3fn" % (node, tt))
        C.append("meas tran qb find v(%s) at=%.3fn" % (nodeb, tt))
        if e:
            C.append("if (q < hi) | (qb > lo)\n let e%s = e%s + 1\nend" % (bank, bank))
        else:
            C.append("if (q > lo) | (qb < hi)\n let e%s = e%s + 1\nend" % (bank, bank))
C.append("let bank_a_errors = ea\nlet bank_b_errors = eb")
# CLR checks
C.append("let ec = 0")
for tt in clr_samples:
    k = sel_at(tt)
    for i in range(10):
        C.append("meas tran q find v(a%d) at=%.3fn" % (i, tt))
        C.append("meas tran qb find v(bb%d) at=%.3fn" % ((i + 5) % 10, tt))
        if i == k:
            C.append("if (q < hi) | (qb < hi)\n let ec = ec + 1\nend")
        else:
            C.append("if (q > lo) | (qb > lo)\n let ec = ec + 1\nend")
    for nd, want in (("rst_ring", 1), ("brst", 1), ("inj", 0), ("slip", 0)):
        C.append("meas tran q find v(%s) at=%.3fn" % (nd, tt))
        C.append(("if q < hi\n let ec = ec + 1\nend") if want else ("if q > lo\n let ec = ec + 1\nend"))
C.append("let clr_errors = ec")
# SLIP: read 1 ns before the next REF
C.append("let es = 0")
for n in range(11):
    C.append("meas tran q find v(slip) at=%.3fn" % (t(n + 1) - 1.0))
    C.append(("if q < hi\n let es = es + 1\nend") if slip_exp[n] else ("if q > lo\n let es = es + 1\nend"))
C.append("let slip_errors = es")
# timings
c2 = t(2)
C += [
    "meas tran tp7 when v(ph7)=vh rise=1 from=%.3fn" % (c2 + 6.5 * TD),
    "meas tran tr1 when v(rst_ring)=vh rise=1 from=%.3fn" % (c2 + 6.5 * TD),
    "meas tran tr2 when v(rst_ring)=vh fall=1 from=%.3fn" % (c2 + 6.5 * TD),
    "meas tran thc when v(xret.ph7d)=vh rise=1 from=%.3fn" % (c2 + 6.5 * TD),
    "meas tran thi when v(xret.hc7)=vh rise=1 from=%.3fn" % (c2 + 6.5 * TD),
    "let rst_ring_width_ns = (tr2 - tr1) * 1e9",
    "let half_cell_ns = (thc - thi) * 1e9",
    "let rst_width_over_half_cell = (tr2 - tr1) / (thc - thi)",
    "let ph7_to_rst_ns = (tr1 - tp7) * 1e9",
    "meas tran tp4 when v(ph4)=vh rise=1 from=%.3fn" % (c2 + 3.5 * TD),
    "meas tran tb1 when v(brst)=vh rise=1 from=%.3fn" % (c2 + 3.5 * TD),
    "meas tran tb2 when v(brst)=vh fall=1 from=%.3fn" % (c2 + 3.5 * TD),
    "let brst_width_ns = (tb2 - tb1) * 1e9",
    "let ph4_to_brst_ns = (tb1 - tp4) * 1e9",
]
# bank settle: worst over cycles 0..9 of the outputs that move (new one rises, old one falls; true and complement)
C.append("let as = 0\nlet am = 10\nlet bs = 0\nlet bm = 10")
for n in range(10):
    k, k1 = a_at(t(n) + D7[n] - 0.1), a_at(t(n) + D7[n] + 1.6)
    t7 = t(n) + D7[n] - 0.5
    tsel = max([tt + TR / 2 for tt, _ in sel_ev if tt < t(n) + D7[n] + 1.3] + [0])   # last SEL_NXT move
    C.append("meas tran r1 when v(rst_ring)=vh rise=1 from=%.3fn" % t7)
    C.append("meas tran r2 when v(rst_ring)=vh fall=1 from=%.3fn" % t7)
    if k1 != k and tsel < t(n) + D7[n]:
        for nd, edge, lev in (("a%d" % k1, "rise", "hi"), ("ab%d" % k1, "fall", "lo"),
                              ("a%d" % k, "fall", "lo"), ("ab%d" % k, "rise", "hi")):
            C.append("meas tran x when v(%s)=%s %s=1 from=%.3fn" % (nd, lev, edge, t7))
            C.append("let as = max(as, (x - r1) * 1e9)\nlet am = min(am, (r2 - x) * 1e9)")
    t4 = t(n + 1) + 4 * TD - 0.5
    b, b1 = b_at(t4), b_at(t4 + 2.0)
    C.append("meas tran r1 when v(brst)=vh rise=1 from=%.3fn" % t4)
    C.append("meas tran r2 when v(brst)=vh fall=1 from=%.3fn" % t4)
    if b1 != b:
        for nd, edge, lev in (("bb%d" % b1, "rise", "hi"), ("bbb%d" % b1, "fall", "lo"),
                              ("bb%d" % b, "fall", "lo"), ("bbb%d" % b, "rise", "hi")):
            C.append("meas tran x when v(%s)=%s %s=1 from=%.3fn" % (nd, lev, edge, t4))
            C.append("let bs = max(bs, (x - r1) * 1e9)\nlet bm = min(bm, (r2 - x) * 1e9)")
C.append("let a_settle_ns = as\nlet a_margin_ns = am\nlet b_settle_ns = bs\nlet b_margin_ns = bm")
c1 = t(1)
C += [
    "meas tran ta when v(ref)=vh rise=1 from=%.3fn" % (c1 - 1),
    "meas tran tb when v(inj)=vh rise=1 from=%.3fn" % (c1 - 1),
    "meas tran t10 when v(inj)=lo rise=1 from=%.3fn" % (c1 - 1),
    "meas tran t90 when v(inj)=hi rise=1 from=%.3fn" % (c1 - 1),
    "meas tran tc when v(rst_ring)=vh rise=1 from=%.3fn" % (c1 + 5 * TD),
    "meas tran td1 when v(inj)=vh fall=1 from=%.3fn" % (c1 + 5 * TD),
    "let ref_to_inj_ns = (tb - ta) * 1e9",
    "let inj_rise_ps = (t90 - t10) * 1e12",
    "let rst_to_inj_clear_ns = (td1 - tc) * 1e9",
    # REF of cycle 7 inside RST_RING
    "meas tran r2 when v(rst_ring)=vh fall=1 from=%.3fn" % (t(7) - 1),
    "meas tran x when v(inj)=vh rise=1 from=%.3fn" % (t(7) - 1),
    "let pend_in_rst_ns = (x - r2) * 1e9",
    # REF of cycle 9 finds INJ high
    "meas tran r2 when v(rst_ring)=vh fall=1 from=%.3fn" % (t(9) - 1),
    "meas tran x when v(inj)=vh rise=1 from=%.3fn" % (t(9) - 1),
    "let pend_inj_high_ns = (x - r2) * 1e9",
    "meas tran ir avg i(vsupr) from=%.3fn to=%.3fn" % (t(1), t(6)),
    "meas tran ii avg i(vsupi) from=%.3fn to=%.3fn" % (t(1), t(6)),
    "let retimer_power_uw = -ir * vdd_c * 1e6",
    "let inj_latch_power_uw = -ii * vdd_c * 1e6",
    "let power_uw = retimer_power_uw + inj_latch_power_uw",
]
for f in ["rst_ring_width_ns", "brst_width_ns", "half_cell_ns", "rst_width_over_half_cell", "ph7_to_rst_ns",
          "ph4_to_brst_ns", "bank_a_errors", "bank_b_errors", "a_settle_ns", "a_margin_ns", "b_settle_ns",
          "b_margin_ns", "ref_to_inj_ns", "inj_rise_ps", "rst_to_inj_clear_ns",
          "pend_in_rst_ns", "pend_inj_high_ns", "slip_errors", "clr_errors", "retimer_power_uw",
          "inj_latch_power_uw", "power_uw"]:
    C.append("echo %s = $&%s" % (f, f))
# INJ rising edges per cycle: count crossings of vdd/2 on the 10 ps grid of linearize (window t_n - 1 ns .. t_n + 7 ns)
C.append("linearize v(inj)")
C.append("let dd = v(inj) gt (vdd_c / 2)")
C.append("let nn = length(dd)")
C.append("let up = dd[1,nn-1] - dd[0,nn-2]")
C.append("let up = up gt 0.5")
C.append("let ei = 0")
for n in range(N):
    a, b = int(round((t(n) - 1.0) / 0.01)), int(round((t(n) + 7.0) / 0.01))
    C.append("let cnt = mean(up[%d,%d]) * %d" % (a, b, b - a + 1))
    C.append("if abs(cnt - %d) > 0.5\n let ei = ei + 1\nend" % inj_exp[n])
C.append("let inj_edges_errors = ei")
C.append("echo inj_edges_errors = $&inj_edges_errors")
C.append(".endc")
C.append(".end")
OUT.write_text("\n".join(L + C).replace("i=IBIAS", "i=" + IB) + "\n", encoding="utf-8")
