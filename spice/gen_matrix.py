#!/usr/bin/env python3
"""Writes spice/matrix.spice, the PH matrix: 90 tg instances that follow two index rules (rows 1..6
take R[k+j-1] under bank A, rows 7..9 take B[b][m] under bank B). Run from anywhere; it writes next to
itself. The file it writes says so in its first line."""
from pathlib import Path

L = []
w = L.append
ports = (" ".join(f"R{i}" for i in range(10)) + "\n+ "
         + " ".join(f"B{b}_{m}" for b in range(10) for m in (1, 2, 3)) + "\n+ "
         + " ".join(f"A{i}" for i in range(10)) + " " + " ".join(f"AB{i}" for i in range(10)) + "\n+ "
         + " ".join(f"BB{i}" for i in range(10)) + " " + " ".join(f"BBB{i}" for i in range(10)) + "\n+ "
         + " ".join(f"PH{j}" for j in range(1, 10)) + " VDD VSS")
w("* Written by spice/gen_matrix.py; edit that, not this.")
w("* matrix: the PH matrix of speck-rotor. Nine 10:1 multiplexers of transmission gates (tg leaf cell:")
w("* nfet_01v8_lvt + pfet_01v8, ports A Y EN ENB VDD VSS) pick the nine phases of one reference cycle")
w("* out of the ring taps R0..R9 and the branch taps B0_1..B9_3.")
w("*   Rows j = 1..6 (bank A, one-hot injection cell k): the tg of column i joins R[i] to PHj and is")
w("*     enabled by A[(i-j+1) mod 10], so PHj = R[(k+j-1) mod 10].")
w("*   Rows 7..9 (bank B, one-hot branch b = k+5): the tg of column b joins B[b][m] to PH(6+m) and is")
w("*     enabled by BB[b], so PH7..PH9 = B[b][1..3].")
w("* Load symmetry (PH path skew sigma <= 2 ps, DR-3): every PH net has exactly ten tg outputs on it, one")
w("* of them on, whatever k is, so its load does not depend on the selection. Every R node sees six tg")
w("* inputs (one per row 1..6) and every B node one; the rotor pads the B nodes with five dummies so")
w("* ring and branch taps carry the same load.")
w("* Bank signals are rail to rail: A/AB, BB/BBB true and complement from the retimer's latches.")
w(".subckt matrix " + ports)
for j in range(1, 7):
    w(f"* row {j}: PH{j} = R[k+{j-1}]; column i enabled by A[(i-{j-1}) mod 10]")
    for i in range(10):
        s = (i - j + 1) % 10
        w(f"Xr{j}c{i} R{i} PH{j} A{s} AB{s} VDD VSS tg")
for m in (1, 2, 3):
    j = 6 + m
    w(f"* row {j}: PH{j} = B[b][{m}]; column b enabled by BB[b]")
    for b in range(10):
        w(f"Xr{j}c{b} B{b}_{m} PH{j} BB{b} BBB{b} VDD VSS tg")
w("* wire load of each undrawn PH net: 150 um at 0.15 fF/um (architecture section 3)")
for j in range(1, 10):
    w(f"Cw{j} PH{j} VSS 22.5f")
w(".ends matrix")
(Path(__file__).resolve().parent / "matrix.spice").write_text("\n".join(L) + "\n")
