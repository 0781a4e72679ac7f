#!/usr/bin/env python3
"""Writes the rotor's leaf cells: dly_cell, half_cell, inj_mux, br_steer (xschem/<cell>.sch and .sym).

Each cell is a title, its ports [(name, dir)] in port order and its devices
(name, model, D, G, S, B, W, L, mult, reason for the size). Run from the project root:
python3 xschem/gen/rotor_cells.py (it writes into xschem/, found from this file's own folder).
The files it writes say so (a note beside the schematic's title; in the symbol, a note hidden on
its instances). xschem/tg.sch is drawn by hand, not here.
"""
import sch

N, P, NL = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"
CELLS = [
 dict(name="dly_cell",
  title="dly_cell: one-shot starved rotor cell. RSTB precharges X; A discharges X at the starve current I; "
        "three inverters restore the edge (Y rises td after A). Y rises only; RST clears it.",
  ports=[("A","in"),("Y","out"),("RST","in"),("RSTB","in"),("VBN","in"),("VDD","inout"),("VSS","inout")],
  devs=[
   ("M1", P, "X", "RSTB", "VDD", "VDD", 4, 0.15, 1,
    "reset: W=4 (W=2 left X 110 mV low against a still-high input at 61 uA); X >= 95 % VDD in 0.46 ns < td/2"),
   ("M2", N, "X", "A", "N", "VSS", 1, 0.15, 1,
    "input switch: triode (~20 mV drop at 61 uA); 0.15 um2 Vt spread ~13 mV on a 10 mV/ps input = 1.3 ps (0.07 % td)"),
   ("M3", N, "N", "VBN", "VSS", "VSS", 4, 2, 1,
    "starve: the idac diode's exact size, so it carries I; L=2 for sigma(td)/td (DR-10)"),
   ("M4", N, "VSS", "X", "VSS", "VSS", 1.79, 2, 1,
    "X capacitor: nfet gate, inverted over the whole 1.8->0.9 V swing (flat C, Vt spread off the path); 3.6 um2 sets td=2.00 ns at 40 uA"),
   ("M5", N, "X", "Y", "VSS", "VSS", 0.42, 1, 1,
    "keeper: weak (L=1), finishes X to 0 after Y rises, so a falling input keeps the edge; reset pfet wins"),
   ("M6", P, "XB", "X", "VDD", "VDD", 4, 1, 1,
    "restore 1 p: 4 um2 input area (DR-12); L=1 limits the crowbar current on the slow X ramp"),
   ("M7", N, "XB", "X", "VSS", "VSS", 1, 1, 1,
    "restore 1 n: 1 um2 input area (DR-12); p/n 4:1 puts the trip point near VDD/2"),
   ("M8", P, "YB", "XB", "VDD", "VDD", 1, 0.15, 1,
    "restore 2 p: small, drives only stage 3"),
   ("M9", N, "YB", "XB", "VSS", "VSS", 0.5, 0.15, 1,
    "restore 2 n: small, drives only stage 3"),
   ("M10", P, "Y", "YB", "VDD", "VDD", 4, 0.15, 1,
    "output p: ~1 mA into ~45 fF tap load, Y slews >= 10 mV/ps (DR-12); one stage alone gave 3 mV/ps"),
   ("M11", N, "Y", "YB", "VSS", "VSS", 1.5, 0.15, 1,
    "output n: pulls Y low at reset as X recovers"),
   ("M12", N, "Y", "RST", "VSS", "VSS", 1, 0.15, 1,
    "reset of Y: holds Y low and turns the keeper off at once, before X has rippled through"),
  ]),
 dict(name="half_cell",
  title="half_cell: starved inverter (both edges starved) at half the dly_cell X capacitance, then the "
        "dly_cell's restoring chain. Y follows A: rising A -> Y rises after td/2; falling A re-arms (Y falls).",
  ports=[("A","in"),("Y","out"),("VBN","in"),("VBP","in"),("VDD","inout"),("VSS","inout")],
  devs=[
   ("M1", P, "P", "VBP", "VDD", "VDD", 8, 2, 1,
    "starve p: the idac pfet diode's exact size, so it carries I on the re-arm edge"),
   ("M2", P, "X", "A", "P", "VDD", 1, 0.15, 1,
    "p switch: W=1, not 2: its drain cap on X counts; still a triode switch (<40 mV) at 61 uA"),
   ("M3", N, "X", "A", "N", "VSS", 1, 0.15, 1,
    "n switch: as dly_cell's input nfet, so the edge starts alike"),
   ("M4", N, "N", "VBN", "VSS", "VSS", 4, 2, 1,
    "starve n: the idac diode's exact size (as dly_cell)"),
   ("M5", N, "VSS", "X", "VSS", "VSS", 0.42, 0.32, 1,
    "X trim capacitor: the restore gate and switches already give 0.49 td; 0.13 um2 makes the rising delay td/2 at 40 uA"),
   ("M6", P, "XB", "X", "VDD", "VDD", 4, 1, 1,
    "restore 1 p: as dly_cell (4 um2, DR-12)"),
   ("M7", N, "XB", "X", "VSS", "VSS", 1, 1, 1,
    "restore 1 n: as dly_cell (1 um2, DR-12)"),
   ("M8", P, "YB", "XB", "VDD", "VDD", 1, 0.15, 1, "restore 2 p: as dly_cell"),
   ("M9", N, "YB", "XB", "VSS", "VSS", 0.5, 0.15, 1, "restore 2 n: as dly_cell"),
   ("M10", P, "Y", "YB", "VDD", "VDD", 4, 0.15, 1, "output p: as dly_cell"),
   ("M11", N, "Y", "YB", "VSS", "VSS", 1.5, 0.15, 1, "output n: as dly_cell"),
  ]),

 dict(name="inj_mux",
  title="inj_mux: ring cell input. Y = SEL ? INJ : R_PREV. The INJ leg is a T: two TGs with the middle node "
        "shunted to VSS while off, so INJ edges barely reach Y when this cell is not the injection cell.",
  ports=[("R_PREV","in"),("INJ","in"),("SEL","in"),("SELB","in"),("Y","out"),("VDD","inout"),("VSS","inout")],
  devs=[
   ("M1", NL, "R_PREV", "SELB", "Y", "VSS", 0.84, 0.15, 1,
    "ring leg n: the tg element (lvt for a low Ron at mid swing; >= 0.42 for a valid model)"),
   ("M2", P, "Y", "SEL", "R_PREV", "VDD", 1.68, 0.15, 1,
    "ring leg p: 2x the n width balances the two halves of the TG's Ron"),
   ("M3", NL, "INJ", "SEL", "M", "VSS", 0.84, 0.15, 1, "INJ leg outer n: tg element"),
   ("M4", P, "M", "SELB", "INJ", "VDD", 1.68, 0.15, 1, "INJ leg outer p: tg element"),
   ("M5", NL, "M", "SEL", "Y", "VSS", 0.84, 0.15, 1,
    "INJ leg inner n: tg element; Y sees two TG ends (ring leg + this) in every inj_mux"),
   ("M6", P, "Y", "SELB", "M", "VDD", 1.68, 0.15, 1, "INJ leg inner p: tg element"),
   ("M7", N, "M", "SELB", "VSS", "VSS", 0.42, 0.15, 1,
    "shunt: minimum; M at VSS while off, so INJ couples into Y only through two off TGs in series"),
  ]),
 dict(name="br_steer",
  title="br_steer: a ring tap A goes to the branch input Y (EN=1) or to a dummy input DUM (EN=0); "
        "the idle output is shunted to VSS. A always drives one on TG into one cell input, whatever EN.",
  ports=[("A","in"),("EN","in"),("ENB","in"),("Y","out"),("DUM","out"),("VDD","inout"),("VSS","inout")],
  devs=[
   ("M1", NL, "A", "EN", "Y", "VSS", 0.84, 0.15, 1, "branch leg n: the tg element, as a ring cell's input"),
   ("M2", P, "Y", "ENB", "A", "VDD", 1.68, 0.15, 1, "branch leg p: the tg element"),
   ("M3", NL, "A", "ENB", "DUM", "VSS", 0.84, 0.15, 1, "dummy leg n: same element, so A's load does not depend on EN"),
   ("M4", P, "DUM", "EN", "A", "VDD", 1.68, 0.15, 1, "dummy leg p: same element"),
   ("M5", N, "Y", "ENB", "VSS", "VSS", 0.42, 0.15, 1,
    "shunt: holds the one-shot branch input low while not selected (no floating input)"),
   ("M6", N, "DUM", "EN", "VSS", "VSS", 0.42, 0.15, 1, "shunt: holds DUM low while not used; matches M5"),
  ]),
]


def schematic(c):
    out = sch.HEAD + sch.title(c["title"], 0, -400, __file__)
    pin = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for i, (p, d) in enumerate(c["ports"]):
        out.append("C {%s} -300 %d 0 0 {name=p%d lab=%s}" % (pin[d], -300 + 20 * i, i + 1, p))
    for j, (nm, model, D, G, S, B, W, L, mult, note) in enumerate(c["devs"]):
        y = 200 * j
        out += sch.mos(model, 0, y, nm, W, L, mult, D, G, S, B, 4 * j + 1)
        out.append("T {%s} 60 %d 0 0 0.2 0.2 {}" % (note, y - 10))
    return out


def symbol(ports):
    """A box: inputs and inouts on the left, outputs on the right, one pin every 20."""
    h = 20 * len(ports) + 20
    out = sch.SYM_HEAD + [sch.sym_note(__file__, -60, -70), "L 4 -60 -20 60 -20 {}", "L 4 60 -20 60 %d {}" % h, "L 4 60 %d -60 %d {}" % (h, h),
                          "L 4 -60 %d -60 -20 {}" % h]
    for i, (p, d) in enumerate(ports):
        y = 20 * i
        if d == "out":
            out.append("B 5 77.5 %.1f 82.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, d))
            out.append("L 4 60 %d 80 %d {}" % (y, y))
            out.append("T {%s} 55 %d 0 1 0.15 0.15 {}" % (p, y - 6))
        else:
            out.append("B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}" % (y - 2.5, y + 2.5, p, d))
            out.append("L 4 -80 %d -60 %d {}" % (y, y))
            out.append("T {%s} -55 %d 0 0 0.15 0.15 {}" % (p, y - 6))
    out.append("T {@symname} -50 %d 0 0 0.2 0.2 {}" % (h + 5))
    out.append("T {@name} -50 -40 0 0 0.2 0.2 {}")
    return out


if __name__ == "__main__":
    for c in CELLS:
        sch.write(c["name"], schematic(c), symbol(c["ports"]))
