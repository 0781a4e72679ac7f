#!/usr/bin/env python3
"""Writes benches/rotor.sp, the rotor bench (a plain ngspice deck; no models, temperature or seed).

Ideal sources: REF every 8 td (td = 2 ns), INJ = REF rising .. 7 td; RST 7 .. 7.5 td; bank A switched to
k' at 7.25 td (inside RST); BRST 12 .. 12.5 td (the next cycle's 4 td). Cycles: WARM warm-up cycles, one
first cycle, ten cycles with k'-k = 0..9, and a case-2 cycle (second design review) with RST at 7 td + 0.1 ns.
Figures come from ngspice meas on the rising crossings of vdd/2 (0.9 V: a tt bench).

Run from the project root: python3 benches/gen_rotor_bench.py (it writes rotor.sp into its own folder,
benches/, found from this file). The deck it writes says so on its second line (the first is its title).
"""
from pathlib import Path

OUT = Path(__file__).resolve().parent / "rotor.sp"
VBN = "ideal"     # "ideal": a fixed VBN source; "fixture": benches/fixtures/bias_ideal.spice at 40 uA
WARM = 0          # warm-up cycles before the first counted one
TMAX = "5p"       # the transient's largest step
TD = 2.0e-9; T = 8 * TD; T0 = 2e-9; TR = 50e-12; VH = 0.9; VDD = "{vdd}"
D = list(range(10))
ks = [0]
for _ in range(WARM): ks.append((ks[-1] + 3) % 10)     # warm-up cycles (not counted)
n_first = WARM                                         # cycle with no k'-k
for d in D: ks.append((ks[-1] + d) % 10)
n_case2 = len(ks); ks.append((ks[-1] + 7) % 10)       # case 2: RST late
N = len(ks); TEND = T0 + N * T + 3 * TD
meas_cycles = list(range(n_first, N))                  # cycles checked for the edge run
dr4_cycles = list(range(n_first + 1, n_first + 11))    # k'-k = 0..9
def pwl(pts):
    s = []; lv = pts[0][1]; s.append(f"0 {VDD if lv else 0}")
    for t, l in pts[1:]:
        if l == lv: continue
        s.append(f"{t:.5e} {VDD if lv else 0} {t+TR:.5e} {VDD if l else 0}"); lv = l
    txt = " ".join(s); out = []; line = "PWL("
    for tok in txt.split(" "):
        if len(line) > 90: out.append(line); line = "+ "
        line += tok + " "
    out.append(line.rstrip() + ")")
    return "\n".join(out)
L = []; w = L.append
w("rotor bench: one edge per reference cycle through ring and branch, for every k'-k, and review case 2")
w("* Written by benches/gen_rotor_bench.py; edit that, not this.")
w(f"""* Ideal sources: REF every 8 td (td = 2 ns), INJ = REF rising .. 7 td, RST = 7 .. 7.5 td, bank A
* switched to k' at 7.25 td (inside RST), BRST = 12 .. 12.5 td (the next cycle's 4 td). VBN: {'an ideal source at the 40 uA value of the bias diode (0.9659 V, tt)' if VBN == 'ideal' else 'bias_ideal at 40 uA'}.
* k sequence (one a cycle): {' '.join(map(str, ks))}; {'cycles 0..%d warm-up, ' % (WARM - 1) if WARM else ''}cycle {n_first} first, cycles {n_first+1}..{n_first+10} k'-k = 0..9,
* cycle {n_case2}: second review case 2, RST at 7 td + 0.1 ns (R[b] pulled low just after B[b][1] fired).
* Matrix loads: six tg (off) on every R node, one on every B node.
* Figures: rotor_bad_cycles (cycles whose edge run is wrong: each of R[k..k+5], B[k+5][1..3] rises once in
* its td slot and once only, no other B node and no R past R[k+6] rises, R[k+6] (racing the ring reset, as
* B[b][1] does) never after RST_RING ends, every R low 20 ps before the next REF), dr4_spread_ps
* (INJ -> R[k] over k'-k = 0..9), ring_branch_pct (mean branch interval R[b] -> B1 -> B2 -> B3 against the
* mean ring interval), case2_ph9_ok. Step: at most {TMAX} everywhere (tran tmax).
* Runs from the project root under signoff (models and leaf cells prepended): a tt bench (VBN is a fixed
* voltage and the edge slots are fixed).""")
w("* Used by: DR-4 (INJ -> PH1 spread over k'-k), the ring/branch interval match (0.1 %), review case 2.")
w(".include $ROOT/spice/rotor.spice")
w("Vdd VDD 0 {vdd}")
if VBN == "ideal":
    w("Vbn VBN 0 0.9659   ; the bias diode's gate voltage at 40 uA, tt (nfet_01v8 W=4 L=2)")
else:
    w(".include benches/fixtures/bias_ideal.spice")
    w("Xb VBN VBP VDD 0 bias_ideal i=40u")
inj = [(0, 0)]; rst = [(0, 1), (1e-9, 0)]; brst = [(0, 1), (1e-9, 0)]
for n in range(N):
    t = T0 + n * T; dr = 0.1e-9 if n == n_case2 else 0
    inj += [(t, 1), (t + 7 * TD, 0)]
    rst += [(t + 7 * TD + dr, 1), (t + 7.5 * TD + dr, 0)]
    brst += [(t + 12 * TD, 1), (t + 12.5 * TD, 0)]
w("VINJ INJ 0 " + pwl(inj))
w("VRST RST 0 " + pwl(rst)); w("VRSTB RSTB 0 " + pwl([(t, 1 - l) for t, l in rst]))
w("VBRST BRST 0 " + pwl(brst)); w("VBRSTB BRSTB 0 " + pwl([(t, 1 - l) for t, l in brst]))
for i in range(10):
    a = [(0, int(ks[0] == i))]
    for n in range(1, N): a.append((T0 + (n - 1) * T + 7.25 * TD, int(ks[n] == i)))
    w(f"VA{i} A{i} 0 " + pwl(a)); w(f"VAB{i} AB{i} 0 " + pwl([(t, 1 - l) for t, l in a]))
ports = (["INJ"] + [f"A{i}" for i in range(10)] + [f"AB{i}" for i in range(10)] + ["RST", "RSTB", "BRST", "BRSTB", "VBN"]
         + [f"R{i}" for i in range(10)] + [f"B{b}_{m}" for b in range(10) for m in (1, 2, 3)] + ["VDD", "0"])
w("XROT " + " ".join(ports[:26]) + "\n+ " + " ".join(ports[26:36]) + "\n+ " + " ".join(ports[36:]) + " rotor")
for i in range(10):
    w(f"XMR{i} R{i} 0 0 VDD VDD 0 tg m=6   ; matrix: six tg on R{i}")
    for m in (1, 2, 3): w(f"XMB{i}_{m} B{i}_{m} 0 0 VDD VDD 0 tg   ; matrix: one tg on B{i}_{m}")
w("Cinj INJ 0 30f   ; INJ wire (undrawn, 200 um)")
w(".options method=trap")
# expected edges: node -> list of (cycle, slot j) ; slot time t0 + j*TD (+ the line's lag)
exp = {}
for n, k in enumerate(ks):
    b = (k + 5) % 10
    for j in range(6): exp.setdefault(f"R{(k+j)%10}", []).append((n, j + 1))
    for m in (1, 2, 3): exp.setdefault(f"B{b}_{m}", []).append((n, 6 + m))
nodes = [f"R{i}" for i in range(10)] + [f"B{b}_{m}" for b in range(10) for m in (1, 2, 3)]
C = []; c = C.append
c(".control\nset num_threads=1")
c("save " + " ".join(["v(INJ)"] + [f"v({x})" for x in nodes]))
c(f"tran 1p {TEND:.5e} 0 {TMAX}")

for n in range(N): c(f"let bad{n} = 0")
E = {}     # (node, cycle) -> vector name
def none(v, nd, lo, hi, n, r=1):        # node nd must not rise (r-th time) in [lo, hi]
    c(f"let {v} = -1")
    c(f"meas tran {v} when v({nd})={VH} rise={r} from={lo:.5e} to={hi:.5e}")
    c(f"if {v} gt 0\n  let bad{n} = 1\nend")
for n in meas_cycles:
    k = ks[n]; b = (k + 5) % 10; t0 = T0 + n * T
    run = [(f"R{(k+j)%10}", j + 1) for j in range(6)] + [(f"B{b}_{m}", 6 + m) for m in (1, 2, 3)]
    for nd, j in run:          # one rise in its slot, no second rise in the cycle
        v = f"e_{nd}_{n}"; E[(nd, n)] = v
        lo = t0 + (j - 0.5) * TD; hi = t0 + (j + 0.6) * TD
        c(f"let {v} = -1")
        c(f"meas tran {v} when v({nd})={VH} rise=1 from={lo:.5e} to={hi:.5e}")
        c(f"if {v} lt 0\n  let bad{n} = 1\nend")
        w0, w1 = (t0, t0 + T) if nd[0] == "R" else (t0 + 5 * TD, t0 + T + 5 * TD)
        none(f"s_{nd}_{n}", nd, w0, w1, n, r=2)
    for j in (7, 8, 9):        # the ring past R[k+6] stays quiet
        none(f"q_R{(k+j)%10}_{n}", f"R{(k+j)%10}", t0, t0 + T, n)
    # R[k+6] races RST_RING (its input R[k+5] rose at 6 td, as B[b][1]'s did): it may rise before the
    # ring reset ends (7.5 td), never after it
    none(f"q_R{(k+6)%10}_{n}", f"R{(k+6)%10}", t0 + (7.5 * TD + (0.1e-9 if n == n_case2 else 0)), t0 + T, n)
    for bo in range(10):       # the other branches stay quiet
        if bo == b: continue
        for m in (1, 2, 3): none(f"q_B{bo}_{m}_{n}", f"B{bo}_{m}", t0 + 5 * TD, t0 + T + 5 * TD, n)
for n in meas_cycles[:-1]:
    tn = T0 + (n + 1) * T - 20e-12
    for i in range(10):
        c(f"meas tran l_{i}_{n} find v(R{i}) at={tn:.5e}")
        c(f"if l_{i}_{n} gt {0.1*1.8:.3f}\n  let bad{n} = 1\nend")
c("let nbad = 0" + "".join(f" + bad{n}" for n in meas_cycles))
c("print nbad")
c("echo \"rotor_bad_cycles = $&nbad\"")
# DR-4
for n in dr4_cycles:
    c(f"meas tran ti_{n} when v(INJ)={VH} rise={n + 1}")
    c(f"let d4_{n} = {E[(f'R{ks[n]}', n)]} - ti_{n}")
c("let d4 = vector(10)")
for q, n in enumerate(dr4_cycles): c(f"let d4[{q}] = d4_{n}")
c("let dr4 = (vecmax(d4) - vecmin(d4))*1e12\nlet d4m = mean(d4)*1e12")
c("echo \"dr4_spread_ps = $&dr4\"\necho \"inj_to_rk_mean_ps = $&d4m\"")
# ring vs branch
rs = []; b1 = []; b2 = []; b3 = []
for n in dr4_cycles:
    k = ks[n]; b = (k + 5) % 10
    r = [E[(f"R{(k+j)%10}", n)] for j in range(6)]
    rs += [f"({r[j+1]} - {r[j]})" for j in range(5)]
    b1.append(f"({E[(f'B{b}_1', n)]} - {r[5]})"); b2.append(f"({E[(f'B{b}_2', n)]} - {E[(f'B{b}_1', n)]})")
    b3.append(f"({E[(f'B{b}_3', n)]} - {E[(f'B{b}_2', n)]})")
def mean(name, terms):
    c(f"let {name} = 0")
    for t in terms: c(f"let {name} = {name} + {t}")
    c(f"let {name} = {name}/{len(terms)}")
mean("ring", rs); mean("br1", b1); mean("br2", b2); mean("br3", b3)
c("let rbp = ((br1 + br2 + br3)/3/ring - 1)*100")
c("let p1 = (br1/ring - 1)*100\nlet p2 = (br2/ring - 1)*100\nlet p3 = (br3/ring - 1)*100\nlet ringps = ring*1e12")
c("echo \"ring_branch_pct = $&rbp\"\necho \"ring_td_ps = $&ringps\"")
c("echo \"branch1_pct = $&p1\"\necho \"branch2_pct = $&p2\"\necho \"branch3_pct = $&p3\"")
# case 2
n = n_case2; k = ks[n]; b = (k + 5) % 10
c(f"let c2 = (bad{n} eq 0) and ({E[(f'B{b}_2', n)]} gt 0) and ({E[(f'B{b}_3', n)]} gt 0)")
t0 = T0 + n * T
c(f"meas tran c2f when v(R{b})={VH} fall=1 from={t0 + 6.5 * TD:.5e} to={t0 + 8 * TD:.5e}")
c(f"let c2m = (c2f - {E[(f'B{b}_1', n)]})*1e12")
c("echo \"case2_ph9_ok = $&c2\"\necho \"case2_rb_fall_after_b1_ps = $&c2m\"")
c("rusage cputime")
c(".endc\n.end")
OUT.write_text("\n".join(L + C) + "\n", encoding="utf-8")
