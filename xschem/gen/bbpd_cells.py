#!/usr/bin/env python3
"""Writes the bang-bang phase detector's leaf cell, xschem/bbpd.sch and bbpd.sym, from the device table below.

Run from the project root: python3 xschem/gen/bbpd_cells.py (it writes into xschem/, found from this
file's own folder). The files it writes say so (a note beside the schematic's title; in the symbol, a
note hidden on its instances).
"""
import sch

# name, type (n/p), D, G, S, B, W, L, mult, note
# Nets: RB = NOR(PH5,CLR) (active-low clear), CL = its inverse, CLRB = NOT CLR.
# Latch 9 (PH9) and latch 1 (PH1) are identical: arm node Y, set node SB, outputs Q/QN.
DEV = []
# The widths trimmed in the bbpd run (offset sweeps): SA clock driver, SA tail, SA input pair, SA precharge.
WPK, WT, WIN, WPP = 4.7, 2.0, 2.0, 0.5
def d(name, t, D, G, S, W, L=0.15, mult=1, note=""):
    B = "VDD" if t == "p" else "VSS"
    DEV.append((name, t, D, G, S, B, W, L, mult, note))

# -- shared clear: RB = NOR(PH5, CLR), CL = not RB
d("MPC1", "p", "rc1", "PH5", "VDD", 1.0, note="clear NOR pfet (PH5): the clear is not timed (2 td before PH9)")
d("MPC2", "p", "RB", "CLR", "rc1", 1.0, note="clear NOR series pfet: 1.0 so RB rises in < 100 ps")
d("MNC1", "n", "RB", "PH5", "VSS", 0.42, note="clear NOR: PH5 pulls RB low, min size (PH5 load)")
d("MNC2", "n", "RB", "CLR", "VSS", 0.42, note="clear NOR: CLR pulls RB low, min size")
d("MPC3", "p", "CL", "RB", "VDD", 1.0, note="CL = not RB: drives the two arm pulldowns")
d("MNC3", "n", "CL", "RB", "VSS", 0.42, note="CL inverter nfet, min size")

def latch(s, PH):
    Y, SB, Q, QB = "Y" + s, "SB" + s, "Q" + s, "QN" + s
    d(f"MP{s}1", "p", f"y{s}1", PH, "VDD", 0.42, note=f"arm: {Y} recharges only with {PH} low (edge set), min size")
    d(f"MP{s}2", "p", Y, "CL", f"y{s}1", 0.42, note="arm: off during clear, min size")
    d(f"MN{s}1", "n", Y, "CL", "VSS", 0.42, note="arm: clear disarms, min size")
    d(f"MP{s}3", "p", SB, PH, "VDD", 1.0, note=f"set NAND pfet: restores {SB} when {PH} falls, not timed")
    d(f"MP{s}4", "p", SB, Y, "VDD", 1.0, note="set NAND pfet: restores SB on clear")
    d(f"MN{s}3", "n", SB, PH, f"s{s}1", 4.0, note=f"set NAND, {PH} on top (arrives last): W=4 for low Vt mismatch on the timing edge")
    d(f"MN{s}4", "n", f"s{s}1", Y, "VSS", 4.0, note="set NAND, arm below: static high, W=4 as its pair")
    d(f"MP{s}5", "p", Q, SB, "VDD", 2.0, note=f"{Q} = NAND(SB,{QB}): the timed pull-up, W=2 for a ~50 ps rise")
    d(f"MP{s}6", "p", Q, QB, "VDD", 1.0, note="latch feedback pfet, not timed")
    d(f"MN{s}5", "n", Q, SB, f"q{s}1", 1.0, note="latch pulldown (clear path), not timed")
    d(f"MN{s}6", "n", f"q{s}1", QB, "VSS", 1.0, note="latch pulldown, not timed")
    d(f"MP{s}7", "p", QB, "RB", "VDD", 1.0, note=f"{QB} = NAND(RB,{Q}): clear pull-up, not timed")
    d(f"MP{s}8", "p", QB, Q, "VDD", 1.0, note="latch feedback pfet")
    d(f"MN{s}7", "n", QB, Q, f"b{s}1", 2.0, note=f"{QB} falls on {Q}: timed pulldown, W=2 matches MP5's speed")
    d(f"MN{s}8", "n", f"b{s}1", "RB", "VSS", 2.0, note="series with MN7, static on, W=2")

latch("9", "PH9")
latch("1", "PH1")

# -- SA clock: CK = NOT SB1 (SB1 stays low from PH1 rising until the clear, as PH1 outlasts PH5);
#    SB9 carries an equal dummy inverter, so the two set nodes see the same load.
d("MPK", "p", "CK", "SB1", "VDD", WPK, note="SA clock driver: W=4.7 trims the offset to 0 (4: -2.2 ps, 5: +0.9 ps, run bbpd)")
d("MNK", "n", "CK", "SB1", "VSS", 1.0, note="SA clock driver nfet: CK falls at the clear, not timed")
d("MPKD", "p", "ckd", "SB9", "VDD", WPK, note="dummy of MPK on SB9: SB9 and SB1 see the same load")
d("MNKD", "n", "ckd", "SB9", "VSS", 1.0, note="dummy of MNK on SB9")

# -- StrongARM: clocked by CK (the PH1 path), reads Q9/QN9 (the PH9 latch)
d("MNT", "n", "tail", "CK", "VSS", WT, note="SA tail: W=2 resolves 20 ps in ~300 ps")
d("MNIP", "n", "xp", "Q9", "tail", WIN, note="SA input (Q9): W=2, its Vt offset is < 1 ps against the Q9/QN9 slew")
d("MNIN", "n", "xn", "QN9", "tail", WIN, note="SA input (QN9): as MNIP")
d("MNXP", "n", "OP", "ON", "xp", 1.0, note="SA regenerative nfet: W=1, half the input pair")
d("MNXN", "n", "ON", "OP", "xn", 1.0, note="SA regenerative nfet: W=1, half the input pair")
d("MPXP", "p", "OP", "ON", "VDD", 1.0, note="SA regenerative pfet: W=1, holds OP/ON for 4 td")
d("MPXN", "p", "ON", "OP", "VDD", 1.0, note="SA regenerative pfet: W=1, holds OP/ON for 4 td")
d("MPP1", "p", "OP", "CK", "VDD", WPP, note="SA precharge OP: 4 td to precharge, small so CK load stays low")
d("MPP2", "p", "ON", "CK", "VDD", WPP, note="SA precharge ON")
d("MPP3", "p", "xp", "CK", "VDD", WPP, note="SA precharge xp: no memory between decisions")
d("MPP4", "p", "xn", "CK", "VDD", WPP, note="SA precharge xn")

# -- SA outputs buffered (an inverter's load does not depend on the held decision), then a NOR SR latch:
#    EARLYB = NOR(E, EARLY), EARLY = NOR(L, EARLYB, CLR)
d("MPE", "p", "E", "OP", "VDD", 0.84, note="E = NOT OP: the same load on OP whatever EARLY holds")
d("MNE", "n", "E", "OP", "VSS", 0.42, note="OP buffer nfet")
d("MPL", "p", "L", "ON", "VDD", 0.84, note="L = NOT ON: as MPE")
d("MNL", "n", "L", "ON", "VSS", 0.42, note="ON buffer nfet")
d("MPO1", "p", "o1", "E", "VDD", 1.0, note="EARLYB NOR2 pfet")
d("MPO2", "p", "EARLYB", "EARLY", "o1", 1.0, note="EARLYB NOR2 pfet")
d("MNO1", "n", "EARLYB", "E", "VSS", 0.84, note="E resets EARLYB: sets EARLY")
d("MNO2", "n", "EARLYB", "EARLY", "VSS", 0.42, note="hold: min size, keeps the state only")
d("MPO3", "p", "o2", "CLR", "VDD", 1.5, note="EARLY NOR3 pfet: 1.5, three in series")
d("MPO4", "p", "o3", "L", "o2", 1.5, note="EARLY NOR3 pfet")
d("MPO5", "p", "EARLY", "EARLYB", "o3", 1.5, note="EARLY NOR3 pfet")
d("MNO3", "n", "EARLY", "L", "VSS", 0.84, note="L resets EARLY")
d("MNO4", "n", "EARLY", "EARLYB", "VSS", 0.42, note="hold: min size, keeps the state only")
d("MNO5", "n", "EARLY", "CLR", "VSS", 0.42, note="CLR holds EARLY at 0")

PORTS = [("PH9", "ipin"), ("PH1", "ipin"), ("PH5", "ipin"), ("CLR", "ipin"),
         ("EARLY", "opin"), ("VDD", "iopin"), ("VSS", "iopin")]

TITLE = ("bbpd: bang-bang phase detector. PH9 rising sets latch A (edge: arm node YA recharges only while "
         "PH9 is low), PH5 or CLR clears it. PH1 sets latch B, an identical copy (the matched delay, same "
         "load on PH1 and PH9), whose Q clocks a StrongARM reading latch A's Q/QB. An SR latch holds the "
         "decision: EARLY = 1 when PH9 came before PH1. CLR clears both latches and holds EARLY at 0.")

def schematic():
    out = sch.HEAD + sch.title(TITLE, -400, -500, __file__)
    for i, (p, kind) in enumerate(PORTS):
        out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, -300 + 20 * i, i + 1, p))
    for i, (name, t, D, G, S, B, W, Lg, mult, note) in enumerate(DEV):
        x, y = (i % 4) * 700, (i // 4) * 250     # four devices a row
        model = "nfet_01v8" if t == "n" else "pfet_01v8"
        out += sch.mos(model, x, y, name, W, Lg, mult, D, G, S, B, 4 * i + 1)
        out.append("T {%s W=%s L=%s%s: %s} %d %d 0 0 0.15 0.15 {}"
                   % (name, W, Lg, "" if mult == 1 else " x%d" % mult, note, x + 70, y - 10))
    return out


def symbol():
    out = sch.SYM_HEAD + [sch.sym_note(__file__, -80, -140),
                          "L 4 -80 -80 80 -80 {}", "L 4 80 -80 80 80 {}", "L 4 80 80 -80 80 {}", "L 4 -80 80 -80 -80 {}"]
    for i, p in enumerate(["PH9", "PH1", "PH5", "CLR"]):
        y = -60 + 40 * i
        out.append("B 5 -102.5 %g -97.5 %g {name=%s dir=in}" % (y - 2.5, y + 2.5, p))
        out.append("L 4 -100 %d -80 %d {}" % (y, y))
        out.append("T {%s} -75 %d 0 0 0.2 0.2 {}" % (p, y - 8))
    out += ["B 5 97.5 -2.5 102.5 2.5 {name=EARLY dir=out}", "L 4 80 0 100 0 {}", "T {EARLY} 25 -8 0 0 0.2 0.2 {}",
            "B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}", "L 4 0 -100 0 -80 {}", "T {VDD} -12 -75 0 0 0.2 0.2 {}",
            "B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}", "L 4 0 80 0 100 {}", "T {VSS} -12 60 0 0 0.2 0.2 {}",
            "T {@symname} -30 -100 0 0 0.2 0.2 {}", "T {@name} -30 85 0 0 0.2 0.2 {}"]
    return out


if __name__ == "__main__":
    sch.write("bbpd", schematic(), symbol())
