#!/usr/bin/env python3
"""Writes the retimer's leaf cells and inj_latch: sel_latch, rst_pulse, inj_latch (xschem/<cell>.sch, .sym).

A cell is: title, ports [(name, dir)], devices [(name, kind, drain, gate, source, W, L, mult, reason)].
kind: n (nfet_01v8), p (pfet_01v8), nl (nfet_01v8_lvt). Body: VSS for n, VDD for p.
Run from the project root: python3 xschem/gen/retimer_cells.py (it writes into xschem/, found from
this file's own folder). The files it writes say so (a note beside the schematic's title; in the
symbol, a note hidden on its instances).
"""
import sch

SYM = {"n": ("nfet_01v8", "VSS"), "nl": ("nfet_01v8_lvt", "VSS"), "p": ("pfet_01v8", "VDD")}

L = 0.15

SEL_LATCH = dict(
    name="sel_latch",
    title="sel_latch: one select bit. Transparent while EN (ENB low): Q = D, QB = not D; holds while EN is low. "
          "Feedback from Q through a TG, so the two output drivers are the storage loop (8 devices).",
    ports=[("D", "in"), ("EN", "in"), ("ENB", "in"), ("Q", "out"), ("QB", "out"), ("VDD", "inout"), ("VSS", "inout")],
    devs=[
        ("MN1", "n", "X", "EN", "D", 0.42, L, 1, "input TG n, minimum: X carries only the QB driver gate; D is a logic output"),
        ("MP1", "p", "X", "ENB", "D", 0.42, L, 1, "input TG p, minimum: passes a full high to X"),
        ("MN2", "n", "QB", "X", "VSS", 1.0, L, 1, "QB driver n: 2 lvt n + 8 p TG gates + 15 fF wire; 10-90 % in 0.12-0.16 ns"),
        ("MP2", "p", "QB", "X", "VDD", 2.0, L, 1, "QB driver p: twice n for equal edges"),
        ("MN3", "n", "Q", "QB", "VSS", 1.0, L, 1, "Q driver n: 8 lvt n + 2 p TG gates + 15 fF; bank A settles 0.31 ns into a 0.96 ns RST_RING"),
        ("MP3", "p", "Q", "QB", "VDD", 2.0, L, 1, "Q driver p: twice n for equal edges"),
        ("MN4", "n", "X", "ENB", "Q", 0.42, L, 1, "hold TG n, minimum: on only while EN is low"),
        ("MP4", "p", "X", "EN", "Q", 0.42, L, 1, "hold TG p, minimum"),
    ])

RST_PULSE = dict(
    name="rst_pulse",
    title="rst_pulse: x = NAND3(PH, doneb, not PHD) is low for one half_cell delay from PH rising: HC = not x "
          "feeds the half_cell, PHD (its output) ends the pulse, and done holds x high until PH falls, so the "
          "half_cell re-arms at once. P = not x or CLR in two gates from PH; PB its complement.",
    ports=[("PH", "in"), ("PHD", "in"), ("CLR", "in"), ("HC", "out"), ("P", "out"), ("PB", "out"),
           ("VDD", "inout"), ("VSS", "inout")],
    devs=[
        ("MN1", "n", "clrb", "CLR", "VSS", 0.42, L, 1, "CLR inverter, minimum: static signal"),
        ("MP1", "p", "clrb", "CLR", "VDD", 0.42, L, 1, "CLR inverter, minimum: static signal"),
        ("MN2", "n", "phdb", "PHD", "VSS", 0.84, L, 1, "PHD inverter: drives the 3 um end pfet of x; its delay adds to the width"),
        ("MP2", "p", "phdb", "PHD", "VDD", 0.84, L, 1, "PHD inverter p: twice n"),
        ("MN3", "n", "doneb", "PH", "n0", 0.84, L, 1, "doneb = not((PHD or done) and PH): PH low clears done; 2 x min in series"),
        ("MN4", "n", "n0", "PHD", "VSS", 0.84, L, 1, "OAI: PHD rising sets done; 2 x min in series"),
        ("MN5", "n", "n0", "done", "VSS", 0.84, L, 1, "OAI: done holds itself while PH is high"),
        ("MP3", "p", "doneb", "PH", "VDD", 0.84, L, 1, "OAI p: PH low forces doneb high"),
        ("MP4", "p", "doneb", "PHD", "p0", 0.84, L, 1, "OAI p: series pair, 2 x min"),
        ("MP5", "p", "p0", "done", "VDD", 0.84, L, 1, "OAI p: series pair, 2 x min"),
        ("MN6", "n", "done", "doneb", "VSS", 0.42, L, 1, "done inverter, minimum: one OAI input"),
        ("MP6", "p", "done", "doneb", "VDD", 0.42, L, 1, "done inverter, minimum"),
        ("MN7", "n", "x", "PH", "n1", 1.26, L, 1, "x = NAND3(PH, doneb, phdb): PH on top, it arrives last; 3 in series"),
        ("MN8", "n", "n1", "doneb", "n2", 1.26, L, 1, "NAND3 series n: x falls 60 ps after PH into 20 fF"),
        ("MN9", "n", "n2", "phdb", "VSS", 1.26, L, 1, "NAND3 series n: as MN8"),
        ("MP7", "p", "x", "PH", "VDD", 0.84, L, 1, "NAND3 p: small, so PH sees about 6 fF in all"),
        ("MP8", "p", "x", "doneb", "VDD", 0.84, L, 1, "NAND3 p: keeps x high after the pulse while PH is high"),
        ("MP9", "p", "x", "phdb", "VDD", 3.0, L, 1, "NAND3 p: ends the pulse one inverter after PHD rises; 3 um lifts x (20 fF) in 50 ps"),
        ("MN10", "n", "HC", "x", "VSS", 0.42, L, 1, "HC inverter: drives one half_cell input (n W=1 + p W=1)"),
        ("MP10", "p", "HC", "x", "VDD", 0.84, L, 1, "HC inverter p: twice n"),
        ("MN11", "n", "P", "x", "n3", 4.0, L, 1, "P = NAND2(x, clrb): drives 30 reset nfets W=1 + 10 latch TGs + 30 fF; 2 in series"),
        ("MN12", "n", "n3", "clrb", "VSS", 4.0, L, 1, "P NAND series n: as MN11"),
        ("MP11", "p", "P", "x", "VDD", 4.0, L, 1, "P NAND p: starts the pulse, P rises in two gates from PH"),
        ("MP12", "p", "P", "clrb", "VDD", 4.0, L, 1, "P NAND p: CLR forces P high"),
        ("MN13", "n", "xb", "x", "VSS", 0.84, L, 1, "xb inverter: drives the PB NOR gate (3 + 12 um)"),
        ("MP13", "p", "xb", "x", "VDD", 1.68, L, 1, "xb inverter p: twice n"),
        ("MN14", "n", "PB", "xb", "VSS", 3.0, L, 1, "PB = NOR2(xb, CLR): 30 reset pfets W=2 + 10 latch TGs + 30 fF"),
        ("MN15", "n", "PB", "CLR", "VSS", 1.0, L, 1, "PB NOR n: CLR holds PB low (static)"),
        ("MP14", "p", "PB", "xb", "p1", 6.0, L, 1, "PB NOR p: ends the pulse; 2 in series, 6 um each"),
        ("MP15", "p", "p1", "CLR", "VDD", 6.0, L, 1, "PB NOR p: series pair, as MP14"),
    ])

def inv(nm, a, y, wn, wp, why):
    return [("MN" + nm, "n", y, a, "VSS", wn, L, 1, why + " (n)"), ("MP" + nm, "p", y, a, "VDD", wp, L, 1, why + " (p)")]


def tg(nm, a, y, en, enb, wn, wp, why):
    return [("MN" + nm, "n", y, en, a, wn, L, 1, why + " (n)"), ("MP" + nm, "p", y, enb, a, wp, L, 1, why + " (p)")]


def dff(pre, d, ck, ckb, q, qb, why, clr="CLR", clrb="clrb"):
    """Master-slave TG flip-flop, rising edge, cleared by CLR: master NAND with clrb, slave NOR with CLR,
    so a CLR released while CK is high cannot pass a stale master state (see failures)."""
    m, mb, mf, s = pre + "m", pre + "mb", pre + "mf", pre + "s"
    d_ = []
    d_ += tg(pre + "1", d, m, ckb, ck, 0.42, 0.42, why + ": master TG, minimum")
    d_ += [(f"MN{pre}2", "n", mb, m, pre + "x1", 0.42, L, 1, why + ": master NAND(m, clrb), minimum"),
           (f"MN{pre}3", "n", pre + "x1", clrb, "VSS", 0.42, L, 1, why + ": master NAND, clrb leg"),
           (f"MP{pre}2", "p", mb, m, "VDD", 0.42, L, 1, why + ": master NAND p, minimum"),
           (f"MP{pre}3", "p", mb, clrb, "VDD", 0.42, L, 1, why + ": CLR forces mb high")]
    d_ += inv(pre + "4", mb, mf, 0.42, 0.42, why + ": master keeper, minimum")
    d_ += tg(pre + "5", mf, m, ck, ckb, 0.42, 0.42, why + ": master hold TG, minimum")
    d_ += tg(pre + "6", mb, s, ck, ckb, 0.42, 0.42, why + ": slave TG, minimum")
    d_ += [(f"MN{pre}7", "n", q, s, "VSS", 0.42, L, 1, why + ": slave NOR(s, CLR) n"),
           (f"MN{pre}8", "n", q, clr, "VSS", 0.42, L, 1, why + ": CLR forces Q low"),
           (f"MP{pre}7", "p", q, s, pre + "x2", 0.84, L, 1, why + ": slave NOR p, 2 x min for the series pair"),
           (f"MP{pre}8", "p", pre + "x2", clr, "VDD", 0.84, L, 1, why + ": slave NOR p, CLR leg")]
    d_ += inv(pre + "9", q, qb, 0.42, 0.42, why + ": slave keeper, gives QB")
    d_ += tg(pre + "10", qb, s, ckb, ck, 0.42, 0.42, why + ": slave hold TG, minimum")
    return d_


INJ_DEVS = []
INJ_DEVS += inv("C", "CLR", "clrb", 0.42, 0.42, "CLR inverter, minimum: static")
INJ_DEVS += inv("R", "REF", "refb", 0.42, 0.84, "REF inverter: clocks 2 flops (8 TG gates); p twice n")
INJ_DEVS += inv("S", "RST_RING", "rstb", 0.42, 0.84, "RST_RING inverter for busy; p twice n")
# request flop: set by every REF rising edge (D = VDD), so INJ's normal path has one fixed polarity;
# cleared by CLR and by ack, a short pulse when the INJ latch has set
INJ_DEVS += dff("F1_", "VDD", "REF", "refb", "rq", "rqb", "request flop, set on REF rising", "clrr", "clrrb")
INJ_DEVS += [
    ("MNS1", "n", "s", "F1_s", "VSS", 0.42, L, 1, "set = NOR2(request slave node, blk): n minimum"),
    ("MNS2", "n", "s", "blk", "VSS", 0.42, L, 1, "set NOR2: blk = RST_RING or CLR blocks the set"),
    ("MPS1", "p", "s", "F1_s", "xs1", 2.0, L, 1, "set NOR2 p: the slave node falls last, so it sits at the output"),
    ("MPS2", "p", "xs1", "blk", "VDD", 2.0, L, 1, "set NOR2 p: 2 in series, 2 um each for a fast s"),
    ("MNS3", "n", "blkb", "RST_RING", "VSS", 0.42, L, 1, "blkb = NOR2(RST_RING, CLR): off the REF path, minimum"),
    ("MNS4", "n", "blkb", "CLR", "VSS", 0.42, L, 1, "blkb NOR2 n, minimum"),
    ("MPS3", "p", "blkb", "RST_RING", "xs2", 0.84, L, 1, "blkb NOR2 p: 2 in series"),
    ("MPS4", "p", "xs2", "CLR", "VDD", 0.84, L, 1, "blkb NOR2 p"),
    ("MNS5", "n", "blk", "blkb", "VSS", 0.42, L, 1, "blk inverter, minimum"),
    ("MPS5", "p", "blk", "blkb", "VDD", 0.84, L, 1, "blk inverter p: twice n"),
    ("MNB1", "n", "qbl", "s", "VSS", 2.0, L, 1, "latch QB = NOR2(s, ql): s pulls qbl down fast into the 8 um INJ driver gate"),
    ("MNB2", "n", "qbl", "ql", "VSS", 0.42, L, 1, "latch QB: ql holds it low, minimum"),
    ("MPB1", "p", "qbl", "s", "xb1", 1.5, L, 1, "latch QB p: qbl rises to clear INJ, 2 in series"),
    ("MPB2", "p", "xb1", "ql", "VDD", 1.5, L, 1, "latch QB p: as MPB1"),
    ("MNL1", "n", "ql", "RST_RING", "VSS", 0.84, L, 1, "latch Q = NOR3(RST_RING, CLR, qbl): RST_RING clears it"),
    ("MNL2", "n", "ql", "CLR", "VSS", 0.42, L, 1, "latch Q: CLR clears it, minimum"),
    ("MNL3", "n", "ql", "qbl", "VSS", 0.42, L, 1, "latch Q: minimum"),
    ("MPL1", "p", "ql", "qbl", "xl1", 0.84, L, 1, "latch Q p: 3 in series, not on the INJ path"),
    ("MPL2", "p", "xl1", "RST_RING", "xl2", 0.84, L, 1, "latch Q p: as MPL1"),
    ("MPL3", "p", "xl2", "CLR", "VDD", 0.84, L, 1, "latch Q p: as MPL1"),
    ("MNI", "n", "INJ", "qbl", "VSS", 2.0, L, 1, "INJ driver n: clears 60 fF, not timed"),
    ("MPI", "p", "INJ", "qbl", "VDD", 6.0, L, 1, "INJ driver p: 30 fF wire + 10 inj_mux legs; 0.10 ns 10-90 %, 19 mV/ps at 50 %"),
]
INJ_DEVS += inv("D1", "ql", "d1", 0.42, 0.42, "ack delay 1: minimum")
INJ_DEVS += [(n, k, d, g, s_, w, 0.4, m, why)
             for (n, k, d, g, s_, w, l, m, why) in inv("D2", "d1", "d2", 0.42, 0.42, "ack delay 2: L=0.4 stretches ack to about 0.25 ns")]
INJ_DEVS += [(n, k, d, g, s_, w, 0.4, m, why)
             for (n, k, d, g, s_, w, l, m, why) in inv("D3", "d2", "d3", 0.42, 0.42, "ack delay 3: L=0.4 stretches ack to about 0.25 ns")]
INJ_DEVS += inv("D4", "d3", "d4", 0.42, 0.42, "ack delay 4: minimum, squares the edge")
INJ_DEVS += [
    ("MNK1", "n", "ack", "d1", "VSS", 0.42, L, 1, "ack = NOR2(d1, d4): ql rising, about 3 delays wide"),
    ("MNK2", "n", "ack", "d4", "VSS", 0.42, L, 1, "ack NOR2 n: ends the pulse"),
    ("MPK1", "p", "ack", "d1", "xk1", 0.84, L, 1, "ack NOR2 p: 2 in series"),
    ("MPK2", "p", "xk1", "d4", "VDD", 0.84, L, 1, "ack NOR2 p"),
    ("MNK3", "n", "clrrb", "CLR", "VSS", 0.42, L, 1, "clrrb = NOR2(CLR, ack): the request flop's clear"),
    ("MNK4", "n", "clrrb", "ack", "VSS", 0.42, L, 1, "clrrb NOR2 n"),
    ("MPK3", "p", "clrrb", "CLR", "xk2", 0.84, L, 1, "clrrb NOR2 p: 2 in series"),
    ("MPK4", "p", "xk2", "ack", "VDD", 0.84, L, 1, "clrrb NOR2 p"),
]
INJ_DEVS += inv("K5", "clrrb", "clrr", 0.42, 0.42, "clrr = not clrrb, minimum")
INJ_DEVS += [
    ("MNY1", "n", "busy", "qbl", "xy1", 0.84, L, 1, "busy = NAND3(qbl, rstb, rqb) = INJ or RST_RING or pending"),
    ("MNY2", "n", "xy1", "rstb", "xy2", 0.84, L, 1, "busy NAND3 n: 2 x min, busy falls fast after RST_RING (SLIP setup)"),
    ("MNY3", "n", "xy2", "rqb", "VSS", 0.84, L, 1, "busy NAND3 n: 2 x min"),
    ("MPY1", "p", "busy", "qbl", "VDD", 0.42, L, 1, "busy NAND3 p, minimum"),
    ("MPY2", "p", "busy", "rstb", "VDD", 0.42, L, 1, "busy NAND3 p, minimum"),
    ("MPY3", "p", "busy", "rqb", "VDD", 0.42, L, 1, "busy NAND3 p, minimum"),
]
INJ_DEVS += dff("F3_", "busy", "REF", "refb", "SLIP", "slipb", "SLIP samples busy on REF rising")

INJ_LATCH = dict(
    name="inj_latch",
    title="inj_latch: INJ rises on REF rising unless INJ or RST_RING is high; such an edge is held (pending, "
          "request flop set) and INJ rises when RST_RING falls (DR-5). RST_RING clears INJ, CLR clears all. "
          "SLIP = busy sampled on REF rising. A request flop is set by every REF rising edge and cleared by a short ack pulse once the INJ latch has set.",
    ports=[("REF", "in"), ("RST_RING", "in"), ("CLR", "in"), ("INJ", "out"), ("SLIP", "out"), ("VDD", "inout"), ("VSS", "inout")],
    devs=INJ_DEVS)

CELLS = [SEL_LATCH, RST_PULSE, INJ_LATCH]


def schematic(c):
    out = sch.HEAD + sch.title(c["title"], -400, -400, __file__)
    for i, (pn, pd) in enumerate(c["ports"]):
        pin = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[pd]
        out.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (pin, -300 + 20 * i, i + 1, pn))
    for i, (name, kind, d, g, s, w, l, mult, why) in enumerate(c["devs"]):
        model, body = SYM[kind]
        x, y = (i % 3) * 900, (i // 3) * 160     # three devices a row
        out += sch.mos(model, x, y, name, "%g" % w, "%g" % l, mult, d, g, s, body, 4 * i + 1)
        out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (why, x + 120, y - 10))
    return out


def symbol(ports):
    """A box: inputs on the left, outputs on the right, the supplies on top."""
    ins = [p for p, d in ports if d == "in"]
    outs = [p for p, d in ports if d == "out"]
    ios = [p for p, d in ports if d == "inout"]
    h = 20 * max(len(ins), len(outs), 1) + 20
    wdt = 80
    out = sch.SYM_HEAD + [sch.sym_note(__file__, -wdt, -h // 2 - 50),
                          "L 4 -%d -%d %d -%d {}" % (wdt, h // 2, wdt, h // 2), "L 4 %d -%d %d %d {}" % (wdt, h // 2, wdt, h // 2),
                          "L 4 %d %d -%d %d {}" % (wdt, h // 2, wdt, h // 2), "L 4 -%d %d -%d -%d {}" % (wdt, h // 2, wdt, h // 2)]
    for i, p in enumerate(ins):
        y = -h // 2 + 20 + 20 * i
        out.append("B 5 %g %g %g %g {name=%s dir=in}" % (-wdt - 22.5, y - 2.5, -wdt - 17.5, y + 2.5, p))
        out.append("L 4 %d %d %d %d {}" % (-wdt - 20, y, -wdt, y))
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (p, -wdt + 5, y - 6))
    for i, p in enumerate(outs):
        y = -h // 2 + 20 + 20 * i
        out.append("B 5 %g %g %g %g {name=%s dir=out}" % (wdt + 17.5, y - 2.5, wdt + 22.5, y + 2.5, p))
        out.append("L 4 %d %d %d %d {}" % (wdt, y, wdt + 20, y))
        out.append("T {%s} %d %d 0 1 0.15 0.15 {}" % (p, wdt - 5, y - 6))
    for i, p in enumerate(ios):
        x = -20 + 40 * i
        out.append("B 5 %g %g %g %g {name=%s dir=inout}" % (x - 2.5, -h // 2 - 22.5, x + 2.5, -h // 2 - 17.5, p))
        out.append("L 4 %d %d %d %d {}" % (x, -h // 2 - 20, x, -h // 2))
    out.append("T {@symname} -30 -5 0 0 0.2 0.2 {}")
    out.append("T {@name} -30 %d 0 0 0.2 0.2 {}" % (h // 2 + 5))
    return out


if __name__ == "__main__":
    for c in CELLS:
        sch.write(c["name"], schematic(c), symbol(c["ports"]))
